.subckt gate vdd vss in en out

* nand, in on the top of the stack
xna nand in stack vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; two-high stack with the pull-down of a fanout 3 inverter
xnb stack en vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; en is static across the passed edge, so the stack node is already low
xpa nand in vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; pull-up matched to the stack
xpb nand en vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; matches xpa

* output inverter
xn out nand vss vss sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u ; fanout 3 into the 4 fF stage input and its wire
xp out nand vdd vdd sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u ; twice xn for equal edges into the line

* wire
xcwn nand vss cparasitic c=5f
xcwo out vss cparasitic c=10f

.ends gate
