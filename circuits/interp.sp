.subckt interp vdd vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 sel2 sel1 sel0 fine2 fine1 fine0 out

* control complements
xsel0_n sel0_b sel0 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; sixteen wide tree gates, the last select net to settle after the retiming clock
xsel0_p sel0_b sel0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u ; twice the nmos
xsel1_n sel1_b sel1 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u ; eight tree gates, sized up for the quarter window
xsel1_p sel1_b sel1 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u ; twice the nmos
xsel2_n sel2_b sel2 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; four tree gates, sized up for the quarter window
xsel2_p sel2_b sel2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; twice the nmos
xfine0_n fine0_b fine0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; enables of one unit
xfine0_p fine0_b fine0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nmos
xfine1_n fine1_b fine1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; enables of two fingers
xfine1_p fine1_b fine1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the nmos
xfine2_n fine2_b fine2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; enables of four fingers
xfine2_p fine2_b fine2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; twice the nmos

* early tap, index sel (tap0 is tap8)
xearly01_n0 tap8 sel0_b early01 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; wide, so the tree edge stays short against a tap spacing at slow
xearly01_p0 tap8 sel0 early01 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; 1.5 times the nmos, the two halves conduct alike at mid-rail
xearly01_n1 tap1 sel0 early01 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xearly01_p1 tap1 sel0_b early01 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xearly23_n0 tap2 sel0_b early23 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xearly23_p0 tap2 sel0 early23 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xearly23_n1 tap3 sel0 early23 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xearly23_p1 tap3 sel0_b early23 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xearly45_n0 tap4 sel0_b early45 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xearly45_p0 tap4 sel0 early45 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xearly45_n1 tap5 sel0 early45 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xearly45_p1 tap5 sel0_b early45 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xearly67_n0 tap6 sel0_b early67 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xearly67_p0 tap6 sel0 early67 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xearly67_n1 tap7 sel0 early67 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xearly67_p1 tap7 sel0_b early67 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xearly03_n0 early01 sel1_b early03 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xearly03_p0 early01 sel1 early03 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xearly03_n1 early23 sel1 early03 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xearly03_p1 early23 sel1_b early03 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xearly47_n0 early45 sel1_b early47 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xearly47_p0 early45 sel1 early47 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xearly47_n1 early67 sel1 early47 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xearly47_p1 early67 sel1_b early47 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xearly_n0 early03 sel2_b early vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xearly_p0 early03 sel2 early vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xearly_n1 early47 sel2 early vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xearly_p1 early47 sel2_b early vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0

* late tap, index sel plus one
xlate01_n0 tap1 sel0_b late01 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xlate01_p0 tap1 sel0 late01 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xlate01_n1 tap2 sel0 late01 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xlate01_p1 tap2 sel0_b late01 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xlate23_n0 tap3 sel0_b late23 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xlate23_p0 tap3 sel0 late23 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xlate23_n1 tap4 sel0 late23 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xlate23_p1 tap4 sel0_b late23 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xlate45_n0 tap5 sel0_b late45 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xlate45_p0 tap5 sel0 late45 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xlate45_n1 tap6 sel0 late45 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xlate45_p1 tap6 sel0_b late45 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xlate67_n0 tap7 sel0_b late67 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xlate67_p0 tap7 sel0 late67 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xlate67_n1 tap8 sel0 late67 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xlate67_p1 tap8 sel0_b late67 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xlate03_n0 late01 sel1_b late03 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xlate03_p0 late01 sel1 late03 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xlate03_n1 late23 sel1 late03 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xlate03_p1 late23 sel1_b late03 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xlate47_n0 late45 sel1_b late47 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xlate47_p0 late45 sel1 late47 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xlate47_n1 late67 sel1 late47 vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xlate47_p1 late67 sel1_b late47 vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xlate_n0 late03 sel2_b late vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xlate_p0 late03 sel2 late vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0
xlate_n1 late47 sel2 late vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u ; tree: as xearly01_n0
xlate_p1 late47 sel2_b late vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; tree: as xearly01_p0

