Stage: skewed output inverter
=============================

A rising tap needs mid to fall through the output inverter's threshold, and
the nmos starving device loses its current as its rail rises towards 0.25 V. An
output inverter skewed towards its pmos (8 um against 1 um) switches earlier on
that edge, and gave the shortest line at a given current (0.95 ns at tt, band 0,
code 255, against 1.02 ns for 6 um against 2.5 um).

The falling tap then waits for mid to rise far towards vdd before the 1 um nmos
pulls the tap down. At 400 MHz the high time grew from 1.30 ns at tap0 to
1.71 ns at tap8 in band 0, and in band 3 at code 0 the pulses closed up and the
line lost rising edges.

The output inverter is 6 um against 2.5 um. Its threshold is near vdd/2, and the
high time at tap8 stays within 0.1 ns of tap0's from band 0 to band 3.
