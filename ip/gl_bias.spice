*------------------------------------------------------------------------------
* gl_bias.spice   Receiver input precharge, short and keepers
*------------------------------------------------------------------------------
* The capacitively driven wires have no DC path but these devices. Asleep and while the receiver is
* trimmed, pre holds both inputs at vdd; running, only the off PMOS keepers hold the common mode,
* with a time constant near a millisecond, so DC-balanced data never drifts. Drawn: the extracted
* layout carries the wire loads.
.subckt gl_bias ip in pre eq vdd vss

*----- control inverters -------------------------------------------------------
XIPN  preb  pre  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
XIPP  preb  pre  vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u
XIEN  eqb   eq   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
XIEP  eqb   eq   vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u

*----- precharge ---------------------------------------------------------------
* 2 um sets a 1 pF wire to vdd in about 10 ns from any state
XPP   ip    preb  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u
XPN   in    preb  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u

*----- input short -------------------------------------------------------------
* wide, because it also clears the kickback of one decision from the inputs before the next while the
* receiver is trimmed: at 2 um the flip point moved 1 mV with the last decision at ss 85 C
XEQ   ip    eqb   in   vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=4

*----- keepers -----------------------------------------------------------------
* off PMOS, minimum width and a long channel: the subthreshold leak sets a millisecond time constant
* against the wire's capacitance, equal on both sides so that it adds no differential offset
XKP   ip    vdd   vdd  vdd  sg13_lv_pmos  w=0.15u  l=1u
XKN   in    vdd   vdd  vdd  sg13_lv_pmos  w=0.15u  l=1u
.ends gl_bias
