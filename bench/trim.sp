trim: receiver offset before and after the calibration, one mismatch sample
* The receiver end (bench/common/rxfix.spice) with the calibration logic. Offsets are found by
* bisection of the bench source vos in series with gl_rx's ip, with the receiver's inputs
* precharged and shorted, in short transients that each take one decision; the run keeps its
* mismatch sample through them all.
*   1. bench code 0: the raw offset, offset_raw_mv (signed: the vos at which the decision flips)
*   2. the logic wakes and trims (vos = 0), and its code is read
*   3. bench code = that code: the residual, offset_trimmed_mv (magnitude)
* Also prints trim_code (sign x 32 + magnitude).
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
* reset for the first 2 ns, then en at 4 ns (the wake of step 2)
vrst rstn 0 pwl(0 0 2n 0 2.03n {vdd})
ven ens 0 pwl(0 0 4n 0 4.03n {vdd})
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
vvos ipr ipw dc 0
xf ck en rst_n bon b0 b1 b2 b3 b4 b5 ipw ipr rx_out lt0 lt1 lt2 lt3 lt4 lt5 ready vdd vdd_d vb 0
+ gl_rxfix

.control
set num_threads=1
* the supply, for the bench's logic levels
op
let vddv = v(vdd)
set vh = "$&vddv"
destroy all
* --- the calibration: the logic wakes at 4 ns with vos = 0, and its code is read ---
alter vbon dc = 0
alter vvos dc = 0
delete all
save v(lt0) v(lt1) v(lt2) v(lt3) v(lt4) v(lt5) v(ready)
tran 50p 48n
let rdy = v(ready)[length(v(ready)) - 1]
set rdyv = "$&rdy"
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
* --- the bisections, with the bench's code on the receiver: 0 (raw), then the logic's code ---
* Each step is one short transient: the bench clock falls at 0.5 ns, the receiver decides once,
* and rx_out is read at 1.45 ns, before the next decision. 8 halvings of +-80 mV: 0.63 mV; a
* flip point beyond +-80 mV gives the bound itself.
alter vbon dc = $vh
set flips = ( )
foreach code 0 $found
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
* offset_raw_mv: the flip point at code 0, signed; offset_trimmed_mv: its magnitude at the logic's code
set raw = $flips[1]
set trimmed = $flips[2]
let offset_raw_mv = $raw * 1000
print offset_raw_mv
* the residual is printed only when the logic finished its search: a missing figure fails the row
if $rdyv > $vh / 2
  let offset_trimmed_mv = abs($trimmed) * 1000
  let trim_code = $found
  print offset_trimmed_mv trim_code
else
  echo "trim: the logic did not raise ready, so no residual is printed"
end
.endc
.end
