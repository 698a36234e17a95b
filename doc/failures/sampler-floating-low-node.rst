Sampler latch node left at mid-rail
===================================

With the inverted tap on the latch, a tap that rises just after the decision
turns the tap-side input device off after its latch node has started to fall.
That node then has no path to ground and stays near 0.5 V while the clock is
high, so the SR latch input sits near its threshold and q resolves slowly.

This is inherent to a StrongARM whose input changes during evaluation and is
not fixed in the present sampler. It shows up as a longer clock-to-q near
the flip point. The vref side never floats because vref is static.

In the present sampler each side has a vref device beside its signal device
(xcr on the tap side, xtr on the clock side), so the low latch node keeps a
path to the tail after the tap falls.
