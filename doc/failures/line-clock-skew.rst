Replica clock leading tap0
==========================

After the stage's input devices were doubled for the slow corner, the model bench locked every
frequency about 34 ps short at tt and 36 ps short at slow (sweep_static_error_ps), so no lock
stayed within the 25 ps that lock_time asks for, although every frequency of the sweep locked. The
line bench printed clock_skew_ps of -28.5, -30.2 and -25.4 at tt, slow and fast: clk_rep rose
about 30 ps before tap0.

tap0 drives the first stage, whose input devices are now 10 and 5 um, while clk_rep drove only
its two tap buffers and its wire. The sampler compares tap8 with clk_rep, so the loop set
tap8 - clk_rep to T and left D short by the skew.

clk_rep now drives a dummy stage of its own, like tap8. The model bench then printed a clock skew
under 0.001 ps at tt and fast, a largest static error over the sweep of 7.0 ps at tt and 3.4 ps at
fast, and lock times at 300 MHz of 3.9 and 3.4 us.
