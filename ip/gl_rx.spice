*------------------------------------------------------------------------------
* gl_rx.spice   StrongArm receiver with switched-load offset trim
*------------------------------------------------------------------------------
.subckt gl_rx ip in clk_sa clk_en trim0 trim1 trim2 trim3 trim4 trim5 trim_h rx_out vdd vss
.param cwire = 0.18e-15

*----- StrongArm ---------------------------------------------------------------
* inputs sit near vdd, so the pair has its whole gate drive; yp falls first when ip > in
* tail: 10 um; 14 um was 3 ps faster at ss 0 C for 6 fF more on clk_sa
XM0   tail  clk_sa  vss   vss  sg13_lv_nmos  w=10u   l=0.13u  ng=6
* input pair: a quarter of the raw offset's variance at ss 85 C; at 8 um xp and xn shrank so far
* that a step at ff 85 C reached 4.1 mV and the half unit 0.61 of a step
XM1   xp    ip      tail  vss  sg13_lv_nmos  w=12u   l=0.13u  ng=6
XM2   xn    in      tail  vss  sg13_lv_nmos  w=12u   l=0.13u  ng=6
* regeneration: the NMOS pair set two thirds of the raw offset's variance at 0.13 um; 0.18 um takes
* the offset's sigma at ss 85 C from 6.5 to 4.7 mV and costs no delay
XM3   yp    yn      xp    vss  sg13_lv_nmos  w=4.4u  l=0.18u  ng=2
XM4   yn    yp      xn    vss  sg13_lv_nmos  w=4.4u  l=0.18u  ng=2
* cross PMOS: the flip point's dependence on the last decision at ff 85 C falls as they widen
* (0.4 um 3 mV, 1 um 1.25 mV); wider slows the decision at ss 0 C
XM5   yp    yn      vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM6   yn    yp      vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
* output reset: wide, because its gate overlap lifts yp and yn above vdd as clk_sa rises, which
* gives the cross NMOS their gate drive sooner
XM7   yp    clk_sa  vdd   vdd  sg13_lv_pmos  w=4.8u  l=0.13u  ng=2
XM8   yn    clk_sa  vdd   vdd  sg13_lv_pmos  w=4.8u  l=0.13u  ng=2
* internal-node reset: xp, xn, the trim loads that are on and the tail must be back at their rails
* within the half period at ss 0 C, or each decision starts from the last one's leftovers; at 1.2 um
* the loads that were on did not recharge and the range fell from 42 to 27 mV
XM9   xp    clk_sa  vdd   vdd  sg13_lv_pmos  w=2.5u  l=0.13u  ng=2
XM10  xn    clk_sa  vdd   vdd  sg13_lv_pmos  w=2.5u  l=0.13u  ng=2

*----- output latch ------------------------------------------------------------
* yp and yn each drive one PMOS gate and one skewed inverter, so both carry the same load; the PMOS
* sources sit at vdd, so a drain at either rail changes that load little. A 1 reaches rx_out one
* stage after yp falls, a 0 two stages after yn falls; the inverters' 2.5 um PMOS trip high so that
* the second stage starts as soon as yn dips
XO1   ypb     yp      vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XO2   ypb     yp      vdd  vdd  sg13_lv_pmos  w=2.5u  l=0.13u  ng=1
XO3   ynb     yn      vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XO4   ynb     yn      vdd  vdd  sg13_lv_pmos  w=2.5u  l=0.13u  ng=1
* set and reset of rx_out and its complement rb: 1.5 um set PMOS, 13 ps faster at ss 0 C than 1 um;
* a larger one loads yp and yn by an amount that depends on the last decision
XO5   rx_out  yp      vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
XO6   rx_out  ynb     vss  vss  sg13_lv_nmos  w=1.6u  l=0.13u  ng=2
XO7   rb      yn      vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=1
XO8   rb      ypb     vss  vss  sg13_lv_nmos  w=1.6u  l=0.13u  ng=2
* no dummies on yp and yn: a set PMOS has more gate capacitance while its drain sits at vdd, so after
* a 1 the next 1 comes harder. Drawn, 0.3 um dummy PMOS with both ends on the other output added
* their wiring to the coupling they were meant to add and took the hysteresis at ff 85 C from 1.25
* to 3 mV
* keeper: long and narrow, it only holds the state through the reset phase
XO9   rb      rx_out  vss  vss  sg13_lv_nmos  w=0.15u  l=0.5u  ng=1
XO10  rb      rx_out  vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.5u  ng=1
XO11  rx_out  rb      vss  vss  sg13_lv_nmos  w=0.15u  l=0.5u  ng=1
XO12  rx_out  rb      vdd  vdd  sg13_lv_pmos  w=0.15u  l=0.5u  ng=1
* asleep: rx_out held at 0, rb at 1
XO13  enb     clk_en  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XO14  enb     clk_en  vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XO15  rx_out  enb     vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XO16  rb      clk_en  vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1

