link15: the whole link with PRBS7 at 1.5 Gb/s
* The body is bench/common/linkbody.spice, with a bit period of 2/3 ns; 127 fixed slots from en + 100 ns.
.param tper = {2n/3}
.param pat = 1
.param skew_ps = 0
.param vos_mv = 0
.param tstop = 192n
.include $ROOT/bench/common/linkbody.spice
.end
