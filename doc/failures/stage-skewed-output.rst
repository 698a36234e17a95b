Stage: output inverter threshold
================================

A rising tap is made by the starved nmos pulling mid down through the output
inverter's threshold, and a falling tap by the starved pmos pulling mid up
through it. In the heavy bands mid ramps slowly, so a threshold a few tens of
mV from vdd/2 gives the two edges different delays in every stage, and the high
time of the clock changes along the line.

An output inverter skewed towards its pmos (8 um against 1 um) gave the
shortest line (0.95 ns at tt, band 0, code 255), but the high time at 400 MHz
grew from 1.30 ns at tap0 to 1.71 ns at tap8 in band 0, and in band 3 at code 0
the pulses closed up and the line lost rising edges. With 6 um against 2.5 um
the high time still grew by 60 ps a stage in band 3 at the fast corner, and at
533 MHz the line lost edges at code 0. With 5 um against 2.8 um it shrank by
40 ps a stage in band 3 at tt, and an edge was lost during the step from code 0
to code 255.

The output inverter is 5.5 um against 2.5 um. On the line bench at 400 MHz the
high time now changes by 26 ps a stage at most (band 0 at the fast corner) and by
11 ps a stage or less in band 3 at tt and fast.
