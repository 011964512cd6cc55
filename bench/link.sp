link: the whole link with the calibration logic in the loop, PRBS7 at 1 Gb/s
*------------------------------------------------------------------------------
* link.sp   Whole link, PRBS7 at 1 Gb/s
*------------------------------------------------------------------------------
.param tper    = 1n
.param pat     = 0
.param skew_ps = 0
.param vos_mv  = 0
.param tstop   = 234n
.include $ROOT/bench/common/gl_link_bench.spice
.include $ROOT/bench/common/linkbody.spice
.end
