rx: gl_rx decision delay, clk_sa to rx_out
*------------------------------------------------------------------------------
* rx.sp   gl_rx clock-to-output delay at a small differential
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tper  = 1n
.param vcm   = {vdd - 25m}
.param vdiff = 45m

*----- supplies ----------------------------------------------------------------
vdd  vdd  0  {vdd}
vb   vb   0  {vdd}

*----- sampling clock, through a kit buffer ------------------------------------
* clk_sa rises at 0.5 ns + k tper; the buffer drives about 40 fF of clock load
vck     ck      0   pulse(0 {vdd} 0.5n 30p 30p {0.5*tper-30p} {tper})
xbuf_clock  clk_sa  ck  vb  0  sg13g2_buf_8

*----- inputs ------------------------------------------------------------------
* the differential flips each cycle just after clk_sa falls, and settles in the reset phase;
* 100 ohm and each wire's far-end capacitance hold the inputs against the kickback
vip_source  ip_source  0  pulse({vcm - 0.5*vdiff} {vcm + 0.5*vdiff} {tper + 50p} 30p 30p
+                               {tper - 30p} {2*tper})
vin_source  in_source  0  pulse({vcm + 0.5*vdiff} {vcm - 0.5*vdiff} {tper + 50p} 30p 30p
+                               {tper - 30p} {2*tper})
rsource_p   ip_source  ip  100
rsource_n   in_source  in  100
cwire_p     ip  0  {0.885p*wire_cscale}
cwire_n     in  0  {0.885p*wire_cscale}

*----- static controls ---------------------------------------------------------
xtie_enable  clk_en  vb  0  sg13g2_tiehi
xtie_trim    low     vb  0  sg13g2_tielo

*----- receiver and its load ---------------------------------------------------
xrx   ip  in  clk_sa  clk_en  low  low  low  low  low  low  low  rx_out  vdd  0  gl_rx
xbuf_load  out_load  rx_out  vb  0  sg13g2_buf_1

.ic v(ip)={vcm - 0.5*vdiff} v(in)={vcm + 0.5*vdiff}

.control
set num_threads=1
save v(clk_sa) v(rx_out) v(vdd)
tran 1p 8.6n

*----- clk_sa rising to rx_out, six decisions ----------------------------------
* decisions at 2.5 ns (a 0), 3.5 ns (a 1) and on, each after a flip of the input
let half = v(vdd)[0]/2
meas tran d2 trig v(clk_sa) val=$&half rise=1 td=2.3n targ v(rx_out) val=$&half fall=1 td=2.3n
meas tran d3 trig v(clk_sa) val=$&half rise=1 td=3.3n targ v(rx_out) val=$&half rise=1 td=3.3n
meas tran d4 trig v(clk_sa) val=$&half rise=1 td=4.3n targ v(rx_out) val=$&half fall=1 td=4.3n
meas tran d5 trig v(clk_sa) val=$&half rise=1 td=5.3n targ v(rx_out) val=$&half rise=1 td=5.3n
meas tran d6 trig v(clk_sa) val=$&half rise=1 td=6.3n targ v(rx_out) val=$&half fall=1 td=6.3n
meas tran d7 trig v(clk_sa) val=$&half rise=1 td=7.3n targ v(rx_out) val=$&half rise=1 td=7.3n

*----- worst decision ----------------------------------------------------------
compose decisions values d2 d3 d4 d5 d6 d7
let delay_ps = vecmax(decisions)*1e12
print delay_ps
.endc
.end
