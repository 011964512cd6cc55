*------------------------------------------------------------------------------
* gl_rx.spice   StrongArm receiver with switched-load offset trim
*------------------------------------------------------------------------------
.subckt gl_rx ip in clk_sa clk_en trim0 trim1 trim2 trim3 trim4 trim5 trim_h rx_out vdd vss
.param cwire = 0.18e-15

*----- StrongArm ---------------------------------------------------------------
* inputs sit near vdd, so the pair has its whole gate drive; yp falls first when ip > in
* tail: wider loaded clk_sa more than it gained at ss 0 C
XM0   tail  clk_sa  vss   vss  sg13_lv_nmos  w=10u  l=0.13u  ng=6
* input pair: sigma(dVt) about 3 mV a device from the kit's 3.9 mV*um
XM1   xp    ip      tail  vss  sg13_lv_nmos  w=12u  l=0.13u  ng=6
XM2   xn    in      tail  vss  sg13_lv_nmos  w=12u  l=0.13u  ng=6
* regeneration
XM3   yp    yn      xp    vss  sg13_lv_nmos  w=3.2u  l=0.13u  ng=2
XM4   yn    yp      xn    vss  sg13_lv_nmos  w=3.2u  l=0.13u  ng=2
XM5   yp    yn      vdd   vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XM6   yn    yp      vdd   vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
* output reset: wide, because its gate overlap lifts yp and yn above vdd as clk_sa rises, which
* bought 15 ps of regeneration at ss 0 C over a 2.4 um device
XM7   yp    clk_sa  vdd   vdd  sg13_lv_pmos  w=4.8u  l=0.13u  ng=2
XM8   yn    clk_sa  vdd   vdd  sg13_lv_pmos  w=4.8u  l=0.13u  ng=2
* internal-node reset: xp, xn, the trim loads that are on and the tail must be back at their rails
* within the half period at ss 0 C, or each decision starts from the last one's leftovers
XM9   xp    clk_sa  vdd   vdd  sg13_lv_pmos  w=2.5u  l=0.13u  ng=2
XM10  xn    clk_sa  vdd   vdd  sg13_lv_pmos  w=2.5u  l=0.13u  ng=2

*----- output latch ------------------------------------------------------------
* yp and yn each drive one PMOS gate and one skewed inverter, so both carry the same load; the PMOS
* sources sit at vdd, so a drain at either rail changes that load little. A 1 reaches rx_out one
* stage after yp falls, a 0 two stages after yn falls; the inverters trip high so that the second
* stage starts early
XO1   ypb     yp      vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XO2   ypb     yp      vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XO3   ynb     yn      vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XO4   ynb     yn      vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
* set and reset of rx_out and its complement rb
XO5   rx_out  yp      vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1
XO6   rx_out  ynb     vss  vss  sg13_lv_nmos  w=1.6u  l=0.13u  ng=2
XO7   rb      yn      vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1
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
* a unit is a PMOS switch and an NMOS gate capacitor, one instance a unit so that each draws its own
* mismatch; PMOS because xp and xn start each decision at vdd, where an NMOS switch would be off. The
* capacitor's 0.21 um length sets the half unit, a switch alone, near half a unit. Wider
* units widen the range in clocked operation far less than they grow (0.15 um gives 32 mV at ss 0 C on
* the drawn cell, 0.3 um 39.75 mV), and on the drawn cell 0.3 um units ended calibrations up to
* 7.2 mV off
* weight 1
XSp0_0  xp  enp0  cp0_0  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp0_0  vss cp0_0  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
* weight 2
XSp1_0  xp  enp1  cp1_0  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp1_0  vss cp1_0  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp1_1  xp  enp1  cp1_1  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp1_1  vss cp1_1  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
* weight 4
XSp2_0  xp  enp2  cp2_0  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp2_0  vss cp2_0  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp2_1  xp  enp2  cp2_1  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp2_1  vss cp2_1  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp2_2  xp  enp2  cp2_2  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp2_2  vss cp2_2  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp2_3  xp  enp2  cp2_3  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp2_3  vss cp2_3  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
* weight 8
XSp3_0  xp  enp3  cp3_0  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp3_0  vss cp3_0  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp3_1  xp  enp3  cp3_1  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp3_1  vss cp3_1  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp3_2  xp  enp3  cp3_2  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp3_2  vss cp3_2  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp3_3  xp  enp3  cp3_3  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp3_3  vss cp3_3  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp3_4  xp  enp3  cp3_4  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp3_4  vss cp3_4  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp3_5  xp  enp3  cp3_5  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp3_5  vss cp3_5  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp3_6  xp  enp3  cp3_6  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp3_6  vss cp3_6  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp3_7  xp  enp3  cp3_7  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp3_7  vss cp3_7  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
* weight 1/2: the switch alone, its far diffusion left open
XSph   xp  enph  cph  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
* weight 16
XSp4_0  xp  enp4  cp4_0  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_0  vss cp4_0  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp4_1  xp  enp4  cp4_1  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_1  vss cp4_1  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp4_2  xp  enp4  cp4_2  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_2  vss cp4_2  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp4_3  xp  enp4  cp4_3  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_3  vss cp4_3  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp4_4  xp  enp4  cp4_4  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_4  vss cp4_4  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp4_5  xp  enp4  cp4_5  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_5  vss cp4_5  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp4_6  xp  enp4  cp4_6  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_6  vss cp4_6  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp4_7  xp  enp4  cp4_7  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_7  vss cp4_7  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp4_8  xp  enp4  cp4_8  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_8  vss cp4_8  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp4_9  xp  enp4  cp4_9  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_9  vss cp4_9  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp4_10 xp  enp4  cp4_10 vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_10 vss cp4_10 vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp4_11 xp  enp4  cp4_11 vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_11 vss cp4_11 vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp4_12 xp  enp4  cp4_12 vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_12 vss cp4_12 vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp4_13 xp  enp4  cp4_13 vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_13 vss cp4_13 vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp4_14 xp  enp4  cp4_14 vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_14 vss cp4_14 vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSp4_15 xp  enp4  cp4_15 vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCp4_15 vss cp4_15 vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1

