model channel: the link's analog path on transistors, a short pattern at 1 Gb/s
*------------------------------------------------------------------------------
* channel.sp   Driver, pair and receiver, woken and run
*------------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tper = 1n

*----- supplies ----------------------------------------------------------------
vdd  vdd  0  {vdd}
vb   vb   0  {vdd}

*----- clock, wake and data, through kit buffers -------------------------------
* Clock rises at 0.5 ns + k tper. The operating point may leave gl_drv's retiming latch enabled, so
* pre and eq hold and short the inputs until 2.8 ns, with both driver outputs high, and the pair
* starts from a zero differential. tx_en rises at 3.2 ns; gl_drv then fires the bit its master latch
* held, and the pattern 1011 0011 1010 0010 leaves from 4.5 ns (d changes on the clock's falling
* edges).
vck   ck   0  pulse(0 {vdd} 0.5n 30p 30p {0.5*tper-30p} {tper})
vpre  prs  0  pwl(0 {vdd}  2.8n {vdd}  2.83n 0)
vten  tens 0  pwl(0 0  3.2n 0  3.23n {vdd})
vpattern  dd  0  pwl(0 0  4n 0  4.03n {vdd}  5n {vdd}  5.03n 0  6n 0  6.03n {vdd}  8n {vdd}  8.03n 0
+                  10n 0  10.03n {vdd}  13n {vdd}  13.03n 0  14n 0  14.03n {vdd}  15n {vdd}  15.03n 0
+                  18n 0  18.03n {vdd}  19n {vdd}  19.03n 0)
xbctx  clk_tx  ck    vb  0  sg13g2_buf_4
xbcrx  clk_rx  ck    vb  0  sg13g2_buf_4
xbd    d       dd    vb  0  sg13g2_buf_2
xbpre  pre     prs   vb  0  sg13g2_buf_2
xbeq   eq      prs   vb  0  sg13g2_buf_2
xbten  tx_en   tens  vb  0  sg13g2_buf_4
xthi   clk_en  vdd  0  sg13g2_tiehi
xtlo   low     vdd  0  sg13g2_tielo

*----- transmitter end ---------------------------------------------------------
xdrv   clk_tx  d  tx_en  out_p  out_n  vdd  0  gl_drv
xfp    out_p  wp  0  gl_fork
xfn    out_n  wn  0  gl_fork

*----- the 4 mm pair -----------------------------------------------------------
xwire  wp  wn  ip  in  0  gl_wire

*----- receiver end, untrimmed -------------------------------------------------
xbias  ip  in  pre  eq  vdd  0  gl_bias
xclk   clk_rx  clk_en  clk_sa  vdd  0  gl_clk
xrx    ip  in  clk_sa  clk_en  low  low  low  low  low  low  low  rx_out  vdd  0  gl_rx
xbo    rxo_b  rx_out  vdd  0  sg13g2_buf_1

.control
set num_threads=1
save v(clk_tx) v(clk_sa) v(ip) v(in) v(wp) v(wn) v(out_p) v(out_n) v(d)
tran 10p 21.5n
let clk_tx = v(clk_tx)
let clk_sa = v(clk_sa)
let ip = v(ip)
let in = v(in)
let wp = v(wp)
let wn = v(wn)
let out_p = v(out_p)
let out_n = v(out_n)
let d = v(d)
set wr_singlescale
set wr_vecnames
wrdata channel.dat clk_tx clk_sa ip in wp wn out_p out_n d
.endc
.end
