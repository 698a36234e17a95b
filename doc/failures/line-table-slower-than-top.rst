Line table slower than the assembled top
========================================

At tt the committed line table (the model bench's characterisation of the extracted line at
400 MHz) gives a delay 35 to 44 ps longer than the assembled top at the same band and code. The
interpolator bench's walk run found D - T = -43.9 ps at code 26 in band 0, where the table put
D = T. The loop and interpolator benches were not misled, because both measure the top's own
delay in their first run and move the code before the runs that they judge.

The cause has not been found. The line deck of the line bench ties the enable of the clock gate
to vdd, where the top drives it from the controller's enable; gating it as the top does changed
the delay by less than 1 ps, so that difference is not the cause. Until the cause is found, the
model's absolute delays at tt carry this offset, and the loop bench's preset is corrected on the
top as the failure note "Loop preset from the line table" describes.

The tuning run of this release, which uses the same table function on the line bench's own deck, gives D(0, 255) = 1.528 ns at tt where the line bench's figure is 1.508 ns, and D(3, 0) = 3.736 ns at fast against 3.702 ns. Part of the offset may therefore lie in how the table is read rather than in the top; this has not been checked.
