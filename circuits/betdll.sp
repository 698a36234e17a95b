.subckt betdll vdd vss ref_in rst_n code7 code6 code5 code4 code3 code2 code1 code0 band1 band0
+ pos5 pos4 pos3 pos2 pos1 pos0 q8 q7 q6 q5 q4 q3 q2 q1 clk_upd strobe clkout

* receiver, line gate, divider
xrx vdd vss ref_in ref refrx ; squares the reference for every block
xgate_line vdd vss ref vdd line_in gate ; always on, drives the replica stage xrl ahead of tap0
* div4 runs on tap0's falling edges (tapk0), not the reference's, so en4 moves one divider delay
* after tapb0 falls and never while it is high. tapb0 lags the reference by the line gate, xrl and a
* buffer, about as long as div4's own delay, so on the reference en4 would cut or add clks pulses.
* clk_upd moves with the samplers' clock and still registers q one update after the decision
xdiv vdd vss tapk0 rst_n en4 clk_upd div4 ; update clock and the sampler clock's enable
* the drawn line keeps its second replica stage xrc; a tie-low holds its input, so the stage stays
* static and draws nothing from the bias, and no gate of it sits on a bare rail
xtie_clk clk_in vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; tie-low, holds only a gate

* line and bias
xline vdd vss line_in clk_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 clk_rep ibias band0 band1 dline ; eight stages and the replica
xdac vdd vss code7 code6 code5 code4 code3 code2 code1 code0 clk_upd ibias dac ; line bias from the code

* tap buffers
* every tap drives three equal buffers (samplers, strobe, clkout), so no stage's load depends
* on the strobe select and clkout does not move with it
xtb0 vdd vss tap0 tapb0 tapbuf ; sampler clock, through the en4 gate
xtb1 vdd vss tap1 tapb1 tapbuf ; sampler data, through an always-on gate
xtb2 vdd vss tap2 tapb2 tapbuf ; sampler data, through an always-on gate
xtb3 vdd vss tap3 tapb3 tapbuf ; sampler data, through an always-on gate
xtb4 vdd vss tap4 tapb4 tapbuf ; sampler data, through an always-on gate
xtb5 vdd vss tap5 tapb5 tapbuf ; sampler data, through an always-on gate
xtb6 vdd vss tap6 tapb6 tapbuf ; sampler data, through an always-on gate
xtb7 vdd vss tap7 tapb7 tapbuf ; sampler data, through an always-on gate
xtb8 vdd vss tap8 tapb8 tapbuf ; sampler data, through an always-on gate
xti0 vdd vss tap0 tapi0 tapbuf ; load only
xti1 vdd vss tap1 tapi1 tapbuf ; strobe interpolator and retiming
xti2 vdd vss tap2 tapi2 tapbuf ; strobe interpolator and retiming
xti3 vdd vss tap3 tapi3 tapbuf ; strobe interpolator and retiming
xti4 vdd vss tap4 tapi4 tapbuf ; strobe interpolator and retiming
xti5 vdd vss tap5 tapi5 tapbuf ; strobe interpolator and retiming
xti6 vdd vss tap6 tapi6 tapbuf ; strobe interpolator and retiming
xti7 vdd vss tap7 tapi7 tapbuf ; strobe interpolator and retiming
xti8 vdd vss tap8 tapi8 tapbuf ; strobe interpolator and retiming
xtk0 vdd vss tap0 tapk0 tapbuf ; divider clock
xtk1 vdd vss tap1 tapk1 tapbuf ; clkout interpolator
xtk2 vdd vss tap2 tapk2 tapbuf ; clkout interpolator
xtk3 vdd vss tap3 tapk3 tapbuf ; clkout interpolator
xtk4 vdd vss tap4 tapk4 tapbuf ; clkout interpolator
xtk5 vdd vss tap5 tapk5 tapbuf ; clkout interpolator
xtk6 vdd vss tap6 tapk6 tapbuf ; clkout interpolator
xtk7 vdd vss tap7 tapk7 tapbuf ; clkout interpolator
xtk8 vdd vss tap8 tapk8 tapbuf ; clkout interpolator

