refrx block bench: delay and duty error at 400 MHz
.include header.spice
.include cells.spice

.param period=2.5n edge=80p

* supplies, the receiver on its own
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_r 1
lsup vdd_r vdd 0.2n
vload vdd_lsrc 0 {vdd}
rload vdd_lsrc vdd_lr 1
lload vdd_lr vdd_l 0.2n

* reference, rail to rail through 100 ohm
vref src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rref src in 100
vrst rst_n 0 {vdd}

xrx vdd 0 in ref refrx

* real loads: both gates and div4, with their own loads
xgl vdd_l 0 ref vdd_l line_in gate
xgc vdd_l 0 ref en4 clk_in gate
xdiv vdd_l 0 ref rst_n en4 clk_upd div4
cline line_in 0 4f
cclk clk_in 0 4f
cupd clk_upd 0 10f

.option method=trap
.control
set num_threads=1
tran 1p 15n 0 2p
let vsupply = v(vdd_src)[0]
let vmid = 0.5*vsupply
let v20 = 0.2*vsupply
let v80 = 0.8*vsupply

meas tran t_in_r when v(in)=$&vmid rise=4
meas tran t_in_f when v(in)=$&vmid fall=4
meas tran t_out_r when v(ref)=$&vmid rise=1 td=$&t_in_r
meas tran t_out_f when v(ref)=$&vmid fall=1 td=$&t_in_f
meas tran t_high_r when v(ref)=$&vmid rise=4
meas tran t_high_f when v(ref)=$&vmid fall=1 td=$&t_high_r
meas tran t_next_r when v(ref)=$&vmid rise=5
meas tran slew_r trig v(ref) val=$&v20 rise=4 targ v(ref) val=$&v80 rise=4
meas tran i_rx avg i(vsup) from=5n to=15n

let delay_rise_ps = (t_out_r - t_in_r)*1e12
let delay_fall_ps = (t_out_f - t_in_f)*1e12
let duty_error_pct = 100*((t_high_f - t_high_r)/(t_next_r - t_high_r) - 0.5)
let edge_20_80_ps = slew_r*1e12
let refrx_power_mw = -i_rx*vsupply*1e3
print delay_rise_ps delay_fall_ps duty_error_pct edge_20_80_ps refrx_power_mw
.endc
.end
