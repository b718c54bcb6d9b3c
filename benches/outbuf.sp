* outbuf at 4.5 GHz from a restoring-inverter driver into 20 fF
.include ../spice/outbuf.sp
.options method=trap rshunt=1e14

.param period=222.222p edge=15p

* restoring inverter of the ring, 2 fins
.subckt bench_drv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=2
Nn y a vss vss nmos_rvt l=20n nfin=2
.ends bench_drv

Vbuf vddo 0 {vdd}
Vbench vddb 0 {vdd}

* clock buffer under test
Vclk ck 0 pulse(0 {vdd} 50p {edge} {edge} {period/2-edge} {period})
xdrv ck in vddb 0 bench_drv
Cw_in in 0 {1f*wire}
xbuf in vddb out vddo 0 outbuf
Cload out 0 {20f*cscale}
Cw_out out 0 {1f*wire}

* same buffer held off by en
xdrvoff ck inoff vddb 0 bench_drv
Cw_inoff inoff 0 {1f*wire}
xoff inoff 0 outoff vddb 0 outbuf
Cloadoff outoff 0 {20f*cscale}
Cw_outoff outoff 0 {1f*wire}

* input charge from an ideal edge, for the input capacitance
Vprobe ckp 0 pulse(0 {vdd} 50p {edge} {edge} {period/2-edge} {period})
xprobe ckp vddb outp vddb 0 outbuf
Cloadp outp 0 {20f*cscale}

.tran 0.1p {12*period} 0 1p

* edges and duty over cycles 8 and 9
.meas tran t_rise trig v(out) val={0.1*vdd} rise=8 targ v(out) val={0.9*vdd} rise=8
.meas tran t_fall trig v(out) val={0.9*vdd} fall=8 targ v(out) val={0.1*vdd} fall=8
.meas tran t_high trig v(out) val={0.5*vdd} rise=8 targ v(out) val={0.5*vdd} fall=9
.meas tran t_period trig v(out) val={0.5*vdd} rise=8 targ v(out) val={0.5*vdd} rise=9
.meas tran t_in_high trig v(in) val={0.5*vdd} rise=8 targ v(in) val={0.5*vdd} fall=9
.meas tran i_avg avg i(vbuf) from={4*period} to={10*period}
.meas tran v_off max v(outoff) from={4*period} to={10*period}
.meas tran q_in integ i(vprobe) from={8*period} to={8.5*period}

.meas tran rise_ps param='t_rise*1e12'
.meas tran fall_ps param='t_fall*1e12'
.meas tran duty_pct param='100*t_high/t_period'
.meas tran in_duty_pct param='100*t_in_high/t_period'
.meas tran power_mw param='-i_avg*vdd*1e3'
.meas tran disabled_max_mv param='v_off*1e3'
.meas tran cin_ff param='-q_in/vdd*1e15'
