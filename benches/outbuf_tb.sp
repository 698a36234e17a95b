outbuf block bench: delay and edges into the 0.4 pF strobe tree at 400 MHz
.include header.spice
.include cells.spice

.param period=2.5n edge=80p

* supplies, the buffer on its own
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_r 1
lsup vdd_r vdd 0.2n
vdrv vdd_dsrc 0 {vdd}
rdrv vdd_dsrc vdd_dr 1
ldrv vdd_dr vdd_d 0.2n

* interpolator output inverter and its wire
vsrc src 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rsrc src mix 100
xdn in mix 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp in mix vdd_d vdd_d sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
cwin in 0 10f

xbuf vdd 0 in near outbuf

* strobe tree
cnear near 0 0.1p
rtree near far 100
cfar far 0 0.3p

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
meas tran t_near_r when v(near)=$&vmid rise=1 td=$&t_in_r
meas tran t_near_f when v(near)=$&vmid fall=1 td=$&t_in_f
meas tran t_far_r when v(far)=$&vmid rise=1 td=$&t_in_r
meas tran t_far_f when v(far)=$&vmid fall=1 td=$&t_in_f
meas tran near_rise trig v(near) val=$&v20 rise=4 targ v(near) val=$&v80 rise=4
meas tran near_fall trig v(near) val=$&v80 fall=4 targ v(near) val=$&v20 fall=4
meas tran far_rise trig v(far) val=$&v20 rise=4 targ v(far) val=$&v80 rise=4
meas tran far_fall trig v(far) val=$&v80 fall=4 targ v(far) val=$&v20 fall=4
meas tran i_buf avg i(vsup) from=5n to=15n

let delay_rise_ps = (t_near_r - t_in_r)*1e12
let delay_fall_ps = (t_near_f - t_in_f)*1e12
let far_delay_rise_ps = (t_far_r - t_in_r)*1e12
let far_delay_fall_ps = (t_far_f - t_in_f)*1e12
let near_rise_ps = near_rise*1e12
let near_fall_ps = near_fall*1e12
let far_rise_ps = far_rise*1e12
let far_fall_ps = far_fall*1e12
let outbuf_power_mw = -i_buf*vsupply*1e3
print delay_rise_ps delay_fall_ps far_delay_rise_ps far_delay_fall_ps
print near_rise_ps near_fall_ps far_rise_ps far_fall_ps outbuf_power_mw
.endc
.end
