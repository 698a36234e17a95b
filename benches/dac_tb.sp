bias dac block bench
.include header.spice
.include cells.spice

.param cfrom=0
.param cto=0
.func lvl(code, bit) {vdd*(1 - floor(code/pow(2, bit)) + 2*floor(code/pow(2, bit + 1)))}

* supplies, the line's own for its diode
vsup sup 0 {vdd}
rsup sup sup_l 1
lsup sup_l vdd_dac 0.2n
vline supl 0 {vdd}
rline supl supl_l 1
lline supl_l vdd_line 0.2n
vdrv vdd_drv 0 {vdd}

* update clock at 100 mhz, rising at 2 ns and 12 ns
vclk clk_src 0 pulse(0 {vdd} 1.96n 80p 80p 4.92n 10n)
rclk clk_src clk_upd 100

* code from minimum inverters, stepping from cfrom to cto 0.5 ns after clk_upd rises
.subckt drv vdd in out
xn out in 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends drv
vc7 c7_src 0 pwl(0 {lvl(cfrom,7)} 2.5n {lvl(cfrom,7)} 2.58n {lvl(cto,7)})
vc6 c6_src 0 pwl(0 {lvl(cfrom,6)} 2.5n {lvl(cfrom,6)} 2.58n {lvl(cto,6)})
vc5 c5_src 0 pwl(0 {lvl(cfrom,5)} 2.5n {lvl(cfrom,5)} 2.58n {lvl(cto,5)})
vc4 c4_src 0 pwl(0 {lvl(cfrom,4)} 2.5n {lvl(cfrom,4)} 2.58n {lvl(cto,4)})
vc3 c3_src 0 pwl(0 {lvl(cfrom,3)} 2.5n {lvl(cfrom,3)} 2.58n {lvl(cto,3)})
vc2 c2_src 0 pwl(0 {lvl(cfrom,2)} 2.5n {lvl(cfrom,2)} 2.58n {lvl(cto,2)})
vc1 c1_src 0 pwl(0 {lvl(cfrom,1)} 2.5n {lvl(cfrom,1)} 2.58n {lvl(cto,1)})
vc0 c0_src 0 pwl(0 {lvl(cfrom,0)} 2.5n {lvl(cfrom,0)} 2.58n {lvl(cto,0)})
xd7 vdd_drv c7_src code7 drv
xd6 vdd_drv c6_src code6 drv
xd5 vdd_drv c5_src code5 drv
xd4 vdd_drv c4_src code4 drv
xd3 vdd_drv c3_src code3 drv
xd2 vdd_drv c2_src code2 drv
xd1 vdd_drv c1_src code1 drv
xd0 vdd_drv c0_src code0 drv

* line's diode and wire, sensed at the dac pin
xload line line vdd_line vdd_line sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xcwl line 0 cparasitic c=10f
vsense line ibias 0

xdut vdd_dac 0 code7 code6 code5 code4 code3 code2 code1 code0 clk_upd ibias dac

.option method=trap
.control
set num_threads=1

* static currents from operating points
foreach c 0 1 15 16 127 128 254 255
  alterparam cfrom = $c
  alterparam cto = $c
  reset
  op
  let icode = i(vsense)
  set i_$c = "$&icode"
  let vcode = v(ibias)
  set v_$c = "$&vcode"
end
let i0 = $i_0
let i1 = $i_1
let i15 = $i_15
let i16 = $i_16
let i127 = $i_127
let i128 = $i_128
let i254 = $i_254
let i255 = $i_255
let lsb = (i255 - i0) / 255
set lsbv = "$&lsb"
let imin_ua = i0 * 1e6
let ifull_ua = i255 * 1e6
let lsb_na = lsb * 1e9
let node0_v = $v_0
let node255_v = $v_255
print imin_ua ifull_ua lsb_na node0_v node255_v
print i0 i1 i15 i16 i127 i128 i254 i255

* linearity over the measured codes, end points as reference
let inl1 = (i1 - i0) / lsb - 1
let inl15 = (i15 - i0) / lsb - 15
let inl16 = (i16 - i0) / lsb - 16
let inl127 = (i127 - i0) / lsb - 127
let inl128 = (i128 - i0) / lsb - 128
let inl254 = (i254 - i0) / lsb - 254
let inl_max = max(abs(inl1), abs(inl15))
let inl_max = max(inl_max, max(abs(inl16), abs(inl127)))
let inl_max = max(inl_max, max(abs(inl128), abs(inl254)))
let dnl1 = (i1 - i0) / lsb - 1
let dnl16 = (i16 - i15) / lsb - 1
let dnl128 = (i128 - i127) / lsb - 1
let dnl255 = (i255 - i254) / lsb - 1
print inl1 inl15 inl16 inl127 inl128 inl254 inl_max
print dnl1 dnl16 dnl128 dnl255

* output compliance at full scale, moving the line's supply
alterparam cfrom = 255
alterparam cto = 255
reset
dc vline 1.0 2.2 0.01
meas dc i_at_030 find i(vsense) when v(ibias)=0.3
meas dc i_at_045 find i(vsense) when v(ibias)=0.45
meas dc i_at_080 find i(vsense) when v(ibias)=0.8
let drop_030_pct = 100 * (1 - i_at_030 / i_at_080)
let drop_045_pct = 100 * (1 - i_at_045 / i_at_080)
print drop_030_pct drop_045_pct
.endc
.end
