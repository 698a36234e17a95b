Delay line: bias ripple on the tap spacing
==========================================

With about 1 pF of decoupling on each bias line, the first and last tap
spacings were 10 to 12 ps shorter than the six between them on the taps bench
at tt without mismatch (400 MHz, band 2, code 37): 302.4, 315.0, 316.6, 319.4,
312.6, 312.8, 314.9 and 303.0 ps, a spacing error of 10.1 ps before any
mismatch. At D = T the last stage switches together with the next reference
edge through both gates and both replica stages, and every stage's switching
kicks pbias and nbias through the starving devices' gate capacitance.

Adding the top's 20 pF of supply decoupling to the bench changed the error
only to 8.6 ps, while 10 pF on each bias line brought it to 3.0 ps. That much
decoupling made the line take over 60 ns to follow a code step. The line now
carries about 2 pF on pbias and 4 pF on nbias, which sets every rising tap. With
the kit's mismatch at tt the taps bench then gives 4.3 to 8.0 ps over seeds 1
to 10 (band 3), with spacings from 305.6 to 320.4 ps against 312.5 ps.
