.subckt selret vdd vss rst_n tapi1 tapi2 tapi3 tapi4 tapi5 tapi6 tapi7 tapi8 pos5 pos4 pos3 pos2 pos1 pos0 sel2 sel1 sel0 fine2 fine1 fine0

* select complements
xsel2_n sel2_b sel2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, static gate loads only
xsel2_p sel2_b sel2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nmos
xsel1_n sel1_b sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xsel2
xsel1_p sel1_b sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nmos
xsel0_n sel0_b sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xsel2, also data of xodd
xsel0_p sel0_b sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nmos

* clock tap index sel + 5 + last (last = fine is 7), written 2 quad + odd
* odd = sel0 xnor last, quad = sel[2:1] + 2 + carry, carry = sel0 or last
xlast_na last_b fine2 last_s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nand3, static, stack twice the unit
xlast_nb last_s1 fine1 last_s2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nand3 stack
xlast_nc last_s2 fine0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nand3 stack
xlast_pa last_b fine2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nand3 pull-up
xlast_pb last_b fine1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nand3 pull-up
xlast_pc last_b fine0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nand3 pull-up
xlast_n last last_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, static
xlast_p last last_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nmos
xcarry_na carry_b sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor, static
xcarry_nb carry_b last vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor
xcarry_pa carry_m sel0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; nor pull-up stack, four times the nmos
xcarry_pb carry_b last carry_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; nor pull-up stack
xcarry_n carry carry_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, static
xcarry_p carry carry_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nmos
xodd0_n sel0_b last_b odd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; tg mux, static, drives stack gates only
xodd0_p sel0_b last odd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; tg mux
xodd1_n sel0 last odd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; tg mux
xodd1_p sel0 last_b odd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; tg mux
xeven_n even odd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, static
xeven_p even odd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nmos
xhalf0_na half0 sel2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor decode of sel[2:1], static
xhalf0_nb half0 sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor
xhalf0_pa half0_m sel2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; nor pull-up stack
xhalf0_pb half0 sel1 half0_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; nor pull-up stack
xhalf1_na half1 sel2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor decode of sel[2:1], static
xhalf1_nb half1 sel1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor
xhalf1_pa half1_m sel2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; nor pull-up stack
xhalf1_pb half1 sel1_b half1_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; nor pull-up stack
xhalf2_na half2 sel2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor decode of sel[2:1], static
xhalf2_nb half2 sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor
xhalf2_pa half2_m sel2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; nor pull-up stack
xhalf2_pb half2 sel1 half2_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; nor pull-up stack
xhalf3_na half3 sel2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor decode of sel[2:1], static
xhalf3_nb half3 sel1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor
xhalf3_pa half3_m sel2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; nor pull-up stack
xhalf3_pb half3 sel1_b half3_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; nor pull-up stack
xquad00_n half2 carry_b quad0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; tg mux, rotates the decode by 2 + carry
xquad00_p half2 carry quad0 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; tg mux
xquad01_n half1 carry quad0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; tg mux
xquad01_p half1 carry_b quad0 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; tg mux
xquad10_n half3 carry_b quad1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; tg mux, rotates the decode by 2 + carry
xquad10_p half3 carry quad1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; tg mux
xquad11_n half2 carry quad1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; tg mux
xquad11_p half2 carry_b quad1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; tg mux
xquad20_n half0 carry_b quad2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; tg mux, rotates the decode by 2 + carry
xquad20_p half0 carry quad2 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; tg mux
xquad21_n half3 carry quad2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; tg mux
xquad21_p half3 carry_b quad2 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; tg mux
xquad30_n half1 carry_b quad3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; tg mux, rotates the decode by 2 + carry
xquad30_p half1 carry quad3 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; tg mux
xquad31_n half0 carry quad3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; tg mux
xquad31_p half0 carry_b quad3 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; tg mux

