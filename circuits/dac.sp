.subckt dac vdd vss code7 code6 code5 code4 code3 code2 code1 code0 clk_upd ibias

* constant-gm reference
xrp1 vbn vgp vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; long for matching, wide to stay saturated at slow
xrp2 rnb vgp vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; as xrp1, the reference's second pmos
xrn1 vbn vbn vss vss sg13_lv_nmos w=9.6u l=4u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u ; 32 cell fingers at 16.6 uA, the diode that every cell mirrors
xrn2 rnb vbn rs vss sg13_lv_nmos w=38.4u l=4u ng=128 as=7.386p ad=7.296p ps=88.24u pd=87.04u ; four times xrn1
xrr rs vss vss rppd w=0.5u l=11.7u ; sets 16.6 uA, so that full scale (396 fingers) is 3% above that of the first 511-finger design, and 1/(beta r^2) rises at slow and falls at fast

* amplifier on the core drains
* it holds rnb at vbn and drives the pmos gates, so neither mirror half sees the supply
xot otail vgp vdd vdd sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; half the core current
xoa oda rnb otail vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input pair at 1 um, its offset well under the core's 0.1 V of headroom
xob vgp vbn otail vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the other half of the pair
xola oda oda vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror load at 1 um, matched to the pair
xolb vgp oda vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the other half of the load
xcc vgp vdd cap_cmim w=10u l=10u ; dominant pole, and holds vgp to vdd

* start-up
* su rises while vbn is low, and xsi then pulls the pmos gates down
xsd su vbn vss vss sg13_lv_nmos w=2.4u l=4u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u ; eight cell fingers, far stronger than xsu once the core runs
xsu su vss vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 10 um long, a pull-up of a few nA that xsd overrides once the core runs
xsi vgp su vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls vgp down while su is high, then is off

* cascode bias
xcp vcas vgp vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; the cascode branch's current, as xrp1
xcn vcas vcas rc vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; same current density as every cascode
xcr rc vss vss rppd w=0.5u l=13.5u ; 0.12 V across the cells at tt, clear of the line's diode at slow
xcd vcas vss cap_cmim w=8u l=8u ; holds vcas still while the cells switch

* latch clock
xclkn clkb clk_upd vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; half of xclkp for the mobility
xclkp clkb clk_upd vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; drives 19 latches
xcwk clkb vss cparasitic c=10f ; estimated wire load of the latch clock over 19 latches

* predecode of the msb pairs
xh1pa h1m code7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate; the decoder has the half update before the latches close
xh1pb h1n code6 h1m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate; the decoder has the half update before the latches close
xh1na h1n code7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate; the decoder has the half update before the latches close
xh1nb h1n code6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate; the decoder has the half update before the latches close
xh1ip h1 h1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate; the decoder has the half update before the latches close
xh1in h1 h1n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate; the decoder has the half update before the latches close
xh3pa h3n code7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate; the decoder has the half update before the latches close
xh3pb h3n code6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate; the decoder has the half update before the latches close
xh3na h3n code7 h3m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate; the decoder has the half update before the latches close
xh3nb h3m code6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate; the decoder has the half update before the latches close
xh3ip h3 h3n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate; the decoder has the half update before the latches close
xh3in h3 h3n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate; the decoder has the half update before the latches close
xh2ip h2n code7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate; the decoder has the half update before the latches close
xh2in h2n code7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate; the decoder has the half update before the latches close
xl1pa l1m code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate; the decoder has the half update before the latches close
xl1pb l1n code4 l1m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate; the decoder has the half update before the latches close
xl1na l1n code5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate; the decoder has the half update before the latches close
xl1nb l1n code4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate; the decoder has the half update before the latches close
xl1ip l1 l1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate; the decoder has the half update before the latches close
xl1in l1 l1n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate; the decoder has the half update before the latches close
xl3pa l3n code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate; the decoder has the half update before the latches close
xl3pb l3n code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate; the decoder has the half update before the latches close
xl3na l3n code5 l3m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate; the decoder has the half update before the latches close
xl3nb l3m code4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate; the decoder has the half update before the latches close
xl3ip l3 l3n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate; the decoder has the half update before the latches close
xl3in l3 l3n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate; the decoder has the half update before the latches close
xcwh1n h1n vss cparasitic c=5f ; estimated wire load of a predecode line
xcwh1 h1 vss cparasitic c=5f ; estimated wire load of a predecode line
xcwh3n h3n vss cparasitic c=5f ; estimated wire load of a predecode line
xcwh3 h3 vss cparasitic c=5f ; estimated wire load of a predecode line
xcwh2n h2n vss cparasitic c=5f ; estimated wire load of a predecode line
xcwl1n l1n vss cparasitic c=5f ; estimated wire load of a predecode line
xcwl1 l1 vss cparasitic c=5f ; estimated wire load of a predecode line
xcwl3n l3n vss cparasitic c=5f ; estimated wire load of a predecode line
xcwl3 l3 vss cparasitic c=5f ; estimated wire load of a predecode line

