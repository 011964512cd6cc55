*------------------------------------------------------------------------------
* linkbody.spice   Body of the link benches
*------------------------------------------------------------------------------
* The decks set tper, pat (0 PRBS7 at 1 Gb/s, 1 PRBS7 at 1.5 Gb/s, 2 run32), skew_ps, vos_mv and
* tstop, and include the bench's copy of the link (bench/common/gl_link_bench.spice). Asleep from
* power-up, en at 5 ns, 127 fixed bit slots from en + 100 ns. vdd feeds the IP's analog blocks and
* is the supply whose power is measured; vdd_d feeds the logic and its output buffers, vb the
* bench's own buffers.
.include $ROOT/ip/gl_cal_io.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/bench/common/stimulus.spice
.include $ROOT/bench/common/patterns.spice

* supplies ramp up from 0 in the first ns: the run starts from power-up, with no operating point
vdd vdd 0 pwl(0 0 1n {vdd})
vdd_d vdd_d 0 pwl(0 0 1n {vdd})
vb vb 0 pwl(0 0 1n {vdd})

* clocks, reset and enable (bench/common/stimulus.spice), PRBS7 data (bench/common/patterns.spice)
xstim ck_tx ck_rx rstn_s en_s 0 gl_stim skew={skew_ps*1e-12} ten=5n
* the pattern chosen by pat: each pattern source runs, one reaches the buffer (bench side only)
xp0 p0 0 gl_pat_prbs7_1g
xp1 p1 0 gl_pat_prbs7_1g5
xp2 p2 0 gl_pat_run32_1g
bpat dd 0 v = (pat == 0) * v(p0) + (pat == 1) * v(p1) + (pat == 2) * v(p2)

* every bench signal enters through a kit buffer on the bench supply
xbctx clk_tx_buf ck_tx vb 0 sg13g2_buf_4
xbcrx clk_rx_buf ck_rx vb 0 sg13g2_buf_4
xbd d dd vb 0 sg13g2_buf_2
xbr rst_n rstn_s vb 0 sg13g2_buf_1
xbe en en_s vb 0 sg13g2_buf_1

* clock pin currents
* Each clock reaches its pin through a 0 V source on the bench side: the charge that the buffer
* pushes into the pin is what a chip pays to drive it.
vclk_tx clk_tx_buf clk_tx 0
vclk_rx clk_rx_buf clk_rx 0

* cal_en = 1 (search), trim_in = 0: tie cells, as on the die
xcal1 cal_en vdd_d 0 sg13g2_tiehi
xl clk_tx clk_rx d rst_n en cal_en 0 0 0 0 0 0 rx_out ready sat vdd vdd_d 0 gl_link
* rx_out's load: the logic's input bridge and a kit buffer, as a real receiver output would see
xbo rxo_b rx_out vdd_d 0 sg13g2_buf_1

.tran 50p {tstop}
* the bit period as a node, for the control block's power window
vtper tperv 0 {tper}
.control
set num_threads=1
* only the measured nodes are kept: the run is long
save v(clk_tx) v(xl.clk_sa) v(xl.ip) v(xl.in) v(rx_out) v(ready) v(d) v(en) v(xl.out_p) v(xl.out_n)
+ i(vdd) v(vdd) v(tperv) i(v.xl.vdrv) i(v.xl.vrx) i(v.xl.vclk) i(v.xl.vbias) i(vclk_tx) i(vclk_rx)
run
let clk_tx = v(clk_tx)
let clk_sa = v(xl.clk_sa)
let ip = v(xl.ip)
let in = v(xl.in)
let rx_out = v(rx_out)
let ready = v(ready)
let d = v(d)
let en = v(en)
let out_p = v(xl.out_p)
let out_n = v(xl.out_n)
let i_drv = i(v.xl.vdrv)
let i_rx = i(v.xl.vrx)
let i_clk = i(v.xl.vclk)
let i_bias = i(v.xl.vbias)
let i_clk_tx = i(vclk_tx)
let i_clk_rx = i(vclk_rx)
set wr_singlescale
set wr_vecnames
wrdata link.dat clk_tx clk_sa ip in rx_out ready d en out_p out_n
+ i_drv i_rx i_clk i_bias i_clk_tx i_clk_rx

* power over the 127 fixed slots
* bench/linkmeas.py splits it by block from the record and fails unless the blocks add up to
* power_mw, which it reads from power.txt.
let tslots = 105e-9 + 127 * v(tperv)[0]
meas tran iavg avg i(vdd) from=105n to=$&tslots
let power_mw = -iavg*v(vdd)[length(v(vdd))-1]*1e3
print power_mw
echo "power_mw = $&power_mw" > power.txt
.endc
.end
