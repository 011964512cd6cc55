* gl_cal_io: the calibration sequencer (rtl/gl_cal.sv, Verilated) in ngspice's d_cosim, with its I/O.
* Inputs enter the logic through adc_bridge at 0.3 and 0.7 of vdd. Outputs leave through dac_bridge
* (0 to vdd) and then one kit buffer each on vdd_d, so every block downstream sees a real gate's drive
* and edge, never the bridge's ideal source.
* Ports: inputs clk rst_n en cal_en trim_in0..trim_in5 cmp, outputs clk_en tx_en pre eq trim0..trim5
* ready sat, supplies vdd_d vss.
* Needs: .param vdd in the deck, the kit's standard cells (the deck includes
* $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice), and the library
* build/cosim/gl_cal_cosim.so (make rtl). $ROOT below is the project's root: signoff replaces it when it
* reads a deck and its includes. ngspice alone expands environment variables in .include paths but not
* in the d_cosim string, so for a plain run (deck including $ROOT/ip/gl_cal_io.spice) make a copy with
* the root written in, and point ROOT at the copy. From the project's root, RUN an absolute folder:
*   mkdir -p RUN/ip
*   sed "s|[$]ROOT|$PWD|" ip/gl_cal_io.spice > RUN/ip/gl_cal_io.spice
*   cd RUN && ROOT=RUN ngspice -b PROJECT/tests/cases/cosim_smoke.sp
* with a .spiceinit in RUN that loads the kit's psp103.osdi and psp103_nqs.osdi.
* Budget: clk rising (50%) to a buffered output (50%) within 100 ps, well inside the 500 ps of clk's
* high phase: adc_bridge 10 + d_cosim 10 + half the dac_bridge ramp 10 + the buffer: 80 to 96 ps at
* typical, unloaded (tests/cases/cosim_smoke.sp). Every XSPICE delay is set here in ps: the defaults
* are 1 ns, a whole clock period at 1 GHz.
.subckt gl_cal_io clk rst_n en cal_en trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 cmp
+ clk_en tx_en pre eq trim0 trim1 trim2 trim3 trim4 trim5 ready sat vdd_d vss

* inputs: CMOS levels from kit gates, so 0.3/0.7 vdd leave margin on both sides. 10 ps from the
* threshold crossing to the logic, small beside the half period of 500 ps in which cmp must arrive
aain [clk rst_n en cal_en trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 cmp]
+ [dclk drst_n den dcal_en dtin0 dtin1 dtin2 dtin3 dtin4 dtin5 dcmp] gl_cal_adc
.model gl_cal_adc adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p

* the logic: one input vector din[10:0] and one output vector dout[11:0]. d_cosim takes each vector
* MSB first: din[10] = cmp ... din[0] = clk, and dout[11] = sat ... dout[0] = clk_en.
* delay: 10 ps from a clock edge to the output event, the flip-flop's clock-to-output in the logic
acal [dcmp dtin5 dtin4 dtin3 dtin2 dtin1 dtin0 dcal_en den drst_n dclk]
+ [dsat dready dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 deq dpre dtx_en dclk_en] gl_cal_logic
.model gl_cal_logic d_cosim simulation="$ROOT/build/cosim/gl_cal_cosim.so" delay=10p

* outputs: 20 ps ramps, faster than any kit buffer's own edge, so the buffer sets the edge.
* input_load 1 fF, a nominal digital load (it only scales XSPICE's own digital delays)
aaout [dclk_en dtx_en dpre deq dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dready dsat]
+ [xclk_en xtx_en xpre xeq xtrim0 xtrim1 xtrim2 xtrim3 xtrim4 xtrim5 xready xsat] gl_cal_dac
.model gl_cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=20p t_fall=20p

* clk_en: into gl_clk's static inverter, a short local net
XBCE clk_en xclk_en vdd_d vss sg13g2_buf_1
* tx_en: crosses the 4 mm bus as a control wire (about 1 pF): the strongest of the small buffers
XBTX tx_en xtx_en vdd_d vss sg13g2_buf_4
* pre: gl_bias's precharge inverter (the receiver's SR latch is reset by clk_en, not pre)
XBPR pre xpre vdd_d vss sg13g2_buf_2
* eq: gl_bias's input-short switch, a few tens of fF
XBEQ eq xeq vdd_d vss sg13g2_buf_2
* trim: each bit drives one decoder inverter pair in gl_rx, a short local net
XBT0 trim0 xtrim0 vdd_d vss sg13g2_buf_1
XBT1 trim1 xtrim1 vdd_d vss sg13g2_buf_1
XBT2 trim2 xtrim2 vdd_d vss sg13g2_buf_1
XBT3 trim3 xtrim3 vdd_d vss sg13g2_buf_1
XBT4 trim4 xtrim4 vdd_d vss sg13g2_buf_1
XBT5 trim5 xtrim5 vdd_d vss sg13g2_buf_1
* ready, sat: status to the host, one gate load each
XBRD ready xready vdd_d vss sg13g2_buf_1
XBST sat xsat vdd_d vss sg13g2_buf_1
.ends gl_cal_io