* thermometer and binary lines, active low
xd1pa d1m h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd1pb dn1 l1 d1m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd1na dn1 h1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd1nb dn1 l1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd2pa d2m h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd2pb dn2 code5 d2m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd2na dn2 h1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd2nb dn2 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd3pa d3m h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd3pb dn3 l3 d3m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd3na dn3 h1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd3nb dn3 l3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd5pa d5m h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd5pb d5m l1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd5pc dn5 code7 d5m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd5na dn5 h1 d5s vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd5nb d5s l1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd5nc dn5 code7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd6pa d6m h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd6pb d6m code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd6pc dn6 code7 d6m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd6na dn6 h1 d6s vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd6nb d6s code5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd6nc dn6 code7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd7pa d7m h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd7pb d7m l3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd7pc dn7 code7 d7m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd7na dn7 h1 d7s vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd7nb d7s l3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd7nc dn7 code7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd9pa d9m code7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd9pb d9m l1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd9pc dn9 h3 d9m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd9na dn9 code7 d9s vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd9nb d9s l1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd9nc dn9 h3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd10pa d10m code7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd10pb d10m code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd10pc dn10 h3 d10m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd10na dn10 code7 d10s vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd10nb d10s code5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd10nc dn10 h3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd11pa d11m code7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd11pb d11m l3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd11pc dn11 h3 d11m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd11na dn11 code7 d11s vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd11nb d11s l3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd11nc dn11 h3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd13pa dn13 h3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd13pb dn13 l1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd13na dn13 h3 d13m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd13nb d13m l1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd14pa dn14 h3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd14pb dn14 code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd14na dn14 h3 d14m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd14nb d14m code5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd15pa dn15 h3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd15pb dn15 l3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd15na dn15 h3 d15m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd15nb d15m l3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd0bp dnb0 code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd0bn dnb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd1bp dnb1 code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd1bn dnb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd2bp dnb2 code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd2bn dnb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode
xd3bp dnb3 code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum gate, as the predecode
xd3bn dnb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum gate, as the predecode

