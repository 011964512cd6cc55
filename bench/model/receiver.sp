model receiver: gl_rx's flip points at codes 63, 32 and 31, clocked at 1 GHz
*------------------------------------------------------------------------------
* receiver.sp   Receiver flip points at full scale and magnitude 0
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
* The magnitude falls at 2 ns. The first transient of each halving runs code 63 and then code 32
* (magnitude 0, no trim load on, as at code 0), the second code 31 alone with the sign low. Each
* full-scale code starts from its operating point, because at ss_cold code 63 switched on 1.5 ns
* before its test flipped 2 mV lower
xten   clk_en  vdd  0  sg13g2_tiehi
xtpr   pre     vdd  0  sg13g2_tiehi
xteq   eq      vdd  0  sg13g2_tiehi
xtth   trim_h  vdd  0  sg13g2_tielo
vsign  sign  0  dc {vdd}
vmag   mag   0  pwl(0 {vdd}  2n {vdd}  2.03n 0)
xbt0   trim0   mag   vb  0  sg13g2_buf_1
xbt1   trim1   mag   vb  0  sg13g2_buf_1
xbt2   trim2   mag   vb  0  sg13g2_buf_1
xbt3   trim3   mag   vb  0  sg13g2_buf_1
xbt4   trim4   mag   vb  0  sg13g2_buf_1
xbt5   trim5   sign  vb  0  sg13g2_buf_1

*----- offset source -----------------------------------------------------------
* v(ipr) - v(ipw) over the decisions at 0.5 to 5.5 ns: full scale t + f, t; code 32 u1 + f, u1,
* u0 - f, u0. Each forcing is taken from its test value, so that it holds wherever the flip point
* lies. The inputs change on the whole ns, in the reset phase
vt    t    0  dc 0
vu1   u1   0  dc 0
vu0   u0   0  dc 0
vf    f    0  dc 0.15
vwt   wt   0  pwl(0 1  2n 1  2.03n 0)
vwu1  wu1  0  pwl(0 0  2n 0  2.03n 1  4n 1  4.03n 0)
vwu0  wu0  0  pwl(0 0  4n 0  4.03n 1)
vsg   sg   0  pwl(0 1  1n 1  1.03n 0  2n 0  2.03n 1  3n 1  3.03n 0  4n 0  4.03n -1  5n -1  5.03n 0)
bvos  ipr  ipw  v = v(t)*v(wt) + v(u1)*v(wu1) + v(u0)*v(wu0) + v(f)*v(sg)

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

*----- supply ------------------------------------------------------------------
op
let vh = v(vdd)
set vhv = "$&vh"
destroy all

*----- searches ----------------------------------------------------------------
* k = 0 to 3: code 63 after a 1, code 32 after a 1 and after a 0, code 31 after a 1 (V). Eight
* halvings leave 1 mV at full scale, which puts the step within 0.02 mV, and 0.25 mV at code 32. The
* forcing must exceed half the widest search. The planted fault wire_n_width, an n wire of ten times
* the resistance, moves code 32's flip points to -15 to -22.5 mV over the corners, inside its search,
* so that the model's swing and not the search catches it
let code = vector(4)
let after = vector(4)
let start = vector(4)
let stop = vector(4)
let code[0] = 63
let code[1] = 32
let code[2] = 32
let code[3] = 31
let after[0] = 1
let after[1] = 1
let after[2] = 0
let after[3] = 1
let start[0] = 0
let stop[0] = 0.256
let start[1] = -0.032
let stop[1] = 0.032
let start[2] = -0.032
let stop[2] = 0.032
let start[3] = -0.256
let stop[3] = 0
let lo = start
let hi = stop

*----- bisection ---------------------------------------------------------------
* Decisions 1 to 6 are those of the first transient and 7 and 8 those of the second, each read
* 0.95 ns after it, just before the next. A forced decision (role 1 or 0) that misses its rail is
* printed as an error, which fails the bench. A test decision (role 2) near its flip point may still
* be resolving when read, and counts by the half-supply level
set roles = ( 1 2 1 2 0 2 1 2 )
repeat 8
  let mid = (lo[1] + hi[1]) / 2
  set midv = "$&mid"
  alter vu1 dc = $midv
  let mid = (lo[2] + hi[2]) / 2
  set midv = "$&mid"
  alter vu0 dc = $midv
  set decisions = ( )
  set nv = 0
  foreach pass 1 2
    if $pass = 1
      let mid = (lo[0] + hi[0]) / 2
      set sign = $vhv
      set cycles = 6
    else
      let mid = (lo[3] + hi[3]) / 2
      set sign = 0
      set cycles = 2
    end
    set midv = "$&mid"
    alter vt dc = $midv
    alter vsign dc = $sign
    let end = ($cycles + 0.5) * 1e-9
    set endv = "$&end"
    delete all
    save v(rx_out)
    tran 50p $endv
    foreach cycle 1 2 3 4 5 6
      if $cycle le $cycles
        let n = $nv + 1
        set nv = "$&n"
        let at = ($cycle + 0.45) * 1e-9
        set atv = "$&at"
        meas tran level find v(rx_out) at=$atv
        let decided = level gt $vhv / 2
        set decisions = ( $decisions $&decided )
        if $roles[$nv] = 1
          if level lt 0.75 * $vhv
            echo "receiver error: forced 1 read as $&level V at $atv s"
          end
        end
        if $roles[$nv] = 0
          if level gt 0.25 * $vhv
            echo "receiver error: forced 0 read as $&level V at $atv s"
          end
        end
      end
    end
    destroy all
  end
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
