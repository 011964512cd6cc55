trimrange: the trim's range, step and hysteresis in clocked operation
*------------------------------------------------------------------------------
* trimrange.sp   Trim range, step and hysteresis, clocked
*------------------------------------------------------------------------------
.include $ROOT/ip/gl_cal_io.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/bench/common/rxfix.spice
.include $ROOT/bench/common/clocked_offset.spice
.param tper = 1n

*----- supplies and bench clock ------------------------------------------------
vdd    vdd    0  {vdd}
vdd_d  vdd_d  0  {vdd}
vb     vb     0  {vdd}
* high at the start, so the first decision is at 0.5 ns
vck    ck     0  pulse({vdd} 0 0.5n 30p 30p {0.5*tper-30p} {tper})
vrst   rstn   0  pwl(0 0 1n 0 1.03n {vdd})
ven    ens    0  pwl(0 0 2n 0 2.03n {vdd})
xbe    en     ens   vb  0  sg13g2_buf_1
xbr    rst_n  rstn  vb  0  sg13g2_buf_1

*----- bench side of the control gates -----------------------------------------
vbon  bon  0  dc 0
vb0   b0   0  dc 0
vb1   b1   0  dc 0
vb2   b2   0  dc 0
vb3   b3   0  dc 0
vb4   b4   0  dc 0
vb5   b5   0  dc 0
vbh   bh   0  dc 0

*----- offset source and receiver end ------------------------------------------
vc    c    0  dc 0
vt1   t1   0  dc 0
vt0   t0   0  dc 0
vf    f    0  dc 0
xvos  ipr  ipw  c  t1  t0  f  gl_vos
xf    ck en rst_n bon b0 b1 b2 b3 b4 b5 bh ipw ipr rx_out lt0 lt1 lt2 lt3 lt4 lt5 ready vdd vdd_d vb 0
+     gl_rxfix

.control
set num_threads=1
op
let vddv = v(vdd)
set vh = "$&vddv"
destroy all

*----- clocked flip points -----------------------------------------------------
* The bench holds the receiver (bon) with its code on b0..b5 and bh; the logic sleeps. Each transient
* makes four decisions, as in bench/trim.sp. Codes: 0; full scale of each sign; 0 with the half unit
* on (64 + code); magnitude 5 of each sign. Codes 0 and 64 take 10 halvings (0.0625 mV), because the
* half unit is their difference in steps; the others 8
alter vbon dc = $vh
alter vf dc = 0.15
set flips = ( )
set codes = ( 0 63 31 64 5 37 )
set los = ( -0.032 0 -0.128 -0.032 -0.048 -0.016 )
set his = ( 0.032 0.128 0 0.032 0.016 0.048 )
set halves = ( 10 8 8 10 8 8 )
set pass = 1
foreach code $codes
  let rest = $code
  foreach src vb0 vb1 vb2 vb3 vb4 vb5 vbh
    let bit = rest - 2 * floor(rest / 2)
    let lvl = bit * $vh
    set lvlv = "$&lvl"
    alter $src dc = $lvlv
    let rest = floor(rest / 2)
  end
  set lo1 = $los[$pass]
  set hi1 = $his[$pass]
  set lo0 = $los[$pass]
  set hi0 = $his[$pass]
  repeat $halves[$pass]
    let mid1 = ($lo1 + $hi1) / 2
    let mid0 = ($lo0 + $hi0) / 2
    set mid1v = "$&mid1"
    set mid0v = "$&mid0"
    alter vt1 dc = $mid1v
    alter vt0 dc = $mid0v
    delete all
    save v(rx_out)
    tran 50p 4.5n
    meas tran d1 find v(rx_out) at=2.45n
    meas tran d0 find v(rx_out) at=4.45n
    if d1 > $vh / 2
      set hi1 = "$mid1v"
    else
      set lo1 = "$mid1v"
    end
    if d0 > $vh / 2
      set hi0 = "$mid0v"
    else
      set lo0 = "$mid0v"
    end
    destroy all
  end
  let f1 = ($lo1 + $hi1) / 2
  let f0 = ($lo0 + $hi0) / 2
  set f1v = "$&f1"
  set f0v = "$&f0"
  set flips = ( $flips $f1v $f0v )
  let pass = $pass + 1
  set pass = "$&pass"
end
echo "trimrange: flip points $flips"

*----- figures -----------------------------------------------------------------
* Each code's flip point is the mean of its two. range_mv: the smaller reach of full scale from code
* 0. lsb_mv: full scale to full scale over 62 steps. half_weight_lsb: the half unit's shift of code 0.
* hysteresis_mv and hysteresis_lsb: the largest difference of a code's two flip points
let mid0 = ($flips[1] + $flips[2]) / 2
let midp = ($flips[3] + $flips[4]) / 2
let midn = ($flips[5] + $flips[6]) / 2
let midh = ($flips[7] + $flips[8]) / 2
let up = midp - mid0
let down = mid0 - midn
let range_mv = up * 1000
if down < up
  let range_mv = down * 1000
end
let lsb_mv = (midp - midn) / 62 * 1000
let half_weight_lsb = (midh - mid0) * 1000 / lsb_mv
let hmax = 0
foreach i 1 3 5 7 9 11
  let j = $i + 1
  set jv = "$&j"
  let hk = abs($flips[$i] - $flips[$jv])
  if hk > hmax
    let hmax = hk
  end
end
let hysteresis_mv = hmax * 1000
let hysteresis_lsb = hysteresis_mv / lsb_mv
let reach_up_mv = up * 1000
let reach_down_mv = down * 1000
print range_mv lsb_mv half_weight_lsb hysteresis_mv hysteresis_lsb reach_up_mv reach_down_mv
.endc
.end
