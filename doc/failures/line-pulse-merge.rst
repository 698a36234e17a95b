Line pulses merging in the benches
==================================

With the DAC span of 3 the line bench stopped at slow and tt with "a stage into tap8 takes over
1.25 ns". Its band runs at 400 MHz stepped the code from 0 to 255 in one update. In band 3 the
delay then fell by up to 1.5 ns within a few ns, and the falling edge of each pulse caught up with
its rising edge along the line (tap7's high time fell from 1.08 ns to 0.24 ns at slow). The band
runs now go from code 0 to 255 through codes 48 and 128.

The model bench then stopped at fast in the line's settling run, which stepped through the bands
at 533 MHz. In band 3 at code 16 the line is 3.5 ns long there, near two periods, and the high time
grew by about 60 ps a stage until the pulses merged at tap6. That point is outside the capture
range and never reached in operation. The settling run is now made at 400 MHz, and its time is
still counted in updates at 533 MHz.

The high time also drifts along the line where the loop does operate. At 400 MHz it shrinks by
10 to 34 ps a stage at tt and by up to 22 ps a stage at slow and fast (bands 0 and 3, codes 255
and 16, six-update holds). A stronger output nmos (3 um) made it worse, by 14 to 48 ps a stage.
It sets no row today, because the sampler and the interpolator use rising edges, but the strobe's
duty cycle follows it. It has not been corrected.