* one-hot enable of the clock tap, tap k with k = 2 quad + odd
xquad0_b_n quad0_b quad0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; restores the tg mux, static
xquad0_b_p quad0_b quad0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nmos
xquad1_b_n quad1_b quad1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xquad0_b_n
xquad1_b_p quad1_b quad1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nmos
xquad2_b_n quad2_b quad2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xquad0_b_n
xquad2_b_p quad2_b quad2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nmos
xquad3_b_n quad3_b quad3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xquad0_b_n
xquad3_b_p quad3_b quad3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nmos
xen0_na en0 quad0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor, static
xen0_nb en0 odd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; nor
xen0_pa en0_m quad0_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; nor pull-up stack, four times the nmos
xen0_pb en0 odd en0_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; nor pull-up stack
xen1_na en1 quad0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xen0_na
xen1_nb en1 even vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xen0_nb
xen1_pa en1_m quad0_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xen0_pa
xen1_pb en1 even en1_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xen0_pb
xen2_na en2 quad1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xen0_na
xen2_nb en2 odd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xen0_nb
xen2_pa en2_m quad1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xen0_pa
xen2_pb en2 odd en2_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xen0_pb
xen3_na en3 quad1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xen0_na
xen3_nb en3 even vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xen0_nb
xen3_pa en3_m quad1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xen0_pa
xen3_pb en3 even en3_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xen0_pb
xen4_na en4 quad2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xen0_na
xen4_nb en4 odd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xen0_nb
xen4_pa en4_m quad2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xen0_pa
xen4_pb en4 odd en4_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xen0_pb
xen5_na en5 quad2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xen0_na
xen5_nb en5 even vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xen0_nb
xen5_pa en5_m quad2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xen0_pa
xen5_pb en5 even en5_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xen0_pb
xen6_na en6 quad3_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xen0_na
xen6_nb en6 odd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xen0_nb
xen6_pa en6_m quad3_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xen0_pa
xen6_pb en6 odd en6_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xen0_pb
xen7_na en7 quad3_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xen0_na
xen7_nb en7 even vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xen0_nb
xen7_pa en7_m quad3_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xen0_pa
xen7_pb en7 even en7_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; as xen0_pb

* the selected tap pulls pick low against a weak pull-up, and pick opens the slaves' pmos directly
* every tap sees one stack gate whatever the select, and the strobe's own pair never drives pick
xpick0_t pick tapi8 pick0_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=0.68p ps=8.68u pd=4.34u ; tap next to the output, drain shared with xpick1_t
xpick0_u pick0_a en0 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; one-hot enable, wider than the tap device because its gate is static
xpick1_t pick tapi1 pick1_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=0.68p ps=8.68u pd=4.34u ; as xpick0_t, drain shared with xpick0_t
xpick1_u pick1_a en1 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xpick0_u
xpick2_t pick tapi2 pick2_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=0.68p ps=8.68u pd=4.34u ; as xpick0_t, drain shared with xpick3_t
xpick2_u pick2_a en2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xpick0_u
xpick3_t pick tapi3 pick3_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=0.68p ps=8.68u pd=4.34u ; as xpick0_t, drain shared with xpick2_t
xpick3_u pick3_a en3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xpick0_u
xpick4_t pick tapi4 pick4_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=0.68p ps=8.68u pd=4.34u ; as xpick0_t, drain shared with xpick5_t
xpick4_u pick4_a en4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xpick0_u
xpick5_t pick tapi5 pick5_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=0.68p ps=8.68u pd=4.34u ; as xpick0_t, drain shared with xpick4_t
xpick5_u pick5_a en5 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xpick0_u
xpick6_t pick tapi6 pick6_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=0.68p ps=8.68u pd=4.34u ; as xpick0_t, drain shared with xpick7_t
xpick6_u pick6_a en6 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xpick0_u
xpick7_t pick tapi7 pick7_a vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=0.68p ps=8.68u pd=4.34u ; as xpick0_t, drain shared with xpick6_t
xpick7_u pick7_a en7 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xpick0_u
xpull pick vss vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sets the slaves' closing edge, draws current while the tap is high
xpick_rst pick rst_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; holds pick low in reset, so the slaves stay open, wins over xpull
xrst_b_n rst_b rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static
xrst_b_p rst_b rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nmos

