link32: the whole link after a wake, 32 ones, 32 zeros, then PRBS7, at 1 Gb/s
* The body is bench/common/linkbody.spice; the 127 fixed slots start with the 32 ones.
.param tper = 1n
.param pat = 2
.param skew_ps = 0
.param vos_mv = 0
.param tstop = 234n
.include $ROOT/bench/common/linkbody.spice
.end
