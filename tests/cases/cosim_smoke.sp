cosim_smoke: gl_cal in d_cosim through gl_cal_io, cmp from a receiver emulated with a +10.5 LSB offset
* The bench clock rises at n + 0.5 ns and en at 5 ns, so the logic wakes on the edges of 7.5 ns (clock
* on, after the two-flop synchroniser), 8.5 ns (pre, eq, trim 0), 10.5 ns (sign) and 15.5 ns (first
* magnitude step), one step every 4 ns, the last bit settling at 35.5 ns. cmp plays a receiver whose
* offset is +10.5 LSB: it decides 1 while the threshold is below the offset, and answers 300 ps after
* the falling edge that follows each trim change (rx_out valid a few hundred ps after the decision):
*   trim magnitude (from)   cmp   the logic
*    0 untrimmed  (7.5 ns)   1    sign = 1, trim[5] = 1
*   16            (15.5 ns)  0    flipped: clear bit 4
*    8            (19.5 ns)  1    keep bit 3
*   12            (23.5 ns)  0    clear bit 2
*   10            (27.5 ns)  1    keep bit 1
*   11            (31.5 ns)  0    clear bit 0
*   10            (35.5 ns)  1    final
* Expected: trim = 1 01010 (code 42), sat = 0, ready at about 39.6 ns, 34.6 ns after en.
* Each answer is held 4 ns, so a capture edge a cycle late or early still reads the same decision.
.param vdd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ip/gl_cal_io.spice

Vdd vdd_d 0 {vdd}
Vss vss 0 0

* 1 GHz bench clock through a kit buffer, so the logic sees a gate's edge
Vck ckraw 0 PULSE(0 {vdd} 0.45n 50p 50p 450p 1n)
XBCK clk ckraw vdd_d vss sg13g2_buf_2

Vrst rst_n 0 PWL(0 0 2n 0 2.05n {vdd})
Ven en 0 PWL(0 0 5n 0 5.05n {vdd})
Vcal cal_en 0 {vdd}

* the emulated receiver's decisions (see the table above)
Vcmp cmp 0 PWL(0 0 8.3n 0 8.35n {vdd} 16.3n {vdd} 16.35n 0 20.3n 0 20.35n {vdd}
+ 24.3n {vdd} 24.35n 0 28.3n 0 28.35n {vdd} 32.3n {vdd} 32.35n 0 36.3n 0 36.35n {vdd})

XCAL clk rst_n en cal_en vss vss vss vss vss vss cmp
+ clk_en tx_en pre eq trim0 trim1 trim2 trim3 trim4 trim5 trim_h ready sat vdd_d vss gl_cal_io

.control
set num_threads=1
save clk en ready sat clk_en trim0 trim1 trim2 trim3 trim4 trim5 vdd_d
tran 20p 44n
* levels at the end of the run, read against half the supply
let last = length(time) - 1
let vh = 0.5*v(vdd_d)[last]
let trim_code = 0
let k = 0
foreach bit trim0 trim1 trim2 trim3 trim4 trim5
  let trim_code = trim_code + (2^k)*(v($bit)[last] gt vh)
  let k = k + 1
end
let sign = v(trim5)[last] gt vh
let magnitude = trim_code - 32*sign
let sat = v(sat)[last] gt vh
* wake-up times from en (50%). A failed measure leaves -1
let ready_ns = -1
let clk_en_ns = -1
meas tran t_en when v(en)=$&vh rise=1
meas tran t_ready when v(ready)=$&vh rise=1
meas tran t_clk_en when v(clk_en)=$&vh rise=1
let ready_ns = (t_ready - t_en)*1e9
let clk_en_ns = (t_clk_en - t_en)*1e9
let period_ns = 1
let ready_cycles = ready_ns/period_ns
echo "trim_code = $&trim_code"
echo "sign = $&sign"
echo "magnitude = $&magnitude"
echo "sat = $&sat"
echo "ready_ns = $&ready_ns"
echo "ready_cycles = $&ready_cycles"
echo "clk_en_ns = $&clk_en_ns"
.endc
.end
