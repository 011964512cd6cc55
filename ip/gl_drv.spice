*------------------------------------------------------------------------------
* gl_drv.spice   Capacitive-link driver, clocked output stage
*------------------------------------------------------------------------------
.subckt gl_drv clk d tx_en out_p out_n vdd vss

* Metal1 at 0.16 um or Metal2 at 0.20 um, one neighbour at twice the minimum
* space: about 0.18 fF/um either way (kit Magic extraction coefficients)
.param cwire = 0.18e-15

*----- tx_en retiming ----------------------------------------------------------
* latch transparent while clk is high, clocked while tx_en and enable differ
XT1N   tx_en_b   tx_en      vss       vss  sg13_lv_nmos  w=0.3u   l=0.13u
XT1P   tx_en_b   tx_en      vdd       vdd  sg13_lv_pmos  w=0.6u   l=0.13u

* pending = tx_en xor enable
XX1N   pending   tx_en      xor_a     vss  sg13_lv_nmos  w=0.3u   l=0.13u
XX2N   xor_a     enable     vss       vss  sg13_lv_nmos  w=0.3u   l=0.13u
XX3N   pending   tx_en_b    xor_b     vss  sg13_lv_nmos  w=0.3u   l=0.13u
XX4N   xor_b     enable_b   vss       vss  sg13_lv_nmos  w=0.3u   l=0.13u
XX1P   xor_c     tx_en      vdd       vdd  sg13_lv_pmos  w=0.6u   l=0.13u
XX2P   xor_c     enable     vdd       vdd  sg13_lv_pmos  w=0.6u   l=0.13u
XX3P   pending   tx_en_b    xor_c     vdd  sg13_lv_pmos  w=0.6u   l=0.13u
XX4P   pending   enable_b   xor_c     vdd  sg13_lv_pmos  w=0.6u   l=0.13u

* retime clock = clk and pending
XL1N   retime_b  clk        retime_n  vss  sg13_lv_nmos  w=0.3u   l=0.13u
XL2N   retime_n  pending    vss       vss  sg13_lv_nmos  w=0.3u   l=0.13u
XL1P   retime_b  clk        vdd       vdd  sg13_lv_pmos  w=0.3u   l=0.13u
XL2P   retime_b  pending    vdd       vdd  sg13_lv_pmos  w=0.3u   l=0.13u
XL3N   retime    retime_b   vss       vss  sg13_lv_nmos  w=0.3u   l=0.13u
XL3P   retime    retime_b   vdd       vdd  sg13_lv_pmos  w=0.6u   l=0.13u

* C2MOS latch and its keeper; the latch node drives one small inverter only,
* so that it flips within one high phase of clk
XR1P   latch_p    tx_en      vdd        vdd  sg13_lv_pmos  w=0.6u   l=0.13u
XR2P   retimed_b  retime_b   latch_p    vdd  sg13_lv_pmos  w=0.6u   l=0.13u
XR2N   retimed_b  retime     latch_n    vss  sg13_lv_nmos  w=0.3u   l=0.13u
XR1N   latch_n    tx_en      vss        vss  sg13_lv_nmos  w=0.3u   l=0.13u
XK1P   keep_p     enable     vdd        vdd  sg13_lv_pmos  w=0.3u   l=0.13u
XK2P   retimed_b  retime     keep_p     vdd  sg13_lv_pmos  w=0.3u   l=0.13u
XK2N   retimed_b  retime_b   keep_n     vss  sg13_lv_nmos  w=0.15u  l=0.13u
XK1N   keep_n     enable     vss        vss  sg13_lv_nmos  w=0.15u  l=0.13u

* enable and enable_b buffers
XE1N   enable     retimed_b  vss        vss  sg13_lv_nmos  w=1u     l=0.13u
XE1P   enable     retimed_b  vdd        vdd  sg13_lv_pmos  w=2u     l=0.13u
XE2N   enable_b   enable     vss        vss  sg13_lv_nmos  w=1u     l=0.13u
XE2P   enable_b   enable     vdd        vdd  sg13_lv_pmos  w=2u     l=0.13u

