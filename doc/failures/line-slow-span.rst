Delay line: band span at the slow corner
========================================

At the slow corner the span inside a band is 1.14 to 1.24, against 1.35 to
1.51 at tt and 1.48 to 1.57 at fast, so adjacent bands do not overlap (least
overlap -92.8 %) on the line bench. D(0, 255) is 1.298 ns and D(0, 0) is
1.476 ns, so band 0 alone moves by only 0.18 ns over the whole code range. The
tuning curves at slow leave two gaps in the range: 1.941 to 2.089 ns between
bands 1 and 2 (479 to 515 MHz) and 2.520 to 2.665 ns between bands 2 and 3
(375 to 397 MHz). At 400 MHz band search passes band 3 at code 16, whose
fastest delay (2.66 ns) is longer than the period, so the loop cannot lock at
400 MHz at slow.

Two things meet at this corner. The DAC sinks 129 uA at code 0 and 238 uA at
code 255 at slow (100 and 191 uA at tt, 87 and 168 uA at fast, operating point
with the line's diode), so the starving current is largest where the
unstarved part of the stage is slowest. The starved part of the delay shrinks
and the fixed part grows, and the span falls.

Trials on band 0 at slow (14-cycle runs from the operating point, D in ns at
codes 255 and 0):

=========================================  =====  =====  =====
change                                     c255   c0     span
=========================================  =====  =====  =====
line as it stands                          1.293  1.481  1.15
starving nmos 24 um instead of 16 um       1.242  1.418  1.14
mirror ratio 1.6 instead of 2.13           1.349  1.637  1.21
switch devices 8 and 4 um, not 5 and 2.5   1.297  1.563  1.21
=========================================  =====  =====  =====

The wider starving nmos does not help, so its saturation is not the limit. A
lower ratio or larger switch devices help a little at slow, and larger switch
devices raise the span at tt to 1.43, but both slow the line at tt and fast by
about 13 %, which moves D(3, 0) at fast past 3.25 ns. No change was kept. A DAC
whose current does not rise at slow, or a stage whose fixed part tracks the
process less, is needed to close this corner.

Fix
---

Operating points at slow showed that at the top codes the 5 um and 2.5 um switch devices of the
starved inverter (0.13 um long) carried about 0.5 mA with a large drop, so they, not the starving
devices, set the current. The wider starving nmos of the trials above could not help for that
reason. Three changes closed the corner, tried first on 8-update holds of band 0 and band 3
(D in ns at codes 255 and 0):

============================================================  =====  =====  =====
change, at slow                                               c255   c0     span
============================================================  =====  =====  =====
line as it stood                                              1.292  1.471  1.14
DAC fixed part 128 instead of 256 fingers (span 3)            1.351  1.979  1.46
the same with the reference raised to 16.6 uA                 1.301  1.736  1.33
both, and switch devices of 10 and 5 um                       1.317  1.960  1.49
============================================================  =====  =====  =====

The last row was kept, and the band steps were then cut to about 1.2 (15, 15.4 and 22 fF)
because the span at tt and fast rose to near 2. On the line bench the span in a band at slow is
now 1.49 to 1.70 and the least overlap is 66.1 % (tt 75.5 %, fast 77.6 %).