* fixed unit, always on the early tap
* its enables are tied on so that its stack matches the switched units
xfixed_pin fixed_p early vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 60% of the nmos unit current, less fight on the rising edge
xfixed_pen mix vss fixed_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; enable held on, same stack as a switched unit
xfixed_nin fixed_n early vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; unit current 45 uA at tt
xfixed_nen mix vdd fixed_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xfixed_pen

* switched units, fine bit set moves them to the late tap
* groups of two and four are fingers of the unit with unshared junctions
xearly0_pin early0_p early vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; unit pmos, one finger as xfixed_pin
xearly0_pen mix fine0 early0_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; enable, off when fine0 is set
xearly0_nin early0_n early vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; unit nmos, one finger as xfixed_nin
xearly0_nen mix fine0_b early0_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; enable, as the pmos
xlate0_pin late0_p late vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; unit pmos, one finger as xfixed_pin
xlate0_pen mix fine0_b late0_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; enable, on when fine0 is set
xlate0_nin late0_n late vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; unit nmos, one finger as xfixed_nin
xlate0_nen mix fine0 late0_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; enable, as the pmos
xearly1_pin early1_p early vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u ; unit pmos, two fingers as xfixed_pin
xearly1_pen mix fine1 early1_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u ; enable, off when fine1 is set
xearly1_nin early1_n early vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u ; unit nmos, two fingers as xfixed_nin
xearly1_nen mix fine1_b early1_n vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u ; enable, as the pmos
xlate1_pin late1_p late vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u ; unit pmos, two fingers as xfixed_pin
xlate1_pen mix fine1_b late1_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u ; enable, on when fine1 is set
xlate1_nin late1_n late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u ; unit nmos, two fingers as xfixed_nin
xlate1_nen mix fine1 late1_n vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u ; enable, as the pmos
xearly2_pin early2_p early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u ; unit pmos, four fingers as xfixed_pin
xearly2_pen mix fine2 early2_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u ; enable, off when fine2 is set
xearly2_nin early2_n early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u ; unit nmos, four fingers as xfixed_nin
xearly2_nen mix fine2_b early2_n vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u ; enable, as the pmos
xlate2_pin late2_p late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u ; unit pmos, four fingers as xfixed_pin
xlate2_pen mix fine2_b late2_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u ; enable, on when fine2 is set
xlate2_nin late2_n late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u ; unit nmos, four fingers as xfixed_nin
xlate2_nen mix fine2 late2_n vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u ; enable, as the pmos

* integrating node and squarer
xmix mix vss cap_cmim w=7.5u l=7.5u ; ramp to mid-rail at full current in about T/16
xsquare_n out mix vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u ; 40 ps into the 10 fF wire and the outbuf input
xsquare_p out mix vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u ; twice the nmos

* wire estimates
xwire_early01 early01 vss cparasitic c=5f ; tree node between mux levels, local route estimate
xwire_early23 early23 vss cparasitic c=5f ; tree node between mux levels, local route estimate
xwire_early45 early45 vss cparasitic c=5f ; tree node between mux levels, local route estimate
xwire_early67 early67 vss cparasitic c=5f ; tree node between mux levels, local route estimate
xwire_early03 early03 vss cparasitic c=5f ; tree node between mux levels, local route estimate
xwire_early47 early47 vss cparasitic c=5f ; tree node between mux levels, local route estimate
xwire_late01 late01 vss cparasitic c=5f ; tree node between mux levels, local route estimate
xwire_late23 late23 vss cparasitic c=5f ; tree node between mux levels, local route estimate
xwire_late45 late45 vss cparasitic c=5f ; tree node between mux levels, local route estimate
xwire_late67 late67 vss cparasitic c=5f ; tree node between mux levels, local route estimate
xwire_late03 late03 vss cparasitic c=5f ; tree node between mux levels, local route estimate
xwire_late47 late47 vss cparasitic c=5f ; tree node between mux levels, local route estimate
xwire_early early vss cparasitic c=5f ; tree output into the mixing units
xwire_late late vss cparasitic c=5f ; tree output into the mixing units
xwire_mix mix vss cparasitic c=5f ; mixing units to the squarer
xwire_out out vss cparasitic c=10f ; to the outbuf input
.ends interp
