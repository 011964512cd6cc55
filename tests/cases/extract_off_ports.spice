*------------------------------------------------------------------------------
* extract_off_ports.spice   Pitchfork with a capacitor to an inner node
*------------------------------------------------------------------------------
.subckt gl_fork a b vss
Cw0 a b 3.6e-14
Cw1 a vss 4.0e-16
Cw2 b vss 2.0e-15
Cw3 b a_tine3 1.0e-16
.ends gl_fork
