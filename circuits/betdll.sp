.subckt betdll vdd vss ref_in rst_n code7 code6 code5 code4 code3 code2 code1 code0 band1 band0
+ sel2 sel1 sel0 fine2 fine1 fine0 q8 q7 q6 q5 q4 q3 q2 q1 clk_upd strobe clkout

* receiver, clock gates, divider
xrx vdd vss ref_in ref refrx
xgate_line vdd vss ref vdd line_in gate
xgate_clk vdd vss ref en4 clk_in gate
xdiv vdd vss ref rst_n en4 clk_upd div4

* line and bias
xline vdd vss line_in clk_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 clk_rep ibias band0 band1 dline
xdac vdd vss code7 code6 code5 code4 code3 code2 code1 code0 clk_upd ibias dac

* tap and clock buffers
* every tap and clk_rep drives two buffers, one towards the samplers and one towards the
* interpolators, so no stage's load depends on the strobe select
xtb0 vdd vss tap0 tapb0 tapbuf
xtb1 vdd vss tap1 tapb1 tapbuf
xtb2 vdd vss tap2 tapb2 tapbuf
xtb3 vdd vss tap3 tapb3 tapbuf
xtb4 vdd vss tap4 tapb4 tapbuf
xtb5 vdd vss tap5 tapb5 tapbuf
xtb6 vdd vss tap6 tapb6 tapbuf
xtb7 vdd vss tap7 tapb7 tapbuf
xtb8 vdd vss tap8 tapb8 tapbuf
xtbc vdd vss clk_rep clks tapbuf
xti0 vdd vss tap0 tapi0 tapbuf
xti1 vdd vss tap1 tapi1 tapbuf
xti2 vdd vss tap2 tapi2 tapbuf
xti3 vdd vss tap3 tapi3 tapbuf
xti4 vdd vss tap4 tapi4 tapbuf
xti5 vdd vss tap5 tapi5 tapbuf
xti6 vdd vss tap6 tapi6 tapbuf
xti7 vdd vss tap7 tapi7 tapbuf
xti8 vdd vss tap8 tapi8 tapbuf
xtic vdd vss clk_rep clki tapbuf

* each tap buffer carries seven samplers' clock inputs, so tap and clock buffers have one delay
* the first inverter of each pin is real and the gates it drives are lumped, as in the sampler bench
xdp1a tapb1_d tapb1 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u ; seven clock-pin inverters of the sampler
xdn1a tapb1_d tapb1 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u
xdp1b vdd tapb1_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u ; the gates that those inverters drive, lumped
xdn1b vss tapb1_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u
xdw1 tapb1_d vss cparasitic c=35f ; their wiring
xdp2a tapb2_d tapb2 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u
xdn2a tapb2_d tapb2 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u
xdp2b vdd tapb2_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u
xdn2b vss tapb2_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u
xdw2 tapb2_d vss cparasitic c=35f
xdp3a tapb3_d tapb3 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u
xdn3a tapb3_d tapb3 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u
xdp3b vdd tapb3_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u
xdn3b vss tapb3_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u
xdw3 tapb3_d vss cparasitic c=35f
xdp4a tapb4_d tapb4 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u
xdn4a tapb4_d tapb4 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u
xdp4b vdd tapb4_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u
xdn4b vss tapb4_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u
xdw4 tapb4_d vss cparasitic c=35f
xdp5a tapb5_d tapb5 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u
xdn5a tapb5_d tapb5 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u
xdp5b vdd tapb5_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u
xdn5b vss tapb5_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u
xdw5 tapb5_d vss cparasitic c=35f
xdp6a tapb6_d tapb6 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u
xdn6a tapb6_d tapb6 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u
xdp6b vdd tapb6_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u
xdn6b vss tapb6_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u
xdw6 tapb6_d vss cparasitic c=35f
xdp7a tapb7_d tapb7 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u
xdn7a tapb7_d tapb7 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u
xdp7b vdd tapb7_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u
xdn7b vss tapb7_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u
xdw7 tapb7_d vss cparasitic c=35f
xdp8a tapb8_d tapb8 vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=7 as=0.9p ad=0.9p ps=9.0u pd=9.0u
xdn8a tapb8_d tapb8 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.45p ad=0.45p ps=6.0u pd=6.0u
xdp8b vdd tapb8_d vdd vdd sg13_lv_pmos w=16.8u l=0.13u ng=7 as=3.4p ad=3.4p ps=28.0u pd=28.0u
xdn8b vss tapb8_d vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7 as=1.7p ad=1.7p ps=16.0u pd=16.0u
xdw8 tapb8_d vss cparasitic c=35f

* samplers
xs1 vdd vss tapb1 vref clks q1 qb1 sampler
xs2 vdd vss tapb2 vref clks q2 qb2 sampler
xs3 vdd vss tapb3 vref clks q3 qb3 sampler
xs4 vdd vss tapb4 vref clks q4 qb4 sampler
xs5 vdd vss tapb5 vref clks q5 qb5 sampler
xs6 vdd vss tapb6 vref clks q6 qb6 sampler
xs7 vdd vss tapb7 vref clks q7 qb7 sampler
xs8 vdd vss tapb8 vref clks q8 qb8 sampler

* sampler reference, vdd/2
xrref_top vdd vref vss rppd w=0.5u l=20u ; equal halves set vdd/2, about 25 uA
xrref_bot vref vss vss rppd w=0.5u l=20u ; matches xrref_top
xcref1 vref vss cap_cmim w=25u l=25u ; with xcref2 about 1.9 pF, holds the kick of eight latches near 10 mV
xcref2 vref vss cap_cmim w=25u l=25u

* strobe and clock outputs
xint_strobe vdd vss tapi1 tapi2 tapi3 tapi4 tapi5 tapi6 tapi7 tapi8 sel2 sel1 sel0 fine2 fine1 fine0 pi_strobe interp
xint_clk vdd vss tapi1 tapi2 tapi3 tapi4 tapi5 tapi6 tapi7 tapi8 vss vss vss vss vss vss pi_clk interp
xob_strobe vdd vss pi_strobe strobe outbuf
xob_clk vdd vss pi_clk clkout outbuf

* decoupling, about 20 pF of thin-oxide gate
xdecap1 vss vdd vss vss sg13_lv_nmos w=1000u l=1u ng=100 as=193p ad=190p ps=1059u pd=1038u ; 10 um fingers stay inside the model's width range
xdecap2 vss vdd vss vss sg13_lv_nmos w=1000u l=1u ng=100 as=193p ad=190p ps=1059u pd=1038u
.ends betdll
