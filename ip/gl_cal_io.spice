*------------------------------------------------------------------------------
* gl_cal_io.spice   Calibration logic in d_cosim, with its bridges
*------------------------------------------------------------------------------
* The logic is rtl/gl_cal.sv Verilated into build/cosim/gl_cal_cosim.so (make rtl). Every output
* leaves through a dac_bridge and one kit buffer on vdd_d, so each block downstream sees a real gate's
* drive and edge. Every XSPICE delay is set here in ps: the defaults are 1 ns, a whole clock period.
* $ROOT is the project's root, which signoff writes in when it reads a deck; ngspice alone expands it
* in .include paths but not in the d_cosim string.
.subckt gl_cal_io clk rst_n en cal_en trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 cmp
+ clk_en tx_en pre eq trim0 trim1 trim2 trim3 trim4 trim5 trim_h ready sat vdd_d vss

*----- inputs ------------------------------------------------------------------
* kit CMOS levels, so 0.3 and 0.7 of vdd leave margin on both sides
aain [clk rst_n en cal_en trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 cmp]
+ [dclk drst_n den dcal_en dtin0 dtin1 dtin2 dtin3 dtin4 dtin5 dcmp] gl_cal_adc
.model gl_cal_adc adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p

*----- logic -------------------------------------------------------------------
* one input vector din[10:0] and one output vector dout[12:0], each listed MSB first
acal [dcmp dtin5 dtin4 dtin3 dtin2 dtin1 dtin0 dcal_en den drst_n dclk]
+ [dtrim_h dsat dready dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 deq dpre dtx_en dclk_en] gl_cal_logic
.model gl_cal_logic d_cosim simulation="$ROOT/build/cosim/gl_cal_cosim.so" delay=10p

*----- outputs -----------------------------------------------------------------
* 20 ps ramps, faster than any kit buffer's own edge, so the buffer sets the edge
aaout [dclk_en dtx_en dpre deq dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dtrim_h dready dsat]
+ [xclk_en xtx_en xpre xeq xtrim0 xtrim1 xtrim2 xtrim3 xtrim4 xtrim5 xtrim_h xready xsat] gl_cal_dac
.model gl_cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=20p t_fall=20p

*----- output buffers ----------------------------------------------------------
XBCE  clk_en  xclk_en  vdd_d  vss  sg13g2_buf_1
* tx_en crosses the bus as a 4 mm control wire, about 1 pF
XBTX  tx_en   xtx_en   vdd_d  vss  sg13g2_buf_4
XBPR  pre     xpre     vdd_d  vss  sg13g2_buf_2
XBEQ  eq      xeq      vdd_d  vss  sg13g2_buf_2
XBT0  trim0   xtrim0   vdd_d  vss  sg13g2_buf_1
XBT1  trim1   xtrim1   vdd_d  vss  sg13g2_buf_1
XBT2  trim2   xtrim2   vdd_d  vss  sg13g2_buf_1
XBT3  trim3   xtrim3   vdd_d  vss  sg13g2_buf_1
XBT4  trim4   xtrim4   vdd_d  vss  sg13g2_buf_1
XBT5  trim5   xtrim5   vdd_d  vss  sg13g2_buf_1
XBTH  trim_h  xtrim_h  vdd_d  vss  sg13g2_buf_1
XBRD  ready   xready   vdd_d  vss  sg13g2_buf_1
XBST  sat     xsat     vdd_d  vss  sg13g2_buf_1
.ends gl_cal_io