* launch, the slaves' nmos clock, one gate after pick
xlaunch_n launch pick vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; the falling edge is not timed
xlaunch_p launch pick vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u ; the launching edge, twelve slave gates
xlaunch_b_n launch_b launch vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; start of the master and bank A clocks
xlaunch_b_p launch_b launch vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; twice the nmos

* the masters close two gates after launch, and bank A opens on the same clock, because
* the decoder puts six gates between bank A and the masters
xclk_n clk launch_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; masters and bank A, 24 tg gates
xclk_p clk launch_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; twice the nmos
xclkb_n clkb clk vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as xclk_n
xclkb_p clkb clk vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; twice the nmos

* bank A, flops on clk that take pos from the controller; a flop caught by a pos
* edge settles to the old or the new word, because pos changes one bit at a time
xa5_tn pos5 clkb grab5 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; tg into the master
xa5_tp pos5 clk grab5 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; tg: as the nmos
xa5_na grab5_b grab5 grab5_s vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; nand: data next to the output
xa5_nb grab5_s rst_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; nand: reset at the rail
xa5_pa grab5_b grab5 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; nand: drives the slave through its tg
xa5_pb grab5_b rst_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; reset forces grab_b high
xa5_kn grab5 grab5_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: half a micron long, so the loop still regenerates in a fraction of a period
xa5_kp grab5 grab5_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: matches the nmos
xa5_sn grab5_b clk gray5_b vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; tg into the slave
xa5_sp grab5_b clkb gray5_b vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; tg: as the nmos
xa5_in gray5 gray5_b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; drives decoder tgs and gates
xa5_ip gray5 gray5_b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; twice the nmos
xa5_jn gray5_b gray5 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: long, the master overturns it
xa5_jp gray5_b gray5 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: matches the nmos
xa4_tn pos4 clkb grab4 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_tn
xa4_tp pos4 clk grab4 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_tp
xa4_na grab4_b grab4 grab4_s vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_na
xa4_nb grab4_s rst_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_nb
xa4_pa grab4_b grab4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_pa
xa4_pb grab4_b rst_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_pb
xa4_kn grab4 grab4_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_kn
xa4_kp grab4 grab4_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_kp
xa4_sn grab4_b clk gray4_b vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_sn
xa4_sp grab4_b clkb gray4_b vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_sp
xa4_in gray4 gray4_b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_in
xa4_ip gray4 gray4_b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; as xa5_ip
xa4_jn gray4_b gray4 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_jn
xa4_jp gray4_b gray4 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_jp
xa3_tn pos3 clkb grab3 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_tn
xa3_tp pos3 clk grab3 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_tp
xa3_na grab3_b grab3 grab3_s vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_na
xa3_nb grab3_s rst_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_nb
xa3_pa grab3_b grab3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_pa
xa3_pb grab3_b rst_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_pb
xa3_kn grab3 grab3_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_kn
xa3_kp grab3 grab3_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_kp
xa3_sn grab3_b clk gray3_b vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_sn
xa3_sp grab3_b clkb gray3_b vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_sp
xa3_in gray3 gray3_b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_in
xa3_ip gray3 gray3_b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; as xa5_ip
xa3_jn gray3_b gray3 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_jn
xa3_jp gray3_b gray3 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_jp
xa2_tn pos2 clkb grab2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_tn
xa2_tp pos2 clk grab2 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_tp
xa2_na grab2_b grab2 grab2_s vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_na
xa2_nb grab2_s rst_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_nb
xa2_pa grab2_b grab2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_pa
xa2_pb grab2_b rst_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_pb
xa2_kn grab2 grab2_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_kn
xa2_kp grab2 grab2_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_kp
xa2_sn grab2_b clk gray2_b vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_sn
xa2_sp grab2_b clkb gray2_b vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_sp
xa2_in gray2 gray2_b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_in
xa2_ip gray2 gray2_b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; as xa5_ip
xa2_jn gray2_b gray2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_jn
xa2_jp gray2_b gray2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_jp
xa1_tn pos1 clkb grab1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_tn
xa1_tp pos1 clk grab1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_tp
xa1_na grab1_b grab1 grab1_s vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_na
xa1_nb grab1_s rst_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_nb
xa1_pa grab1_b grab1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_pa
xa1_pb grab1_b rst_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_pb
xa1_kn grab1 grab1_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_kn
xa1_kp grab1 grab1_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_kp
xa1_sn grab1_b clk gray1_b vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_sn
xa1_sp grab1_b clkb gray1_b vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_sp
xa1_in gray1 gray1_b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_in
xa1_ip gray1 gray1_b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; as xa5_ip
xa1_jn gray1_b gray1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_jn
xa1_jp gray1_b gray1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_jp
xa0_tn pos0 clkb grab0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_tn
xa0_tp pos0 clk grab0 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_tp
xa0_na grab0_b grab0 grab0_s vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_na
xa0_nb grab0_s rst_n vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_nb
xa0_pa grab0_b grab0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_pa
xa0_pb grab0_b rst_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_pb
xa0_kn grab0 grab0_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_kn
xa0_kp grab0 grab0_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_kp
xa0_sn grab0_b clk gray0_b vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_sn
xa0_sp grab0_b clkb gray0_b vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_sp
xa0_in gray0 gray0_b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xa5_in
xa0_ip gray0 gray0_b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; as xa5_ip
xa0_jn gray0_b gray0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_jn
xa0_jp gray0_b gray0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xa5_jp

