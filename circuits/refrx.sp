.subckt refrx vdd vss in out

* input inverter, threshold at vdd/2
xn1 mid in vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; fanout 3 into the second inverter and its wire
xp1 mid in vdd vdd sg13_lv_pmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u ; 1.44 times xn1, equal currents at vgs = vds = vdd/2

* output inverter
xn2 out mid vss vss sg13_lv_nmos w=1.55u l=0.13u as=0.527p ad=0.527p ps=3.78u pd=3.78u ; fanout 3 into two gate inputs, the div4 clock and the wire
xp2 out mid vdd vdd sg13_lv_pmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u ; same ratio as the first inverter, so its edge skew cancels

* wire
xcwm mid vss cparasitic c=5f
xcwo out vss cparasitic c=10f

.ends refrx
