.subckt dline vdd vss line_in clk_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 clk_rep ibias b0 b1

* bias mirrors, every starving device carries 2.13 times the ibias sink current
xdp ibias ibias vdd vdd sg13_lv_pmos w=15u l=0.5u ng=4 as=3.975p ad=2.85p ps=24.62u pd=16.52u ; the line's p diode: 15 against the stage's 32 um sets the line's share of the dac current
xmp nbias ibias vdd vdd sg13_lv_pmos w=15u l=0.5u ng=4 as=3.975p ad=2.85p ps=24.62u pd=16.52u ; as xdp, so it copies ibias one to one into the n diode
xdn nbias nbias vss vss sg13_lv_nmos w=7.5u l=0.5u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u ; 7.5 against the stage's 16 um, the same ratio as the p side

* bias decoupling
* the two nodes hold the bias against the kick of eleven stages switching on one edge, and the
* larger share goes to nbias, which sets every rising tap. they also set how long the line takes
* to follow a code step, which the DAC bench measures (dac_settle)
xcp vdd ibias vdd vdd sg13_lv_pmos w=80u l=2u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u ; about 2 pF in inversion; 2 um keeps its gate area out of the way of the rails
xcn vss nbias vss vss sg13_lv_nmos w=160u l=2u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u ; about 4 pF in strong inversion, less at low codes where nbias is near threshold

* band bit buffers
* the controller drives b0 and b1 through a bridge, so each bit lands on a gate first and the
* twenty switch gates of the line load these buffers, not the controller
xpb0a b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small first inverter: one gate load on the bridge
xnb0a b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half of xpb0a for the mobility
xpb0b b0i b0n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the first, drives the switches of ten stages
xnb0b b0i b0n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of xpb0b
xpb1a b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xpb0a
xnb1a b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xnb0a
xpb1b b1i b1n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xpb0b
xnb1b b1i b1n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xnb0b

* replica stages for the line and the sampler clock: the same stage before tap0 and clk_rep gives
* both the same edge shape and the same bias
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

* dummy stages give tap8 and clk_rep the next-stage load of every other tap, so that the sampler
* compares tap8 with a clock edge shaped as tap0's
xsd vdd vss tap8 dummy ibias nbias b0i b1i stage
xsdc vdd vss clk_rep dummy_clk ibias nbias b0i b1i stage

.ends dline
