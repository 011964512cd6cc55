*------------------------------------------------------------------------------
* rxfix.spice   Receiver end with its logic, as trim benches hold it
*------------------------------------------------------------------------------
* Each control input of the receiver (clk_en, pre, eq, trim0..5, trim_h) is the kit OR of the logic's
* output and the bench's: during a calibration the bench's are low and the logic acts; during a
* flip-point search the logic sleeps and the bench holds bon high (clk_en, pre and eq on) with its
* code on b0..b5 and bh. The deck puts its offset source between ipw (the wire's far end, on gl_bias)
* and ipr (gl_rx's ip). The driver's side of each pitchfork is held high, as the driver holds it
* while the link sleeps or trims.
.subckt gl_rxfix ck en rstn bon b0 b1 b2 b3 b4 b5 bh ipw ipr rx_out lt0 lt1 lt2 lt3 lt4 lt5 ready
+ vdd vdd_d vb vss

*----- clock and logic ---------------------------------------------------------
xbck   clk  ck  vb  vss  sg13g2_buf_4
xcal   clk  rstn  en  cal_en  0  0  0  0  0  0  rx_out  lclk_en  ltx_en  lpre  leq
+      lt0  lt1  lt2  lt3  lt4  lt5  lth  ready  lsat  vdd_d  vss  gl_cal_io
xcal1  cal_en  vdd_d  vss  sg13g2_tiehi

*----- control gates -----------------------------------------------------------
xoce   clk_en  lclk_en  bon  vb  vss  sg13g2_or2_1
xopr   pre     lpre     bon  vb  vss  sg13g2_or2_1
xoeq   eq      leq      bon  vb  vss  sg13g2_or2_1
xot0   trim0   lt0      b0   vb  vss  sg13g2_or2_1
xot1   trim1   lt1      b1   vb  vss  sg13g2_or2_1
xot2   trim2   lt2      b2   vb  vss  sg13g2_or2_1
xot3   trim3   lt3      b3   vb  vss  sg13g2_or2_1
xot4   trim4   lt4      b4   vb  vss  sg13g2_or2_1
xot5   trim5   lt5      b5   vb  vss  sg13g2_or2_1
xoth   trim_h  lth      bh   vb  vss  sg13g2_or2_1

*----- input load --------------------------------------------------------------
* pitchforks and the 4 mm pair, driver side held high
xthp   ahp  vdd  vss  sg13g2_tiehi
xthn   ahn  vdd  vss  sg13g2_tiehi
xfp    ahp  wp   vss  gl_fork
xfn    ahn  wn   vss  gl_fork
xwire  wp   wn   ipw  in  vss  gl_wire

*----- receiver end ------------------------------------------------------------
xbias  ipw  in      pre     eq  vdd  vss  gl_bias
xclk   clk  clk_en  clk_sa  vdd vss  gl_clk
xrx    ipr  in  clk_sa  clk_en  trim0  trim1  trim2  trim3  trim4  trim5  trim_h  rx_out  vdd  vss
+      gl_rx
* rx_out's load: the logic's input bridge and a kit buffer
xbo    rxo_b  rx_out  vdd_d  vss  sg13g2_buf_1
.ends gl_rxfix
