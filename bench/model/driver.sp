model driver: t_drv and the output edge of gl_drv
*------------------------------------------------------------------------------
* driver.sp   Driver launch delay and output time constant
*------------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tper = 1n

*----- supplies ----------------------------------------------------------------
vdd  vdd  0  {vdd}
vb   vb   0  {vdd}

*----- clock and data, through kit buffers -------------------------------------
* clock rises at 0.5 ns + k tper; d changes on its falling edges, so that the
* launches at 2.5, 3.5, 4.5 and 6.5 ns carry 1, 0, 1 and 0
vck  ck  0  pulse(0 {vdd} 0.5n 30p 30p {0.5*tper-30p} {tper})
vpattern  dd  0  pwl(0 0  2.0n 0  2.03n {vdd}  3.0n {vdd}  3.03n 0  4.0n 0  4.03n {vdd}
+                  6.0n {vdd}  6.03n 0)

*----- launch: driver into its link load ---------------------------------------
xbclk_link  clk_link  ck  vb  0  sg13g2_buf_4
xbd_link    d_link    dd  vb  0  sg13g2_buf_2
xten_link   en_link   vdd 0  sg13g2_tiehi
xdrv_link   clk_link  d_link  en_link  out_p  out_n  vdd  0  gl_drv
xforkp      out_p  wp  0  gl_fork
xforkn      out_n  wn  0  gl_fork
xwire       wp  wn  ip  in  0  gl_wire
xtlo        low  vdd  0  sg13g2_tielo
xbias       ip  in  low  low  vdd  0  gl_bias

*----- edge: driver into C_1 + C_c, the fork's far plate held -------------------
xbclk_edge  clk_edge  ck  vb  0  sg13g2_buf_4
xbd_edge    d_edge    dd  vb  0  sg13g2_buf_2
xten_edge   en_edge   vdd 0  sg13g2_tiehi
xdrv_edge   clk_edge  d_edge  en_edge  edge_p  edge_n  vdd  0  gl_drv
xfep        edge_p  held  0  gl_fork
xfen        edge_n  held  0  gl_fork
vheld       held  0  {vdd}

.control
set num_threads=1
save v(clk_link) v(out_p) v(out_n) v(clk_edge) v(edge_p) v(edge_n) v(d_link)
tran 2p 7.2n
let clk_link = v(clk_link)
let out_p = v(out_p)
let out_n = v(out_n)
let clk_edge = v(clk_edge)
let edge_p = v(edge_p)
let edge_n = v(edge_n)
let d = v(d_link)
set wr_singlescale
set wr_vecnames
wrdata driver.dat clk_link out_p out_n clk_edge edge_p edge_n d
.endc
.end