*----- trim loads, in side: lowers the threshold when on -------------------
* weight 1
XSn0_0  xn  enn0  cn0_0  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn0_0  vss cn0_0  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
* weight 2
XSn1_0  xn  enn1  cn1_0  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn1_0  vss cn1_0  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn1_1  xn  enn1  cn1_1  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn1_1  vss cn1_1  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
* weight 4
XSn2_0  xn  enn2  cn2_0  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn2_0  vss cn2_0  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn2_1  xn  enn2  cn2_1  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn2_1  vss cn2_1  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn2_2  xn  enn2  cn2_2  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn2_2  vss cn2_2  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn2_3  xn  enn2  cn2_3  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn2_3  vss cn2_3  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
* weight 8
XSn3_0  xn  enn3  cn3_0  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn3_0  vss cn3_0  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn3_1  xn  enn3  cn3_1  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn3_1  vss cn3_1  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn3_2  xn  enn3  cn3_2  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn3_2  vss cn3_2  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn3_3  xn  enn3  cn3_3  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn3_3  vss cn3_3  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn3_4  xn  enn3  cn3_4  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn3_4  vss cn3_4  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn3_5  xn  enn3  cn3_5  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn3_5  vss cn3_5  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn3_6  xn  enn3  cn3_6  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn3_6  vss cn3_6  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn3_7  xn  enn3  cn3_7  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn3_7  vss cn3_7  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
* weight 1/2: the switch alone, its far diffusion left open
XSnh   xn  ennh  cnh  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
* weight 16
XSn4_0  xn  enn4  cn4_0  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_0  vss cn4_0  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn4_1  xn  enn4  cn4_1  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_1  vss cn4_1  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn4_2  xn  enn4  cn4_2  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_2  vss cn4_2  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn4_3  xn  enn4  cn4_3  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_3  vss cn4_3  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn4_4  xn  enn4  cn4_4  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_4  vss cn4_4  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn4_5  xn  enn4  cn4_5  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_5  vss cn4_5  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn4_6  xn  enn4  cn4_6  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_6  vss cn4_6  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn4_7  xn  enn4  cn4_7  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_7  vss cn4_7  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn4_8  xn  enn4  cn4_8  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_8  vss cn4_8  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn4_9  xn  enn4  cn4_9  vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_9  vss cn4_9  vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn4_10 xn  enn4  cn4_10 vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_10 vss cn4_10 vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn4_11 xn  enn4  cn4_11 vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_11 vss cn4_11 vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn4_12 xn  enn4  cn4_12 vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_12 vss cn4_12 vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn4_13 xn  enn4  cn4_13 vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_13 vss cn4_13 vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn4_14 xn  enn4  cn4_14 vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_14 vss cn4_14 vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1
XSn4_15 xn  enn4  cn4_15 vdd  sg13_lv_pmos  w=0.15u  l=0.13u  ng=1
XCn4_15 vss cn4_15 vss  vss  sg13_lv_nmos  w=0.15u  l=0.21u  ng=1


*----- estimated wire loads ----------------------------------------------------
* Metal1 at 0.16 um or Metal2 at 0.20 um with a neighbour at twice the minimum space, about
* 0.18 fF/um (the kit's Magic extraction coefficients); lengths from the floor plan, in um. The LVS
* reference is this netlist without them (make layout). The drawn cell extracts to far more on yp, yn,
* xp, xn and rx_out (8.3, 19 and 5.1 fF)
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
