Logic bench: k-drop case without a cancelling update
====================================================

The first k-drop case fed ten late and then ten early votes in lock at k = 5 and then wrote gear_hold, expecting both counters at or above 4 when k fell to 2. The counters still held the counts of the lock, so the down counter wrapped through 32 on the way and stood at 1 at the drop (counters 6 and 1). Only a carry came in the drop update, and the case was listed as a miss although the controller was right.

The case now steers the votes by the counters themselves: late votes until the up counter reads 16 to 20, early votes until the down counter does, then alternate votes while gear_hold crosses. Both counters then sit near 20 at the drop (22 and 21 on the stand-in line), and the drop update shows a carry and a borrow with the code unchanged. With the no-cancel fault applied to a copy of the RTL, the same case reports a miss.
