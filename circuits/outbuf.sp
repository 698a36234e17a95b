.subckt outbuf vdd vss in out

* fanout 4.4 chain from a minimum inverter into the 0.4 pF tree
xn1 a in vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum width, the interpolator output sees about 1.4 fF
xp1 a in vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; three times xn1, the small stages need the extra pull-up to balance rise and fall delay
xn2 b a vss vss sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u ; 4.4 times stage 1
xp2 b a vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; 2.75 times xn2, for the balance of xp1
xn3 c b vss vss sg13_lv_nmos w=2.9u l=0.13u as=0.986p ad=0.986p ps=6.48u pd=6.48u ; 4.4 times stage 2
xp3 c b vdd vdd sg13_lv_pmos w=6.65u l=0.13u ng=2 as=2.261p ad=1.264p ps=14.66u pd=7.41u ; 2.3 times xn3
xn4 out c vss vss sg13_lv_nmos w=12.9u l=0.13u ng=4 as=3.419p ad=2.451p ps=21.47u pd=14.42u ; 4.4 times stage 3, the last stage drives the tree directly
xp4 out c vdd vdd sg13_lv_pmos w=29.65u l=0.13u ng=6 as=7.116p ad=5.633p ps=42.41u pd=31.93u ; 2.3 times xn4, near-end rise within 100 ps at tt

* wire
xcwa a vss cparasitic c=5f ; local wires between the stages
xcwb b vss cparasitic c=5f ; as xcwa
xcwc c vss cparasitic c=5f ; as xcwa
xcwo out vss cparasitic c=10f ; to the tree's first branch

.ends outbuf