* sampler gates
* the clock and every data edge pass one buffer and one gate of the same type, each gate
* loaded by eight sampler pins, so taps 1 to 7 keep their timing against the clock
xgate_clk vdd vss tapb0 en4 clks gate ; passes one edge in four to the samplers
xgate1 vdd vss tapb1 vdd tapg1 gate ; always on, as xgate_clk
xgate2 vdd vss tapb2 vdd tapg2 gate ; as xgate1
xgate3 vdd vss tapb3 vdd tapg3 gate ; as xgate1
xgate4 vdd vss tapb4 vdd tapg4 gate ; as xgate1
xgate5 vdd vss tapb5 vdd tapg5 gate ; as xgate1
xgate6 vdd vss tapb6 vdd tapg6 gate ; as xgate1
xgate7 vdd vss tapb7 vdd tapg7 gate ; as xgate1
xgate8 vdd vss tapb8 vdd tapg8 gate ; as xgate1

* each data gate carries seven more clock pins, so the data and clock gates see one load
* the first inverter of each pin is real and the gates it drives are lumped, as in the sampler bench
xdp1a tapg1_d tapg1 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u ; seven clock-pin inverters of the sampler
xdn1a tapg1_d tapg1 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u ; their nmos
xdp1b vdd tapg1_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u ; the gates that those inverters drive, lumped
xdn1b vss tapg1_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u ; their nmos
xdw1 tapg1_d vss cparasitic c=35f ; their wiring
xdc1 tapg1 vss cparasitic c=1.5f ; stands for the Miller charge of the seven lumped pins, whose gates do not switch; 1.5 fF gives the data pin the clock pin's 10 to 90% edge at slow
xdp2a tapg2_d tapg2 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u ; as xdp1a
xdn2a tapg2_d tapg2 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u ; as xdn1a
xdp2b vdd tapg2_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u ; as xdp1b
xdn2b vss tapg2_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u ; as xdn1b
xdw2 tapg2_d vss cparasitic c=35f ; as xdw1
xdc2 tapg2 vss cparasitic c=1.5f ; as xdc1
xdp3a tapg3_d tapg3 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u ; as xdp1a
xdn3a tapg3_d tapg3 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u ; as xdn1a
xdp3b vdd tapg3_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u ; as xdp1b
xdn3b vss tapg3_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u ; as xdn1b
xdw3 tapg3_d vss cparasitic c=35f ; as xdw1
xdc3 tapg3 vss cparasitic c=1.5f ; as xdc1
xdp4a tapg4_d tapg4 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u ; as xdp1a
xdn4a tapg4_d tapg4 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u ; as xdn1a
xdp4b vdd tapg4_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u ; as xdp1b
xdn4b vss tapg4_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u ; as xdn1b
xdw4 tapg4_d vss cparasitic c=35f ; as xdw1
xdc4 tapg4 vss cparasitic c=1.5f ; as xdc1
xdp5a tapg5_d tapg5 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u ; as xdp1a
xdn5a tapg5_d tapg5 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u ; as xdn1a
xdp5b vdd tapg5_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u ; as xdp1b
xdn5b vss tapg5_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u ; as xdn1b
xdw5 tapg5_d vss cparasitic c=35f ; as xdw1
xdc5 tapg5 vss cparasitic c=1.5f ; as xdc1
xdp6a tapg6_d tapg6 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u ; as xdp1a
xdn6a tapg6_d tapg6 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u ; as xdn1a
xdp6b vdd tapg6_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u ; as xdp1b
xdn6b vss tapg6_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u ; as xdn1b
xdw6 tapg6_d vss cparasitic c=35f ; as xdw1
xdc6 tapg6 vss cparasitic c=1.5f ; as xdc1
xdp7a tapg7_d tapg7 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u ; as xdp1a
xdn7a tapg7_d tapg7 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u ; as xdn1a
xdp7b vdd tapg7_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u ; as xdp1b
xdn7b vss tapg7_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u ; as xdn1b
xdw7 tapg7_d vss cparasitic c=35f ; as xdw1
xdc7 tapg7 vss cparasitic c=1.5f ; as xdc1
xdp8a tapg8_d tapg8 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u ; as xdp1a
xdn8a tapg8_d tapg8 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u ; as xdn1a
xdp8b vdd tapg8_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u ; as xdp1b
xdn8b vss tapg8_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u ; as xdn1b
xdw8 tapg8_d vss cparasitic c=35f ; as xdw1
xdc8 tapg8 vss cparasitic c=1.5f ; as xdc1

