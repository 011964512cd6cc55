repeated: one repeated full-swing wire of the pair's drawing, PRBS7 at 1 Gb/s
*------------------------------------------------------------------------------
* repeated.sp   Repeated full-swing wire, PRBS7 at 1 Gb/s
*------------------------------------------------------------------------------
.param tper  = 1n
.param tstop = 234n
.include $ROOT/ip/gl_wire.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/bench/common/patterns.spice

*----- one mm of one wire ------------------------------------------------------
* the pair's Metal4 drawing with the partner wire held at ground, as a quiet neighbour of a bus
.subckt gl_rep_mm a b vss
xs0  a   vss  m1  vss  vss  gl_wire_seg
xs1  m1  vss  m2  vss  vss  gl_wire_seg
xs2  m2  vss  m3  vss  vss  gl_wire_seg
xs3  m3  vss  m4  vss  vss  gl_wire_seg
xs4  m4  vss  m5  vss  vss  gl_wire_seg
xs5  m5  vss  m6  vss  vss  gl_wire_seg
xs6  m6  vss  m7  vss  vss  gl_wire_seg
xs7  m7  vss  m8  vss  vss  gl_wire_seg
xs8  m8  vss  m9  vss  vss  gl_wire_seg
xs9  m9  vss  b   vss  vss  gl_wire_seg
.ends gl_rep_mm

*----- supplies and data -------------------------------------------------------
vdd   vdd  0  {vdd}
vb    vb   0  {vdd}
xpat  p0   0  gl_pat_prbs7_1g
xbd   d    p0  vb  0  sg13g2_buf_2

*----- driver, repeaters a mm apart, receiving gate ----------------------------
* inv_8 for about 0.14 pF a mm: four stages keep the polarity
xr0   w0   d    vdd  0  sg13g2_inv_8
xm0   w0   e0   0       gl_rep_mm
xr1   w1   e0   vdd  0  sg13g2_inv_8
xm1   w1   e1   0       gl_rep_mm
xr2   w2   e1   vdd  0  sg13g2_inv_8
xm2   w2   e2   0       gl_rep_mm
xr3   w3   e2   vdd  0  sg13g2_inv_8
xm3   w3   e3   0       gl_rep_mm
xrx   q    e3   vb   0  sg13g2_buf_1

.tran 20p {tstop}
.control
set num_threads=1
save v(d) v(e3) i(vdd) v(vdd)
run

*----- power over the link bench's 127 slots -----------------------------------
meas tran iavg avg i(vdd) from=105n to=232n
let power_mw = -iavg * v(vdd)[0] * 1e3
let energy_fj_bit_mm = power_mw * 1e-3 / 1e9 / 4 * 1e15

*----- delay, data at the driver's input to the far end -------------------------
let half = v(vdd)[0] / 2
meas tran t_rise trig v(d) val=$&half rise=3 targ v(e3) val=$&half rise=3
meas tran t_fall trig v(d) val=$&half fall=3 targ v(e3) val=$&half fall=3
let delay_ps = t_rise * 1e12
if t_fall > t_rise
  let delay_ps = t_fall * 1e12
end
print power_mw energy_fj_bit_mm delay_ps
.endc
.end