*----- master clock ------------------------------------------------------------
* master_clk_b = nor(clk, enable_b): low asleep, so the master stays opaque
XG1N   master_clk_b  clk           vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u
XG2N   master_clk_b  enable_b      vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u
* its rise opens the master: 3 um keeps the data inside the low half at ss
XG1P   gate_p        enable_b      vdd      vdd  sg13_lv_pmos  w=3u    l=0.13u
XG2P   master_clk_b  clk           gate_p   vdd  sg13_lv_pmos  w=3u    l=0.13u
XG3N   master_clk    master_clk_b  vss      vss  sg13_lv_nmos  w=2u    l=0.13u
XG3P   master_clk    master_clk_b  vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u

*----- master latch ------------------------------------------------------------
* held_b = not d while clk is low. Clock devices at the rails: asleep a
* toggling d then trades charge with inner nodes only, never with vdd.
XM1P   master_p  master_clk    vdd       vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
XM2P   held_b    d             master_p  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
XM2N   held_b    d             master_n  vss  sg13_lv_nmos  w=2u    l=0.13u
XM1N   master_n  master_clk_b  vss       vss  sg13_lv_nmos  w=2u    l=0.13u
XMIN   held      held_b        vss       vss  sg13_lv_nmos  w=0.5u  l=0.13u
XMIP   held      held_b        vdd       vdd  sg13_lv_pmos  w=1u    l=0.13u
XMK1P  hold_p    held          vdd       vdd  sg13_lv_pmos  w=0.3u  l=0.13u
XMK2P  held_b    master_clk_b  hold_p    vdd  sg13_lv_pmos  w=0.3u  l=0.13u
XMK2N  held_b    master_clk    hold_n    vss  sg13_lv_nmos  w=0.15u l=0.13u
XMK1N  hold_n    held          vss       vss  sg13_lv_nmos  w=0.15u l=0.13u

*----- launch data -------------------------------------------------------------
* fire_one = d and enable, fire_zero = not d and enable; both low asleep
XAN1   fire_one   held_b    vss      vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2
XAN2   fire_one   enable_b  vss      vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2
XAP1   one_p      enable_b  vdd      vdd  sg13_lv_pmos  w=16u  l=0.13u  ng=8
XAP2   fire_one   held_b    one_p    vdd  sg13_lv_pmos  w=16u  l=0.13u  ng=8
* fire_zero through a NAND and an inverter, not a NOR after held: one stage
* less behind the master's slow (PMOS) edge
XBN1   zero_b     held_b    zero_n   vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2
XBN2   zero_n     enable    vss      vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2
XBP1   zero_b     held_b    vdd      vdd  sg13_lv_pmos  w=4u   l=0.13u  ng=2
XBP2   zero_b     enable    vdd      vdd  sg13_lv_pmos  w=4u   l=0.13u  ng=2
XBIN   fire_zero  zero_b    vss      vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2
XBIP   fire_zero  zero_b    vdd      vdd  sg13_lv_pmos  w=8u   l=0.13u  ng=4

*----- pull-up strobes ---------------------------------------------------------
* strobe_p = nand(clk, fire_one), strobe_n = nand(clk, fire_zero)
XSP1N  strobe_p  clk        strobe_pm  vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2
XSP2N  strobe_pm fire_one   vss        vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4
XSP1P  strobe_p  clk        vdd        vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XSP2P  strobe_p  fire_one   vdd        vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XSN1N  strobe_n  clk        strobe_nm  vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2
XSN2N  strobe_nm fire_zero  vss        vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4
XSN1P  strobe_n  clk        vdd        vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XSN2P  strobe_n  fire_zero  vdd        vdd  sg13_lv_pmos  w=0.5u  l=0.13u

