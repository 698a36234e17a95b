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

The lumped dummies carry the static gate load of seven pins but not the Miller charge of their
second stages, which switch in a real sampler. On the sampler bench's deck at slow (outside
signoff) the data pin's 10 to 90% rise was 176.0 ps against 188.7 ps on clks, and the sampler's
decision point read 6.10 ps, over the 5 ps of its row, where the previous wiring had given 4.05 ps.
A capacitor on each data pin was tried at 1.5, 2.5 and 3.5 fF: the rise became 188.0, 196.1 and
204.1 ps and the decision point +1.18, -1.76 and -5.27 ps. 1.5 fF, which gives the data pin the
clock pin's edge, now sits on every data gate output of the top (xdc1 to xdc8), on the sampler
bench's dummy and on the line bench's pin loads. The decision point moves about 3 ps for each fF
of mismatch at slow, so the wiring of the clock and data pins must be matched as closely when the
top is drawn.
