Model table read before the line settled
========================================

The model bench's own line tables held each code for three updates at 400 MHz after a jump of 16
to 95 codes and read the delay over the last three periods. The line's bias follows a code step
with time constants of 6 to 9 ns, so the delay was still falling when it was read. The committed
tables record a change of -31 to -83 ps between the last two three-period windows at tt, at every
code but the first.

The tables are now made by the line bench's band runs, which hold code 16 for eight updates after
the band switch. In a run of the generator at tt on the extracted line, band 0 at code 16 read
2.5537 ns where the old table holds 2.5874 ns, and band 3 at code 16 read 3.8631 ns against 3.9130
ns, so the old table reads 34 and 50 ps slow there. That is about the 35 to 44 ps by which the
table was found slower than the assembled top (failure note "Line table slower than the assembled
top"), and may explain it. The top has not been compared with the new table.

The band runs still hold codes 48 and 128 for three updates after jumps of 48 and 80 codes, so
those two points of the new tables carry the same error. In that run they moved by -74 to -129 ps
between their last two windows, and code 0, held four updates, by 14 to 24 ps. Code 16 moved by
less than 4 ps and code 255, held six updates, by less than 6 ps. Longer holds cost 8 to 10 CPU
seconds an update on the line bench.
