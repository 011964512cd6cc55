model passives: C_c, C_1, C_w and R_w of the link blocks
*------------------------------------------------------------------------------
* passives.sp   Pitchfork, driver output, wire and receiver capacitances
*------------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

*----- supplies ----------------------------------------------------------------
vdd   vdd   0  {vdd}
vlow  low   0  0

*----- C_c: one pitchfork, a driven, b held --------------------------------------
vcca  cca   0  dc 0 ac 1
vccb  ccb   0  dc 0
xcc   cca  ccb  0  gl_fork

*----- C_1: the driver asleep, out_p forced high and low ------------------------
* The fork's far plate is held, so the current at out_p is (C_1 + C_c) times the slope. Asleep the
* output stage is still, and forcing out_p to each rail takes its junctions over the whole swing.
xdh   low  low  low  ohp  ohn  vdd  0  gl_drv
xfh   ohp  fhb  0  gl_fork
vohp  ohp  0  dc {vdd} ac 1
vfhb  fhb  0  dc {vdd}
xdl   low  low  low  olp  oln  vdd  0  gl_drv
xfl   olp  flb  0  gl_fork
volp  olp  0  dc 0 ac 1
vflb  flb  0  dc {vdd}

*----- C_w: the pair driven differentially, with the receiver's input -----------
* Each fork's driver plate sits at AC ground, so its coupling counts in the total and is taken off.
vwp   wp   0  dc {vdd} ac 0.5
vwn   wn   0  dc {vdd} ac -0.5
xwfp  low  wp  0  gl_fork
xwfn  low  wn  0  gl_fork
xwire wp  wn  ip  in  0  gl_wire
xbias ip  in  low  low  vdd  0  gl_bias
xrx   ip  in  low  vdd  low  low  low  low  low  low  low  rx_out  vdd  0  gl_rx

*----- R_w: one wire of the pair ------------------------------------------------
vrwa  rwa  0  dc 0.1
vrwb  rwb  0  dc 0
vrwn  rwn  0  dc 0
xrw   rwa  rwn  rwb  rwn  0  gl_wire

.control
set num_threads=1
op
let R_w = 0.1/abs(i(vrwb))
print R_w

ac lin 1 1meg 1meg
let omega = 2*pi*real(frequency)
let C_c = abs(imag(i(vccb)))/omega
let C_1_high = abs(imag(i(vohp)))/omega - C_c
let C_1_low = abs(imag(i(volp)))/omega - C_c
let C_1 = 0.5*(C_1_high + C_1_low)
let C_w = abs(imag(i(vwp)))/(0.5*omega) - C_c
print C_c C_1_high C_1_low C_1 C_w
.endc
.end