* latches, transparent while clk_upd is low
* each cell is latched after the decoder, so every switch moves on the same edge and the decoder's hazards never reach the output
xlt1pi lut1 dn1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; data on the outer gates, clock next to the storage node
xlt1pc ont1 clk_upd lut1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlt1nc ont1 clkb ldt1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt1ni ldt1 dn1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt1op offt1 ont1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlt1on offt1 ont1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlt1kp ont1 offt1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, a tenth of the input stack
xlt1kn ont1 offt1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnt1 ont1 vss cparasitic c=5f ; estimated wire load of a latch node
xcwft1 offt1 vss cparasitic c=5f ; estimated wire load of a latch node
xlt2pi lut2 dn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlt2pc ont2 clk_upd lut2 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlt2nc ont2 clkb ldt2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt2ni ldt2 dn2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt2op offt2 ont2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlt2on offt2 ont2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlt2kp ont2 offt2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlt2kn ont2 offt2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnt2 ont2 vss cparasitic c=5f ; estimated wire load of a latch node
xcwft2 offt2 vss cparasitic c=5f ; estimated wire load of a latch node
xlt3pi lut3 dn3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlt3pc ont3 clk_upd lut3 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlt3nc ont3 clkb ldt3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt3ni ldt3 dn3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt3op offt3 ont3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlt3on offt3 ont3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlt3kp ont3 offt3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlt3kn ont3 offt3 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnt3 ont3 vss cparasitic c=5f ; estimated wire load of a latch node
xcwft3 offt3 vss cparasitic c=5f ; estimated wire load of a latch node
xlt4pi lut4 h1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlt4pc ont4 clk_upd lut4 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlt4nc ont4 clkb ldt4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt4ni ldt4 h1n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt4op offt4 ont4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlt4on offt4 ont4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlt4kp ont4 offt4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlt4kn ont4 offt4 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnt4 ont4 vss cparasitic c=5f ; estimated wire load of a latch node
xcwft4 offt4 vss cparasitic c=5f ; estimated wire load of a latch node
xlt5pi lut5 dn5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlt5pc ont5 clk_upd lut5 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlt5nc ont5 clkb ldt5 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt5ni ldt5 dn5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt5op offt5 ont5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlt5on offt5 ont5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlt5kp ont5 offt5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlt5kn ont5 offt5 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnt5 ont5 vss cparasitic c=5f ; estimated wire load of a latch node
xcwft5 offt5 vss cparasitic c=5f ; estimated wire load of a latch node
xlt6pi lut6 dn6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlt6pc ont6 clk_upd lut6 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlt6nc ont6 clkb ldt6 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt6ni ldt6 dn6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt6op offt6 ont6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlt6on offt6 ont6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlt6kp ont6 offt6 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlt6kn ont6 offt6 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnt6 ont6 vss cparasitic c=5f ; estimated wire load of a latch node
xcwft6 offt6 vss cparasitic c=5f ; estimated wire load of a latch node
xlt7pi lut7 dn7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlt7pc ont7 clk_upd lut7 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlt7nc ont7 clkb ldt7 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt7ni ldt7 dn7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt7op offt7 ont7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlt7on offt7 ont7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlt7kp ont7 offt7 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlt7kn ont7 offt7 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnt7 ont7 vss cparasitic c=5f ; estimated wire load of a latch node
xcwft7 offt7 vss cparasitic c=5f ; estimated wire load of a latch node
xlt8pi lut8 h2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlt8pc ont8 clk_upd lut8 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlt8nc ont8 clkb ldt8 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt8ni ldt8 h2n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt8op offt8 ont8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlt8on offt8 ont8 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlt8kp ont8 offt8 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlt8kn ont8 offt8 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnt8 ont8 vss cparasitic c=5f ; estimated wire load of a latch node
xcwft8 offt8 vss cparasitic c=5f ; estimated wire load of a latch node
xlt9pi lut9 dn9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlt9pc ont9 clk_upd lut9 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlt9nc ont9 clkb ldt9 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt9ni ldt9 dn9 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt9op offt9 ont9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlt9on offt9 ont9 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlt9kp ont9 offt9 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlt9kn ont9 offt9 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnt9 ont9 vss cparasitic c=5f ; estimated wire load of a latch node
xcwft9 offt9 vss cparasitic c=5f ; estimated wire load of a latch node
xlt10pi lut10 dn10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlt10pc ont10 clk_upd lut10 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlt10nc ont10 clkb ldt10 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt10ni ldt10 dn10 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt10op offt10 ont10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlt10on offt10 ont10 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlt10kp ont10 offt10 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlt10kn ont10 offt10 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnt10 ont10 vss cparasitic c=5f ; estimated wire load of a latch node
xcwft10 offt10 vss cparasitic c=5f ; estimated wire load of a latch node
xlt11pi lut11 dn11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlt11pc ont11 clk_upd lut11 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlt11nc ont11 clkb ldt11 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt11ni ldt11 dn11 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt11op offt11 ont11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlt11on offt11 ont11 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlt11kp ont11 offt11 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlt11kn ont11 offt11 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnt11 ont11 vss cparasitic c=5f ; estimated wire load of a latch node
xcwft11 offt11 vss cparasitic c=5f ; estimated wire load of a latch node
xlt12pi lut12 h3n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlt12pc ont12 clk_upd lut12 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlt12nc ont12 clkb ldt12 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt12ni ldt12 h3n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt12op offt12 ont12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlt12on offt12 ont12 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlt12kp ont12 offt12 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlt12kn ont12 offt12 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnt12 ont12 vss cparasitic c=5f ; estimated wire load of a latch node
xcwft12 offt12 vss cparasitic c=5f ; estimated wire load of a latch node
xlt13pi lut13 dn13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlt13pc ont13 clk_upd lut13 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlt13nc ont13 clkb ldt13 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt13ni ldt13 dn13 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt13op offt13 ont13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlt13on offt13 ont13 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlt13kp ont13 offt13 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlt13kn ont13 offt13 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnt13 ont13 vss cparasitic c=5f ; estimated wire load of a latch node
xcwft13 offt13 vss cparasitic c=5f ; estimated wire load of a latch node
xlt14pi lut14 dn14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlt14pc ont14 clk_upd lut14 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlt14nc ont14 clkb ldt14 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt14ni ldt14 dn14 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt14op offt14 ont14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlt14on offt14 ont14 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlt14kp ont14 offt14 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlt14kn ont14 offt14 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnt14 ont14 vss cparasitic c=5f ; estimated wire load of a latch node
xcwft14 offt14 vss cparasitic c=5f ; estimated wire load of a latch node
xlt15pi lut15 dn15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlt15pc ont15 clk_upd lut15 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlt15nc ont15 clkb ldt15 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt15ni ldt15 dn15 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlt15op offt15 ont15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlt15on offt15 ont15 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlt15kp ont15 offt15 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlt15kn ont15 offt15 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnt15 ont15 vss cparasitic c=5f ; estimated wire load of a latch node
xcwft15 offt15 vss cparasitic c=5f ; estimated wire load of a latch node
xlb3pi lub3 dnb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlb3pc onb3 clk_upd lub3 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlb3nc onb3 clkb ldb3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlb3ni ldb3 dnb3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlb3op offb3 onb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlb3on offb3 onb3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlb3kp onb3 offb3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlb3kn onb3 offb3 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnb3 onb3 vss cparasitic c=5f ; estimated wire load of a latch node
xcwfb3 offb3 vss cparasitic c=5f ; estimated wire load of a latch node
xlb2pi lub2 dnb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlb2pc onb2 clk_upd lub2 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlb2nc onb2 clkb ldb2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlb2ni ldb2 dnb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlb2op offb2 onb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlb2on offb2 onb2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlb2kp onb2 offb2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlb2kn onb2 offb2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnb2 onb2 vss cparasitic c=5f ; estimated wire load of a latch node
xcwfb2 offb2 vss cparasitic c=5f ; estimated wire load of a latch node
xlb1pi lub1 dnb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlb1pc onb1 clk_upd lub1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlb1nc onb1 clkb ldb1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlb1ni ldb1 dnb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlb1op offb1 onb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlb1on offb1 onb1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlb1kp onb1 offb1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlb1kn onb1 offb1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnb1 onb1 vss cparasitic c=5f ; estimated wire load of a latch node
xcwfb1 offb1 vss cparasitic c=5f ; estimated wire load of a latch node
xlb0pi lub0 dnb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as xlt1pi
xlb0pc onb0 clk_upd lub0 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, the latch's input stack
xlb0nc onb0 clkb ldb0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlb0ni ldb0 dnb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, the latch's input stack
xlb0op offb0 onb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum inverter, drives one switch gate
xlb0on offb0 onb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, drives one switch gate
xlb0kp onb0 offb0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xlt1kp
xlb0kn onb0 offb0 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak keeper, as xlt1kp
xcwnb0 onb0 vss cparasitic c=5f ; estimated wire load of a latch node
xcwfb0 offb0 vss cparasitic c=5f ; estimated wire load of a latch node