* gray to binary in three levels, bin(i) is the xor of gray(5) down to gray(i)
* a tg mux picks one polarity of its data, the gray_b nodes only drive gates
* bank A and the decoder are sized up twice, so the word reaches bank B's masters while they are open at slow
xdata5_n data5_b gray5 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; strong gray5_b for the first level's data
xdata5_p data5_b gray5 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; twice the nmos
xdata3_n data3_b gray3 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xdata5
xdata3_p data3_b gray3 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; twice the nmos
xdata1_n data1_b gray1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; as xdata5
xdata1_p data1_b gray1 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; twice the nmos
* level 1: bin4, gray3 xor gray2, gray1 xor gray0
xdec40_n gray5 gray4_b sum4 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; decoder tg, one in series from a driven node
xdec40_p gray5 gray4 sum4 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 1.5 times the nmos
xdec41_n data5_b gray4 sum4 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; decoder tg
xdec41_p data5_b gray4_b sum4 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; decoder tg
xbin4_b_n bin4_b sum4 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; restores the tg output
xbin4_b_p bin4_b sum4 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; twice the nmos
xbin4_n bin4 bin4_b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; data of level 2 and bank B
xbin4_p bin4 bin4_b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; twice the nmos
xpair320_n data3_b gray2_b pair32_b vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; decoder tg
xpair320_p data3_b gray2 pair32_b vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; decoder tg
xpair321_n gray3 gray2 pair32_b vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; decoder tg
xpair321_p gray3 gray2_b pair32_b vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; decoder tg
xpair32_n pair32 pair32_b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; control of level 2
xpair32_p pair32 pair32_b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; twice the nmos
xpair100_n data1_b gray0_b pair10_b vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; decoder tg
xpair100_p data1_b gray0 pair10_b vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; decoder tg
xpair101_n gray1 gray0 pair10_b vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; decoder tg
xpair101_p gray1 gray0_b pair10_b vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; decoder tg
xpair10_n pair10 pair10_b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; control of level 3
xpair10_p pair10 pair10_b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; twice the nmos
* level 2: bin3, bin2
xdec30_n bin4_b gray3_b sum3 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; decoder tg
xdec30_p bin4_b gray3 sum3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; decoder tg
xdec31_n bin4 gray3 sum3 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; decoder tg
xdec31_p bin4 gray3_b sum3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; decoder tg
xbin3_n bin3 sum3 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; to bank B
xbin3_p bin3 sum3 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; twice the nmos
xdec20_n bin4 pair32_b sum2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; decoder tg
xdec20_p bin4 pair32 sum2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; decoder tg
xdec21_n bin4_b pair32 sum2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; decoder tg
xdec21_p bin4_b pair32_b sum2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; decoder tg
xbin2_b_n bin2_b sum2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; restores the tg output
xbin2_b_p bin2_b sum2 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; twice the nmos
xbin2_n bin2 bin2_b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; data of level 3 and bank B
xbin2_p bin2 bin2_b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; twice the nmos
* level 3: bin1, bin0
xdec10_n bin2_b gray1_b sum1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; decoder tg
xdec10_p bin2_b gray1 sum1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; decoder tg
xdec11_n bin2 gray1 sum1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; decoder tg
xdec11_p bin2 gray1_b sum1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; decoder tg
xbin1_n bin1 sum1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; to bank B
xbin1_p bin1 sum1 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; twice the nmos
xdec00_n bin2_b pair10_b sum0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; decoder tg
xdec00_p bin2_b pair10 sum0 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; decoder tg
xdec01_n bin2 pair10 sum0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; decoder tg
xdec01_p bin2 pair10_b sum0 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; decoder tg
xbin0_n bin0 sum0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; to bank B
xbin0_p bin0 sum0 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u ; twice the nmos


