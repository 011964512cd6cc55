model receiver: gl_rx's flip points at codes 63, 0 and 31, clocked at 1 GHz
*------------------------------------------------------------------------------
* receiver.sp   Receiver flip points at full scale and code 0
*------------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tper = 1n

* XSPICE sets trtol to 1 in the trim benches. At ngspice's default of 7 the flip points at tt moved
* by 2 mV and the hysteresis read 1.75 mV instead of 0.75
.options trtol=1

*----- supplies and clock ------------------------------------------------------
vdd  vdd  0  {vdd}
vb   vb   0  {vdd}
* high at the start, so the first decision is at 0.5 ns
vck  ck   0  pulse({vdd} 0 0.5n 30p 30p {0.5*tper-30p} {tper})
xbck clk  ck  vb  0  sg13g2_buf_4

*----- control pins ------------------------------------------------------------
* Code 63 from the start, code 0 from 2 ns and code 31 from 6 ns. The sign falls with the magnitude,
* so the slow sign lines switch only while every trim load is held off
xten   clk_en  vdd  0  sg13g2_tiehi
xtpr   pre     vdd  0  sg13g2_tiehi
xteq   eq      vdd  0  sg13g2_tiehi
xtth   trim_h  vdd  0  sg13g2_tielo
vsign  sign  0  pwl(0 {vdd}  2n {vdd}  2.03n 0)
vmag   mag   0  pwl(0 {vdd}  2n {vdd}  2.03n 0  6n 0  6.03n {vdd})
xbt0   trim0   mag   vb  0  sg13g2_buf_1
xbt1   trim1   mag   vb  0  sg13g2_buf_1
xbt2   trim2   mag   vb  0  sg13g2_buf_1
xbt3   trim3   mag   vb  0  sg13g2_buf_1
xbt4   trim4   mag   vb  0  sg13g2_buf_1
xbt5   trim5   sign  vb  0  sg13g2_buf_1

*----- offset source -----------------------------------------------------------
* v(ipr) - v(ipw) over the eight decisions (0.5 to 7.5 ns): code 63 t63 + f, t63; code 0 u1 + f,
* u1, u0 - f, u0; code 31 t31 + f, t31. Each forcing is taken from its test value, so that it
* holds wherever the flip point lies. The inputs change on the whole ns, in the reset phase
vt63  t63  0  dc 0
vu1   u1   0  dc 0
vu0   u0   0  dc 0
vt31  t31  0  dc 0
vf    f    0  dc 0.15
vw63  w63  0  pwl(0 1  2n 1  2.03n 0)
vwu1  wu1  0  pwl(0 0  2n 0  2.03n 1  4n 1  4.03n 0)
vwu0  wu0  0  pwl(0 0  4n 0  4.03n 1  6n 1  6.03n 0)
vw31  w31  0  pwl(0 0  6n 0  6.03n 1)
vsg   sg   0  pwl(0 1  1n 1  1.03n 0  2n 0  2.03n 1  3n 1  3.03n 0  4n 0  4.03n -1  5n -1  5.03n 0
+                6n 0  6.03n 1  7n 1  7.03n 0)
bvos  ipr  ipw  v = v(t63)*v(w63) + v(u1)*v(wu1) + v(u0)*v(wu0) + v(t31)*v(w31) + v(f)*v(sg)

*----- input load --------------------------------------------------------------
* pitchforks and the 4 mm pair, driver side held high
xthp   ahp  vdd  0  sg13g2_tiehi
xthn   ahn  vdd  0  sg13g2_tiehi
xfp    ahp  wp   0  gl_fork
xfn    ahn  wn   0  gl_fork
xwire  wp   wn   ipw  in  0  gl_wire

*----- receiver end ------------------------------------------------------------
xbias  ipw  in      pre     eq  vdd  0  gl_bias
xclk   clk  clk_en  clk_sa  vdd 0  gl_clk
xrx    ipr  in  clk_sa  clk_en  trim0  trim1  trim2  trim3  trim4  trim5  trim_h  rx_out  vdd  0
+      gl_rx
xbo    rxo_b  rx_out  vb  0  sg13g2_buf_1

.control
set num_threads=1

*----- searches ----------------------------------------------------------------
* k = 0 to 3: code 63 after a 1, code 0 after a 1 and after a 0, code 31 after a 1 (V). Seven
* halvings leave 2 mV at full scale, which puts the step within 0.04 mV, and 0.25 mV at code 0. The
* forcing must exceed half the widest search
set sources = ( vt63 vu1 vu0 vt31 )
let code = vector(4)
let after = vector(4)
let start = vector(4)
let stop = vector(4)
let code[0] = 63
let code[1] = 0
let code[2] = 0
let code[3] = 31
let after[0] = 1
let after[1] = 1
let after[2] = 0
let after[3] = 1
let start[0] = 0
let stop[0] = 0.256
let start[1] = -0.016
let stop[1] = 0.016
let start[2] = -0.016
let stop[2] = 0.016
let start[3] = -0.256
let stop[3] = 0
let lo = start
let hi = stop

*----- bisection ---------------------------------------------------------------
* Decision j (1 to 8) is read at j + 0.45 ns, just before the next one. A forced decision (role 1
* or 0) that misses its rail is printed as an error, which fails the bench. A test decision (role 2)
* near its flip point may still be resolving when read, and counts by the half-supply level
set roles = ( 1 2 1 2 0 2 1 2 )
repeat 7
  foreach k 0 1 2 3
    let mid = (lo[$k] + hi[$k]) / 2
    set midv = "$&mid"
    let item = $k + 1
    set itemv = "$&item"
    alter $sources[$itemv] dc = $midv
  end
  delete all
  save v(rx_out) v(vdd)
  tran 50p 8.5n
  meas tran vh find v(vdd) at=0.25n
  set vhv = "$&vh"
  set decisions = ( )
  foreach j 1 2 3 4 5 6 7 8
    let at = ($j + 0.45) * 1e-9
    set atv = "$&at"
    meas tran level find v(rx_out) at=$atv
    let decided = level gt $vhv / 2
    set decisions = ( $decisions $&decided )
    if $roles[$j] = 1
      if level lt 0.75 * $vhv
        echo "receiver error: forced 1 read as $&level V at $atv s"
      end
    end
    if $roles[$j] = 0
      if level gt 0.25 * $vhv
        echo "receiver error: forced 0 read as $&level V at $atv s"
      end
    end
  end
  setplot const
  foreach k 0 1 2 3
    let test = 2 * $k + 2
    set testv = "$&test"
    let mid = (lo[$k] + hi[$k]) / 2
    if $decisions[$testv] = 1
      let hi[$k] = mid
    else
      let lo[$k] = mid
    end
  end
  destroy all
end

*----- flip points -------------------------------------------------------------
* code, last decision, bracket, search bounds (V)
foreach k 0 1 2 3
  let row = vector(6)
  let row[0] = code[$k]
  let row[1] = after[$k]
  let row[2] = lo[$k]
  let row[3] = hi[$k]
  let row[4] = start[$k]
  let row[5] = stop[$k]
  echo flip $&row
end
.endc
.end
