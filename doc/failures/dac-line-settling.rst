Line delay slower than the DAC after a one-code step
=====================================================

In the dac bench at tt (band 1, 400 MHz, line with 2 pF on ibias and 4 pF on
nbias) a one-code step moves the line's delay the right way and without ringing,
but the delay takes 1.2 to 13.9 ns to come within a quarter of the step. The delay
of rising edges is the slow one: 31 to 32 takes 13.9 ns on rising edges and 8.5 ns
on falling edges, 32 to 31 takes 12.4 ns and 6.5 ns, and 127 to 128 takes 12.7 ns
and 8.0 ns. The worst step takes 16.7 ns at slow and 16.6 ns at fast. Half an
update at 533 MHz is 3.75 ns.

The DAC is not the limit. Its sink current, averaged over each reference period to
remove the line's own switching ripple, reaches its new value within 2.9 ns of the
clk_upd edge in every one-code step at tt (3.1 ns at slow, 2.8 ns at fast), a
figure limited by the 2.5 ns averaging. The rest is the line's bias network: the
ibias node against its diode, and nbias behind its mirror, each with the
decoupling that holds down the stages' switching ripple. Settling within half an
update needs those time constants to come down to about 2.5 ns, through stronger
diodes or less decoupling, and that belongs to the line.