* the retiming's tap stacks, repeated on the clkout buffers and held off
* with this load tapk and tapi match wherever the strobe's pair sits, clkout at position 0 included
xdk1_t vdd tapk1 tapk1_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as selret's xpick_t, the gate load on the tap
xdk1_u tapk1_a vss tapk1_b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xpick_u, off
xdk1_v tapk1_b vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xpick_v, off
xdk2_t vdd tapk2 tapk2_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_t
xdk2_u tapk2_a vss tapk2_b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_u
xdk2_v tapk2_b vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_v
xdk3_t vdd tapk3 tapk3_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_t
xdk3_u tapk3_a vss tapk3_b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_u
xdk3_v tapk3_b vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_v
xdk4_t vdd tapk4 tapk4_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_t
xdk4_u tapk4_a vss tapk4_b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_u
xdk4_v tapk4_b vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_v
xdk5_t vdd tapk5 tapk5_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_t
xdk5_u tapk5_a vss tapk5_b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_u
xdk5_v tapk5_b vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_v
xdk6_t vdd tapk6 tapk6_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_t
xdk6_u tapk6_a vss tapk6_b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_u
xdk6_v tapk6_b vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_v
xdk7_t vdd tapk7 tapk7_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_t
xdk7_u tapk7_a vss tapk7_b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_u
xdk7_v tapk7_b vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_v
xdk8_t vdd tapk8 tapk8_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_t
xdk8_u tapk8_a vss tapk8_b vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_u
xdk8_v tapk8_b vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xdk1_v

* samplers
xs1 vdd vss tapg1 vref clks q1 qb1 sampler ; gated tap against the gated tap0
xs2 vdd vss tapg2 vref clks q2 qb2 sampler ; as xs1
xs3 vdd vss tapg3 vref clks q3 qb3 sampler ; as xs1
xs4 vdd vss tapg4 vref clks q4 qb4 sampler ; as xs1
* q5 and q6 expect a high tap that falls after the clock, and the sampler holds a falling tap as
* high only when it falls about 100 ps after the clock (tt); they sample the inverted tap, so the
* edge that decides them is a rising one, and take the sampler's complement
xin5p tapn5 tapg5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; the sampler's pin inverter, so tapg5 carries what the other data gates carry
xin5n tapn5 tapg5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xin5p
xcin5 tapn5 vss cparasitic c=2f ; short wire to the sampler pin
xs5 vdd vss tapn5 vref clks qb5 q5 sampler ; inverted tap, outputs swapped
xin6p tapn6 tapg6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xin5p
xin6n tapn6 tapg6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xin5n
xcin6 tapn6 vss cparasitic c=2f ; as xcin5
xs6 vdd vss tapn6 vref clks qb6 q6 sampler ; as xs5
xs7 vdd vss tapg7 vref clks q7 qb7 sampler ; as xs1
xs8 vdd vss tapg8 vref clks q8 qb8 sampler ; as xs1

* sampler reference, vdd/2
xrref_top vdd vref vss rppd w=0.5u l=20u ; equal halves set vdd/2, about 25 uA
xrref_bot vref vss vss rppd w=0.5u l=20u ; matches xrref_top
xcref1 vref vss cap_cmim w=25u l=25u ; with xcref2 about 1.9 pF, holds the kick of eight latches near 10 mV
xcref2 vref vss cap_cmim w=25u l=25u ; as xcref1

* strobe and clock outputs
xsel vdd vss rst_n tapi1 tapi2 tapi3 tapi4 tapi5 tapi6 tapi7 tapi8 pos5 pos4 pos3 pos2 pos1 pos0 sel2 sel1 sel0 fine2 fine1 fine0 selret ; moves the select only while the taps involved are low
xint_strobe vdd vss tapi1 tapi2 tapi3 tapi4 tapi5 tapi6 tapi7 tapi8 sel2 sel1 sel0 fine2 fine1 fine0 pi_strobe interp ; strobe at 8 sel + fine
xint_clk vdd vss tapk1 tapk2 tapk3 tapk4 tapk5 tapk6 tapk7 tapk8 vss vss vss vss vss vss pi_clk interp ; clkout at position 0, the strobe's fixed-delay reference
xob_strobe vdd vss pi_strobe strobe outbuf ; drives the strobe tree
xob_clk vdd vss pi_clk clkout outbuf ; identical, so clkout carries the same fixed delay

* decoupling, about 20 pF of thin-oxide gate
xdecap1 vss vdd vss vss sg13_lv_nmos w=1000u l=1u ng=100 as=193p ad=190p ps=1059u pd=1038u ; 10 um fingers stay inside the model's width range
xdecap2 vss vdd vss vss sg13_lv_nmos w=1000u l=1u ng=100 as=193p ad=190p ps=1059u pd=1038u ; as xdecap1
.ends betdll
