Delay line: short first tap spacing
===================================

The first stage (tap0 to tap1) was 23 ps faster than the other seven at
400 MHz. tap0 drove only the next stage and its wire, while tap1 to tap8 also
drove a tap buffer and two interpolator inputs, so the first stage saw a sharper
input edge. A tap buffer and 6 fF on tap0 inside the line brought the spacings
within 2.5 ps on the line bench, but the assembled top still had interpolator
loads on tap1 to tap8 only, and those loads moved with the strobe select: the
first spacing was 32 ps short at tt and the line moved 10 ps between selects.

Every tap, tap0 and clk_rep included, now drives exactly two tap buffers in the
top, one towards the samplers and one towards the interpolators, and the line
bench loads its taps with the same two tap buffers. No tap sees an interpolator
input, so the stage loads no longer depend on the strobe select.
