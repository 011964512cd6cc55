noise: gl_rx input-referred noise, estimated from .noise in the integration phase
*------------------------------------------------------------------------------
* noise.sp   gl_rx input-referred noise estimate and its error rate
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcm    = {vdd - 25m}
.param vdiff  = 2m
.param eye_mv = 89.57
.csparam eye_mv = {eye_mv}
* eye_mv is the link bench's inner eye at ss_hot; another corner's is given with --at

*----- supplies ----------------------------------------------------------------
vdd  vdd  0  {vdd}
vb   vb   0  {vdd}
xtie_enable  clk_en  vb  0  sg13g2_tiehi
xtie_trim    low     vb  0  sg13g2_tielo

*----- timing receiver: one decision -------------------------------------------
vck         ck      0   pwl(0 0 0.1n 0 0.13n {vdd})
xbuf_clock  clk_sa  ck  vb  0  sg13g2_buf_8
vip_source  ip_source  0  {vcm + 0.5*vdiff}
vin_source  in_source  0  {vcm - 0.5*vdiff}
rsource_p   ip_source  ip  100
rsource_n   in_source  in  100
cwire_p     ip  0  {0.885p*wire_cscale}
cwire_n     in  0  {0.885p*wire_cscale}
xrun        ip  in  clk_sa  clk_en  low  low  low  low  low  low  low  rx_out  vdd  0  gl_rx
xbuf_load   out_load  rx_out  vb  0  sg13g2_buf_1
.ic v(rx_out)=0

*----- noise receiver: clk_sa held high ----------------------------------------
* the inputs are driven straight from the sources, so the noise is referred to the pins and the
* wire's own resistance stays out of it
vhold       hold  0  {vdd}
xbuf_hold   clk_held  hold  vb  0  sg13g2_buf_8
vip         ip_held  0  dc {vcm}  ac 1
vin         in_held  0  dc {vcm}
xrx         ip_held  in_held  clk_held  clk_en  low  low  low  low  low  low  low  rx_held  vdd  0  gl_rx
xbuf_held   out_held  rx_held  vb  0  sg13g2_buf_1

* xp, xn, yp and yn are each held at their mid-integration voltage through an inductor. At 1 GH it
* carries the pair's current at DC and is open over the analysed band; during the transient it is
* set to 1 pH, so that the held receiver stays a fixed load.
vfeed_xp  feed_xp  0  {0.75*vdd}
vfeed_xn  feed_xn  0  {0.75*vdd}
vfeed_yp  feed_yp  0  {vdd}
vfeed_yn  feed_yn  0  {vdd}
lfeed_xp  feed_xp  xrx.xp  1p
lfeed_xn  feed_xn  xrx.xn  1p
lfeed_yp  feed_yp  xrx.yp  1p
lfeed_yn  feed_yn  xrx.yn  1p

.control
set num_threads=1
save v(vdd) v(clk_sa) v(xrun.xp) v(xrun.xn) v(xrun.yp) v(xrun.yn)
tran 0.5p 0.3n 0 0.5p

*----- integration window ------------------------------------------------------
* It opens when the xp/xn common mode, kicked above vdd by the clock, falls back through vdd, and
* closes at vdd/2, where the regeneration pair conducts and the differential stops growing.
let v_dd = v(vdd)[0]
let v_half = v_dd/2
let x_cm = (v(xrun.xp) + v(xrun.xn))/2
let y_cm = (v(xrun.yp) + v(xrun.yn))/2
meas tran t_clk   when v(clk_sa)=$&v_half rise=1
meas tran t_open  when x_cm=$&v_dd fall=1 td=$&t_clk
meas tran t_close when x_cm=$&v_half fall=1 td=$&t_open
let t_mid = (t_open + t_close)/2
meas tran x_mid find x_cm at=$&t_mid
meas tran y_mid find y_cm at=$&t_mid
let t_int_ps = (t_close - t_open)*1e12
let band = 0.5/(t_close - t_open)
let f_low = band*1e-7
print t_int_ps

*----- noise at mid-integration ------------------------------------------------
* An estimate: the held receiver's xp, xn, yp and yn are set where the timing receiver's were at
* mid-window, and the input-referred density (output noise over the gain at each frequency) is
* integrated over the window's equivalent bandwidth 1/(2 t_int), from seven decades below it. The
* density is flat over most of that band, so the figure is the input pair's white noise over the
* window. The reset noise sampled on xp and xn as clk_sa rises is not in it.
alter vfeed_xp dc = $&x_mid
alter vfeed_xn dc = $&x_mid
alter vfeed_yp dc = $&y_mid
alter vfeed_yn dc = $&y_mid
alter lfeed_xp = 1G
alter lfeed_xn = 1G
alter lfeed_yp = 1G
alter lfeed_yn = 1G
* the transient's save list would leave the noise analysis without data
delete all
save all
noise v(xrx.xp, xrx.xn) vip dec 20 $&f_low $&band
* integrated here: inoise_total read 5 to 10% high, more so with fewer points a decade, where the
* gain falls across the band
setplot noise1
let vn_squared = integ(inoise_spectrum*inoise_spectrum)
let vn_in = sqrt(vn_squared[length(vn_squared) - 1])
let vn_in_uv = vn_in*1e6

*----- error rate at the eye ---------------------------------------------------
* Q(x) after Borjesson and Sundberg (a = 0.339, b = 5.51), in logs since it underflows at large x
let x = 0.5*eye_mv*1e-3/vn_in
let q_ln = -x*x/2 - ln(sqrt(2*pi)*((1 - 0.339)*x + 0.339*sqrt(x*x + 5.51)))
let ber_log10 = q_ln/ln(10)
print vn_in_uv ber_log10
.endc
.end
