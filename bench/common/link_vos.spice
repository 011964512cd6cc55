*------------------------------------------------------------------------------
* link_vos.spice   The link as gl_link wires it, with a receiver offset
*------------------------------------------------------------------------------
* The bench's copy of ip/gl_link.spice, block for block, with one addition: a source of vos_mv in
* series with gl_rx's ip, between gl_bias and the receiver, which the calibration then answers. Node
* names are gl_link's, so the link benches probe it alike.
.subckt gl_link clk_tx clk_rx d rst_n en cal_en trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ trim_in5 rx_out ready sat vdd vdd_d vss
xdrv   clk_tx  d  tx_en_tx  out_p  out_n  vdd  vss  gl_drv
xfp    out_p   wp  vss  gl_fork
xfn    out_n   wn  vss  gl_fork
xwire  wp  wn  ip  in  vss  gl_wire
xbias  ip      in      pre     eq   vdd  vss  gl_bias
xclk   clk_rx  clk_en  clk_sa  vdd  vss  gl_clk
vvos   ipr     ip      dc {vos_mv*1e-3}
xrx    ipr  in  clk_sa  clk_en  trim0  trim1  trim2  trim3  trim4  trim5  trim_h  rx_out  vdd  vss  gl_rx
xcal   clk_rx  rst_n  en  cal_en  trim_in0  trim_in1  trim_in2  trim_in3  trim_in4  trim_in5  rx_out
+      clk_en  tx_en  pre  eq  trim0  trim1  trim2  trim3  trim4  trim5  trim_h  ready  sat  vdd_d  vss
+      gl_cal_io
xctl   tx_en  vss  tx_en_tx  vss  vss  gl_wire
.ends gl_link
