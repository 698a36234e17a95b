interp block bench, fine and pair sweeps at 400 MHz
.include header.spice
.include cells.spice

.param period=2.5n edge=250p
.param s0=0 s1=1 s2=0 f0=0 f1=0 f2=0

* supply, clkout and the loads on their own source so that power is the strobe alone
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_r 1
lsup vdd_r vdd 0.2n
vaux vdd_aux 0 {vdd}

* line taps
vtap1 src1 0 pulse(0 {vdd} {1*period/8} {edge} {edge} {period/2-edge} {period})
vtap2 src2 0 pulse(0 {vdd} {2*period/8} {edge} {edge} {period/2-edge} {period})
vtap3 src3 0 pulse(0 {vdd} {3*period/8} {edge} {edge} {period/2-edge} {period})
vtap4 src4 0 pulse(0 {vdd} {4*period/8} {edge} {edge} {period/2-edge} {period})
vtap5 src5 0 pulse(0 {vdd} {5*period/8} {edge} {edge} {period/2-edge} {period})
vtap6 src6 0 pulse(0 {vdd} {6*period/8} {edge} {edge} {period/2-edge} {period})
vtap7 src7 0 pulse(0 {vdd} {7*period/8} {edge} {edge} {period/2-edge} {period})
vtap8 src8 0 pulse(0 {vdd} {8*period/8} {edge} {edge} {period/2-edge} {period})
rtap1 src1 tap1 100
rtap2 src2 tap2 100
rtap3 src3 tap3 100
rtap4 src4 tap4 100
rtap5 src5 tap5 100
rtap6 src6 tap6 100
rtap7 src7 tap7 100
rtap8 src8 tap8 100
ctap1 tap1 0 10f
ctap2 tap2 0 10f
ctap3 tap3 0 10f
ctap4 tap4 0 10f
ctap5 tap5 0 10f
ctap6 tap6 0 10f
ctap7 tap7 0 10f
ctap8 tap8 0 10f

* controller levels
vsel0 vs0 0 {s0*vdd}
vsel1 vs1 0 {s1*vdd}
vsel2 vs2 0 {s2*vdd}
vfine0 vf0 0 {f0*vdd}
vfine1 vf1 0 {f1*vdd}
vfine2 vf2 0 {f2*vdd}
rsel0 vs0 sel0 100
rsel1 vs1 sel1 100
rsel2 vs2 sel2 100
rfine0 vf0 fine0 100
rfine1 vf1 fine1 100
rfine2 vf2 fine2 100

xstrobe vdd 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 sel2 sel1 sel0 fine2 fine1 fine0 strobe interp
xclkout vdd_aux 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 0 0 0 0 0 0 clkout interp

* outbuf input stages, the 10 fF wire is inside interp
xloadsn strobe_b strobe 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xloadsp strobe_b strobe vdd_aux vdd_aux sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xloadcn clkout_b clkout 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xloadcp clkout_b clkout vdd_aux vdd_aux sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

.option method=trap
.control
set num_threads=1
let rise_fine = vector(8)
let fall_fine = vector(8)
let skew_error = vector(15)
let power = 0

* runs 0 to 7 step fine at sel 2, runs 8 to 14 step the other sels at fine 0
let run = 0
while run < 15
  let sel = 2
  let fine = run
  if run >= 8
    let sel = run - 8
    let fine = 0
  end
  if run >= 10
    let sel = run - 7
  end
  let level = sel - 2*floor(sel/2)
  alterparam s0 = $&level
  let level = floor(sel/2) - 2*floor(sel/4)
  alterparam s1 = $&level
  let level = floor(sel/4)
  alterparam s2 = $&level
  let level = fine - 2*floor(fine/2)
  alterparam f0 = $&level
  let level = floor(fine/2) - 2*floor(fine/4)
  alterparam f1 = $&level
  let level = floor(fine/4)
  alterparam f2 = $&level
  reset
  tran 2p 12n 0 10p

  meas tran vsupply avg v(vdd_src) from=0 to=12n
  let vm = 0.5*vsupply
  let tap = sel
  if sel = 0
    let tap = 8
  end
  meas tran t_tap when v(tap$&tap)=$&vm rise=3
  meas tran t_out when v(strobe)=$&vm rise=1 td=$&t_tap
  meas tran t_tap_fall when v(tap$&tap)=$&vm fall=2
  meas tran t_out_fall when v(strobe)=$&vm fall=1 td=$&t_tap_fall
  meas tran t_tap8 when v(tap8)=$&vm rise=2
  meas tran t_clkout when v(clkout)=$&vm rise=1 td=$&t_tap8
  let window = t_clkout - 200p
  meas tran t_strobe when v(strobe)=$&vm rise=1 td=$&window
  meas tran period trig v(tap1) val=$&vm rise=2 targ v(tap1) val=$&vm rise=3
  let skew_error[run] = t_strobe - t_clkout - (sel + fine/8)*period/8
  if run < 8
    let rise_fine[run] = t_out - t_tap
    let fall_fine[run] = t_out_fall - t_tap_fall
  end
  let value = (t_strobe - t_clkout)*1e12
  echo "skew_$&sel$&fine = $&value"
  let value = (t_out - t_tap)*1e12
  echo "delay_$&sel$&fine = $&value"
  let value = (t_out_fall - t_tap_fall)*1e12
  echo "fall_$&sel$&fine = $&value"
  if run = 4
    let start = 12n - 2*period
    meas tran supply_current avg i(vsup) from=$&start to=12n
    let power = -supply_current*vsupply
  end
  let run = run + 1
end

* best-fit line over the fine codes
let code = vector(8)
let slope = mean((code - mean(code))*(rise_fine - mean(rise_fine)))/mean((code - mean(code))^2)
let residual = rise_fine - mean(rise_fine) - slope*(code - mean(code))
let steps = rise_fine[1,7] - rise_fine[0,6]
let inl_ps = vecmax(abs(residual))*1e12
let dnl_ps = vecmax(abs(steps - slope))*1e12
let step_ps = slope*1e12
let min_step_ps = vecmin(steps)*1e12
let fixed_delay_ps = rise_fine[0]*1e12
let skew_error_ps = vecmax(abs(skew_error))*1e12
let power_mw = power*1e3
print inl_ps dnl_ps step_ps min_step_ps fixed_delay_ps skew_error_ps power_mw
.endc
.end
