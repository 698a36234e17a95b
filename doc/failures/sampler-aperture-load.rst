Sampler: decision offset from unequal internal clock and tap loads
==================================================================

The first two-pair StrongARM drove the tail, the four precharge gates and the
clock pair device from one internal clock node (ci). The tap side carried a
copy of those gates as fixed MOS capacitors on di. On tap-buffer edges (sampler
bench, schematic) the decision point was +3.9 ps at tt and +5.2 ps at slow,
with 0.02 ps of hysteresis.

Both pins had the same edge (53.5 ps, 20 to 80%) and crossed vdd/2 together,
but inside the sampler ci rose in 62.9 ps and di in 58.3 ps at tt. The tail
and precharge gates on ci see their drains move while the clock rises, and the
fixed dummy on di does not, so the tap side got its current a little earlier.

The tail and the precharge devices now have their own inverter (ct), and the
tap side has an identical inverter (dt) driving a copy of that load. di and ci
each carry exactly one pair gate and one wire. The decision point fell to
0.00 ps at tt, -0.05 ps at slow and 0.11 ps at fast, within the 0.5 ps
resolution of the bench.

These figures had the seven other samplers on the clock buffer stood in by
the same lumped dummy that loads each tap buffer. With seven real samplers on
the clock buffer, as in the top, the decision point is +2.90 ps at tt, +4.05 ps at
slow and +1.76 ps at fast, with at most 0.15 ps of hysteresis. The lumped dummy
(first inverters and the gates they drive, as fixed MOS capacitors) loads a
tap buffer less than real sampler pins load the clock buffer, whose second
stages switch, so the clock reaches the pairs a little later. A dummy whose
second stage switches as in the sampler would take this back.
