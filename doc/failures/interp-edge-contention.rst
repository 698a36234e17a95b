interp: integrating capacitor against INL and delay
===================================================

Between the early and the late edge, the units still on the late edge fight the ones that have switched, so the crossing is only linear in the code when the integrating node is still far from mid-rail when the late edge arrives. With a 5 um MIM side the rising-edge INL was 9.7 ps at tt (6.5 um gave 4.4 ps, 7.5 um gave 2.4 ps, 8 um gave 1.6 ps) while the fixed delay grew from 528 to 690 ps. The 7.5 um side was kept because it holds the rising-edge INL to 8.3 ps at the fast corner and 6.8 ps at 300 MHz. Widening the unit PMOS to equal the NMOS current raised the fast-corner rising INL to 14 ps, so the PMOS stays at about 60% of the NMOS current and the falling edge is the less linear one.
