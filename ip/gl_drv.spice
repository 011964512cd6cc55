* gl_drv: the capacitive-link driver. A bit is held in a master latch while clk is low and fired on
* clk's rising edge through a clocked (C2MOS) slave stage straight into the final gates, which hold
* it for the cycle (NRZ). tx_en = 0 holds both outputs high (the wake state of the link).
* Ports: clk (the transmitter's local clock), d (data, changes on clk's falling edge), tx_en (from
*        the calibration logic, over the 4 mm control wire), out_p, out_n (to the pitchforks), vdd, vss.
* Budget: t_drv (clk 50% -> out 50%) <= 90 ps at ss; R_d (C_1 + C_c) <= 40 ps into C_c ~ 40 fF.
* Data: out_p = d, out_n = not d.
* Asleep nothing toggles: tx_en is retimed by a latch that is clocked only while tx_en and its
* retimed copy differ, and the clock is gated by a static NOR; both gates see the running clock only
* on an input. With tx_en low the internal clock stands high, so the master latch is opaque and a
* toggling d moves no internal node. The retimed enable en_r changes only while clk is high, where
* the NOR's output is low anyway, so the gated clock never makes a runt pulse.
.subckt gl_drv clk d tx_en out_p out_n vdd vss

* --- tx_en retiming: a latch transparent while clk is high, clocked only on a pending change ---
* x = tx_en xor en_r (static CMOS, complementary inputs from the inverters below)
XT1N txb tx_en vss vss sg13_lv_nmos w=0.3u l=0.13u
XT1P txb tx_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* xor: pull-down branches (tx_en.en_rb) + (txb.en_r), pull-up (tx_en+en_r).(txb+en_rb)... written as
* x = not((tx_en and en_r) or (txb and en_rb)) - an XOR, minimum sizes: a slow, rare signal
XXN1 x tx_en xa vss sg13_lv_nmos w=0.3u l=0.13u
XXN2 xa en_r vss vss sg13_lv_nmos w=0.3u l=0.13u
XXN3 x txb xb vss sg13_lv_nmos w=0.3u l=0.13u
XXN4 xb en_rb vss vss sg13_lv_nmos w=0.3u l=0.13u
XXP1 xc tx_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XXP2 xc en_r vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XXP3 x txb xc vdd sg13_lv_pmos w=0.6u l=0.13u
XXP4 x en_rb xc vdd sg13_lv_pmos w=0.6u l=0.13u
* latch clock lclk = clk and x: NAND2 + inverter; with x = 0 (asleep) lclkb stands high
XL1N lclkb clk la vss sg13_lv_nmos w=0.3u l=0.13u
XL2N la x vss vss sg13_lv_nmos w=0.3u l=0.13u
XL1P lclkb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XL2P lclkb x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XL3N lclk lclkb vss vss sg13_lv_nmos w=0.3u l=0.13u
XL3P lclk lclkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* C2MOS latch: tx_en -> en_rb while lclk is high
XR1P rp1 tx_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XR2P en_rb lclkb rp1 vdd sg13_lv_pmos w=0.6u l=0.13u
XR2N en_rb lclk rn1 vss sg13_lv_nmos w=0.3u l=0.13u
XR1N rn1 tx_en vss vss sg13_lv_nmos w=0.3u l=0.13u
* its keeper: en_r fed back while lclk is low
XK1P kp1 en_r vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XK2P en_rb lclk kp1 vdd sg13_lv_pmos w=0.3u l=0.13u
XK2N en_rb lclkb kn1 vss sg13_lv_nmos w=0.15u l=0.13u
XK1N kn1 en_r vss vss sg13_lv_nmos w=0.15u l=0.13u
* en_r drives the two final gates' enable inputs (static, ~16 um of gate): a modest inverter
XENN en_r en_rb vss vss sg13_lv_nmos w=0.6u l=0.13u
XENP en_r en_rb vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* --- clock gate: gclkb = nor(clk, en_rb), gclk = not gclkb ---
* gclkb drives the slaves' PMOS clock devices (2 x 6 um), the master's NMOS clock device and the
* gclk inverter: ~22 um of gate, so a 4 um NMOS and a 2 x 6 um PMOS stack (the edge that fires
* the slaves is gclkb falling, on the NMOS)
XG1N gclkb clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XG2N gclkb en_rb vss vss sg13_lv_nmos w=1u l=0.13u
XG1P gp1 en_rb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XG2P gclkb clk gp1 vdd sg13_lv_pmos w=6u l=0.13u ng=4
* gclk drives the slaves' NMOS clock devices (2 x 3 um) and the master's PMOS clock device
XG3N gclk gclkb vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XG3P gclk gclkb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4

* --- master latch: transparent while gclk is low, m = not d; clock devices at the rails so that
* a toggling d moves no node while the latch is opaque ---
XM1P mp1 gclk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM2P m d mp1 vdd sg13_lv_pmos w=3u l=0.13u ng=2
XM2N m d mn1 vss sg13_lv_nmos w=1.5u l=0.13u
XM1N mn1 gclkb vss vss sg13_lv_nmos w=1.5u l=0.13u
* mb = d, for the second slave (its 9 um of data gate)
XMIN mb m vss vss sg13_lv_nmos w=1.5u l=0.13u
XMIP mb m vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* master keeper: mb fed back into m while gclk is high (opaque), minimum size
XMK1P mk1 mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMK2P m gclkb mk1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMK2N m gclk mk2 vss sg13_lv_nmos w=0.15u l=0.13u
XMK1N mk2 mb vss vss sg13_lv_nmos w=0.15u l=0.13u

* --- slaves: C2MOS, transparent while gclk is high; clock devices next to the output so that the
* data devices have settled and the output moves as soon as the clock does.
* sa = not m = d (for out_n), sb = not mb = not d (for out_p). Each drives a final gate of
* 6 um + 6 um: 3 um NMOS and 6 um PMOS stacks.
XSA1P sap1 m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XSA2P sa gclkb sap1 vdd sg13_lv_pmos w=6u l=0.13u ng=4
XSA2N sa gclk san1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XSA1N san1 m vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XSB1P sbp1 mb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XSB2P sb gclkb sbp1 vdd sg13_lv_pmos w=6u l=0.13u ng=4
XSB2N sb gclk sbn1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XSB1N sbn1 mb vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* slave keeper: sa and sb are complementary, so a weak cross-coupled pair (long, narrow: ~1/40
* of the slave's strength) holds them while the slaves are opaque
XKA1N sb sa vss vss sg13_lv_nmos w=0.15u l=0.5u
XKA1P sb sa vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XKB1N sa sb vss vss sg13_lv_nmos w=0.15u l=0.5u
XKB1P sa sb vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* --- final gates: out = nand(s, en_r), so tx_en low holds both outputs high ---
* R_d ~ 600 ohm each way: 2 x 6 um NMOS in series and one 6 um PMOS; with C_1 ~ 15 fF and
* C_c = 40 fF, R_d (C_1 + C_c) ~ 35 ps. The en_r PMOS only holds the output high asleep: 1 um.
XON1N out_n sa on1 vss sg13_lv_nmos w=6u l=0.13u ng=4
XON2N on1 en_r vss vss sg13_lv_nmos w=6u l=0.13u ng=4
XON1P out_n sa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XON2P out_n en_r vdd vdd sg13_lv_pmos w=1u l=0.13u
XOP1N out_p sb op1 vss sg13_lv_nmos w=6u l=0.13u ng=4
XOP2N op1 en_r vss vss sg13_lv_nmos w=6u l=0.13u ng=4
XOP1P out_p sb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XOP2P out_p en_r vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends gl_drv
