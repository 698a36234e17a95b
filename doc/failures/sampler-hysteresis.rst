Sampler flip point depends on the previous decision
===================================================

At tt with a 200 ps tap edge the flip point is -3.1 ps when q was high
before the decision and -26.2 ps when q was low. At the slow corner the
two values are -1.4 ps and -39.7 ps. The loop sees this as a dead zone of
about 23 ps at tt.

A PMOS that shorts the two stack nodes while clk is low was tried in place
of the removed x-node resets. It did not reduce the difference, and it was
taken out again. The stack nodes are therefore not the main source. The
state of the SR latch, which changes the gate load that each latch node
sees, and the recovery of vref between the two clock pulses of the bench
are the remaining candidates. Neither has been separated yet.

On real edges (gate, replica stage and tap buffer on clock and data, design
review L7) the same sampler decided at +42.0 and +34.7 ps at tt after a
decision of 1 and 0. Each latch node now drives one inverter and the
SR latch is fed from those inverters, so the load on the latch nodes no longer
depends on the stored state. The present sampler's hysteresis is 0.01 ps at
tt, 0.15 ps at slow and 0.00 ps at fast (sampler bench, seven real samplers
on the clock buffer).
