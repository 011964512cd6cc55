*------------------------------------------------------------------------------
* gl_clk.spice   Receiver sampling clock, gated by clk_en
*------------------------------------------------------------------------------
.subckt gl_clk clk clk_en clk_sa vdd vss
.param cwire = 0.18e-15

*----- enable inverter ---------------------------------------------------------
* static: clk_en changes entering CLK_ON and SLEEP only; a change in clk's low phase clips one
* clk_sa pulse, whose decision the logic does not use
XMI1  enb     clk_en  vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
XMI2  enb     clk_en  vdd  vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1

*----- clk_sa = NOR(clk, enb) --------------------------------------------------
* One stage into the StrongArm's clock load (about 40 fF with its wire): the decision edge is one
* PMOS turn-on after clk falls. The enb device sits at vdd, so asleep it cuts the stack and a
* running clock costs leakage alone. Its gate is static, so it is made wide and the clocked PMOS
* narrow: 40 and 14 um decide 15 ps sooner at ss 0 C than 18 and 18 um, with 22% less charge into
* the clock pin
XMP1  nx      enb     vdd  vdd  sg13_lv_pmos  w=40u    l=0.13u  ng=26
XMP2  clk_sa  clk     nx   vdd  sg13_lv_pmos  w=14u    l=0.13u  ng=10
* clk pull-down: it starts the reset phase, which must bring every StrongArm node back to its rail
* within the half period at ss 0 C; 0.64 um took 300 ps to do it and left the nodes short, 2 um
* still restores the trim loads in time
XMN1  clk_sa  clk     vss  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=2
XMN2  clk_sa  enb     vss  vss  sg13_lv_nmos  w=0.64u  l=0.13u  ng=1

*----- estimated wire loads ----------------------------------------------------
* 0.18 fF/um as in gl_rx, lengths in um; gl_rx carries the run of clk_sa to its devices
cw_nx   nx      vss  {5*cwire*wire_cscale}
cw_sa   clk_sa  vss  {5*cwire*wire_cscale}
cw_clk  clk     vss  {10*cwire*wire_cscale}
.ends gl_clk
