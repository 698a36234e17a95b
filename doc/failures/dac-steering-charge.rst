DAC steering switches dumping charge on ibias
=============================================

The first current-steering cells sent the unused current straight to vdd. A cell's
cascode drain then sat at about 0.7 V while steered away and at ibias (about 0.46 V
at tt) while steered to the line. Every cell that turned on discharged that node
into ibias, so the sink current, averaged over each reference period, dipped for one
period after each update. On the assembled line at tt (band 1) the dip was 176 % of
the step at 32 to 31 and 202 % at 128 to 127, where four binary cells turn on at
once. The line's delay barely showed it, because the line's bias filters a charge
of about 2 fC, but it was the largest error left in the DAC itself.

The unused current now goes to a dummy PMOS diode of half the line's diode width,
which sits within about 0.15 V of ibias over the code range, and the cascodes share
their drains between finger pairs. The dip fell to 55 % at 32 to 31 and 165 % at
128 to 127, which is about 1 fC and is no longer seen in the line's delay beyond
the bench's noise.
