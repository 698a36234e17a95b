Top: en4 moving while tapb0 is high
===================================

The samplers' clock now comes from tap0's own path: tap0's sampler buffer drives the en4 gate,
whose output is clks, and every data tap passes the same gate held on. With div4 still clocked on
the reference's falling edges, en4 changes one divider delay after a reference fall, while tapb0
falls the line gate, the replica stage and a buffer after it. Short runs of the top at a fixed code
(outside signoff, extracted line, schematics elsewhere, from the operating point, 36 to 64 reference
cycles) gave these delays:

==============  ========================  ==========================  ==========================
run             reference fall to tapb0   divider clock to en4        en4 edge against tapb0 fall
==============  ========================  ==========================  ==========================
300 MHz, slow   843 ps                    508 ps rise, 572 ps fall    303 ps before
533 MHz, slow   676 ps                    506 ps rise, 572 ps fall    137 ps before
533 MHz, fast   406 ps                    237 ps rise, 271 ps fall    152 ps before
==============  ========================  ==========================  ==========================

The divider's delay was measured from its clock in the fixed wiring below, and the last column
applies it to the reference's falls; no run was made with div4 on the reference. On the reference
en4 would therefore rise while the tapb0 pulse before the sampled one is still
high and add a short clks pulse, which fires every sampler early, and fall inside the sampled
pulse and cut it.

Fix
---

div4 is clocked by tapk0, the clkout side's buffer on tap0, which was a load-only buffer, so the
tap's load does not change. en4 then moves one divider delay after tapb0 falls whatever the line's
delay, and clk_upd moves with clks, so the controller still registers each decision at the first
clk_upd rise after it (2.95 ns after clks at 533 MHz fast, 3.15 ns at 533 MHz slow and 5.32 ns
at 300 MHz slow, with the next decision 4T later). In the same runs en4 moved at least 519, 517
and 243 ps after a tapb0 fall and at least 1067, 324 and 674 ps before the next tapb0 rise (300
and 533 MHz slow, 533 MHz fast), and clks rose exactly every fourth period with its whole pulse
and no other excursion above 2 mV.

Since en4 is now centred on tap0 rather than on the reference, a check that counts reference
edges inside en4 no longer describes the gate: at 533 MHz slow en4 opens about 250 ps after the
reference edge whose tap0 edge it passes. The loop bench counts tapb0 rises inside each en4 pulse.
