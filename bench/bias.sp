bias: precharge of both receiver inputs from 0 V into the wire load
*------------------------------------------------------------------------------
* bias.sp   gl_bias precharge settling into the wire capacitance
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

*----- supplies ----------------------------------------------------------------
vdd  vdd  0  {vdd}
vb   vb   0  {vdd}

*----- controls, through kit cells ---------------------------------------------
* pre rises at 2 ns; eq stays off, so that each input is charged by its own switch alone
vpre      pre_source  0  pwl(0 0  2n 0  2.03n {vdd})
xbuf_pre  pre  pre_source  vb  0  sg13g2_buf_1
xtie_eq   eq   vb  0  sg13g2_tielo

*----- wire load and the block -------------------------------------------------
* each wire's far end as its lumped capacitance, 0.885 pF at nominal
cwire_p  ip  0  {0.885p*wire_cscale}
cwire_n  in  0  {0.885p*wire_cscale}
xbias    ip  in  pre  eq  vdd  0  gl_bias

* both inputs discharged at the start, as after power-up
.ic v(ip)=0 v(in)=0

.control
set num_threads=1
save v(ip) v(in) v(pre) v(vdd)
tran 10p 60n
let error_p = v(vdd) - v(ip)
let error_n = v(vdd) - v(in)
let half = v(vdd) / 2
meas tran t_pre  when v(pre) = half rise=1
meas tran t_ip   when error_p = 1m fall=1
meas tran t_in   when error_n = 1m fall=1
let settle_ns = (max(t_ip, t_in) - t_pre) * 1e9
print settle_ns
.endc
.end
