link15: the whole link with PRBS7 at 1.5 Gb/s
*------------------------------------------------------------------------------
* link15.sp   Whole link, PRBS7 at 1.5 Gb/s
*------------------------------------------------------------------------------
.param tper    = {2n/3}
.param pat     = 1
.param skew_ps = 0
.param vos_mv  = 0
.param tstop   = 192n
.include $ROOT/bench/common/gl_link_bench.spice
.include $ROOT/bench/common/linkbody.spice
.end
