Delay line: band capacitors on the first edge
=============================================

With a band bit low, the bottom plate of its capacitor floated on the drain of
the off switch. It started at 0 V, so the first falling edge of the node drove
the bottom plate below ground, the switch conducted in reverse and the whole
capacitor loaded the node. Delays measured on the first edge were up to 40 %
long in band 0. After a few edges the bottom plate settled to a swing between
about -0.4 V and 0.8 V, and the first edges after every band change came 7 to
12 ps short for about 20 ns.

An unselected capacitor is now shorted across by small pmos switches from its
bottom plate to mid (two in series where either bit selects it, two in parallel
where both bits must). The plate is reset to mid on every high phase and follows
mid through the discharged capacitor on the low phase, so it never leaves the
supply range and the capacitor holds no charge to release after a band change.
A selected capacitor has its plate on vss through the nmos switches, whose
series and parallel pairs decode the two band bits into three thermometer steps.
