# gomlink: design notes

Each design failure met while building the link: what was seen, its cause and its fix. Figures name
the run that made them (`signoff sim signoff/gomlink.toml BENCH --corner C` on the schematic unless
said otherwise).

## Failures and fixes

### Kit cells have their output first
Seen: the first driver bench's clock and data stood still at mid-rail. Cause: the kit's standard
cells list the output first (`sg13g2_buf_1 X A VDD VSS`); the bench wired the buffer backwards.
Fix: benches instantiate kit cells output first.

### The driver misses its 90 ps budget
Seen: t_drv (clk pin to out_p 50%) 158 ps rising and 139 ps falling at tt, 251 ps at ss_cold, on
the first cut (driver bench at each corner, schematic). Cause: four gate levels (NOR clock gate,
clock inverter, C2MOS slave, NAND output) at 30 to 45 ps each at tt; the NOR drove about eight
times its input load. Fix, partial: a 4 um NOR pull-down and a larger clock inverter, 135/122 ps at
tt. The window stays close to T/2 because the latency budget is taken by the receiver instead:
the link's eye at the sampling instant is 90 mV at ss_cold and the row needs 8 mV. Left as it is.

### The XSPICE shift register ran at half rate
Seen: the link bench's measurement script refused the stimulus as no PRBS7 (it checks the sent
bits against the recurrence); the sent bits came in pairs. Cause: a 7-stage shift register of
XSPICE d_dff instances clocked through an adc_bridge and an inverter advanced on every other
falling edge; the cause inside XSPICE was not found. Fix: the patterns are PWL sources written by
bench/common/gen_patterns.py (committed with its output), one edge a bit on the falling clock edge.

### ngspice's `source` replaces the circuit
Seen: a bisection kept in a file and run with `source` from the trim deck's control block ran its
transients on an empty circuit. Cause: `source` loads the file as a new circuit. Fix: the
bisection loop is written out in each deck (bench/trim.sp, bench/cal10.sp).

### Latency past 800 ps with the first receiver
Seen: link at tt, 54 errors and latency 834 ps; every bit after a transition read late at the
800 ps check point. Cause: gl_clk's NOR and two-inverter driver plus a StrongArm, an SR latch and
an output inverter took 334 ps after the sampling edge. Fix: gl_clk is one NOR with 9 um PMOS
driving clk_sa; rx_out comes from a NAND of the SR latch's qb and the StrongArm's yp, so a 1 needs
one gate after the StrongArm; a 16 um input pair and 6.4 um tail. Link at tt: 0 errors, 665 ps;
at ss_cold: 0 errors, 744 ps (runs named in the datasheet).

### Calibration decisions alternated
Seen: in the trim bench, samples ended at code 0 or at full scale with 63 mV left; during the
search the receiver's decisions on shorted inputs alternated 1, 0, 1, 0 (trim bench at tt, 2
mismatch samples, decisions read in the wake transient). Three causes, found in turn: the
internal nodes' 0.3 um reset PMOS left xp and xn short of VDD at the next decision; the 0.4 um
cross-coupled PMOS left both outputs near mid-rail for 0.4 ns on a small input; and the latch
gates on yp and yn loaded them by an amount that depended on the last decision (a hysteresis of
more than 5 mV, the input difference at the decision instant being 0.03 mV). Fix: 2 um internal
reset, 2 um cross-coupled PMOS, and mirror gates so that yp and yn drive the same gates with the
same partner inputs. Trim bench at tt, 2 samples: residual 0.16 and 1.41 mV after trim.

### The link bench is slow
Seen: one 234 ns link run takes 8 to 20 minutes at one thread (about 20 ms a time step for ~370
kit MOS devices, 24,000 steps). Cause: the PSP model's evaluation dominates; KLU and a looser
vntol gave nothing, trapezoidal integration 17%. Fix, partial: only the measured nodes are saved,
reltol stays at 1e-3, and CI runs the corners in parallel.

## Wall time of each bench, one thread

TIMES
