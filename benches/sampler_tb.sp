sampler block bench
.include header.spice
.include cells.spice

.param t_edge=5.5n
.param skew=60p
.param prime=1
.param tr_d=200p
.param tr_clk=80p
.param d_low=0
.param d_high={vdd}
.param t_prime={t_edge - 3.125n - 1.25n*prime}
.param t_stop={t_edge + 2.5n}
.param vmid={vdd/2}
.csparam t_edge={t_edge}
.csparam t_prime={t_prime}
.csparam t_stop={t_stop}
.csparam vmid={vmid}
.csparam vsupply={vdd}

* supplies
vsup sup 0 {vdd}
rsup sup sup_l 1
lsup sup_l vdd_n 0.2n
vdut supd 0 {vdd}
rdut supd supd_l 1
ldut supd_l vdd_dut 0.2n

* vref divider
xrtop vdd_n vref 0 rppd w=0.5u l=38.5u
xrbot vref 0 0 rppd w=0.5u l=38.5u
xcref vref 0 cap_cmim w=25u l=25u

* clock, one pulse per decision
* the first pulse sets q to the opposite of the expected decision, high for prime=1, so that
* the decision under test toggles q
vclk clk_src 0 pulse(0 {vdd} {t_prime} {tr_clk} {tr_clk} {1.25n - tr_clk} {t_edge - t_prime})
rclk clk_src clk 100

* tap at 400 mhz, rising edge at skew from the clock edge
vd d_src 0 pulse({d_low} {d_high} {t_edge + skew - 5n} {tr_d} {tr_d} {1.25n - tr_d} 2.5n)
rd d_src d 100
xcwd d 0 cparasitic c=10f

* sampler under test
xdut vdd_dut 0 d vref clk q qb sampler

* the other seven samplers on clk and vref
xnb5 vdd_n 0 vdd_n vref clk q5 qb5 sampler
xnb6 vdd_n 0 vdd_n vref clk q6 qb6 sampler
xnb7 vdd_n 0 vdd_n vref clk q7 qb7 sampler
xnb1 vdd_n 0 0 vref clk q1 qb1 sampler
xnb2 vdd_n 0 0 vref clk q2 qb2 sampler
xnb3 vdd_n 0 0 vref clk q3 qb3 sampler
xnb4 vdd_n 0 0 vref clk q4 qb4 sampler
xcwc clk 0 cparasitic c=10f

.option method=trap
.control
set num_threads=1
tran 2p $&t_stop

* edges at the pins
let t_win = t_edge + 1n
meas tran t_clk when v(clk)=$&vmid rise=2
let t_look = t_edge - 600p
meas tran t_d when v(d)=$&vmid rise=1 from=$&t_look
let offset_ps = (t_d - t_clk)*1e12
echo offset_ps = $&offset_ps
meas tran clk_r10 when v(clk)=$&vsupply*0.1 rise=2
meas tran clk_r90 when v(clk)=$&vsupply*0.9 rise=2
let clk_rise_ps = (clk_r90 - clk_r10)*1e12
echo clk_rise_ps = $&clk_rise_ps

* decision
meas tran q_before find v(q) at=$&t_edge
meas tran q_after find v(q) at=$&t_win
if q_after > vmid
  echo decision = 1
else
  echo decision = 0
end
let lo = (v(xdut.set_n) + v(xdut.reset_n) - abs(v(xdut.set_n) - v(xdut.reset_n)))/2
meas tran t_sa when lo=$&vmid fall=last
let sa_ps = (t_sa - t_clk)*1e12
echo sa_ps = $&sa_ps
if (q_before < vmid) & (q_after > vmid)
  meas tran t_q when v(q)=$&vmid rise=last
else
  if (q_before > vmid) & (q_after < vmid)
    meas tran t_q when v(q)=$&vmid fall=last
  else
    let t_q = t_clk
  end
end
let clk_q_ps = (t_q - t_clk)*1e12
echo clk_q_ps = $&clk_q_ps

* kickback
let t_pre = t_prime - 20p
let t_pre_end = t_prime + 500p
let t_kick = t_edge - 20p
let t_kick_end = t_edge + 500p
meas tran vref_0 find v(vref) at=$&t_kick
meas tran vref_max max v(vref) from=$&t_kick to=$&t_kick_end
meas tran vref_min min v(vref) from=$&t_kick to=$&t_kick_end
let kick_vref_mv = 1e3*max(vref_max - vref_0, vref_0 - vref_min)
echo kick_vref_mv = $&kick_vref_mv
meas tran d_0 find v(d) at=$&t_pre
meas tran d_max max v(d) from=$&t_pre to=$&t_pre_end
meas tran d_min min v(d) from=$&t_pre to=$&t_pre_end
let kick_d_mv = 1e3*max(d_max - d_0, d_0 - d_min)
echo kick_d_mv = $&kick_d_mv

* power at a 100 mhz clock
* one decision window plus three tap periods with the clock low make up the 10 ns
* clock period, the quiet period only holds for prime=1
let t_power = t_edge - 100p
let t_power_end = t_edge + 2.4n
let t_quiet = t_edge - 2.6n
meas tran charge_main integ i(vdut) from=$&t_power to=$&t_power_end
meas tran charge_quiet integ i(vdut) from=$&t_quiet to=$&t_power
let power_uw = -(charge_main + 3*charge_quiet)*vsupply*100e6*1e6
echo power_uw = $&power_uw
.endc
.end
