drv: driver launch delay into the pitchfork and wire
*------------------------------------------------------------------------------
* drv.sp   gl_drv clock-to-output delay with its real load
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tper = 1n

*----- supplies ----------------------------------------------------------------
vdd  vdd  0  {vdd}
vb   vb   0  {vdd}

*----- clock and data, through kit buffers -------------------------------------
* clock rises at 0.5 ns + k tper; d changes 0.5 ns later, on its falling edges
vck  ck  0  pulse(0 {vdd} 0.5n 30p 30p {0.5*tper-30p} {tper})
vpattern  dd  0  pwl(0 0  2.0n 0  2.03n {vdd}  3.0n {vdd}  3.03n 0  4.0n 0  4.03n {vdd}
+                  6.0n {vdd}  6.03n 0)
xbuf_clock  clk  ck  vb  0  sg13g2_buf_4
xbuf_data   d    dd  vb  0  sg13g2_buf_2
xtie_enable tx_en  vdd  0  sg13g2_tiehi

*----- driver, pitchforks, pair, far-end bias ----------------------------------
xdrv   clk  d  tx_en  out_p  out_n  vdd  0  gl_drv
xforkp out_p  wp  0  gl_fork
xforkn out_n  wn  0  gl_fork
xwire  wp  wn  ip  in  0  gl_wire
xtie_low  low  vdd  0  sg13g2_tielo
xbias  ip  in  low  low  vdd  0  gl_bias

.control
set num_threads=1
save v(clk) v(out_p) v(out_n) v(vdd)
tran 1p 7.2n

*----- clock pin to outputs, four launches -------------------------------------
* launches at 2.5 ns (d 0->1), 3.5 ns (1->0), 4.5 ns (0->1) and 6.5 ns (1->0)
let half = v(vdd)[0]/2
meas tran dp1 trig v(clk) val=$&half rise=1 td=2.3n targ v(out_p) val=$&half rise=1 td=2.3n
meas tran dn1 trig v(clk) val=$&half rise=1 td=2.3n targ v(out_n) val=$&half fall=1 td=2.3n
meas tran dp2 trig v(clk) val=$&half rise=1 td=3.3n targ v(out_p) val=$&half fall=1 td=3.3n
meas tran dn2 trig v(clk) val=$&half rise=1 td=3.3n targ v(out_n) val=$&half rise=1 td=3.3n
meas tran dp3 trig v(clk) val=$&half rise=1 td=4.3n targ v(out_p) val=$&half rise=1 td=4.3n
meas tran dn3 trig v(clk) val=$&half rise=1 td=4.3n targ v(out_n) val=$&half fall=1 td=4.3n
meas tran dp4 trig v(clk) val=$&half rise=1 td=6.3n targ v(out_p) val=$&half fall=1 td=6.3n
meas tran dn4 trig v(clk) val=$&half rise=1 td=6.3n targ v(out_n) val=$&half rise=1 td=6.3n

*----- worst edge --------------------------------------------------------------
compose edges values dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4
let t_drv_ps = vecmax(edges)*1e12
print t_drv_ps
.endc
.end
