Loop at slow: a start-up strobe pulse and a hold short of 256 cycles
====================================================================

In the clean-clone CI run of the release whose samplers are clocked from tap0's own path, the loop
bench at slow exited before printing any figure: the strobe's duty check read one pulse of 3.2 ns
that rose 1.6 ns into the transistor run, while the strobe select settled from the preset. The
check looked at every pulse of the record, not only those of the rows' window.

Evaluated outside CI from that run's own waveforms with the check on the window's pulses, the run
declared lock at 656 ns and held it 238 cycles to the end of 500, short of the 256 that
lock_every_corner needs. The parameter files now read the line settled, so at slow the preset for
D = T + 50 ps lies in band 1 near code 32, where one code moves the line by about 5 ps, and the
walk at 2^2 took ten codes (32 to 42, about 160 cycles). tt and fast declared lock at 476 ns.

Fix
---

The duty is judged on the pulses that rise within the rows' window (a test keeps a long start-up
pulse outside it and fails a missing edge inside it), and the two-run form runs 576 transistor
cycles at slow and 500 at tt and fast. The first 500 cycles of the longer run are the same deck,
so about 300 held cycles are expected at slow; no whole CI has run on it yet.
