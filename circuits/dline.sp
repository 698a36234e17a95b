.subckt dline vdd vss line_in clk_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 clk_rep ibias b0 b1

* bias mirrors, every starving device carries 2.13 times the ibias sink current
xdp ibias ibias vdd vdd sg13_lv_pmos w=15u l=0.5u ng=4 as=3.975p ad=2.85p ps=24.62u pd=16.52u ; 15 against the stage's 32 um sets the line's share of the dac current
xmp nbias ibias vdd vdd sg13_lv_pmos w=15u l=0.5u ng=4 as=3.975p ad=2.85p ps=24.62u pd=16.52u ; copies ibias into the n diode
xdn nbias nbias vss vss sg13_lv_nmos w=7.5u l=0.5u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u ; 7.5 against the stage's 16 um, the same ratio

* bias decoupling
* nbias sets every rising tap and gets the larger share. with 1 pF on each, the ripple of eleven
* stages switching on one edge bent the first and last tap spacings by 10 ps, and with 8 pF the
* line took over 60 ns to follow a code step. these settle in about 8 ns, one update at 533 MHz
xcp vdd ibias vdd vdd sg13_lv_pmos w=80u l=2u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u ; about 2 pF
xcn vss nbias vss vss sg13_lv_nmos w=160u l=2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u ; about 4 pF

* band bit buffers
* the controller drives b0 and b1 through a bridge, so each bit lands on a gate first
xpb0a b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb0a b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb0b b0i b0n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb0b b0i b0n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb1a b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb1a b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb1b b1i b1n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb1b b1i b1n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica stages for the line and the sampler clock
xrl vdd vss line_in tap0 ibias nbias b0i b1i stage
xrc vdd vss clk_in clk_rep ibias nbias b0i b1i stage

* eight delay stages
xs1 vdd vss tap0 tap1 ibias nbias b0i b1i stage
xs2 vdd vss tap1 tap2 ibias nbias b0i b1i stage
xs3 vdd vss tap2 tap3 ibias nbias b0i b1i stage
xs4 vdd vss tap3 tap4 ibias nbias b0i b1i stage
xs5 vdd vss tap4 tap5 ibias nbias b0i b1i stage
xs6 vdd vss tap5 tap6 ibias nbias b0i b1i stage
xs7 vdd vss tap6 tap7 ibias nbias b0i b1i stage
xs8 vdd vss tap7 tap8 ibias nbias b0i b1i stage

* dummy stages give tap8 and clk_rep the next-stage load of every other tap
* without the second, clk_rep led tap0 by about 30 ps and the model locked that much short
xsd vdd vss tap8 dummy ibias nbias b0i b1i stage
xsdc vdd vss clk_rep dummy_clk ibias nbias b0i b1i stage

.ends dline
