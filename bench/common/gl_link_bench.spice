*------------------------------------------------------------------------------
* gl_link_bench.spice   The link as gl_link wires it, with bench sources
*------------------------------------------------------------------------------
* The benches' copy of ip/gl_link.spice, block for block, with sources that the IP must not hold: a 0 V
* source in series with the vdd pin of each analog block, whose current is that block's supply
* current, and a source of vos_mv (0 unless the deck sets it) in series with gl_rx's ip, between
* gl_bias and the receiver, which the calibration then answers. The subcircuit keeps gl_link's name
* and node names, so the decks probe it as they would the IP.
.subckt gl_link clk_tx clk_rx d rst_n en cal_en trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ trim_in5 rx_out ready sat vdd vdd_d vss

*----- block supplies ----------------------------------------------------------
vdrv   vdd  vdd_drv   0
vrx    vdd  vdd_rx    0
vclk   vdd  vdd_clk   0
vbias  vdd  vdd_bias  0

*----- transmitter end ---------------------------------------------------------
xdrv   clk_tx  d  tx_en_tx  out_p  out_n  vdd_drv  vss  gl_drv
xfp    out_p   wp  vss  gl_fork
xfn    out_n   wn  vss  gl_fork

*----- the 4 mm pair -----------------------------------------------------------
xwire  wp  wn  ip  in  vss  gl_wire

*----- receiver end ------------------------------------------------------------
xbias  ip      in      pre     eq   vdd_bias  vss  gl_bias
xclk   clk_rx  clk_en  clk_sa  vdd_clk  vss  gl_clk
vvos   ipr     ip      dc {vos_mv*1e-3}
xrx    ipr  in  clk_sa  clk_en  trim0  trim1  trim2  trim3  trim4  trim5  trim_h  rx_out  vdd_rx  vss
+      gl_rx
xcal   clk_rx  rst_n  en  cal_en  trim_in0  trim_in1  trim_in2  trim_in3  trim_in4  trim_in5  rx_out
+      clk_en  tx_en  pre  eq  trim0  trim1  trim2  trim3  trim4  trim5  trim_h  ready  sat  vdd_d  vss
+      gl_cal_io

*----- tx_en control wire ------------------------------------------------------
xctl   tx_en  vss  tx_en_tx  vss  vss  gl_wire
.ends gl_link