* fixed part
xcmin cmin vbn vss vss sg13_lv_nmos w=42.3u l=4u ng=141 as=8.136p ad=8.037p ps=97.2u pd=95.88u ; 141 fingers give imin, a span of 396/141 = 2.8: the drawn line's wiring slows band 0 by a third, and 128 left D(0, 0) outside band 0's capture at tt
xkmin ibias vcas cmin vss sg13_lv_nmos w=256u l=2u ng=64 as=49.84p ad=48.64p ps=288.9u pd=280.3u ; long, because a third to all of the current passes it

* current cells, steered to ibias or to the dummy load
* the cell stays on through a switch-over, so neither vbn nor vcas sees its charge
xct1 ct1 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; 16 fingers a unit
xkt1 kt1 vcas ct1 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 1.04 uA a square, like xcn
xst1 ibias ont1 kt1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one switch size everywhere for equal edges
xsdt1 dummy offt1 kt1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xct2 ct2 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; as xct1
xkt2 kt2 vcas ct2 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as xkt1
xst2 ibias ont2 kt2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdt2 dummy offt2 kt2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xct3 ct3 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; as xct1
xkt3 kt3 vcas ct3 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as xkt1
xst3 ibias ont3 kt3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdt3 dummy offt3 kt3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xct4 ct4 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; as xct1
xkt4 kt4 vcas ct4 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as xkt1
xst4 ibias ont4 kt4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdt4 dummy offt4 kt4 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xct5 ct5 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; as xct1
xkt5 kt5 vcas ct5 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as xkt1
xst5 ibias ont5 kt5 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdt5 dummy offt5 kt5 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xct6 ct6 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; as xct1
xkt6 kt6 vcas ct6 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as xkt1
xst6 ibias ont6 kt6 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdt6 dummy offt6 kt6 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xct7 ct7 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; as xct1
xkt7 kt7 vcas ct7 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as xkt1
xst7 ibias ont7 kt7 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdt7 dummy offt7 kt7 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xct8 ct8 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; as xct1
xkt8 kt8 vcas ct8 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as xkt1
xst8 ibias ont8 kt8 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdt8 dummy offt8 kt8 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xct9 ct9 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; as xct1
xkt9 kt9 vcas ct9 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as xkt1
xst9 ibias ont9 kt9 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdt9 dummy offt9 kt9 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xct10 ct10 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; as xct1
xkt10 kt10 vcas ct10 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as xkt1
xst10 ibias ont10 kt10 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdt10 dummy offt10 kt10 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xct11 ct11 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; as xct1
xkt11 kt11 vcas ct11 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as xkt1
xst11 ibias ont11 kt11 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdt11 dummy offt11 kt11 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xct12 ct12 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; as xct1
xkt12 kt12 vcas ct12 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as xkt1
xst12 ibias ont12 kt12 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdt12 dummy offt12 kt12 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xct13 ct13 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; as xct1
xkt13 kt13 vcas ct13 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as xkt1
xst13 ibias ont13 kt13 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdt13 dummy offt13 kt13 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xct14 ct14 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; as xct1
xkt14 kt14 vcas ct14 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as xkt1
xst14 ibias ont14 kt14 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdt14 dummy offt14 kt14 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xct15 ct15 vbn vss vss sg13_lv_nmos w=4.8u l=4u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u ; as xct1
xkt15 kt15 vcas ct15 vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; as xkt1
xst15 ibias ont15 kt15 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdt15 dummy offt15 kt15 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xcb3 cb3 vbn vss vss sg13_lv_nmos w=2.4u l=4u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u ; 8, 4, 2 and 1 fingers
xkb3 kb3 vcas cb3 vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; cascode of the binary cell, at xkt1's current density
xsb3 ibias onb3 kb3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdb3 dummy offb3 kb3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xcb2 cb2 vbn vss vss sg13_lv_nmos w=1.2u l=4u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u ; binary cell, as xcb3
xkb2 kb2 vcas cb2 vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode of the binary cell, at xkt1's current density
xsb2 ibias onb2 kb2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdb2 dummy offb2 kb2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xcb1 cb1 vbn vss vss sg13_lv_nmos w=0.6u l=4u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u ; binary cell, as xcb3
xkb1 kb1 vcas cb1 vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode of the binary cell, at xkt1's current density
xsb1 ibias onb1 kb1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdb1 dummy offb1 kb1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load
xcb0 cb0 vbn vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; binary cell, as xcb3
xkb0 kb0 vcas cb0 vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascode of the binary cell, at xkt1's current density
xsb0 ibias onb0 kb0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1
xsdb0 dummy offb0 kb0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xst1, steers the cell to the dummy load

* dummy load, near the line's diode voltage so a steered cell's drain barely moves
xdum dummy dummy vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; half the line's diode for half its current

* wires
xcwb vbn vss cparasitic c=10f ; estimated wire load of vbn over the cell array
xcwo ibias vss cparasitic c=10f ; estimated wire load of ibias to the line

.ends dac
