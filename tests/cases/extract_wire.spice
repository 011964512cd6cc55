*------------------------------------------------------------------------------
* extract_wire.spice   Wire segment with round capacitances
*------------------------------------------------------------------------------
.subckt wire_seg p n vss
Cw0 n p 4.0e-15
Cw1 p n 2.0e-15
Cw2 n vss 7.8e-15
Cw3 p vss 8.2e-15
.ends wire_seg
