Loop at tt: q5 read low on a tap that fell 104 ps after the clock
=================================================================

A 520-cycle transistor run at tt (400 MHz, outside signoff, extracted line, the controller before
lock waited for a clean false-lock block) reached gear 2^5 at code 20 in band 0 and restarted band
search at 445 ns, as in the review's finding E1. The update log, which now keeps the whole word,
showed q5 = 0 from 225 ns on: the false-lock check missed in every sample, so the harmonic flag
was true to the word. slow and fast locked in the same runs and held.

Cause
-----

A 40-cycle run of the top at band 0, code 20 (D = T + 10 ps), which saved tapb5, tapb8, clks and
q5, put tapb5's fall 104.5 ps after the clks rise at the sampler's pins, so tap5 was high at the
clock with a margin that the word-margin bench also reports. Yet q5 fell to 0 once the line had
settled and stayed there.

The sampler decides on whichever of its tap and clock pairs rises first. When the tap is high
before the clock, both pairs end up on, the two sides draw about equal current, and the latch
regenerates only from the short lead that the tap had while the clock rose. A tap that falls
before the latch has resolved hands the decision to the clock side. In a testbench of one
sampler behind tap buffers, a falling tap was read high only when it fell 100 ps (tt), 140 ps
(slow) or 65 ps (fast) after the clock; a rising tap flips the decision within a few ps of the
clock, which is the edge the detector (q8) is built for. The line's lost high time leaves tap5
only about 100 ps past the clock at the low codes of band 0 at tt, so q5 failed there first.

A word sampler with the clock pair's gate on vref (a plain level comparator) was tried in the
same testbench. It needed a falling tap 60 ps after the clock at tt and held a rising tap as low
for up to 170 ps after the clock, so it was not used.

Fix
---

q5 and q6, the word bits that expect a high tap which falls after the clock, sample the inverted
tap through an inverter sized like the sampler's pin inverter, and the top takes the sampler's
complement output. The edge that decides them is then a rising one. The same 40-cycle run on the
changed top read q5 = 1 at every clock with the same 104.5 ps at the pins. The samplers of the
detector and of the other word bits are unchanged, so the model's detector parameters and the
line's loads are unchanged too.

The line's duty (row line_duty) still sets how much of T/8 these bits keep.
