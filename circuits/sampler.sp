.subckt sampler vdd vss d vref clk q qb

* input buffers, the same on tap and clock
xdp1 dn d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; one small inverter on every tap and clock pin
xdn1 dn d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp2 di dn vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; drives one pair device and its wire
xdn2 di dn vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdp3 dt dn vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=4.08u pd=4.08u ; copy of xcp3, so dn and cn carry the same gates
xdn3 dt dn vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xcp1 cn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcn1 cn clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp2 ci cn vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xcn2 ci cn vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcp3 ct cn vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=4.08u pd=4.08u ; tail and precharge clock, kept off ci so that ci and di see one gate each
xcn3 ct cn vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* copy of the ct load on dt
xdtn vss dt vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stands for xtail
xdtp vdd dt vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; stands for the four precharge gates

* strongarm with two pairs, the tap against vref and the clock against vref
* the decision changes where di and ci cross together, so both paths share one aperture
xtail tail ct vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtd sx di tail vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtr rx vref tail vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xtd
xcr sx vref tail vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeps the tap side held after the tap falls
xcc rx ci tail vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xtd
xls set_n reset_n sx vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlr reset_n set_n rx vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps set_n reset_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpr reset_n set_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* precharge of latch and stack nodes
xrs set_n ct vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrr reset_n ct vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrsx sx ct vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrrx rx ct vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch node buffers
* each latch node sees one inverter gate whatever the state of the sr latch
xbsp set set_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-up keeps the trip point low, below the common-mode dip
xbsn set set_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbrp reset reset_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches xbsp
xbrn reset reset_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* nor sr latch
xqp1 qt reset vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-high stack
xqp2 q qb qt vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqn1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp1 bt set vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp2 qb q bt vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn1 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire
xcwdn dn vss cparasitic c=5f
xcwcn cn vss cparasitic c=5f
xcwdi di vss cparasitic c=5f
xcwci ci vss cparasitic c=5f
xcwdt dt vss cparasitic c=5f
xcwct ct vss cparasitic c=5f
xcws set_n vss cparasitic c=5f
xcwr reset_n vss cparasitic c=5f
xcwq q vss cparasitic c=10f
xcwb qb vss cparasitic c=10f

.ends sampler
