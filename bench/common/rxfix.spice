* The receiver end as the trim and cal10 benches hold it: gl_clk, gl_bias and gl_rx with the
* calibration logic, and the 4 mm pair and its pitchforks as the inputs' load. The deck puts its
* offset source between ipw (the wire's far end, on gl_bias) and ipr (gl_rx's ip): v(ipr) = v(ipw) + vos.
* Each of the receiver's control inputs (clk_en, pre, eq, trim0..5) is the kit OR of the logic's
* output and the bench's: during the calibration the bench's are low and the logic acts; during the
* offset bisections the logic sleeps (clk_en, eq and trim low) and the bench holds bon high (clk_en,
* pre and eq on) with its trim code on b0..b5. The kit gates give those inputs a real gate's drive. The driver's side of each pitchfork is held by a kit tie-high cell, as the driver's PMOS
* holds it while the link is asleep or trimming.
* Ports: ck (bench clock), en, rstn, bon (1 = the bench holds the receiver), b0..b5 (the bench's
*        trim code, b5 the sign), ipw, ipr, rx_out, lt0..lt5 (the logic's code), ready, vdd, vdd_d,
*        vb, vss.
.subckt gl_rxfix ck en rstn bon b0 b1 b2 b3 b4 b5 ipw ipr rx_out lt0 lt1 lt2 lt3 lt4 lt5 ready
+ vdd vdd_d vb vss
xbck clk ck vb vss sg13g2_buf_4
xcal clk rstn en cal_en 0 0 0 0 0 0 rx_out lclk_en ltx_en lpre leq lt0 lt1 lt2 lt3 lt4 lt5 ready lsat
+ vdd_d vss gl_cal_io
xcal1 cal_en vdd_d vss sg13g2_tiehi
* the OR gates: the logic's output or the bench's
xoce clk_en lclk_en bon vb vss sg13g2_or2_1
xopr pre lpre bon vb vss sg13g2_or2_1
xoeq eq leq bon vb vss sg13g2_or2_1
xot0 trim0 lt0 b0 vb vss sg13g2_or2_1
xot1 trim1 lt1 b1 vb vss sg13g2_or2_1
xot2 trim2 lt2 b2 vb vss sg13g2_or2_1
xot3 trim3 lt3 b3 vb vss sg13g2_or2_1
xot4 trim4 lt4 b4 vb vss sg13g2_or2_1
xot5 trim5 lt5 b5 vb vss sg13g2_or2_1
* the inputs' load: pitchforks and the 4 mm pair, driver side held high
xthp ahp vdd vss sg13g2_tiehi
xthn ahn vdd vss sg13g2_tiehi
xfp ahp wp vss gl_fork
xfn ahn wn vss gl_fork
xwire wp wn ipw in vss gl_wire
xbias ipw in pre eq vdd vss gl_bias
xclk clk clk_en clk_sa vdd vss gl_clk
xrx ipr in clk_sa clk_en trim0 trim1 trim2 trim3 trim4 trim5 rx_out vdd vss gl_rx
* rx_out's load: the logic's input bridge and a kit buffer
xbo rxo_b rx_out vdd_d vss sg13g2_buf_1
.ends gl_rxfix
