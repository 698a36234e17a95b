DAC output node below the planned range
=======================================

With the line's diode modelled as an 8 um by 0.5 um PMOS, the output node sits
0.77 to 0.93 V below vdd at full scale (0.21 V at slow, 0.27 V at tt, 0.35 V at
fast), not 0.45 to 0.8 V as planned. The 4 um cells then lose 6 to 7 % of their
current between a node at 0.8 V and one at 0.3 V. At slow the compression shows
as an INL of 7.8 LSB near mid-scale. The DAC stays monotonic.

The fix belongs to the line. A diode of about 16 um at the same length holds the
node about 0.8 V below vdd at 200 uA at slow.
