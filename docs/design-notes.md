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
Seen: in the trim bench (tt, 2 mismatch samples) with the first fast receiver, one sample ended at
code 0 and the other at full scale with 63 mV left; during the search the decisions on shorted
inputs alternated 1, 0, 1, 0 (decisions read in the wake transient), while the input difference at
the decision instant was 0.03 mV. Cause: the SR latch and output gates on the StrongArm's outputs
yp and yn load them by an amount that depends on the last decision (a stacked gate's input
capacitance depends on its partner input), a hysteresis of 3 to 6 mV, larger than the offset
being trimmed. Fix: dummy gates, so that yp and yn each drive the same gates, at the same stack
position, with partner inputs in the same state, whatever was decided last (ip/gl_rx.spice).
Tried on the way and dropped: a 2 um internal-node reset and 2 um cross-coupled PMOS with mirror
gates on q and qb; decisions were clean, but the link's latency at ss_cold rose from 744 to 889 ps
(64 errors), because the mirrors loaded q and qb, whose edges carry a 0 to rx_out. Trim bench at
tt, 2 samples, with the first mirror version: residual 0.16 and 1.41 mV after trim.

### The calibration ends at the wrong code (open)
Seen: in the whole sign-off run (trim bench, 16 mismatch samples at tt), the search takes the right
sign but keeps magnitude bits that overshoot: codes 31, 47, 63 for raw offsets of 0.3 to 16 mV, and
28 to 62 mV left after trim. The bisections at a fixed code, each a single decision from reset, show
the trim working; the search, a run of decisions every cycle, does not flip where the bisection says
it should. Cause, in part: the internal nodes' 0.3 um reset PMOS leaves xp and xn short of VDD when
the next decision starts, and a switched-in trim unit's capacitor adds to what they must recover, so
the loaded side starts ahead instead of behind. With a 1 um or 2 um reset (trim bench at tt, seeds 1
and 2, run by hand) the lower bits behave but the MSB stays set: codes 16 and 48, 27 to 29 mV left.
An earlier version of the receiver, with 2 um cross-coupled PMOS, a 2 um internal reset and mirror
gates, trimmed the same two seeds to 0.16 and 1.41 mV, but its latency at ss_cold was 889 ps. A third
lead, not run in the sign-off run and not in the netlist: the switches' gate overlap couples each
fall of xp and xn into the enable lines, which a minimum NAND lets bounce by an amount that depends
on the sign bit; gate capacitors on the enable lines would hold them. Not fixed yet: the rows
offset_trimmed and cal10_error stand in signoff/pending with this reason.

### The measurement counted on-time bits as errors
Seen: the sign-off run of commit 182c4ae printed 32 errors at ss_hot and ss_cold with a latency of
792 and 787 ps, under the 800 ps limit. Cause: bench/linkmeas.py took a bit as valid only when
rx_out was within 20% of its rail at the 800 ps check instant, while latency is taken at the 50%
point; an output that crossed 50% at 787 ps was still on its edge at 800 ps. Fix: a bit is right
when rx_out is on its side of vdd/2 at the check instant and within 20% of its rail a quarter period
later, so an output stuck mid-rail is still wrong; a test holds an edge centred at 790 ps. Re-measured
from the same run's records: 0 errors at every corner.

### The link bench is slow
Seen: one 234 ns link run takes 8 to 20 minutes at one thread (about 20 ms a time step for ~370
kit MOS devices, 24,000 steps). Cause: the PSP model's evaluation dominates; KLU and a looser
vntol gave nothing, trapezoidal integration 17%. Fix, partial: only the measured nodes are saved,
reltol stays at 1e-3, and CI runs the corners in parallel.

## Wall time of each bench, one thread

Measured in the sign-off run of commit 182c4ae (8 cores, the runs of a bench started together and
sharing them with the other benches' runs), from each run's deck to its log:

| bench | runs | wall time a run |
|---|---|---|
| link (234 ns, PRBS7 at 1 Gb/s) | 4 | 797 to 906 s |
| link32 | 4 | 745 to 848 s |
| link15 (192 ns) | 4 | 680 to 945 s |
| linkvos (link with a receiver offset, ss_cold) | 2 | 484 and 593 s |
| trim (one mismatch sample) | 64 | 141 to 377 s |
| cal10 | 8 | 427 to 508 s |
| sleep | 1 | 148 s |
| logic (Icarus reset test) | 1 | under 1 s |

Alone on one thread (runs by hand while designing, `signoff sim` at tt): link about 8 minutes, trim
about 3 minutes, cal10 about 6 minutes. The whole sign-off run took about 85 minutes: the spec check 4252 s, the
two planted faults 843 s (cal10 at every corner in a patched copy each). That is far over the 30
minutes aimed at, though inside CI's 120: the link benches and the 64 trim runs dominate.
