.subckt sampler vdd vss d vref clk q qb

* input inverter
xdip dn d vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; trip point at vdd/2 with xdin
xdin dn d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, its delay offsets the latch aperture

* strongarm
xtail tail clk vss vss sg13_lv_nmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u ; pair current at vref with 50 mV drop
xind dx dn tail vss sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u ; gate near 1 fF, light load for the inverter
xinr rx vref tail vss sg13_lv_nmos w=2.7u l=0.13u as=0.918p ad=0.918p ps=6.08u pd=6.08u ; matches xind
xlnd reset_n set_n dx vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, the latch commits on charge
xlnr set_n reset_n rx vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xlnd
xlpd reset_n set_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the high node
xlpr set_n reset_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xlpd
xrsd reset_n clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; restores 7.7 fF within 1 ns
xrsr set_n clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches xrsd

* sr latch
xqp1 q set_n vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; lifts 11.5 fF in about 50 ps
xqp2 q qb vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; matches xqp1
xqn1 q set_n qs vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; two-high stack pulls 11.5 fF down in about 50 ps
xqn2 qs qb vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; matches xqn1
xbp1 qb reset_n vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; mirror of xqp1
xbp2 qb q vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; mirror of xqp2
xbn1 qb reset_n bs vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; mirror of xqn1
xbn2 bs q vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; mirror of xqn2

* wire
* the stack nodes dx, rx, tail, qs and bs are shared diffusion and carry no wire load
xcwn dn vss cparasitic c=5f
xcws set_n vss cparasitic c=5f
xcwr reset_n vss cparasitic c=5f
xcwq q vss cparasitic c=10f
xcwb qb vss cparasitic c=10f

.ends sampler
