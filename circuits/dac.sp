.subckt dac vdd vss code7 code6 code5 code4 code3 code2 code1 code0 clk_upd ibias

* reference
xrref vdd vbn vss rppd w=0.5u l=64u ; 33 kohm sets 25 uA into the diode
xmref vbn vbn vss vss sg13_lv_nmos w=19.2u l=4u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u ; 64 cell fingers, so every cell mirrors it by finger count
xcwb vbn vss cparasitic c=5f

* latch clock
xclkn clkb clk_upd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives the eight latch nmos clock gates
xclkp clkb clk_upd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice clkn for even edges
xcwk clkb vss cparasitic c=5f

* latches, transparent while clk_upd is low
xlp7 lu7 code7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; code input on the outer gates, clock next to the storage node
xlcp7 nb7 clk_upd lu7 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcn7 nb7 clkb ld7 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln7 ld7 code7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xon7 b7 nb7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; output inverter, drives switches and predecode
xop7 b7 nb7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfn7 nb7 b7 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, a tenth of the input stack
xfp7 nb7 b7 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn7 nb7 vss cparasitic c=5f
xcwq7 b7 vss cparasitic c=5f
xlp6 lu6 code6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcp6 nb6 clk_upd lu6 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcn6 nb6 clkb ld6 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln6 ld6 code6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xon6 b6 nb6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xop6 b6 nb6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfn6 nb6 b6 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfp6 nb6 b6 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn6 nb6 vss cparasitic c=5f
xcwq6 b6 vss cparasitic c=5f
xlp5 lu5 code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcp5 nb5 clk_upd lu5 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcn5 nb5 clkb ld5 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln5 ld5 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xon5 b5 nb5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xop5 b5 nb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfn5 nb5 b5 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfp5 nb5 b5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn5 nb5 vss cparasitic c=5f
xcwq5 b5 vss cparasitic c=5f
xlp4 lu4 code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcp4 nb4 clk_upd lu4 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcn4 nb4 clkb ld4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln4 ld4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xon4 b4 nb4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xop4 b4 nb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfn4 nb4 b4 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfp4 nb4 b4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn4 nb4 vss cparasitic c=5f
xcwq4 b4 vss cparasitic c=5f
xlp3 lu3 code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcp3 nb3 clk_upd lu3 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcn3 nb3 clkb ld3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln3 ld3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xon3 b3 nb3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xop3 b3 nb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfn3 nb3 b3 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfp3 nb3 b3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn3 nb3 vss cparasitic c=5f
xcwq3 b3 vss cparasitic c=5f
xlp2 lu2 code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcp2 nb2 clk_upd lu2 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcn2 nb2 clkb ld2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln2 ld2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xon2 b2 nb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xop2 b2 nb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfn2 nb2 b2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfp2 nb2 b2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn2 nb2 vss cparasitic c=5f
xcwq2 b2 vss cparasitic c=5f
xlp1 lu1 code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcp1 nb1 clk_upd lu1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcn1 nb1 clkb ld1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln1 ld1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xon1 b1 nb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xop1 b1 nb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfn1 nb1 b1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfp1 nb1 b1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn1 nb1 vss cparasitic c=5f
xcwq1 b1 vss cparasitic c=5f
xlp0 lu0 code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcp0 nb0 clk_upd lu0 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlcn0 nb0 clkb ld0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln0 ld0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xon0 b0 nb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xop0 b0 nb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfn0 nb0 b0 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfp0 nb0 b0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcwn0 nb0 vss cparasitic c=5f
xcwq0 b0 vss cparasitic c=5f

* predecode of the msb pairs
xv1pa v1 nb7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xv1pb v1 nb6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xv1na v1 nb7 v1m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xv1nb v1m nb6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xv3na v3 nb7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xv3nb v3 nb6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xv3pa v3 nb7 v3m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xv3pb v3m nb6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xu1pa u1 nb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu1pb u1 nb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu1na u1 nb5 u1m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu1nb u1m nb4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu3na u3 nb5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu3nb u3 nb4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu3pa u3 nb5 u3m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xu3pb u3m nb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcwv1 v1 vss cparasitic c=5f
xcwv3 v3 vss cparasitic c=5f
xcwu1 u1 vss cparasitic c=5f
xcwu3 u3 vss cparasitic c=5f

* fixed part
ximin ibias vbn vss vss sg13_lv_nmos w=76.8u l=4u ng=256 as=14.68p ad=14.59p ps=175.3u pd=174.1u ; 256 fingers give imin

* thermometer cells, the last decode level is the switch network of each cell
xt1 t1 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; unit cell, 16 fingers
xt1s0 ibias v1 t1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt1s1 ibias u1 t1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2 t2 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xt2s0 ibias v1 t2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2s1 ibias b5 t2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt3 t3 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xt3s0 ibias v1 t3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt3s1 ibias u3 t3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt4 t4 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xt4s0 ibias v1 t4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt5 t5 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xt5s0 ibias b7 t5 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt5s1 ibias v1 t5m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt5s1b t5m u1 t5 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt6 t6 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xt6s0 ibias b7 t6 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt6s1 ibias v1 t6m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt6s1b t6m b5 t6 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt7 t7 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xt7s0 ibias b7 t7 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt7s1 ibias v1 t7m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt7s1b t7m u3 t7 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt8 t8 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xt8s0 ibias b7 t8 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt9 t9 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xt9s0 ibias v3 t9 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt9s1 ibias b7 t9m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt9s1b t9m u1 t9 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt10 t10 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xt10s0 ibias v3 t10 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt10s1 ibias b7 t10m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt10s1b t10m b5 t10 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt11 t11 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xt11s0 ibias v3 t11 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt11s1 ibias b7 t11m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt11s1b t11m u3 t11 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt12 t12 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xt12s0 ibias v3 t12 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt13 t13 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xt13s0 ibias v3 t13m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt13s0b t13m u1 t13 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt14 t14 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xt14s0 ibias v3 t14m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt14s0b t14m b5 t14 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt15 t15 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
xt15s0 ibias v3 t15m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt15s0b t15m u3 t15 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* binary cells
xbin3 d3 vbn vss vss sg13_lv_nmos w=2.4u l=4u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
xbsw3 ibias b3 d3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbin2 d2 vbn vss vss sg13_lv_nmos w=1.2u l=4u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
xbsw2 ibias b2 d2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbin1 d1 vbn vss vss sg13_lv_nmos w=0.6u l=4u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
xbsw1 ibias b1 d1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbin0 d0 vbn vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbsw0 ibias b0 d0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output wire
xcwo ibias vss cparasitic c=10f

.ends dac
