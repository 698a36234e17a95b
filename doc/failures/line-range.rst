Delay line: range and band span
===============================

The first line missed its range on the schematic. In the assembled top, band 0
at the top DAC current took 2.571 ns at the slow corner (target 1.49 ns), band 3
at the bottom current took 2.919 ns at the fast corner (target 2.9 ns to
3.25 ns), and the span inside a band was 1.16 to 1.38 against 1.55 to 1.6. The
two additive band bits gave band ratios of 1.16, 1.39 and 1.09, and bands 1 and
2 did not overlap. On the present line bench at tt the first line's band 0 ran
from 1.417 ns (code 255) to 1.713 ns (code 0), a span of 1.21.

Most of the stage delay was not set by the starving current. The kit's nmos is
weak near threshold (about 24 uA/um at a gate drive of 0.6 V), so a rising tap
waits for mid to fall well below vdd/2, and the starving nmos (16 um by 0.7 um)
fell into triode as its rail rose. The charge held on that rail then drained
into mid unstarved.

The stage now starves its first inverter only. The starving nmos is 16 um by
0.5 um at 2.13 times the DAC current, which keeps its saturation voltage near
0.2 V, and the switch devices pass the current with little drop. The second
inverter is plain, so the tap edge is sharp. The band capacitors sit on mid as
three thermometer steps (20, 20.5 and 35 fF) decoded from the two band bits by
series and parallel switches, so band 3's step is set on its own.

Line bench, schematic, D in ns, spans and band ratios at code 0:

=======  =========  =======  =======  ===========  ===========  =======
corner   D(0, 255)  D(0, 0)  D(3, 0)  span         band ratios  overlap
=======  =========  =======  =======  ===========  ===========  =======
tt       1.016      1.372    3.254    1.35 - 1.51  1.32 - 1.36  19.6 %
slow     1.298      1.476    3.283    1.14 - 1.24  1.30 - 1.31  -92.8 %
fast     0.879      1.300    3.038    1.48 - 1.57  1.31 - 1.34  37.6 %
=======  =========  =======  =======  ===========  ===========  =======

The slow corner is not closed, because its bands do not overlap (see the note
on the slow span). At tt the span inside a band is 1.35 to 1.51, still short of
1.55. At the speed that the range needs, the fixed part of the stage (switch
turn-on and the output inverter into the tap load) is about 45 % of the stage
delay at full current, and raising the current or starving both inverters
lowered the span further (see the stage notes). At tt and fast the overlap
still reaches 15 %, because the band ratios sit at 1.31 to 1.36.

Because D(3, 0) changes little from tt to fast, the schematic target of 2.9 to
3.25 ns at fast leaves D(3, 0) at 3.25 ns at tt, so the schematic line reaches
307 MHz at tt, not 300 MHz. The target assumes a 20 % slowdown on extraction.

The third attempt closed both ends (see the note on the slow span for the trials). The switch
devices of the starved inverter are twice as wide, the DAC's fixed part is halved to a span of 3
with the reference raised to keep the full-scale current, and the band steps are 15, 15.4 and
22 fF. Line bench, schematic, one corner at a time on that design:

=======  =========  =======  =======  ===========  ================  =======
corner   D(0, 255)  D(0, 0)  D(3, 0)  span         ratios at code 0  overlap
=======  =========  =======  =======  ===========  ================  =======
tt       1.166      2.147    3.914    1.84 - 1.96  1.21 - 1.24       75.5 %
slow     1.335      1.995    3.676    1.49 - 1.70  1.21 - 1.24       66.1 %
fast     1.098      2.159    3.640    1.96 - 2.02  1.15 - 1.23       77.6 %
=======  =========  =======  =======  ===========  ================  =======

D(3, 0) at fast now sits 9 % above 3.333 ns and 9 % below the 4 ns of 250 MHz, which leaves the
extraction slowdown of the drawn line to be measured and the band 3 step retuned to it.
