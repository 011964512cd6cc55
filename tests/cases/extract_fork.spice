*------------------------------------------------------------------------------
* extract_fork.spice   Pitchfork with round capacitances
*------------------------------------------------------------------------------
.subckt gl_fork a b vss
Cw0 a b 3.6e-14
Cw1 a vss 4.0e-16
Cw2 b vss 2.0e-15
.ends gl_fork
