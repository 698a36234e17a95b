selret: weak pick pull-up left a runt on bank A's clock
=======================================================

With 5 um stacks and a 0.5 um pull-up on each pick node, the pick node took
610 ps to rise after the selected tap fell (unit testbench, slow, 533 MHz).
The launch clock stayed high for most of the period, its low phase lasted
about 300 ps, and at the end of the clock chain bank A's clock had only a
46 ps runt, so bank A never loaded and no move reached the interpolator.

The stacks are 4 um and the pull-ups 1.0 um, and the pick node now rises
195 ps after the tap falls at slow. The pull-up sets only the falling edge of
the launch clock, which is not timed against the taps, and it draws current
only while the selected tap is high.