* bank B, masters on clk and slaves on pick and launch, reset to position 0
* the clock tap moves only after bank B loads, and only between fine 6 and 7, to the next tap,
* which is either still low and gives one more rising edge, or already high and gives none. Codes
* passed on the way give at most runt edges. Each such edge reloads both banks with the words they
* already hold, because pos moves at most once in four periods.
xm5_tn gray5 clkb next5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tg into the master
xm5_tp gray5 clk next5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tg: as the nmos
xm5_na next5_b next5 next5_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; nand: drives the slave, sized with the output
xm5_nb next5_s rst_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; nand: reset at the rail
xm5_pa next5_b next5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; nand pull-up
xm5_pb next5_b rst_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; reset forces next_b high
xm5_kn next5 next5_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: long, the decoder overturns it
xm5_kp next5 next5_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: matches the nmos
xs5_tn next5_b launch hold5 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; slave tg, sized with the driver
xs5_tp next5_b pick hold5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pmos on pick opens a gate before the nmos
xs5_on sel2 hold5 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; sel2: two root pairs of each tree and the tap decode
xs5_op sel2 hold5 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; twice the nmos
xs5_kn hold5 sel2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: long, the slave overturns it
xs5_kp hold5 sel2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: matches the nmos
xm4_tn bin4 clkb next4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm5_tn
xm4_tp bin4 clk next4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm5_tp
xm4_na next4_b next4 next4_s vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xm5_na, 2 um
xm4_nb next4_s rst_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xm5_nb
xm4_pa next4_b next4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xm5_pa
xm4_pb next4_b rst_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xm5_pb
xm4_kn next4 next4_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xm5_kn
xm4_kp next4 next4_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xm5_kp
xs4_tn next4_b launch hold4 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; slave tg, sized with the driver
xs4_tp next4_b pick hold4 vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; pmos on pick opens a gate before the nmos
xs4_on sel1 hold4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; sel1: four pairs of each tree and the tap decode
xs4_op sel1 hold4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; twice the nmos
xs4_kn hold4 sel1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: long, the slave overturns it
xs4_kp hold4 sel1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: matches the nmos
xm3_tn bin3 clkb next3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm5_tn
xm3_tp bin3 clk next3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm5_tp
xm3_na next3_b next3 next3_s vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as xm5_na, 2.5 um
xm3_nb next3_s rst_n vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as xm5_nb
xm3_pa next3_b next3 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as xm5_pa
xm3_pb next3_b rst_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as xm5_pb
xm3_kn next3 next3_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xm5_kn
xm3_kp next3 next3_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xm5_kp
xs3_tn next3_b launch hold3 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; slave tg, sized with the driver
xs3_tp next3_b pick hold3 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; pmos on pick opens a gate before the nmos
xs3_on sel0 hold3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; sel0: eight pairs of each tree, about 50 fF
xs3_op sel0 hold3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; twice the nmos
xs3_kn hold3 sel0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: long, the slave overturns it
xs3_kp hold3 sel0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: matches the nmos
xm2_tn bin2 clkb next2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm5_tn
xm2_tp bin2 clk next2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm5_tp
xm2_na next2_b next2 next2_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xm5_na, 1.5 um
xm2_nb next2_s rst_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xm5_nb
xm2_pa next2_b next2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xm5_pa
xm2_pb next2_b rst_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xm5_pb
xm2_kn next2 next2_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xm5_kn
xm2_kp next2 next2_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xm5_kp
xs2_tn next2_b launch hold2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; slave tg, sized with the driver
xs2_tp next2_b pick hold2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pmos on pick opens a gate before the nmos
xs2_on fine2 hold2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fine2: four unit fingers
xs2_op fine2 hold2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos
xs2_kn hold2 fine2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: long, the slave overturns it
xs2_kp hold2 fine2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: matches the nmos
xm1_tn bin1 clkb next1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm5_tn
xm1_tp bin1 clk next1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm5_tp
xm1_na next1_b next1 next1_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xm5_na, 1.5 um
xm1_nb next1_s rst_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xm5_nb
xm1_pa next1_b next1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xm5_pa
xm1_pb next1_b rst_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xm5_pb
xm1_kn next1 next1_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xm5_kn
xm1_kp next1 next1_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xm5_kp
xs1_tn next1_b launch hold1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; slave tg, sized with the driver
xs1_tp next1_b pick hold1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pmos on pick opens a gate before the nmos
xs1_on fine1 hold1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fine1: two unit fingers
xs1_op fine1 hold1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos
xs1_kn hold1 fine1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: long, the slave overturns it
xs1_kp hold1 fine1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: matches the nmos
xm0_tn bin0 clkb next0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm5_tn
xm0_tp bin0 clk next0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm5_tp
xm0_na next0_b next0 next0_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xm5_na, 1.5 um
xm0_nb next0_s rst_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xm5_nb
xm0_pa next0_b next0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xm5_pa
xm0_pb next0_b rst_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xm5_pb
xm0_kn next0 next0_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xm5_kn
xm0_kp next0 next0_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xm5_kp
xs0_tn next0_b launch hold0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; slave tg, sized with the driver
xs0_tp next0_b pick hold0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pmos on pick opens a gate before the nmos
xs0_on fine0 hold0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fine0: one unit and the tap decode
xs0_op fine0 hold0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos
xs0_kn hold0 fine0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: long, the slave overturns it
xs0_kp hold0 fine0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: matches the nmos

