Top: clock gate slower than the data gates
==========================================

With the samplers clocked from tap0 through the en4 gate and every data tap through the same gate
held on, the detector bench at tt (ten mismatch samples under `signoff sim`, extracted line,
schematics elsewhere) gave a zero of 7.6 ps mean and 9.9 ps standard deviation, so |mean| + 3s is
37.4 ps against 20. The replica stages no longer enter the zero, since both compared edges pass
xrl. The bench's split of the ten samples:

==============  ===========  ==================
part            mean         standard deviation
==============  ===========  ==================
sampler         2.9 ps       9.7 ps
gates           4.4 ps       3.7 ps
tap buffers     0.4 ps       2.9 ps
tap0 drift      0.0 ps       0.1 ps
==============  ===========  ==================

The gate part is positive in every sample (0.0 to 12.0 ps), so about 4 ps of it is systematic:
clks drives eight real clock pins, while each data gate drives one real pin and seven lumped
dummies, whose first inverters are real and whose next gates and wiring are lumped and lighter.
The gate's output inverter (0.65/1.3 um, sized for a stage input) makes the load difference count,
since it takes about 100 ps at fast and 212 ps at slow into eight pins.

Fix
---

Not made. The dummies are to be sized again against the clock pins of the resized sampler, and the
gate's output inverter made stronger for the pin load or followed by the pin buffers, so that the
gate part is mismatch only. The sampler's own offset remains the largest part (design review G1).