*----- output stages -----------------------------------------------------------
* Each output is set at clk's rising edge and then holds itself. Its clk NMOS
* passes a source node that is low only when the output must fall, so it also
* helps the strobed PMOS pull the output up. Asleep both sources sit at vdd and
* the sleep PMOS holds the output high, so the running clk moves nothing.
* out_p
XOP1N  out_p     clk        source_p  vss  sg13_lv_nmos  w=7u    l=0.13u  ng=4
XOP2N  source_p  fire_zero  vss       vss  sg13_lv_nmos  w=16u   l=0.13u  ng=8
XOP2P  source_p  fire_zero  vdd       vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4
XOP1P  out_p     strobe_p   vdd       vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=8
* holders: weak, so that the next launch overrides them without delay
XOPKP  out_p     out_p_b    vdd       vdd  sg13_lv_pmos  w=1u    l=0.13u
XOPK1  out_p     out_p_b    hold_p1   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XOPK2  hold_p1   strobe_p   hold_p2   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XOPK3  hold_p2   enable     vss       vss  sg13_lv_nmos  w=0.5u  l=0.13u
XOPS   out_p     enable     vdd       vdd  sg13_lv_pmos  w=1u    l=0.13u
XOPIN  out_p_b   out_p      vss       vss  sg13_lv_nmos  w=0.5u  l=0.13u
XOPIP  out_p_b   out_p      vdd       vdd  sg13_lv_pmos  w=1u    l=0.13u

* out_n
XON1N  out_n     clk        source_n  vss  sg13_lv_nmos  w=7u    l=0.13u  ng=4
XON2N  source_n  fire_one   vss       vss  sg13_lv_nmos  w=16u   l=0.13u  ng=8
XON2P  source_n  fire_one   vdd       vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4
XON1P  out_n     strobe_n   vdd       vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=8
XONKP  out_n     out_n_b    vdd       vdd  sg13_lv_pmos  w=1u    l=0.13u
XONK1  out_n     out_n_b    hold_n1   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XONK2  hold_n1   strobe_n   hold_n2   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XONK3  hold_n2   enable     vss       vss  sg13_lv_nmos  w=0.5u  l=0.13u
XONS   out_n     enable     vdd       vdd  sg13_lv_pmos  w=1u    l=0.13u
XONIN  out_n_b   out_n      vss       vss  sg13_lv_nmos  w=0.5u  l=0.13u
XONIP  out_n_b   out_n      vdd       vdd  sg13_lv_pmos  w=1u    l=0.13u

*----- wire loads --------------------------------------------------------------
* clk and enable span the block, ~30 um of Metal2
cw_clk       clk           vss  {30*cwire*wire_cscale}
cw_enable    enable        vss  {30*cwire*wire_cscale}
* enable_b to the NORs and the xor, ~15 um of Metal1
cw_enable_b  enable_b      vss  {15*cwire*wire_cscale}
cw_tx_en     tx_en         vss  {8*cwire*wire_cscale}
cw_d         d             vss  {5*cwire*wire_cscale}
* master clock and latch, ~6 to 8 um of Metal1
cw_mclk_b    master_clk_b  vss  {8*cwire*wire_cscale}
cw_mclk      master_clk    vss  {6*cwire*wire_cscale}
cw_held_b    held_b        vss  {8*cwire*wire_cscale}
* launch data to both output stages, ~15 um of Metal1
cw_one       fire_one      vss  {15*cwire*wire_cscale}
cw_zero      fire_zero     vss  {15*cwire*wire_cscale}
* strobes along the PMOS gate combs, ~10 um of Metal1
cw_strobe_p  strobe_p      vss  {10*cwire*wire_cscale}
cw_strobe_n  strobe_n      vss  {10*cwire*wire_cscale}
cw_source_p  source_p      vss  {6*cwire*wire_cscale}
cw_source_n  source_n      vss  {6*cwire*wire_cscale}
* outputs to the pitchfork spines, ~12 um of Metal2
cw_out_p     out_p         vss  {12*cwire*wire_cscale}
cw_out_n     out_n         vss  {12*cwire*wire_cscale}
cw_out_p_b   out_p_b       vss  {5*cwire*wire_cscale}
cw_out_n_b   out_n_b       vss  {5*cwire*wire_cscale}
.ends gl_drv
