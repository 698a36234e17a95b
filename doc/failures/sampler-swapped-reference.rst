Sampler: data and reference swapped do not invert the decision
==============================================================

With the two-pair sampler, the gates of the tap pair swapped (xtd on vref,
xtr on di) leave q at 0 for every skew from -500 to +500 ps at tt (sampler
bench, schematic), so the bench stops with no sign instead of measuring
sign = -1. The tap side then holds two vref devices, which conduct little at
vdd/2, while the clock side holds the clock device, which conducts fully once
the clock has risen. The clock side wins whatever the tap does.

The same swap at the instance pins puts the tap on both vref devices, which
cancel, so the decision again does not depend on the tap.

The planted fault tests/faults/swapped_inputs.patch therefore swaps the tap
and the clock on the two pairs. The sampler bench then measures sign = -1
with the decision point unchanged (2.90 ps offset, 0.01 ps hysteresis at tt,
sampler bench on a patched copy of the project).
