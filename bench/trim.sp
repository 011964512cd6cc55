trim: receiver offset before and after the calibration, one mismatch sample
*------------------------------------------------------------------------------
* trim.sp   Receiver offset before and after calibration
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

*----- calibration: the logic wakes with no offset ----------------------------
alter vbon dc = 0
delete all
save v(lt0) v(lt1) v(lt2) v(lt3) v(lt4) v(lt5) v(ready)
tran 50p 45n
let rdy = v(ready)[length(v(ready)) - 1]
set rdyv = "$&rdy"
let cal_end_ns = time[length(time) - 1] * 1e9
set calend = "$&cal_end_ns"
let c = 0
let w = 1
foreach b v(lt0) v(lt1) v(lt2) v(lt3) v(lt4) v(lt5)
  let bit = $b
  if bit[length(bit) - 1] > $vh / 2
    let c = c + w
  end
  let w = w * 2
end
set found = "$&c"
destroy all

*----- clocked flip points: code 0, then the logic's code ---------------------
* Each transient makes four decisions: forced 1, test with the last decision a 1, forced 0, test with
* the last decision a 0. Both tests are bisected together. Windows and halvings: code 0 within
* +-64 mV in 0.5 mV, the logic's code within +-16 mV in 0.25 mV
alter vbon dc = $vh
alter vf dc = 0.15
set flips = ( )
set halves = ( 8 7 )
set spans = ( 0.064 0.016 )
set pass = 1
foreach code 0 $found
  let rest = $code
  foreach src vb0 vb1 vb2 vb3 vb4 vb5
    let bit = rest - 2 * floor(rest / 2)
    let lvl = bit * $vh
    set lvlv = "$&lvl"
    alter $src dc = $lvlv
    let rest = floor(rest / 2)
  end
  set span = $spans[$pass]
  set lo1 = -$span
  set hi1 = $span
  set lo0 = -$span
  set hi0 = $span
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
* offset_raw_mv: the mean of the two flip points at code 0, signed. offset_trimmed_mv: the worse of
* the two at the logic's code, in magnitude; hysteresis_mv: their difference
let offset_raw_mv = ($flips[1] + $flips[2]) / 2 * 1000
print offset_raw_mv
let t1 = abs($flips[3])
let t0 = abs($flips[4])
let offset_trimmed_mv = t1 * 1000
if t0 > t1
  let offset_trimmed_mv = t0 * 1000
end
let hysteresis_mv = abs($flips[3] - $flips[4]) * 1000
let trim_code = $found
if offset_trimmed_mv > 15.7
  echo "trim: a flip point at the logic's code lies at the edge of the +-16 mV window; the figure is a lower bound"
end
* the residual is printed only when the logic finished its search: a missing figure fails the row
if $rdyv > $vh / 2
  print offset_trimmed_mv hysteresis_mv trim_code
else
  echo "trim: the logic did not raise ready, so no residual is printed"
* which of the two: the figure's name tells in the sign-off's list of printed lines
  let cal_end_ns = $calend
  if cal_end_ns < 44.9
    let cal_stopped_ns = cal_end_ns
    print cal_stopped_ns
  else
    let cal_not_ready_ns = cal_end_ns
    print cal_not_ready_ns
  end
end
.endc
.end
