link: the whole link with the calibration logic in the loop, PRBS7 at 1 Gb/s
* The body is bench/common/linkbody.spice: asleep from power-up, en at 5 ns, 127 fixed bit slots from
* en + 100 ns. vos_mv (0 here) is a bench offset in series with the receiver's ip, for the rows that
* run the link with a receiver offset of each sign; skew_ps delays the receiver end's clock.
.param tper = 1n
.param pat = 0
.param skew_ps = 0
.param vos_mv = 0
.param tstop = 234n
.include $ROOT/bench/common/linkbody.spice
.end
