line delay and tap spacing bench
.include header.spice
.include cells.spice

.param band0=0 band1=0 isink=100u period=2.5n edge=3 tstop=12n

* supply through the package, tap buffers on their own rail
vsup sup 0 {vdd}
rsup sup sr 1
lsup sr sl 0.2n
vam sl vline 0
vbuf vbuf 0 {vdd}

* controller bits and dac sink
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
isink ibias 0 {isink}

* reference edges for the line and the sampler clock
vref ref 0 pulse(0 {vdd} 0.2n 80p 80p {period/2-80p} {period})
rline ref line_in 100
rclk ref clk_in 100

xline vline 0 line_in clk_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 clk_rep ibias b0 b1 dline

* tap loads: buffer into the sampler and two interpolator inputs
xb1 vbuf 0 tap1 q1 tapbuf
ci1 tap1 0 6f
cq1 q1 0 5f
xb2 vbuf 0 tap2 q2 tapbuf
ci2 tap2 0 6f
cq2 q2 0 5f
xb3 vbuf 0 tap3 q3 tapbuf
ci3 tap3 0 6f
cq3 q3 0 5f
xb4 vbuf 0 tap4 q4 tapbuf
ci4 tap4 0 6f
cq4 q4 0 5f
xb5 vbuf 0 tap5 q5 tapbuf
ci5 tap5 0 6f
cq5 q5 0 5f
xb6 vbuf 0 tap6 q6 tapbuf
ci6 tap6 0 6f
cq6 q6 0 5f
xb7 vbuf 0 tap7 q7 tapbuf
ci7 tap7 0 6f
cq7 q7 0 5f
xb8 vbuf 0 tap8 q8 tapbuf
ci8 tap8 0 6f
cq8 q8 0 5f
xbc vbuf 0 clk_rep qc tapbuf
cqc qc 0 5f

.option method=trap
.tran 5p {tstop}
.meas tran d trig v(tap0) val={vdd/2} rise=edge targ v(tap8) val={vdd/2} rise=edge
.meas tran s1 trig v(tap0) val={vdd/2} rise=edge targ v(tap1) val={vdd/2} rise=edge
.meas tran s2 trig v(tap1) val={vdd/2} rise=edge targ v(tap2) val={vdd/2} rise=edge
.meas tran s3 trig v(tap2) val={vdd/2} rise=edge targ v(tap3) val={vdd/2} rise=edge
.meas tran s4 trig v(tap3) val={vdd/2} rise=edge targ v(tap4) val={vdd/2} rise=edge
.meas tran s5 trig v(tap4) val={vdd/2} rise=edge targ v(tap5) val={vdd/2} rise=edge
.meas tran s6 trig v(tap5) val={vdd/2} rise=edge targ v(tap6) val={vdd/2} rise=edge
.meas tran s7 trig v(tap6) val={vdd/2} rise=edge targ v(tap7) val={vdd/2} rise=edge
.meas tran s8 trig v(tap7) val={vdd/2} rise=edge targ v(tap8) val={vdd/2} rise=edge
.meas tran skew trig v(tap0) val={vdd/2} rise=edge targ v(clk_rep) val={vdd/2} rise=edge
.meas tran slew trig v(tap8) val={0.2*vdd} rise=edge targ v(tap8) val={0.8*vdd} rise=edge
.meas tran iline avg i(vam) from={0.2n+2*period} to={0.2n+4*period}
.meas tran vbias avg v(ibias) from={0.2n+2*period} to={0.2n+4*period}

.control
set num_threads=1
run
.endc
.end
