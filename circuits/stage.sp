.subckt stage vdd vss in out pbias nbias b0 b1

* starved inverter
* xsn sets every rising tap, which the loop locks; xsp sets the falling taps, which hold the duty
xsp vp pbias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 2.13 times the line's p diode, as xsn is of the n diode; 0.5 um and 16 um2 of gate for matching
xip mid in vp vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u ; wide enough that xsp, not this switch, sets the current at slow
xin mid in vn vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; half of xip for the mobility, so that xsn sets the current
xsn vn nbias vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 0.5 um for output resistance, wide for a vdsat near 0.2 V so that mid falls to mid-rail still starved

* output inverter
xop out mid vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=2 as=1.87p ad=1.045p ps=12.36u pd=6.26u ; with xon, a threshold just above mid-rail: higher gains band 0 high time but merges band 3's pulses at fast
xon out mid vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; drives the tap: three tap buffers, the next stage and 10 fF of wire

* band capacitors on mid
* each band adds one capacitor to those of the band below. an unselected capacitor is shorted
* across by its p switches, so neither of its plates floats
xc1 mid plate1 cap_cmim w=3.11u l=3.11u ; 15 fF, band 1 step: a band ratio near 1.2, inside the slow corner's code span of 1.5
xn1a plate1 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on for b0 or b1, about 1 kohm against 15 fF
xn1b plate1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the b1 half of the same switch
xp1a mid b0 short1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, it only carries the plate's parasitic
xp1b short1 b1 plate1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; in series with xp1a: the short opens for b0 or b1
xc2 mid plate2 cap_cmim w=3.15u l=3.15u ; 15.4 fF, band 2 step
xn2 plate2 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xn1a
xp2 mid b1 plate2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xp1a
xc3 mid plate3 cap_cmim w=3.3u l=3.3u ; 17 fF, band 3 step set on its own: D(3, 0) reaches 300 MHz at slow, and stays under 4 ns at fast with a 250 MHz reference, where band 3 is slowest
xn3a plate3 b1 series3 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two in series for b0 and b1, each twice as wide for xn1a's resistance
xn3b series3 b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the b0 half of the series pair
xp3a mid b0 plate3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xp1a, shorts the plate unless b0 is set
xp3b mid b1 plate3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; the same unless b1 is set

.ends stage