*----- trim decode -------------------------------------------------------------
* enpK (ip side) and ennK (in side) are low = on. Each line is driven by an inverter, so that it is
* held by one device in either state whatever the other inputs are, and settles well inside the
* half period between a trim change and the next decision
* sign and complement inverters: s and sb each reach six gates across both decode rows, 25 fF drawn;
* at 0.3 um s crossed mid-rail 1.3 ns after trim5 at ss, past the next decision
XD1   sb    trim5   vss   vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XD2   sb    trim5   vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XD3   s     sb      vss   vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XD4   s     sb      vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1

* each bit's complement inverter drives both NOR rows the same way, so it takes the sign's size
* bit 0: ap0 = trim0 and trim5, an0 = trim0 and not trim5
XD0i1  tb0   trim0  vss   vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XD0i2  tb0   trim0  vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XD0p1  ap0   tb0    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD0p2  ap0   sb      vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD0p3  op0   tb0    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD0p4  ap0   sb      op0   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD0p5  enp0  ap0    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD0p6  enp0  ap0    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD0n1  an0   tb0    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD0n2  an0   s       vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD0n3  on0   tb0    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD0n4  an0   s       on0   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD0n5  enn0  an0    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD0n6  enn0  an0    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
* bit 1: ap1 = trim1 and trim5, an1 = trim1 and not trim5
XD1i1  tb1   trim1  vss   vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XD1i2  tb1   trim1  vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XD1p1  ap1   tb1    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD1p2  ap1   sb      vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD1p3  op1   tb1    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD1p4  ap1   sb      op1   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD1p5  enp1  ap1    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD1p6  enp1  ap1    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD1n1  an1   tb1    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD1n2  an1   s       vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD1n3  on1   tb1    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD1n4  an1   s       on1   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD1n5  enn1  an1    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD1n6  enn1  an1    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
* bit 2: ap2 = trim2 and trim5, an2 = trim2 and not trim5
XD2i1  tb2   trim2  vss   vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XD2i2  tb2   trim2  vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XD2p1  ap2   tb2    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD2p2  ap2   sb      vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD2p3  op2   tb2    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD2p4  ap2   sb      op2   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD2p5  enp2  ap2    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD2p6  enp2  ap2    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD2n1  an2   tb2    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD2n2  an2   s       vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD2n3  on2   tb2    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD2n4  an2   s       on2   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD2n5  enn2  an2    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD2n6  enn2  an2    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
* bit 3: ap3 = trim3 and trim5, an3 = trim3 and not trim5
XD3i1  tb3   trim3  vss   vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XD3i2  tb3   trim3  vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XD3p1  ap3   tb3    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD3p2  ap3   sb      vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD3p3  op3   tb3    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD3p4  ap3   sb      op3   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD3p5  enp3  ap3    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD3p6  enp3  ap3    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD3n1  an3   tb3    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD3n2  an3   s       vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD3n3  on3   tb3    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD3n4  an3   s       on3   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD3n5  enn3  an3    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD3n6  enn3  an3    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
* bit 4: ap4 = trim4 and trim5, an4 = trim4 and not trim5
XD4i1  tb4   trim4  vss   vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XD4i2  tb4   trim4  vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XD4p1  ap4   tb4    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD4p2  ap4   sb      vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD4p3  op4   tb4    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD4p4  ap4   sb      op4   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD4p5  enp4  ap4    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD4p6  enp4  ap4    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD4n1  an4   tb4    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD4n2  an4   s       vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD4n3  on4   tb4    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD4n4  an4   s       on4   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XD4n5  enn4  an4    vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XD4n6  enn4  an4    vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1

* half unit: on the side opposite the sign while trim_h is high, so that the magnitude search rounds
* instead of truncating; hp = trim_h and not trim5, hn = trim_h and trim5
XDhi1  thb   trim_h  vss   vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XDhi2  thb   trim_h  vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XDhp1  aph   thb     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XDhp2  aph   s       vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XDhp3  oph   thb     vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XDhp4  aph   s       oph   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XDhp5  enph  aph     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XDhp6  enph  aph     vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XDhn1  anh   thb     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XDhn2  anh   sb      vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XDhn3  onh   thb     vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XDhn4  anh   sb      onh   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XDhn5  ennh  anh     vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XDhn6  ennh  anh     vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1

