Loop bench: line delay taken before the line had settled
=========================================================

The first two-run loop at tt fitted the behavioural line to 14-cycle transistor runs and then started the transistor run at the settling run's lock code. The transistor line then drifted by about 95 ps over the next 60 ns, so the lock code was wrong and the run had votes of one sign only.

From its operating point the assembled line needs about 150 ns (60 cycles at 400 MHz) to settle, with a time constant near 30 ns. The floating bottom plates of the switched-off band capacitors pump down to their running level, and the bias lines follow the switching current.

The characterisation runs that fit the line now last 48 cycles and average the last 6 delays, and the transistor run of the two-run form lasts 96 cycles and is judged on its last 32. Short runs only rank the bands. The slow settling itself is a line fault that band search will meet, because it waits only 4 updates after a band change, and it stays open for the line.

At T/50 steps a 56-cycle characterisation stopped at 79 ns with a time step too small on the supply inductor's node, so the characterisation runs at T/100.
