Detector bench: band 0 no longer reaches 400 MHz at slow
========================================================

The detector bench held the top in band 0 at 400 MHz at every corner. With the smaller band 3
capacitor, which band 0 keeps shorted across but still carries with its wiring on the starved node,
band 0 of the redrawn line is 8 to 19 ps faster, and its longest delay at slow fell from 2.513 to
2.494 ns. In the first clean-clone CI run on that line all ten slow samples stopped with
"band 0 does not reach 2.500 ns".

Fix
---

The bench takes the band in which the loop locks, as band search picks it: the first band whose
delay at code 16 exceeds T in the corner's parameter file (band 0 at tt and fast, band 1 at slow,
as in the loop bench's preset), and the code nearest T in it.
