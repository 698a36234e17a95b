DAC steering switches dumping charge on ibias
=============================================

The first current-steering cells sent the unused current straight to vdd. A cell's
cascode drain then sat at about 0.7 V while steered away and at ibias (about 0.46 V
at tt) while steered to the line. Every cell that turned on discharged that node
into ibias, so the sink current, averaged over each reference period, dipped for one
period after each update. In the dac bench at tt (band 1, line without bias
decoupling) the dip was 176 % of the step at 32 to 31 and 202 % at 128 to 127,
where four binary cells turn on at once, and the line's delay overshot a one-code
step by up to 16 %. The charge is about 2 fC a step.

The unused current now goes to a dummy PMOS diode of half the line's diode width,
and the cascodes share their drains between finger pairs. The dummy node still
sits 52 to 80 mV below ibias at codes 31 and 32 and 57 to 93 mV above it at 127
and 128 (operating points at tt, slow and fast with the line's diode as the load), since its current falls as the code rises while the
line's rises. With the line's bias decoupling in place the dip is 57 % of the step
at 32 to 31 and 167 % at 128 to 127 in the sink current, while the line's delay
overshoots by at most 5.7 % and moves the wrong way by at most 3.5 % (tt). An
amplifier that holds the dummy node at ibias would remove the rest.
