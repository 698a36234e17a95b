.subckt stage vdd vss in out pbias nbias b0 b1
* first starved inverter
xsp1 vp1 pbias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xip1 mid in vp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin1 mid in vn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn1 vn1 nbias vss vss sg13_lv_nmos w=16u l=0.7u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* second starved inverter, twice as wide for the tap load
xsp2 vp2 pbias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xip2 out mid vp2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin2 out mid vn2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsn2 vn2 nbias vss vss sg13_lv_nmos w=16u l=0.7u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* band capacitors, 5.4 fF on b0 and 19.4 fF on b1
xcm0 mid bm0 cap_cmim w=1.84u l=1.84u
xsm0 bm0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm1 mid bm1 cap_cmim w=3.54u l=3.54u
xsm1 bm1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xco0 out bo0 cap_cmim w=1.84u l=1.84u
xso0 bo0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xco1 out bo1 cap_cmim w=3.54u l=3.54u
xso1 bo1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xwm mid vss cparasitic c=5f
.ends stage
