Delay line: short first tap spacing
===================================

The first stage (tap0 to tap1) was 23 ps faster than the other seven at 400 MHz.
tap0 drove only the next stage and its wire, while tap1 to tap8 also drive a tap
buffer and two interpolator inputs, so the first stage saw a sharper input edge.

tap0 now carries a tap buffer and 6 fF inside the line, and clk_rep carries an
inverter of stage input size and 6 fF (its own tap buffer is outside). tap0 and
clk_rep then see the load of a tap, and the spacings agree within 2.5 ps.
