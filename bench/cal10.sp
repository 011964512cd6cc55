cal10: a known offset on shorted inputs, recovered by the calibration, waking twice
* The receiver end (bench/common/rxfix.spice) with the calibration logic and no mismatch. The bench
* source vos, in series with gl_rx's ip, holds {vos_mv} while the logic wakes with the inputs
* precharged and shorted; the logic wakes, sleeps and wakes again, and searches from zero each time.
* Then, by bisection of vos with the bench's code on the receiver (as in bench/trim.sp), the flip
* points at each wake's code, at code 0 and at full scale with that sign. LSB = (flip at full scale -
* flip at 0)/31, in magnitude. Prints error_lsb = the worst over the two wakes of
* |flip at the wake's code - vos_mv| / LSB (a perfect trim balances the receiver at vos = vos_mv), and
* sign_ok = 1 when both wakes ended ready with the sign bit of vos_mv (trim5 = 1 raises the
* threshold: it answers an offset that favours 1, as a positive vos does).
.include $ROOT/ip/gl_cal_io.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/bench/common/rxfix.spice
.param tper = 1n

vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd}
vb vb 0 {vdd}
* bench clock: high at the start (receiver in reset), first falling edge, and so the first
* decision, at 0.5 ns
vck ck 0 pulse({vdd} 0 0.5n 30p 30p {0.5*tper-30p} {tper})
* reset for the first 2 ns; en rises at 4 ns, falls at 48 ns and rises again at 52 ns
vrst rstn 0 pwl(0 0 2n 0 2.03n {vdd})
ven ens 0 pwl(0 0 4n 0 4.03n {vdd} 48n {vdd} 48.03n 0 52n 0 52.03n {vdd})
xbe en ens vb 0 sg13g2_buf_1
xbr rst_n rstn vb 0 sg13g2_buf_1
* the bench's side of the OR gates: bon and the code, altered from the control block
vbon bon 0 dc 0
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0
vb5 b5 0 dc 0
vvos ipr ipw dc {vos_mv*1e-3}
* the offset under test, as a node the control block can read
vvosp vosp 0 {vos_mv*1e-3}
xf ck en rst_n bon b0 b1 b2 b3 b4 b5 ipw ipr rx_out lt0 lt1 lt2 lt3 lt4 lt5 ready vdd vdd_d vb 0
+ gl_rxfix

.control
set num_threads=1
* the supply and the offset under test
op
let vddv = v(vdd)
set vh = "$&vddv"
let vosv = v(vosp)
set vos = "$&vosv"
destroy all
* --- two wakes with vos on the shorted inputs; each wake's code is read before en falls ---
alter vbon dc = 0
delete all
save v(lt0) v(lt1) v(lt2) v(lt3) v(lt4) v(lt5) v(ready)
tran 50p 96n
set codes = ( )
set rdys = ( )
foreach at 47n 95.9n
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
* full scale with the first wake's sign
let c1 = $codes[1]
let full = 32 * floor(c1 / 32) + 31
set fullv = "$&full"
* --- bisections with the bench's code on the receiver: each wake's code, 0, full scale ---
alter vbon dc = $vh
set flips = ( )
foreach code $codes[1] $codes[2] 0 $fullv
  let rest = $code
  foreach src vb0 vb1 vb2 vb3 vb4 vb5
    let bit = rest - 2 * floor(rest / 2)
    let lvl = bit * $vh
    set lvlv = "$&lvl"
    alter $src dc = $lvlv
    let rest = floor(rest / 2)
  end
  set lo = -0.08
  set hi = 0.08
  repeat 8
    let mid = ($lo + $hi) / 2
    set midv = "$&mid"
    alter vvos dc = $midv
    delete all
    save v(rx_out)
    tran 50p 1.45n
    let dec = v(rx_out)[length(v(rx_out)) - 1]
    if dec > $vh / 2
      set hi = "$midv"
    else
      set lo = "$midv"
    end
    destroy all
  end
  let flip = ($lo + $hi) / 2
  set flipv = "$&flip"
  set flips = ( $flips $flipv )
end
let lsb = abs($flips[4] - $flips[3]) / 31
let e1 = abs($flips[1] - $vos) / lsb
let e2 = abs($flips[2] - $vos) / lsb
let error_lsb = e1
if e2 > e1
  let error_lsb = e2
end
let lsb_mv = lsb * 1000
let want = 0
if $vos > 0
  let want = 1
end
let s1 = floor($codes[1] / 32)
let s2 = floor($codes[2] / 32)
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
print sign_ok lsb_mv
* error_lsb is printed only when both wakes ended ready: a missing figure fails the row
if ready_both = 1
  print error_lsb
else
  echo "cal10: a wake did not end ready, so no error is printed"
end
let code1 = $codes[1]
let code2 = $codes[2]
print code1 code2
.endc
.end
