cal10: a known offset on shorted inputs, recovered by the calibration, waking twice
*------------------------------------------------------------------------------
* cal10.sp   Known offset recovered by the calibration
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
* en rises at 2 ns, falls at 46 ns and rises again at 50 ns
ven    ens    0  pwl(0 0 2n 0 2.03n {vdd} 46n {vdd} 46.03n 0 50n 0 50.03n {vdd})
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
* the offset under test, held through both wakes
vc    c    0  dc {vos_mv*1e-3}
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
let vosv = v(c)
set vos = "$&vosv"
destroy all

*----- two wakes with the offset on the shorted inputs ------------------------
alter vbon dc = 0
delete all
save v(lt0) v(lt1) v(lt2) v(lt3) v(lt4) v(lt5) v(ready)
tran 50p 94n
set codes = ( )
set rdys = ( )
foreach at 45.9n 93.9n
  meas tran rdy find v(ready) at=$at
  let c = 0
  let w = 1
  foreach b v(lt0) v(lt1) v(lt2) v(lt3) v(lt4) v(lt5)
    meas tran bit find $b at=$at
    if bit > $vh / 2
      let c = c + w
    end
    let w = w * 2
  end
  set cv = "$&c"
  set rv = "$&rdy"
  set codes = ( $codes $cv )
  set rdys = ( $rdys $rv )
end
destroy all

*----- clocked flip points with the bench holding the receiver ----------------
* The offset source is cleared; each code is set on b0..b5 and bisected as in bench/trim.sp.
* Codes: the first wake's, the second wake's where it differs, 0 and full scale of the first wake's
* sign. Windows: a wake's code within +-12 mV of the offset in 0.19 mV, code 0 within +-24 mV in
* 0.75 mV, full scale within 0..96 mV of its sign in 1.5 mV
let c1 = $codes[1]
let c2 = $codes[2]
let sgn = floor(c1 / 32)
let full = 32 * sgn + 31
set fullv = "$&full"
let flo = -0.096 * (1 - sgn)
let fhi = 0.096 * sgn
set flov = "$&flo"
set fhiv = "$&fhi"
let wlo = $vos - 0.012
let whi = $vos + 0.012
set wlov = "$&wlo"
set whiv = "$&whi"
if c1 = c2
  set blist = ( $codes[1] 0 $fullv )
  set los = ( $wlov -0.024 $flov )
  set his = ( $whiv 0.024 $fhiv )
  set halves = ( 7 6 6 )
else
  set blist = ( $codes[1] $codes[2] 0 $fullv )
  set los = ( $wlov $wlov -0.024 $flov )
  set his = ( $whiv $whiv 0.024 $fhiv )
  set halves = ( 7 7 6 6 )
end
alter vc dc = 0
alter vbon dc = $vh
alter vf dc = 0.15
set flips = ( )
set pass = 1
foreach code $blist
  let rest = $code
  foreach src vb0 vb1 vb2 vb3 vb4 vb5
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

*----- figures -----------------------------------------------------------------
* A perfect trim balances the receiver at the offset under test. error_lsb: the worst distance of a
* wake's flip points from it, in steps of (full scale - code 0)/31. sign_ok: both wakes ended ready
* with the sign of the offset (trim5 = 1 answers an offset that favours 1, as a positive one does)
if c1 = c2
  let e1 = abs($flips[1] - $vos)
  let e0 = abs($flips[2] - $vos)
  let zm = ($flips[3] + $flips[4]) / 2
  let fm = ($flips[5] + $flips[6]) / 2
else
  let e1 = max(abs($flips[1] - $vos), abs($flips[3] - $vos))
  let e0 = max(abs($flips[2] - $vos), abs($flips[4] - $vos))
  let zm = ($flips[5] + $flips[6]) / 2
  let fm = ($flips[7] + $flips[8]) / 2
end
let lsb = abs(fm - zm) / 31
let lsb_mv = lsb * 1000
let error_lsb = max(e1, e0) / lsb
let want = 0
if $vos > 0
  let want = 1
end
let s1 = floor(c1 / 32)
let s2 = floor(c2 / 32)
let ready_both = 0
if $rdys[1] > $vh / 2
  if $rdys[2] > $vh / 2
    let ready_both = 1
  end
end
let sign_ok = 0
if ready_both = 1
  if s1 = want
    if s2 = want
      let sign_ok = 1
    end
  end
end
echo "cal10: flip points $flips"
print sign_ok lsb_mv c1 c2
* error_lsb is printed only when both wakes ended ready: a missing figure fails the row
if ready_both = 1
  print error_lsb
else
  echo "cal10: a wake did not end ready, so no error is printed"
end
.endc
.end
