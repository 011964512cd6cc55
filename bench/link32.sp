link32: the whole link after a wake, 32 ones, 32 zeros, then PRBS7, at 1 Gb/s
*------------------------------------------------------------------------------
* link32.sp   Whole link, 32 identical bits of each value
*------------------------------------------------------------------------------
.param tper    = 1n
.param pat     = 2
.param skew_ps = 0
.param vos_mv  = 0
.param tstop   = 234n
.include $ROOT/bench/common/gl_link_bench.spice
.include $ROOT/bench/common/linkbody.spice
.end
