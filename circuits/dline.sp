.subckt dline vdd vss line_in clk_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 clk_rep ibias b0 b1

* bias mirrors
* the dac's node carries only xdp and xmp. the stages' gates sit on the wide diodes xdn and xdq,
* at four and eight times the sink current
xdp ibias ibias vdd vdd sg13_lv_pmos w=15u l=0.5u ng=4 as=3.975p ad=2.85p ps=24.62u pd=16.52u ; sets the line's share of the dac current
xmp nbias ibias vdd vdd sg13_lv_pmos w=60u l=0.5u ng=16 as=12.525p ad=11.4p ps=74.18u pd=66.08u ; four times xdp into the n diode
xdn nbias nbias vss vss sg13_lv_nmos w=30u l=0.5u ng=8 as=6.825p ad=5.7p ps=41.14u pd=33.04u ; the stage's 16 um against 30 gives 2.13 times the sink current
xmn pbias nbias vss vss sg13_lv_nmos w=60u l=0.5u ng=16 as=12.525p ad=11.4p ps=74.18u pd=66.08u ; twice xdn, since pbias carries the larger gates and comes last
xdq pbias pbias vdd vdd sg13_lv_pmos w=120u l=0.5u ng=32 as=23.925p ad=22.8p ps=140.26u pd=132.16u ; the stage's 32 um against 120, the same ratio

* bias decoupling
* without it the ripple of eleven stages switching on one edge shortened the first and last tap
* spacings to 294 and 301 ps (spacing error 18.6 ps with mismatch), and with it a one-code step
* settles about 1.3 ns later. nbias sets every rising tap and gets the larger share
xcp vdd pbias vdd vdd sg13_lv_pmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; about 1 pF
xcn vss nbias vss vss sg13_lv_nmos w=80u l=2u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u ; about 2 pF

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
xrl vdd vss line_in tap0 pbias nbias b0i b1i stage
xrc vdd vss clk_in clk_rep pbias nbias b0i b1i stage

* eight delay stages
xs1 vdd vss tap0 tap1 pbias nbias b0i b1i stage
xs2 vdd vss tap1 tap2 pbias nbias b0i b1i stage
xs3 vdd vss tap2 tap3 pbias nbias b0i b1i stage
xs4 vdd vss tap3 tap4 pbias nbias b0i b1i stage
xs5 vdd vss tap4 tap5 pbias nbias b0i b1i stage
xs6 vdd vss tap5 tap6 pbias nbias b0i b1i stage
xs7 vdd vss tap6 tap7 pbias nbias b0i b1i stage
xs8 vdd vss tap7 tap8 pbias nbias b0i b1i stage

* dummy stages give tap8 and clk_rep the next-stage load of every other tap
* without the second, clk_rep led tap0 by about 30 ps and the model locked that much short
xsd vdd vss tap8 dummy pbias nbias b0i b1i stage
xsdc vdd vss clk_rep dummy_clk pbias nbias b0i b1i stage

.ends dline
