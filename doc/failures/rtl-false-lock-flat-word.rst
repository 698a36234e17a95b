Controller: lock lost to the false-lock check in the testbench
==============================================================

With the sequencer in place, 16 of the 32 checks of the controller testbench
(behavioural, Icarus) failed. Every lock reached from a preset lasted 16
updates, then state 7 was entered and band search restarted from band 0. The
testbench drove the vote on ``q[8]`` and held ``q[7:1]`` at 0.

A word with taps 5 and 6 low misses the false-lock word in every sample, so
the first block of 16 samples in lock raised harmonic, as it must.

The testbenches now drive the taps of a line at D = T (``q[7:5]`` high,
``q[4:1]`` low) beside the vote. Any bench or wrapper that closes the loop
must feed all eight sampler outputs, not only the vote.
