*------------------------------------------------------------------------------
* gl_link.spice   The whole link as it sits on the die
*------------------------------------------------------------------------------
* Not a sign-off cell: its leaf blocks are, and signoff supplies them. The two ends are 4 mm apart
* and each is clocked locally; tx_en crosses to the driver over a 4 mm control wire.
.subckt gl_link clk_tx clk_rx d rst_n en cal_en trim_in0 trim_in1 trim_in2 trim_in3 trim_in4
+ trim_in5 rx_out ready sat vdd vdd_d vss

*----- transmitter end ---------------------------------------------------------
xdrv   clk_tx  d  tx_en_tx  out_p  out_n  vdd  vss  gl_drv
xfp    out_p   wp  vss  gl_fork
xfn    out_n   wn  vss  gl_fork

*----- the 4 mm pair -----------------------------------------------------------
xwire  wp  wn  ip  in  vss  gl_wire

*----- receiver end ------------------------------------------------------------
xbias  ip      in      pre     eq   vdd  vss  gl_bias
xclk   clk_rx  clk_en  clk_sa  vdd  vss  gl_clk
xrx    ip  in  clk_sa  clk_en  trim0  trim1  trim2  trim3  trim4  trim5  trim_h  rx_out  vdd  vss  gl_rx
xcal   clk_rx  rst_n  en  cal_en  trim_in0  trim_in1  trim_in2  trim_in3  trim_in4  trim_in5  rx_out
+      clk_en  tx_en  pre  eq  trim0  trim1  trim2  trim3  trim4  trim5  trim_h  ready  sat  vdd_d  vss
+      gl_cal_io

*----- tx_en control wire ------------------------------------------------------
* one wire of a second pair of the same drawing, its partner a quiet grounded line
xctl   tx_en  vss  tx_en_tx  vss  vss  gl_wire
.ends gl_link
