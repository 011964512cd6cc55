* gl_fork: the pitchfork coupling capacitor C_c between a driver output and its wire.
* Ports: a (driver side), b (wire side), vss.
* Drawn as interleaved Metal4 tines at the kit's minimum width and space (M4.a 0.20 um,
* M4.b 0.21 um): 3 driver tines inside 4 wire tines, 6 facing gaps, 29 um long. Its coupling is
* metal sidewall capacitance like the wire's own, so C_c and C_w track each other over process
* (both scale with the corner's wire_cscale) and the divider V_s = VDD C_c/(C_c + C_w) holds.
* Until the drawn test structure is extracted, the values are the kit's Metal4 coefficients:
*   C_c  = 6 gaps x 29 um x 49.526 aF*um/um / (0.21 + 0.004) um = 40.3 fF
*          sized for V_s = 50 mV at 1.2 V: C_c/(C_c + C_w) = 1/24 with C_w ~ 0.9 pF
*          (the wire's 0.885 pF plus the receiver input and the bias devices)
*   C_pa = tines and spine of the driver side, area only (the wire tines shield their edges): 0.5 fF
*   C_pb = wire side, area plus the outer tines' fringe (2 x 29 um x 29 aF/um): 2.0 fF
.subckt gl_fork a b vss
cc a b {40.3e-15*wire_cscale}
cpa a vss {0.5e-15*wire_cscale}
cpb b vss {2.0e-15*wire_cscale}
.ends gl_fork
