Sampler decides long after the clock edge
=========================================

The first sampler was an eleven-device StrongARM latch with the tap on one
input device and vref on the other. At tt it still reported a risen tap when
the tap crossed vdd/2 more than 200 ps after the clock edge, so the flip point
lay outside the bracket of the sweep.

At a common mode of vdd/2 the vref device conducts only about 18 uA/um, and
the vref side needs well over 100 ps to pull its latch node down. A tap that
rises during that time conducts about 350 uA/um and wins the race. Wider
tail, wider input pair and a skewed pair each made the flip point later,
because the added capacitance slowed the vref side more than it helped.

The tap now drives a small inverter, and the inverted tap goes to the latch.
The tap side then starts strong and has to switch off before the latch
commits, so the aperture is set by the fast side of the race, and the inverter
delay takes back part of what remains. The x-node reset devices were removed
to stay within 20 devices, and the latch devices were made small because
the commit time is set by charge. The flip point fell to about 19 ps for an
80 ps tap edge and about -5 ps for a 200 ps edge at tt.

The inverter was later removed. The present sampler has a second input pair
that compares the clock with vref, so the tap and the clock pass through the
same aperture and only their mismatch remains (see sampler-aperture-load).