*----- trim loads, ip side: raises the threshold when on -------------------
* Weight K is a PMOS switch of K fingers 0.15 um wide in series with an NMOS gate capacitor of K
* fingers 0.15 by 0.28 um, so that every finger scales with its weight and xp carries one device a
* weight. PMOS because xp and xn start each decision at vdd, where an NMOS switch would be off. The
* capacitor's 0.28 um length puts the half unit, a switch alone, at 0.47 to 0.49 of a step and the
* range at 49 mV at ss 0 C on the schematic; 0.26 um left the drawn cell at 39.9 mV
XSp0  xp  enp0  cp0  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp0  vss  cp0  vss  vss  sg13_lv_nmos  w=0.15u  l=0.28u  ng=1
XSp1  xp  enp1  cp1  vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=2
XCp1  vss  cp1  vss  vss  sg13_lv_nmos  w=0.3u  l=0.28u  ng=2
XSp2  xp  enp2  cp2  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=4
XCp2  vss  cp2  vss  vss  sg13_lv_nmos  w=0.6u  l=0.28u  ng=4
XSp3  xp  enp3  cp3  vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=8
XCp3  vss  cp3  vss  vss  sg13_lv_nmos  w=1.2u  l=0.28u  ng=8
XSp4  xp  enp4  cp4  vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=16
XCp4  vss  cp4  vss  vss  sg13_lv_nmos  w=2.4u  l=0.28u  ng=16
* weight 1/2: the switch alone, its far diffusion left open
XSph  xp  enph  cph  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1

*----- trim loads, in side: lowers the threshold when on -------------------
XSn0  xn  enn0  cn0  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn0  vss  cn0  vss  vss  sg13_lv_nmos  w=0.15u  l=0.28u  ng=1
XSn1  xn  enn1  cn1  vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=2
XCn1  vss  cn1  vss  vss  sg13_lv_nmos  w=0.3u  l=0.28u  ng=2
XSn2  xn  enn2  cn2  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=4
XCn2  vss  cn2  vss  vss  sg13_lv_nmos  w=0.6u  l=0.28u  ng=4
XSn3  xn  enn3  cn3  vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=8
XCn3  vss  cn3  vss  vss  sg13_lv_nmos  w=1.2u  l=0.28u  ng=8
XSn4  xn  enn4  cn4  vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=16
XCn4  vss  cn4  vss  vss  sg13_lv_nmos  w=2.4u  l=0.28u  ng=16
* weight 1/2: the switch alone, its far diffusion left open
XSnh  xn  ennh  cnh  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1

*----- estimated wire loads ----------------------------------------------------
* Metal1 at 0.16 um or Metal2 at 0.20 um with a neighbour at twice the minimum space, about
* 0.18 fF/um (the kit's Magic extraction coefficients); lengths from the floor plan, in um. The LVS
* reference is this netlist without them (make layout). The drawn cell extracts to 9.4 fF on xp and
* xn and 4.5 fF on yp and yn (make wiring)
cw_xp    xp      vss  {20*cwire*wire_cscale}
cw_xn    xn      vss  {20*cwire*wire_cscale}
cw_yp    yp      vss  {15*cwire*wire_cscale}
cw_yn    yn      vss  {15*cwire*wire_cscale}
cw_tail  tail    vss  {5*cwire*wire_cscale}
cw_clk   clk_sa  vss  {15*cwire*wire_cscale}
cw_ypb   ypb     vss  {5*cwire*wire_cscale}
cw_ynb   ynb     vss  {5*cwire*wire_cscale}
cw_rb    rb      vss  {5*cwire*wire_cscale}
cw_out   rx_out  vss  {5*cwire*wire_cscale}
* the decode's sign and complement lines run across both decode rows to their NOR gates, lengths
* as drawn
cw_s      s       vss  {130*cwire*wire_cscale}
cw_sb     sb      vss  {130*cwire*wire_cscale}
cw_tb0    tb0     vss  {45*cwire*wire_cscale}
cw_tb1    tb1     vss  {50*cwire*wire_cscale}
cw_tb2    tb2     vss  {60*cwire*wire_cscale}
cw_tb3    tb3     vss  {65*cwire*wire_cscale}
cw_tb4    tb4     vss  {90*cwire*wire_cscale}
cw_thb    thb     vss  {95*cwire*wire_cscale}
cw_enp0   enp0    vss  {3*cwire*wire_cscale}
cw_enp1   enp1    vss  {4*cwire*wire_cscale}
cw_enp2   enp2    vss  {6*cwire*wire_cscale}
cw_enp3   enp3    vss  {9*cwire*wire_cscale}
cw_enp4   enp4    vss  {15*cwire*wire_cscale}
cw_enn0   enn0    vss  {3*cwire*wire_cscale}
cw_enn1   enn1    vss  {4*cwire*wire_cscale}
cw_enn2   enn2    vss  {6*cwire*wire_cscale}
cw_enn3   enn3    vss  {9*cwire*wire_cscale}
cw_enn4   enn4    vss  {15*cwire*wire_cscale}
cw_enph   enph    vss  {3*cwire*wire_cscale}
cw_ennh   ennh    vss  {3*cwire*wire_cscale}
.ends gl_rx
