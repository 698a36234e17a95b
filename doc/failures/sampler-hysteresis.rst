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