* wire estimates, 5 fF a local net
xw_sel2_b sel2_b vss cparasitic c=5f
xw_sel1_b sel1_b vss cparasitic c=5f
xw_sel0_b sel0_b vss cparasitic c=5f
xw_last_b last_b vss cparasitic c=5f
xw_last last vss cparasitic c=5f
xw_carry_b carry_b vss cparasitic c=5f
xw_carry carry vss cparasitic c=5f
xw_odd odd vss cparasitic c=5f
xw_even even vss cparasitic c=5f
xw_half0 half0 vss cparasitic c=5f
xw_half1 half1 vss cparasitic c=5f
xw_half2 half2 vss cparasitic c=5f
xw_half3 half3 vss cparasitic c=5f
xw_quad0 quad0 vss cparasitic c=5f
xw_quad1 quad1 vss cparasitic c=5f
xw_quad2 quad2 vss cparasitic c=5f
xw_quad3 quad3 vss cparasitic c=5f
xw_grab0 grab0 vss cparasitic c=5f
xw_grab1 grab1 vss cparasitic c=5f
xw_grab2 grab2 vss cparasitic c=5f
xw_grab3 grab3 vss cparasitic c=5f
xw_grab4 grab4 vss cparasitic c=5f
xw_grab5 grab5 vss cparasitic c=5f
xw_grab0_b grab0_b vss cparasitic c=5f
xw_grab1_b grab1_b vss cparasitic c=5f
xw_grab2_b grab2_b vss cparasitic c=5f
xw_grab3_b grab3_b vss cparasitic c=5f
xw_grab4_b grab4_b vss cparasitic c=5f
xw_grab5_b grab5_b vss cparasitic c=5f
xw_gray0 gray0 vss cparasitic c=5f
xw_gray1 gray1 vss cparasitic c=5f
xw_gray2 gray2 vss cparasitic c=5f
xw_gray3 gray3 vss cparasitic c=5f
xw_gray4 gray4 vss cparasitic c=5f
xw_gray5 gray5 vss cparasitic c=5f
xw_gray0_b gray0_b vss cparasitic c=5f
xw_gray1_b gray1_b vss cparasitic c=5f
xw_gray2_b gray2_b vss cparasitic c=5f
xw_gray3_b gray3_b vss cparasitic c=5f
xw_gray4_b gray4_b vss cparasitic c=5f
xw_gray5_b gray5_b vss cparasitic c=5f
xw_data5_b data5_b vss cparasitic c=5f
xw_data3_b data3_b vss cparasitic c=5f
xw_data1_b data1_b vss cparasitic c=5f
xw_pair32 pair32 vss cparasitic c=5f
xw_pair32_b pair32_b vss cparasitic c=5f
xw_pair10 pair10 vss cparasitic c=5f
xw_pair10_b pair10_b vss cparasitic c=5f
xw_bin4_b bin4_b vss cparasitic c=5f
xw_bin2_b bin2_b vss cparasitic c=5f
xw_sum0 sum0 vss cparasitic c=5f
xw_sum1 sum1 vss cparasitic c=5f
xw_sum2 sum2 vss cparasitic c=5f
xw_sum3 sum3 vss cparasitic c=5f
xw_sum4 sum4 vss cparasitic c=5f
xw_bin0 bin0 vss cparasitic c=5f
xw_bin1 bin1 vss cparasitic c=5f
xw_bin2 bin2 vss cparasitic c=5f
xw_bin3 bin3 vss cparasitic c=5f
xw_bin4 bin4 vss cparasitic c=5f
xw_next0 next0 vss cparasitic c=5f
xw_next1 next1 vss cparasitic c=5f
xw_next2 next2 vss cparasitic c=5f
xw_next3 next3 vss cparasitic c=5f
xw_next4 next4 vss cparasitic c=5f
xw_next5 next5 vss cparasitic c=5f
xw_next0_b next0_b vss cparasitic c=5f
xw_next1_b next1_b vss cparasitic c=5f
xw_next2_b next2_b vss cparasitic c=5f
xw_next3_b next3_b vss cparasitic c=5f
xw_next4_b next4_b vss cparasitic c=5f
xw_next5_b next5_b vss cparasitic c=5f
xw_hold0 hold0 vss cparasitic c=5f
xw_hold1 hold1 vss cparasitic c=5f
xw_hold2 hold2 vss cparasitic c=5f
xw_hold3 hold3 vss cparasitic c=5f
xw_hold4 hold4 vss cparasitic c=5f
xw_hold5 hold5 vss cparasitic c=5f
xw_launch launch vss cparasitic c=10f ; clock net across every bank
xw_clk clk vss cparasitic c=10f ; clock net across every bank
xw_clkb clkb vss cparasitic c=10f ; clock net across every bank
xw_sel2 sel2 vss cparasitic c=10f ; output to the interpolator tree
xw_sel1 sel1 vss cparasitic c=10f ; output to the interpolator tree
xw_sel0 sel0 vss cparasitic c=10f ; output to the interpolator tree
xw_fine2 fine2 vss cparasitic c=10f ; output to the interpolator tree
xw_fine1 fine1 vss cparasitic c=10f ; output to the interpolator tree
xw_fine0 fine0 vss cparasitic c=10f ; output to the interpolator tree
xw_quad0_b quad0_b vss cparasitic c=5f
xw_quad1_b quad1_b vss cparasitic c=5f
xw_quad2_b quad2_b vss cparasitic c=5f
xw_quad3_b quad3_b vss cparasitic c=5f
xw_en0 en0 vss cparasitic c=5f
xw_en1 en1 vss cparasitic c=5f
xw_en2 en2 vss cparasitic c=5f
xw_en3 en3 vss cparasitic c=5f
xw_en4 en4 vss cparasitic c=5f
xw_en5 en5 vss cparasitic c=5f
xw_en6 en6 vss cparasitic c=5f
xw_en7 en7 vss cparasitic c=5f
xw_pick pick vss cparasitic c=10f ; shared by the one-hot stacks
xw_launch_b launch_b vss cparasitic c=5f
.ends selret
