*------------------------------------------------------------------------------
* gl_fork.spice   pitchfork coupling capacitor of interleaved Metal4 tines
*------------------------------------------------------------------------------
* Extracted from the drawn structure (layout/gl_fork.py: 3 driver tines inside
* 4 wire tines, 0.20 um wide at 0.21 um space, 25.5 um facing) by
* `make structures`, typical. The coupling is metal sidewall like the wire's
* own, so C_c tracks C_w over process and both scale with wire_cscale.
* The facing length sets C_c = C_w / 23, V_s = 49.9 mV at 1.2 V, for C_w of
* 820 fF of wire, 1.9 fF of C_pb and 15 fF of receiver input and bias.
.subckt gl_fork a b vss
cc   a  b    {36.31e-15*wire_cscale}
cpa  a  vss  {0.41e-15*wire_cscale}
cpb  b  vss  {1.94e-15*wire_cscale}
.ends gl_fork
