*------------------------------------------------------------------------------
* extract_garbled.spice   Wire segment cut off in a capacitor line
*------------------------------------------------------------------------------
.subckt wire_seg p n vss
Cw0 n p 6.0e-15
Cw1 n vss
