Delay line: range and band span
===============================

The first line missed its range on the schematic. Band 0 at the top DAC current
took 1.95 ns at the slow corner on the line bench (2.57 ns in the assembled top,
target 1.49 ns), band 3 at the bottom current took 2.65 ns at the fast corner
(target 2.9 ns to 3.25 ns), and the span inside a band was 1.16 to 1.38 against
1.55 to 1.6. The two additive band bits gave band ratios of 1.16, 1.39 and 1.09,
and bands 1 and 2 did not overlap.

Most of the stage delay was not set by the starving current. The kit's nmos is
weak near threshold (about 24 uA/um at a gate drive of 0.6 V), so a rising tap
waits for mid to fall well below vdd/2, and the starving nmos (16 um by 0.7 um
at the DAC's current) sat in triode as its rail rose. The charge held on that
rail then drained into mid instead of being starved.

The stage now starves its first inverter only. The starving nmos is 16 um by
0.5 um at twice the DAC current, which keeps its saturation voltage near 0.2 V,
and the switch devices pass the current with little drop. The second inverter
is plain and sized for a threshold near vdd/2, so the tap edge is sharp and
rising and falling delays match. The band capacitors sit on mid as three
thermometer steps (18.5, 20.5 and 42 fF) decoded from the two band bits by
series and parallel switches, so band 3's step is set on its own.

Schematic line bench figures, D in ns:

========  ============  ============  ============  ============
corner    D(0, 255)     D(0, 0)       D(3, 0)       least span
========  ============  ============  ============  ============
first     2.571 (slow)  3.181 (slow)  2.919 (fast)  1.16
========  ============  ============  ============  ============

The span inside a band is still short of 1.55 (about 1.4 to 1.48 at tt). At the
delay that the range needs, the fixed part of the stage (switch turn-on and the
output inverter into the tap load) is about 45 % of the stage delay at full
current. Raising the current or starving both inverters lowered the span
further (see the stage notes). The range targets are met with this span because
the band steps are set near the low end of their allowed ratio.
