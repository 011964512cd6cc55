* gl_rx: StrongArm receiver with a switched-MOS-load offset trim, a NAND SR latch and an output gate.
*
* Ports: ip in      receiver inputs, precharged to vdd, signal +-45..55 mV around vdd - 25 mV
*        clk_sa     sampling clock from gl_clk: low = reset, rising edge = decision
*        clk_en     static enable: low = asleep, rx_out held at 0
*        trim0..4   trim magnitude (binary, trim4 = MSB), static
*        trim5      trim sign: 1 raises the threshold (loads on the ip side), 0 lowers it
*        rx_out     1 when v(ip) - v(in) exceeds the threshold; drives about 10 fF
*        vdd vss
* Budget: clk_sa (50%) to rx_out (50%) 200 ps at ss 1.08 V 0 C for 10 mV (not met: about 400 ps,
*         see the datasheet), offset sigma <= 11 mV, trim LSB 1.3..2 mV, range >= +-40 mV,
*         leakage only while asleep.
*
* StrongArm. Inputs sit at vdd, so the input pair has its whole gate drive; the internal nodes xp/xn
* (input-pair drains) and the outputs yp/yn are reset to vdd while clk_sa is low. yp falls first when
* v(ip) > v(in).
.subckt gl_rx ip in clk_sa clk_en trim0 trim1 trim2 trim3 trim4 trim5 rx_out vdd vss
* tail: sized with the pair so that the pair leaves triode late in the integration phase
XM0 tail clk_sa vss vss sg13_lv_nmos w=6.4u l=0.13u ng=4
* input pair: W*L = 2.1 um2 gives sigma(dVt) 2.7 mV a device from the kit's 3.9 mV*um; 30 fF on each
* 1 pF input; wider bought no speed
XM1 xp ip tail vss sg13_lv_nmos w=16u l=0.13u ng=8
XM2 xn in tail vss sg13_lv_nmos w=16u l=0.13u ng=8
* cross-coupled NMOS: the regeneration; wider only adds its own load
XM3 yp yn xp vss sg13_lv_nmos w=3.2u l=0.13u ng=2
XM4 yn yp xn vss sg13_lv_nmos w=3.2u l=0.13u ng=2
* cross-coupled PMOS: restores the loser; at ss (|Vtp| ~0.6 V) it helps little, so kept small, but at
* tt/ff it limits the loser's dip, which the output gates would otherwise see
XM5 yp yn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM6 yn yp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
* output reset: restores the winner in the half period at ss; its gate overlap lifts yp/yn above vdd
* when clk_sa rises, which leaves the regeneration more headroom
XM7 yp clk_sa vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2
XM8 yn clk_sa vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2
* internal-node reset: small, xp/xn carry the trim loads and must stay light
XM9 xp clk_sa vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM10 xn clk_sa vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
*
* SR latch of NAND gates: q = NAND(yp, qb), qb = NAND(yn, q, clk_en). clk_en low forces qb = 1, so q = 0
* and rx_out = 0 asleep, whatever the StrongArm does. yp drives the q gate, yn the qb gate.
* q gate: small, only holds the state (the fast path to rx_out is the output gate)
XL1 q qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XL2 q yp vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XL4 q qb l1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XL5 l1 yp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
* qb gate: its yn PMOS makes the first stage of a 0 decision, so it is the wide one; the NMOS stack
* keeps its trip point moderate (a gate that trips high on the loser's dip gives the threshold a
* memory of the last decision)
XL7 qb q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XL8 qb yn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XL9 qb clk_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XL10 qb q l3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XL11 l3 yn l4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XL12 l4 clk_en vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
*
* Output gate (the output buffer): rx_out = NAND(yp, qb), the latch's q function in a separate gate that
* drives the external load. A 1 reaches rx_out in one stage from yp; a 0 in two (yn -> qb -> rx_out).
XB1 rx_out qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XB2 rx_out yp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XB3 rx_out qb l5 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XB4 l5 yp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
*
* Dummy gates: each StrongArm output drives the same gates, at the same stack position and with outputs
* in the same state, whatever was decided last; without them the threshold moved by 3..6 mV with the
* previous decision. yp: q gate (q), output gate (q), dA (qb state). yn: qb gate (qb), dB (q), dC (q).
* dA: copy of the qb gate on yp
XA7 da q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XA8 da yp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XA9 da clk_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XA10 da q l7 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XA11 l7 yp l8 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XA12 l8 clk_en vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* dB: copy of the output gate on yn
XB5 db qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XB6 db yn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XB7 db qb l6 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XB8 l6 yn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* dC: copy of the q gate on yn
XC1 dc qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XC2 dc yn vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XC4 dc qb l9 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XC5 l9 yn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
*
* Trim decode, static gates (they see no clock): s = trim5, sb = not trim5,
* enpK = NAND(trimK, s) enables the ip-side loads, ennK = NAND(trimK, sb) the in-side loads (low = on).
* Minimum-size gates: static, and their leakage counts asleep.
XD1 sb trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD2 sb trim5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD3 s sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD4 s sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* bit 0: enp0 = NAND(trim0, s), enn0 = NAND(trim0, sb)
XD0p1 enp0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD0p2 enp0 s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD0p3 enp0 trim0 dp0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD0p4 dp0 s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD0n1 enn0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD0n2 enn0 sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD0n3 enn0 trim0 dn0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD0n4 dn0 sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 1: enp1 = NAND(trim1, s), enn1 = NAND(trim1, sb)
XD1p1 enp1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD1p2 enp1 s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD1p3 enp1 trim1 dp1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD1p4 dp1 s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD1n1 enn1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD1n2 enn1 sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD1n3 enn1 trim1 dn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD1n4 dn1 sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 2: enp2 = NAND(trim2, s), enn2 = NAND(trim2, sb)
XD2p1 enp2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD2p2 enp2 s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD2p3 enp2 trim2 dp2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD2p4 dp2 s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD2n1 enn2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD2n2 enn2 sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD2n3 enn2 trim2 dn2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD2n4 dn2 sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 3: enp3 = NAND(trim3, s), enn3 = NAND(trim3, sb)
XD3p1 enp3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD3p2 enp3 s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD3p3 enp3 trim3 dp3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD3p4 dp3 s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD3n1 enn3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD3n2 enn3 sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD3n3 enn3 trim3 dn3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD3n4 dn3 sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 4: enp4 = NAND(trim4, s), enn4 = NAND(trim4, sb)
XD4p1 enp4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD4p2 enp4 s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD4p3 enp4 trim4 dp4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD4p4 dp4 s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD4n1 enn4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD4n2 enn4 sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD4n3 enn4 trim4 dn4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD4n4 dn4 sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
*
* Trim loads on the internal nodes, 1-2-4-8-16 units a side, one instance a unit (each draws its own
* mismatch). A unit is a PMOS switch in series with an NMOS gate capacitor. PMOS, not NMOS: xp/xn start
* each decision at vdd and the offset is set while they fall by about Vtn, so the load must act from
* vdd; an NMOS switch passes only vdd - Vt and joins late, and its LSB moved 4x between ss and ff
* (2x with the PMOS). Both devices minimum size: the unit is 1.4..2.8 mV at ss..ff.
* ip side (xp): raises the threshold when on
* weight 1
XSp0_0 xp enp0 cp0_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp0_0 vss cp0_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* weight 2
XSp1_0 xp enp1 cp1_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp1_0 vss cp1_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp1_1 xp enp1 cp1_1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp1_1 vss cp1_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* weight 4
XSp2_0 xp enp2 cp2_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp2_0 vss cp2_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp2_1 xp enp2 cp2_1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp2_1 vss cp2_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp2_2 xp enp2 cp2_2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp2_2 vss cp2_2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp2_3 xp enp2 cp2_3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp2_3 vss cp2_3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* weight 8
XSp3_0 xp enp3 cp3_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp3_0 vss cp3_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp3_1 xp enp3 cp3_1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp3_1 vss cp3_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp3_2 xp enp3 cp3_2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp3_2 vss cp3_2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp3_3 xp enp3 cp3_3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp3_3 vss cp3_3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp3_4 xp enp3 cp3_4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp3_4 vss cp3_4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp3_5 xp enp3 cp3_5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp3_5 vss cp3_5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp3_6 xp enp3 cp3_6 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp3_6 vss cp3_6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp3_7 xp enp3 cp3_7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp3_7 vss cp3_7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* weight 16
XSp4_0 xp enp4 cp4_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_0 vss cp4_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp4_1 xp enp4 cp4_1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_1 vss cp4_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp4_2 xp enp4 cp4_2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_2 vss cp4_2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp4_3 xp enp4 cp4_3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_3 vss cp4_3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp4_4 xp enp4 cp4_4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_4 vss cp4_4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp4_5 xp enp4 cp4_5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_5 vss cp4_5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp4_6 xp enp4 cp4_6 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_6 vss cp4_6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp4_7 xp enp4 cp4_7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_7 vss cp4_7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp4_8 xp enp4 cp4_8 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_8 vss cp4_8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp4_9 xp enp4 cp4_9 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_9 vss cp4_9 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp4_10 xp enp4 cp4_10 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_10 vss cp4_10 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp4_11 xp enp4 cp4_11 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_11 vss cp4_11 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp4_12 xp enp4 cp4_12 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_12 vss cp4_12 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp4_13 xp enp4 cp4_13 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_13 vss cp4_13 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp4_14 xp enp4 cp4_14 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_14 vss cp4_14 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSp4_15 xp enp4 cp4_15 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCp4_15 vss cp4_15 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* in side (xn): lowers the threshold when on
* weight 1
XSn0_0 xn enn0 cn0_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn0_0 vss cn0_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* weight 2
XSn1_0 xn enn1 cn1_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn1_0 vss cn1_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn1_1 xn enn1 cn1_1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn1_1 vss cn1_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* weight 4
XSn2_0 xn enn2 cn2_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn2_0 vss cn2_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn2_1 xn enn2 cn2_1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn2_1 vss cn2_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn2_2 xn enn2 cn2_2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn2_2 vss cn2_2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn2_3 xn enn2 cn2_3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn2_3 vss cn2_3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* weight 8
XSn3_0 xn enn3 cn3_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn3_0 vss cn3_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn3_1 xn enn3 cn3_1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn3_1 vss cn3_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn3_2 xn enn3 cn3_2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn3_2 vss cn3_2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn3_3 xn enn3 cn3_3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn3_3 vss cn3_3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn3_4 xn enn3 cn3_4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn3_4 vss cn3_4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn3_5 xn enn3 cn3_5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn3_5 vss cn3_5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn3_6 xn enn3 cn3_6 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn3_6 vss cn3_6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn3_7 xn enn3 cn3_7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn3_7 vss cn3_7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* weight 16
XSn4_0 xn enn4 cn4_0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_0 vss cn4_0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn4_1 xn enn4 cn4_1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_1 vss cn4_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn4_2 xn enn4 cn4_2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_2 vss cn4_2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn4_3 xn enn4 cn4_3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_3 vss cn4_3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn4_4 xn enn4 cn4_4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_4 vss cn4_4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn4_5 xn enn4 cn4_5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_5 vss cn4_5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn4_6 xn enn4 cn4_6 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_6 vss cn4_6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn4_7 xn enn4 cn4_7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_7 vss cn4_7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn4_8 xn enn4 cn4_8 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_8 vss cn4_8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn4_9 xn enn4 cn4_9 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_9 vss cn4_9 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn4_10 xn enn4 cn4_10 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_10 vss cn4_10 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn4_11 xn enn4 cn4_11 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_11 vss cn4_11 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn4_12 xn enn4 cn4_12 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_12 vss cn4_12 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn4_13 xn enn4 cn4_13 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_13 vss cn4_13 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn4_14 xn enn4 cn4_14 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_14 vss cn4_14 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn4_15 xn enn4 cn4_15 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XCn4_15 vss cn4_15 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends gl_rx
