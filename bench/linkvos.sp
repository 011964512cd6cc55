linkvos: the whole link with a receiver offset, PRBS7 at 1 Gb/s
*------------------------------------------------------------------------------
* linkvos.sp   Whole link with a receiver input offset
*------------------------------------------------------------------------------
.param tper    = 1n
.param pat     = 0
.param skew_ps = 0
.param vos_mv  = 0
.param tstop   = 234n
.include $ROOT/bench/common/gl_link_bench.spice
.include $ROOT/bench/common/linkbody.spice
.end
