Sampler: larger pin inverters raise the nominal offset
======================================================

The sampler's decision offset under mismatch is set mostly by the nmos of its two pin inverters
(0.3/0.6 um), which pull dn and cn down on the rising edge that decides. Two pin sizes were tried
with the two-pair StrongARM, its second inverters and its tail clock inverter at their old sizes.
The pin dummies behind each data gate, in the top and in the sampler bench, were resized to match.

======  ==============  ==============  ===========  ===========  ===========
sizing  pin nmos/pmos   spread at slow  offset slow  offset tt    offset fast
======  ==============  ==============  ===========  ===========  ===========
skewed  1.6/0.4 um      8.9 ps (7)      10.91 ps     7.81 ps      4.77 ps
even    1.0/2.0 um      8.0 ps (5)      14.15 ps     9.64 ps      6.39 ps
======  ==============  ==============  ===========  ===========  ===========

The spread is the standard deviation of the decision point after a low decision, with the
kit's mismatch on the sampler's own devices and the seven neighbours on the clock gate lumped
(seeds from 1, sample count in parentheses). Over seeds 1 to 5 the skewed pin gave 7.8 ps. The old
sampler gave 11.1 ps over four seeds on the earlier deck of the sampler bench. The offsets are
nominal, those of the skewed pin from the sampler bench under `signoff sim` and those of the even
pin from the same deck outside signoff. Hysteresis stayed at 0.44 ps or less in every run.

The peak supply current on the clock edge was taken on a deck of the sampler alone, its pins
driven by 60 ps voltage ramps (tap 20 ps ahead of the clock), against 0.33, 0.49 and 0.69 mA for the
old sampler at slow, tt and fast:

======  ========  ========  ========  ================
sizing  slow      tt        fast      against the old
======  ========  ========  ========  ================
skewed  0.52 mA   0.75 mA   1.05 mA   1.53 to 1.56
even    0.48 mA   0.69 mA   0.96 mA   1.40 to 1.44
======  ========  ========  ========  ================

The StrongARM was not changed, so the rise is the pin inverters' own current on a fast edge.
The charge drawn over the cycle stayed within 3% of the old sampler's.

Neither sizing meets the 5 ps offset row at slow and tt, nor a peak current within 1.3 times
the old sampler's. The nominal offset follows the pin's gate width (0.9 um before, 2.0 um skewed,
3.0 um even) rather than its switching threshold, since the even pin is worse than the skewed one.
Each gate cell drives eight pins through a 0.65/1.3 um output inverter, so larger pins stretch the
pin edges, and the clock edge stretches more than the data edge (10 to 90%, 189 against 163 ps for
the skewed pin at fast and 468 against 409 ps for the even pin at slow). The likely cause is the
load difference between the eight real clock pins and the lumped dummies behind each data gate,
whose second stages do not switch, which costs more time on slower edges. The edges of the old pin
were not measured on this deck.

Fix
---

Not made, and the sampler keeps its 0.3/0.6 um pins. A larger pin needs a stronger output
inverter in the gate cell, or a pin buffer of its own, so that the pin edges stay near their
present rate. The spread also shows that the pin alone is not enough. With the StrongARM at its
old size, the latch nmos, the pair's signal devices and the second inverters' pmos remain, and
the earlier sensitivities at slow (0.24, 0.21 and 0.35 ps/mV) weighted by the kit's threshold
mismatch put their share near 7 ps. Those devices must grow as well, which raises the clock-edge
current further.
