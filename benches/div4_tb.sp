div4 block bench: en4 window and clk_upd phase from the real receiver, 250 to 550 MHz
.include header.spice
.include cells.spice

.param period=2.5n edge=80p

* supplies, div4 on its own
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_r 1
lsup vdd_r vdd 0.2n
vclk vdd_csrc 0 {vdd}
rclk vdd_csrc vdd_cr 1
lclk vdd_cr vdd_c 0.2n

* reference through 100 ohm, reset released off the clock grid
vref src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rref src in 100
vrst rst_src 0 pwl(0 0 {2.3*period} 0 {2.3*period+edge} {vdd})
rrst rst_src rst_n 100

* receiver and both gates
xrx vdd_c 0 in ref refrx
xgl vdd_c 0 ref vdd_c line_in gate
xgc vdd_c 0 ref en4 clk_in gate
xdiv vdd 0 ref rst_n en4 clk_upd div4

* replica stage inputs of the line and the dac retiming clock
cline line_in 0 4f
cclk clk_in 0 4f
cupd clk_upd 0 10f

.option method=trap
.control
set num_threads=1
foreach f 400 250 533 550
  let t = 1e-6/$f
  alterparam period = $&t
  reset
  let tstop = 16*t
  tran 2p $&tstop 0 5p
  let vsupply = v(vdd_src)[0]
  let vmid = 0.5*vsupply
  let tr = t

  * reset holds both outputs low while ref runs
  let rst_end = 2.3*tr
  meas tran en4_reset max v(en4) from=$&tr to=$&rst_end
  meas tran upd_reset max v(clk_upd) from=$&tr to=$&rst_end

  * passed edge is the one rising edge of ref inside the second en4 window
  meas tran t_e4r when v(en4)=$&vmid rise=2
  meas tran t_pass when v(ref)=$&vmid rise=1 td=$&t_e4r
  meas tran t_drop when v(ref)=$&vmid fall=1 td=$&t_pass
  meas tran t_e4f when v(en4)=$&vmid fall=1 td=$&t_e4r
  meas tran t_next when v(ref)=$&vmid rise=1 td=$&t_e4f
  meas tran t_up when v(clk_upd)=$&vmid rise=1 td=$&t_pass
  meas tran t_upf when v(clk_upd)=$&vmid fall=1 td=$&t_up
  meas tran t_up2 when v(clk_upd)=$&vmid rise=1 td=$&t_upf
  meas tran t_e4r2 when v(en4)=$&vmid rise=1 td=$&t_e4f

  * passed pulse at both gate outputs
  meas tran t_lr when v(line_in)=$&vmid rise=1 td=$&t_pass
  meas tran t_cr when v(clk_in)=$&vmid rise=1 td=$&t_e4r
  meas tran t_lf when v(line_in)=$&vmid fall=1 td=$&t_drop
  meas tran t_cf when v(clk_in)=$&vmid fall=1 td=$&t_drop
  meas tran t_cr2 when v(clk_in)=$&vmid rise=1 td=$&t_e4r2
  let quiet_from = t_cf + 0.5*tr
  let quiet_to = t_cr2 - 0.5*tr
  meas tran clk_in_between max v(clk_in) from=$&quiet_from to=$&quiet_to

  let settle_from = 4*tr
  let settle_to = 12*tr
  meas tran i_div avg i(vsup) from=$&settle_from to=$&settle_to
  meas tran i_clk avg i(vclk) from=$&settle_from to=$&settle_to

  let en4_open = (t_e4r - t_pass)/tr
  let en4_close = (t_e4f - t_pass)/tr
  let en4_width = (t_e4f - t_e4r)/tr
  let en4_setup = (t_pass - t_e4r)*1e12
  let en4_after_fall = (t_e4f - t_drop)*1e12
  let en4_before_next = (t_next - t_e4f)*1e12
  let en4_repeat = (t_e4r2 - t_e4r)/tr
  let upd_rise = (t_up - t_pass)/tr
  let upd_duty = 100*(t_upf - t_up)/(t_up2 - t_up)
  let upd_period = (t_up2 - t_up)/tr
  let gate_delay = (t_lr - t_pass)*1e12
  let gate_skew_rise = (t_cr - t_lr)*1e12
  let gate_skew_fall = (t_cf - t_lf)*1e12
  let clk_in_spacing = (t_cr2 - t_cr)/tr
  let div4_power = -i_div*vsupply*1e3
  let rx_gate_power = -i_clk*vsupply*1e3
  echo "en4_open_periods_$f = $&en4_open"
  echo "en4_close_periods_$f = $&en4_close"
  echo "en4_width_periods_$f = $&en4_width"
  echo "en4_setup_ps_$f = $&en4_setup"
  echo "en4_fall_after_ref_fall_ps_$f = $&en4_after_fall"
  echo "en4_fall_before_next_rise_ps_$f = $&en4_before_next"
  echo "en4_repeat_periods_$f = $&en4_repeat"
  echo "clk_upd_rise_periods_$f = $&upd_rise"
  echo "clk_upd_duty_pct_$f = $&upd_duty"
  echo "clk_upd_period_periods_$f = $&upd_period"
  echo "gate_delay_ps_$f = $&gate_delay"
  echo "gate_skew_rise_ps_$f = $&gate_skew_rise"
  echo "gate_skew_fall_ps_$f = $&gate_skew_fall"
  echo "clk_in_spacing_periods_$f = $&clk_in_spacing"
  echo "div4_power_mw_$f = $&div4_power"
  echo "refrx_gates_power_mw_$f = $&rx_gate_power"
end
.endc
.end
