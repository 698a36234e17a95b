Delay line: band capacitors on the first edge
=============================================

With a band bit low, the bottom plate of its capacitor floats on the drain of the
off switch. It starts at 0 V, so the first falling edge of the node drives the
bottom plate below ground, the switch conducts in reverse and the whole capacitor
loads the node. Delays measured on the first edge were up to 40 % long in band 0.
After a few edges the bottom plate settles to a swing between about -0.4 V and
0.8 V and the switch stays off.

The line bench measures on the third rising edge of a running 400 MHz clock. The
band switches are kept at 1 um, because the off switch junction in series with the
capacitor is the remaining load of an unselected capacitor. Note that the first
edges after a band change or a start from rest are slower than the steady state.
