.subckt tapbuf vdd vss in out
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small input, about 4 fF on the tap against the next stage's 17 fF
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the pmos, switching near vdd/2
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same size as the first, the load is a sampler input or an interpolator tree
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the pmos
xwm mid vss cparasitic c=5f ; wire estimate inside the buffer
xwo out vss cparasitic c=10f ; wire estimate to the sampler or interpolator
.ends tapbuf
