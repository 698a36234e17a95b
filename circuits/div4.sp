.subckt div4 vdd vss clk rst_n en4 clk_upd

* clock and reset inverters
xckn clkb clk vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; fanout 2 into the four tg gates, the clk to clkb skew must stay well under the latch delay
xckp clkb clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 1.5 times xckn
xrsn rst rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; reset is static, small device
xrsp rst rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice xrsn

* flop 1 master, d1 = not q2, reset to m1 = 0
xt1n clk_upd clk m1 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; tg: with the weakest writer overturns a keeper 3.2 times over at the fast corner
xt1p clk_upd clkb m1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; tg: matches xt1n
xg1a mb1 m1 sn1 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; nand pull-down: data input next to the output
xg1b sn1 rst_n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; nand pull-down: reset at the rail
xg1c mb1 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand pull-up: writes the slave through its tg
xg1d mb1 rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset forces mb1 high
xf1n m1 mb1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: narrow and long so any tg path overturns it
xf1p m1 mb1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: matches xf1n

* flop 1 slave, reset to q1 = 0
xt2n mb1 clkb s1 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; tg: as xt1n
xt2p mb1 clk s1 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; tg: as xt1p
xg2a pu1 rst vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nor pull-up: two-high stack, writes master 2 through its tg
xg2b q1 s1 pu1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nor pull-up: data input next to the output
xg2c q1 s1 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; nor pull-down: single device
xg2d q1 rst vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; reset forces q1 low
xf2n s1 q1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: as xf1n
xf2p s1 q1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: as xf1p

* flop 2 master, d2 = q1, reset to m2 = 1
xt3n q1 clk m2 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; tg: as xt1n
xt3p q1 clkb m2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; tg: as xt1p
xg3a pu2 rst vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nor pull-up: as xg2a
xg3b mb2 m2 pu2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nor pull-up: as xg2b
xg3c mb2 m2 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; nor pull-down: single device
xg3d mb2 rst vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; reset forces mb2 low
xf3n m2 mb2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: as xf1n
xf3p m2 mb2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: as xf1p

* flop 2 slave, reset to q2 = 1
xt4n mb2 clkb s2 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; tg: as xt1n
xt4p mb2 clk s2 vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; tg: as xt1p
xg4a q2 s2 sn2 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; nand pull-down: as xg1a
xg4b sn2 rst_n vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; nand pull-down: as xg1b
xg4c q2 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand pull-up: q2 rising opens en4, single device
xg4d q2 rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset forces q2 high
xf4n s2 q2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: as xf1n
xf4p s2 q2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: as xf1p

* clk_upd = not q2, also the johnson feedback into master 1
xun clk_upd q2 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; about fanout 3 into the 10 fF dac clock, the wire and master 1
xup clk_upd q2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; twice xun

* en4 = q1 and q2
xe1a ne q2 se vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; nand pull-down: q2 arrives last, next to the output
xe1b se q1 vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; nand pull-down: stack partner
xe1c ne q2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nand pull-up: matches the stack
xe1d ne q1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xe1c
xe2n en4 ne vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; fanout 3 into the gate en input and the 10 fF wire
xe2p en4 ne vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; twice xe2n

* wire
xcwc clkb vss cparasitic c=5f
xcwr rst vss cparasitic c=5f
xcwm1 m1 vss cparasitic c=5f
xcwb1 mb1 vss cparasitic c=5f
xcws1 s1 vss cparasitic c=5f
xcwq1 q1 vss cparasitic c=5f
xcwm2 m2 vss cparasitic c=5f
xcwb2 mb2 vss cparasitic c=5f
xcws2 s2 vss cparasitic c=5f
xcwq2 q2 vss cparasitic c=5f
xcwn ne vss cparasitic c=5f
xcwe en4 vss cparasitic c=10f
xcwu clk_upd vss cparasitic c=10f

.ends div4
