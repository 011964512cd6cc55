sleep: the whole link asleep, clock running and d toggling, supply current of the IP
* en stays low. After power-up and 40 ns of settling, the average current drawn from vdd (driver,
* receiver, bias, clocking) is taken over a 30 ns window, with both ends' clocks at 1 GHz and the
* PRBS7 pattern on d. Prints current_ua, and rx_out_mv (rx_out must sit at a rail asleep).
.include $ROOT/ip/gl_link.spice
.include $ROOT/ip/gl_cal_io.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/bench/common/stimulus.spice
.include $ROOT/bench/common/patterns.spice
.param tper = 1n

vdd vdd 0 pwl(0 0 1n {vdd})
vdd_d vdd_d 0 pwl(0 0 1n {vdd})
vb vb 0 pwl(0 0 1n {vdd})
* en never rises in this run (ten beyond its end)
xstim ck_tx ck_rx rstn_s en_s 0 gl_stim skew=0 ten=1u
xpat dd 0 gl_pat_prbs7_1g
xbctx clk_tx ck_tx vb 0 sg13g2_buf_4
xbcrx clk_rx ck_rx vb 0 sg13g2_buf_4
xbd d dd vb 0 sg13g2_buf_2
xbr rst_n rstn_s vb 0 sg13g2_buf_1
xbe en en_s vb 0 sg13g2_buf_1
xcal1 cal_en vdd_d 0 sg13g2_tiehi
xl clk_tx clk_rx d rst_n en cal_en 0 0 0 0 0 0 rx_out ready sat vdd vdd_d 0 gl_link
xbo rxo_b rx_out vdd_d 0 sg13g2_buf_1

.control
set num_threads=1
save v(rx_out) i(vdd)
tran 50p 70n
meas tran iavg avg i(vdd) from=40n to=70n
meas tran vrx avg v(rx_out) from=40n to=70n
let current_ua = -iavg*1e6
let rx_out_mv = vrx*1e3
print current_ua rx_out_mv
.endc
.end
