# gomlink: design notes

Each design failure met while building the link: what was seen, its cause and its fix. Figures name
the run that made them: `signoff sim signoff/gomlink.toml BENCH --corner C` on the schematic unless
said otherwise, with the project's files as they stood at that step.

## Failures and fixes

### Kit cells have their output first
Seen: the first driver bench's clock and data stood still at mid-rail. Cause: the kit's standard
cells list the output first (`sg13g2_buf_1 X A VDD VSS`); the bench wired the buffer backwards.
Fix: benches instantiate kit cells output first.

### The driver missed its 90 ps budget
Seen: t_drv (clk pin to out 50%) 158 ps rising and 139 ps falling at tt and 251 ps at ss_cold on the
first cut; 213 ps at ss_cold after resizing (driver bench, `signoff sim ... drv`). Cause: four gate
levels between clk and the outputs (clock gate, clock inverter, C2MOS slave, NAND output); at ss_cold
a fanout-of-4 inverter takes 87 ps, so four levels cannot reach 90 ps. Attempts at ss_cold: a fully
complementary clocked output gate, 170 ps (the PMOS stack in the pull-up); the pull-up reduced to a
strobe PMOS and a holder, 100 ps; wider data devices, 94 ps; the output's NMOS source node used to
precharge the pull-up side, 82 ps before wire loads and 91.6 ps with them; fire_zero built one stage
shorter after the master, 85.1 ps. Fix: the bit and its complement are precomputed from the master
latch and gated by the retimed enable before the clock edge; each output is set directly by an NMOS
on clk, and pulled up by a PMOS driven by nand(clk, fire). A falling output takes one gate level and a
rising one two. Tried and dropped: one clk NMOS shared by both strobes (101 to 146 ps). Costs: the clk
pin carries about 45 fF (31 um of gate and its wire, against 10.6 um before), and the output is held
by weak ratioed holders in the clk-low half (droop under 8 mV). Asleep every clk-driven node stays at
its rail; a toggling d draws nothing (0.303 uA for the driver alone at ff_hot, clk running).

### Driver data devices at the rails cost sleep current
Seen: with the master latch's data devices next to the rails, a toggling d drew 0.27 uA asleep at
ff_hot. Fix: the clock devices sit at the rails, so the opaque master isolates d.

### The tx_en retiming latch never flipped
Seen: on sleep entry enable stayed high. Cause: the 0.3 um retiming latch drove about 30 fF directly
and its keeper undid each partial write. Fix: the latch node drives one small inverter; enable and
enable_b are buffered after it.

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

### The calibration ends at the wrong code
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
on the sign bit; gate capacitors on the enable lines would hold them. Closed by the four entries
that follow it: the causes were the slow enable lines, the short reset phase, and the first switch-on
of a trim unit.

### rx_out rides above its rail through the reset phase
Seen: in the link waveform at tt (the `make link` run in the clone of commit 119f98d), rx_out holding
a 1 rises to 1.28 V, 80 mV over vdd, while clk_sa is low, and a held 0 dips to -0.07 V; the value at
the sampling and check instants is at its rail and the bits are right. Cause: in the reset phase yp
and yn return to vdd and couple through the set PMOS's gate-drain overlap into rx_out, which only the
0.15/0.5 um keeper holds then. Not changed: the excursion stays far inside the logic's input margins
and below a junction's forward voltage; a stronger keeper would slow every decision's output.

### The trim enable lines settled after the decision
Seen: in a calibration transient at tt (mismatch sample 12, decisions and the trim lines saved), the
MSB's enable line enp4 still stood at 1.17 V when the first magnitude decision was taken, 450 ps after
the logic set trim4; that decision was made untrimmed, so the search kept the MSB (code 48, 38 mV left).
Cause: a minimum NAND drove each line into its 16 switch gates plus the decoupling gate capacitors
that had been added against enable-line bounce (9.6 um of gate on enp4). Fix: the capacitors are
gone, and each line is driven by an inverter from a NOR of the complemented bit and sign, so that one
device holds the line in either state; enp4 settles within 100 ps at tt.

### The reset phase was cut short at ss 0 C
Seen: at ss_cold, 400 ps into the nominal reset phase xp and xn still stood at 0.1 V; they reached
vdd only just before the next decision. Cause: gl_clk's clk pull-down was 0.64 um, so clk_sa took
about 300 ps to fall, and the reset PMOS of xp and xn barely conducted until then. Fix: a 3 um
pull-down; the reset devices of xp and xn are 2.5 um and those of yp and yn 4.8 um.

### The receiver was too slow once it reset fully
Seen: with the reset complete, clk_rx falling to rx_out took 294 ps for a 1 and 375 ps for a 0 at
ss_cold (receiver end alone, +-45 mV, code 0), against a 250 ps budget. Cause: the NAND SR latch and
the NAND output gate put two and three slow gates after the StrongArm; at ss_cold a PMOS-input gate
responds only once yp or yn is below vdd - |Vtp|, about half the supply. Fix: an output latch in
which yp drives rx_out's pull-up PMOS directly and yn reaches the pull-down through one skewed
inverter, a weak keeper holding the state through the reset phase; a 10 um tail; gl_clk's NOR with
18 um PMOS. Sweeps at ss_cold (code 0, +-45 mV) gave 225 ps for a 1 and 245 ps for a 0; wider input
pairs, wider cross-coupled NMOS and a smaller output reset were slower. Link at ss_cold: latency
717 ps (787 ps with the first receiver).

### The first wake's MSB decision was wrong at ss 0 C
Seen: in cal10 at ss_cold the two wakes ended at different codes (16 then 3 for -10 mV, 48 then 35
for +10 mV): the first wake kept its MSB. Cause: a trim unit switched on for the first time after
power-up shares its capacitor's charge with xp during the reset phase in which it turns on, and at
ss_cold the decision half a cycle later saw xp not yet restored. Fix: the logic takes the decision
made one and a half cycles after a trim change (magnitude steps of five cycles), after the unit has
gone through a whole decision and reset. Wake-up grows by five cycles, to 41 to 45 ns.

### A truncating search leaves more than one step
Seen: cal10 at tt and ss with the trim working: 1.09 to 1.44 LSB at ss_cold and tt (limit 1 LSB).
At tt with -10 mV the balance point lay at code 4 within 0.1 mV; the decision there went either way,
the search cleared the bit and ended at code 3, a whole step (2.5 mV locally, 1.1 average steps) plus
half the hysteresis away. Cause: successive approximation with integer steps ends at floor(b), so it
leaves up to one step plus the comparator's hysteresis. Fix (after a review of the revision): a
half-weight unit, switched on on the side opposite the sign for the whole magnitude search, makes the
search end at round(b); it is a switch alone, its far diffusion open, which measures 0.48 to 0.57 LSB
(trimrange bench, all four corners). A capacitor of the kit's minimum size would have weighed 0.68.

### The flip point depended on the last decision
Seen: the flip points with the last decision a 1 and a 0 differed by up to 1 mV at ss_hot (the later
one lower) and by 0.9 mV at tt (the later one higher), measured by bisection in clocked operation at
codes 0 and +-5. Cause: two effects of opposite sign. The kickback of one decision stays on the
shorted inputs into the next, because the 2 um input short equalises the wires' 1 pF slowly; and a set
PMOS of the output latch has more gate capacitance while its drain sits at vdd, so the node that won
last time is heavier. Fix: an 8 um input short in gl_bias, and a 0.3 um PMOS on each of yp and yn with
both ends on the other output, which adds the mirror image of the set PMOS's dependence. Tried and
dropped: 1.6 um cross-coupled PMOS (0.5 mV at ss_hot but 2.5 mV at ff_hot) and half-width dummies
(1 um), which over-compensated to 1.75 mV.

### A decision after a near-threshold one
Seen: in the sign-off run of commit 5b9db97, cal10 at ss_hot with -10 mV ended its first wake at code 6
(flip points -10.09 and -9.91 mV, 0.05 LSB from the offset) and its second at code 5 (1.18 LSB). In a
transient of the same run with the decisions saved, the step at code 6 with the half unit on decided
0, 1, 0, 0, 0 in its five cycles in the first wake and 0, 0, 1, 0, 0 in the second; the decision taken
in B decides the bit. Cause, in part: the flip points are bisected with a strongly forced decision
before each test, while during the search the previous decision was itself near the threshold; the
half unit should have put the threshold 0.85 mV from the offset and did not. Attempts on cal10_error:
the first circuit, 26.6 LSB (the trim did not act in clocked operation); the clocked trim with a
truncating search, 1.09 to 1.44 LSB; the rounding search, 0.15 to 0.80 LSB with a 0.16 um unit
capacitor and 0.30 to 1.18 LSB with the 0.21 um one that centres the half unit. In the CI run of
commit 97a130d (the decode's sign and complement inverters at 0.6/1.2 um, estimated loads on those
lines) both wakes at ss_hot with -10 mV ended at code 6 and cal10_error is met at every corner, 0.06
to 0.87 LSB, and the logic fault aimed at it is caught. The mechanism above was not changed on
purpose, so how much margin the row has against it is not known.

### The drawn receiver was slower than its schematic
Seen: the first drawn gl_rx (DRC and LVS clean) extracted to rx_delay 272 ps at ss_cold against 196 ps
for its schematic with the estimated wire loads (rx bench, signoff/rx_core.toml); with its layout key
in signoff/gomlink.toml the link gave 805 ps and 23 errors at ss_cold, 807 ps and 13 errors at ss_hot.
Cause: the wiring was three times the estimate on the critical nets: yp and yn 8.2 fF (2.7 estimated),
xp and xn 18 fF (3.6), rx_out 6.1 fF (0.9). Deleting nets' wiring from the extracted deck at ss_cold
gave about 8 ps a fF on yp and yn; the 2.2 fF between yp and yn alone cost 35 ps, because the two
nodes swing apart. Splitting the nets into pieces and extracting each showed where it sat: Metal1
straps of yp and yn alternating in the channel between the cross-coupled rows (0.44 fF) and below the
PMOS row (0.69 fF), neighbouring Metal2 tracks (0.53 fF) and the Metal3 risers (0.25 fF).
Attempts, each DRC and LVS clean: the output latch moved beside the core, 313 ps (the shared channel
grew from 5 to 9 tracks); yp and yn on the lowest latch track, 280 ps; yp and yn kept off neighbouring
tracks, 272 ps; the cross-coupled NMOS, the output reset and the output devices one and a half times
wider, 258 ps, with an nBuLay width error. Fix: the upper NMOS row's sources face up so that xp and xn
leave the cross channel, a vss track, a vss Metal1 strip on the axis and a vss Metal3 strip separate
yp from yn, XM5 and XM6 are contacted from above with a vdd track between the two nets, and the
latch's inverter gates and the rx_out and rb drains were rearranged: yp-yn 0.70 fF, rx_delay 244 ps at
ss_cold and 247 ps at ss_hot, still over its 190 ps row. With gl_clk's NOR at 24 um instead of 18 um,
the link on the drawn receiver gives 790 ps at ss_cold and 792 ps at ss_hot with no errors
(`signoff sim` of the link at those corners). Deleting all of xp and xn's wiring from the final deck
saves only 12 ps, so the trim rows were left where they are. Not closed: in the CI run of commit
def3606, with the drawn receiver in every gomlink bench, the offset after trim reached 15.9 mV at
ss_hot and ss_cold (2.3 mV at tt), so the link benches went back to gl_rx's schematic and the 18 um
NOR; the drawn cell stays in signoff/rx_core.toml, with its row and the rows on the extracted receiver
in signoff/pending. Later (commit 6c4f46c, 'The drawn receiver's couplings broke its trim at
ss_cold'): with the cross-coupled straps 1 um apart and the set-PMOS dummies dropped, rx_delay is
233 ps at ss_hot and 230 ps at ss_cold (CI run of commit 67add60), and the link runs on the drawn
receiver with gl_clk's 18 um NOR: 765 ps at ss_hot and ss_cold, no errors.

### The drawn receiver's trim missed the decision at ss
Seen: in the CI run of commit def3606, with the drawn gl_rx in every gomlink bench, every negative
raw offset at ss_hot and ss_cold ended at code 48 (the sign and bit 4), the offset after trim up to
15.9 mV. A calibration transient of the drawn receiver at ss_hot with +10 mV (`signoff sim` with
gl_rx's layout key, the decode lines saved) showed trim5 rising at 12.38 ns but s crossing mid-rail
only at 13.67 ns, so the decision of step B, at 13.67 ns, was taken without the 16 units and bit 4
was kept. Cause: s and sb each run to six gates across both decode rows, 25.7 and 24.4 fF drawn,
from 0.3 um inverters; the complements tbK and thb carry 9 to 19 fF. Not the reset of xp and xn,
which were back at vdd in every cycle. Fix (commit 97a130d): the sign and complement inverters at
0.6/1.2 um, and the schematic carries these lines' drawn lengths as estimated loads; s then rises
0.5 ns after trim5 and the search steps right; DRC and LVS clean, 2553 um2.

### The drawn receiver's couplings broke its trim at ss_cold
Seen, with the decode fix and gl_rx's layout key in a scratch copy of gomlink.toml (`signoff sim`,
one corner at a time, on commit 97a130d's receiver with its trim units 0.2 um wide, a variant
not committed): the link's rows are met on the extracted receiver
(ss_cold 775 ps and no errors, ss_hot 782 ps, linkvos at +-36 mV 778 and 779 ps, no errors), but the
trim is not: offset_trimmed reaches 7.06 mV at ss_cold (3 of 16 samples over 4 mV; 1.69 mV at
ss_hot), cal10_error is 0.65 to 2.65 LSB, and trimrange gives a 33.25 mV range and 1.12 LSB of
hysteresis at ss_cold, 2.5 mV of hysteresis at ff_hot and a half unit of 0.39 LSB at ss_hot. In a
failing sample the search cleared a bit whose units left the input 5 mV short of the threshold, and
the same deck with a 20 ps step ended at a code 4 steps away: the outcome hangs on near-threshold
decisions, whose regeneration at ss_cold is slow (yp and yn sat near 0.5 V for 300 ps, a time
constant of about 130 ps).
Cause, found by editing the extracted netlist (each edit as gl_rx's `extracted` netlist in a scratch
configuration): with every coupling capacitor moved to ground at both ends, offset_trimmed falls to
1.56 mV at ss_cold and the per-sample hysteresis to 0.75 mV at most. Moving only the six couplings
among xp, xn, yp and yn gives 1.31 mV and at most 0.88 mV; of these, yp to yn (0.70 fF) alone takes
trimrange's hysteresis at ss_cold from 1.25 to 0.5 mV. Moving the couplings of rx_out and rb to yp
and yn takes the hysteresis at ff_hot from 2.5 to 1.5 mV. The same schematic with lumped loads equal
to the drawn wiring (xp and xn 19 fF, yp and yn 8.7 fF, rx_out and rb 5.6 fF) meets offset_trimmed
at ss_cold (3.06 mV), so the wiring's size is not the cause; its couplings are. Where yp meets yn:
in the channel between the two cross-coupled rows, each half carries a yp strap and a yn strap 0.35
um apart over the channel's height (the drain of one device to the gate of the other).
Attempts on the range, on the same extracted receiver at ss_cold: trim units 0.15 um wide, 32.3 mV;
0.2 um, 33.25 mV. On the schematic with the drawn xp and xn wiring as lumped loads: 0.3 um, 39.5 mV
(half unit 0.65 LSB at ss_hot); 0.4 um, 42.5 mV (half unit 0.73 LSB); 0.2 um with a 0.35 um
capacitor, 36 mV. The range grows far slower than the units: doubling the width gains 30%, so the
switched capacitance saturates rather than scales at ss. The 1.6 um cross-coupled PMOS changed
nothing at ss_cold. One layout change was tried on the cross channel: XM3's gate contacted outside
the device, which shortens the yn jog on the left but not its mirror image on the right (yp to yn
0.70 to 0.60 fF); not adopted, since the two halves would no longer be routed as mirror images.
Fix (commit 6c4f46c), each step DRC and LVS clean and extracted: XM3's gate is contacted outside the
device and the upper drain of each half jogs out to it along its row, so that the two straps of a
half stand 1 um apart, mirror images (yp to yn 0.70 to 0.45 fF; trimrange on the extracted receiver
with 0.15 um units: hysteresis 1.0 mV at ss_cold, 2.0 mV at tt, 3.0 mV at ff_hot). The set-PMOS
dummies XO17 and XO18 were then dropped: drawn, each added its gate's wiring to the coupling it was
meant to add (rx_out to yn 0.44 fF with XO18, 0.15 fF without; rb to yp 0.42 and 0.13 fF), so that
they over-compensated. Without them the hysteresis is 0.75 mV at ss_cold, 2.0 mV at tt and 1.25 mV at
ff_hot. offset_trimmed at ss_cold on
this receiver, 16 samples: 0.31 to 2.56 mV, the per-sample hysteresis 0.25 to 1.0 mV. With it gomlink
simulates the extracted receiver in every bench. In the CI run of commit 6c4f46c every locked link
row is met on it (latency 612 to 765 ps, no errors, the eye 89.4 mV at ss_hot), offset_trimmed is
1.44 to 2.69 mV over the 16 samples and four corners, and three rows miss: trim_range 32.0 mV at
ss_cold and 36.6 mV at ss_hot, trim_hysteresis 1.008 LSB at tt (2.0 mV), cal10_error up to 2.09 LSB.
Wider trim units, each DRC and LVS clean and run at the four corners (trimrange and cal10; trim at
0.3 um): 0.3 um units reach 39.75 mV at ss_cold with the half unit at 0.43 to 0.56 LSB, but
calibrations then end up to 7.2 mV off (offset_trimmed, 4.69 mV at tt); 0.35 um reach 41.5 mV with
the half unit at 0.36 LSB and 2.25 mV of hysteresis at ff_hot and cal10_error 1.42 LSB; 0.4 um with a
0.2 um half unit reach 42.4 mV with the half unit at 0.28 LSB at tt and 1.27 LSB of hysteresis at
ss_hot. The units stay 0.15 um wide, and the three rows stand in signoff/pending.
The hysteresis at tt is not the couplings: with every coupling of the extracted cell moved to ground
it is still 2.0 mV at tt (the flip point after a 1 higher at every code), while gl_rx's schematic
without the dummies gives 1.5 mV with its estimated loads and 1.0 mV with the drawn wiring of xp, xn,
yp, yn, rx_out and rb as lumped loads (trimrange at tt, `signoff sim` on commit 67add60's netlists).
What the extracted cell adds beyond those loads (the wiring of the other nets, the drawn junctions)
is not yet found.
Seen on the way: the calibration's outcome is not repeatable from run to run. The same trim deck
(ff_hot, sample 1, 0.3 um units, same netlist and initialisation file) ended at code 1 in one run,
at code 0 in another and, in a run among seven others on the machine, without ready at 45 ns; the
first transient held 2242, 2248 and 2250 time points in three runs. Three copies run side by side
in one batch agreed with each other. The cause is not found; near-threshold decisions turn on it,
so the calibration rows can move between runs by a code. The CI runs of commits 6c4f46c and 67add60,
with the same circuits, gave the same figure in every row; the CI run of commit 046d403, again the
same circuits (a comment changed), did not: sample 12 at ss_cold (raw offset -0.75 mV) ended its
calibration at code 31, every magnitude bit kept, where the run of 67add60 ended at code 32, so
offset_trimmed read 15.9 mV and the run failed. That run's deck, rerun alone with either clone's
logic library (the two are byte for byte the same), ends at code 32 again, and its first transient
held the same 1939 time points in both CI runs. A search that keeps every bit is what a receiver
whose trim does not act would give. The cause is not found: until it is, a CI run can fail
offset_trimmed on a calibration that the same deck passes.

### The drawn wiring: xp and xn cost the range, yp and yn the hysteresis
Run: trimrange at ss_cold unless a corner is named, `signoff sim` with gl_rx's schematic or netlist
replaced in scratch copies of gomlink.toml (tree of commit 0f6abe0, default reltol); the extracted
receiver gives 34.0 mV of range and 2.0 mV of hysteresis (CI run of 838bc8b).

| gl_rx as simulated | range (mV) | step (mV) | hysteresis (mV) |
|---|---|---|---|
| schematic, estimated loads | 47.1 | 1.54 | 1.0 |
| extracted, every coupling split to ground | 32.75 | 1.06 | 1.25 |
| schematic, drawn wiring as lumped loads (xp, xn 19 fF; yp, yn 8.7; rx_out, rb 5.6) | 31.25 | 1.02 | 2.0 |
| the same at ff_hot | 77.4 | 2.58 | 1.5 |
| schematic, only xp and xn at 19 fF | 31.75 | 1.03 | 0.75 |
| schematic, only yp, yn, rx_out and rb as drawn | 46.75 | 1.53 | 2.25 |
| schematic, only yp and yn at 8.7 fF | 47.0 | 1.54 | 2.0 |
| schematic, only rx_out and rb at 5.6 fF | 47.4 | 1.55 | 0.5 |

Cause of the hysteresis: a decision near the threshold stalls. In the bench's transient with yp and
yn at 8.7 fF, code 0 and +0.5 mV after a forced 1, xp and xn fall to 0 within 100 ps of clk_sa, then
yp and yn sit at 0.52 and 0.525 V for the whole 500 ps evaluation phase and rx_out keeps the previous
decision: at ss, 0 C and 1.08 V the cross-coupled NMOS (0.5 V gate to source) and PMOS (0.56 V) are
both near threshold, and the drawn yp and yn wiring (8.3 fF against about 3 fF estimated) slows what is
left of the regeneration. The window of inputs that leaves the last decision standing is the
hysteresis. Cause of the range: the xp and xn wiring, 19 fF drawn against about 4 fF estimated (of it
about 6 fF to the trim enable lines, the switches' gates along the rows), dilutes the switched
capacitance.
Attempts, on the schematic with yp and yn at 8.7 fF unless said: XM3 and XM4 4.8 um, 1.5 mV; XM5 and
XM6 1.6 um, 2.0 mV; both (XM5 and XM6 1.2 um), 1.25 mV and 45.6 mV of range. The output latch's
yp inverter skewed low (XO1 1.6 um, XO2 0.3 um), so that a stalled decision would read as 0
whatever came before: 3.5 mV, the flip point moved 8 mV; not adopted. On the lumped drawn loads: the
trim switches 0.3 um wide with the same capacitors, 36.75 mV at ss_cold and 92.4 mV at ff_hot, the
half unit 0.73 LSB; each unit an NMOS whose gate is xp and whose diffusions are the enable line, no
switch, same size: 15.25 and 29.75 mV (ss_cold against ff_hot 1:1.95, against 1:2.48 now). On the
extracted receiver: gl_bias's input short at 32 um, 1.75 mV. None closes the rows; what is left is
drawn wiring: shorter yp and yn, xp and xn clear of the enable lines, or a regeneration that does
not stall at ss 0 C. The three trim rows stay in signoff/pending.

### The receiver was sized for its raw offset, not for its trim
Seen: the drawn receiver of commit b5ed9b4 missed its trim range at ss (34 mV), its hysteresis at
ss_cold (1.8 LSB), cal10_error at ss and rx_delay, and took 193 uW with 101 uW in gl_clk and 55 uW
into the clk_rx pin at tt. Its 12 um input pair had been sized as if the receiver were untrimmed.
Run: the raw offset split by device group, on gl_rx's schematic of commit b5ed9b4 at ss_hot, the 16
fixed seeds of the trim bench, each group alone with mismatch (the kit's mm_ok = 0 on every other
device), the flip points bisected at code 0 in clocked operation as in bench/trim.sp (`signoff sim`
of a scratch configuration, 16 samples a group).

| device group | sigma of the raw offset (mV) |
|---|---|
| all | 6.55 |
| cross NMOS XM3, XM4 (3.2/0.13 um) | 5.28 |
| input pair XM1, XM2 (12/0.13 um) | 3.19 |
| reset PMOS XM7 to XM10 | 1.61 |
| output latch XO1 to XO16 | 0.28 |
| cross PMOS XM5, XM6 | 0.20 |
| trim units | 0.14 |
| decode, gl_bias | no variation over the 16 samples |

The squares add to 40.8 mV2 against 42.9 for all devices together. The cross NMOS set two thirds of
the variance: during integration they carry the discharge of yp and yn, so their mismatch reaches the
input divided only by the integration's gain. Fix: XM3 and XM4 at 0.18 um (4.4 um wide), which
brought the sigma at ss_hot to 4.73 mV with no loss of delay (rx bench at ss_cold, 180 against
179 ps); the pair keeps its size.
Attempts toward the receiver's 60 uW and gl_clk's 40 uW budgets, each on the schematic with its
estimated wire loads (trimrange, rx and a power bench of gl_rx and gl_clk clocked at 1 GHz with the
data alternating every cycle, `signoff sim` of a scratch configuration):

| receiver | gl_rx at tt (uW) | hysteresis at ss_cold (mV) | range at ss_cold (mV) | clk_sa to rx_out at ss_cold (ps) |
|---|---|---|---|---|
| tail 4, pair 4, cross 1.6/0.8 um, resets 1.6 and 1.0 um, NMOS varactor trim | 112 | 4.5 | 45.6 | 254 |
| the same with the cross NMOS at 3.2 um | 117 | 2.5 | 42.3 | 240 |
| the same with the cross NMOS at 4.0/0.2 um | 114 | 1.0 | 40.3 | 265 |
| the same with the output latch halved | 101 | 3.5 | 45.9 | 260 |
| tail 8, pair 8, resets 3.2 and 1.6 um | 152 | 1.0 | 39.4 | 205 |
| tail 10, pair 12 (the core of b5ed9b4), one device a trim weight | 154 | 0.75 | 43.4 | 194 |
| the same with a 14 um tail, 6.4 um output reset, x resets at 1.2 um | 168 | 0.5 | 26.6 | 187 |
| chosen: tail 10, pair 12, cross 4.4/0.18 and 1.0 um, output latch for ss_cold | 164 | 0.5 | 47.9 | 186 |

The small receivers stall at ss_cold: at 1.08 V and 0 C the cross-coupled pair's metastable point
sits near both thresholds, so a decision near the threshold is still unresolved at the end of the
evaluation phase when the nodes are small against the output latch's gates; the hysteresis and the
delay both miss. An x reset of 1.2 um leaves the trim loads that are on short of vdd at the next
decision, and the range collapses (D1). NMOS varactors on xp (gate on xp, diffusions on the enable
line) need no switch, but their depletion capacitance loads xp when off and diluted the range.
The receiver's 60 uW is therefore not reached: xp and xn alone take 2 x 29 fF x 1.44 V2 at 1 GHz,
over 80 uW, at the size that holds the rows at ss_cold. gl_clk's NOR takes its wide PMOS on the static
enable input and a narrow one on clk: 40 and 14 um instead of 18 and 18 um are 15 ps faster at ss_cold
and put 22% less charge into the clock pin; gl_clk with its pin still takes 126 uW at tt against 40.

### The re-sized receiver drawn again
Seen: the receiver re-sized on its schematic (commit 31aa1c7, one switch and one capacitor a trim
weight, 11 trim devices a side) no longer matched its drawing. layout/gl_rx.py now reads every size
from ip/gl_rx.spice and draws each weight as one multi-finger switch with its capacitor behind it,
row A (weight 4) and row B (the rest) facing the xp or xn channel beside the input pair. The input
pair is drawn in mirrored halves, two stacked halves of each device on its own side of the axis. The
decode stands below the tail in two row pairs (bits 0 to 2 below, bits 3, 4 and the half unit
above), so that it is no wider than the trim rows.

The latch's devices gated by yp and yn (XO1 to XO5 and XO7) now stand in the StrongArm's rows: the
skewed inverters' NMOS at the top of the cross-coupled row, their PMOS and the set PMOS between XM5
and XM7 in the PMOS row. The cross-coupled NMOS are drawn whole in one row, drains and gates facing
the channel below the PMOS row, and XM5 and XM6 take their gates from that channel too, so yp and
yn run in that one channel and cross the axis once each, a spacer track apart. ypb, ynb, rx_out and
rb go up to the rest of the latch on Metal3. clk_sa is split at the axis in that channel. DRC and
LVS are clean (`signoff run signoff/rx_core.toml --only drc,lvs`) and the cell is 1627 um2. The
wiring below is the total of every extracted capacitor on the net, ground and coupling (`make
wiring`, signoff's extraction of commit 101a638).

| net | wiring (fF) | budget (fF) |
|---|---|---|
| xp, xn | 9.40, 9.36 | 5 |
| yp, yn | 5.04, 4.93 | 3 |
| ypb, ynb | 3.20, 2.73 | |
| rx_out, rb | 4.65, 4.27 | |
| clk_sa | 8.61 | |
| tail | 8.50 | |
| s, sb | 13.52, 16.67 | |

The latch's couplings are now mirror-equal within 0.003 fF: rx_out to yp is 0.143 fF against
0.146 fF from rb to yn, and rx_out to yn 0.004 fF against 0.004 fF from rb to yp. yp to yn rose
from 0.47 to 1.25 fF and xp to xn is 0.59 fF. The receiver's own bench gives rx_delay 218.7 ps at
ss_cold on this drawing (`signoff sim signoff/rx_core.toml rx --corner ss_cold`), against 215.0 ps
on commit 261b5d5, so the shorter yp and yn did not shorten the delay. Attempts, each DRC and LVS
clean and extracted:

| drawing (commit) | area (um2) | xp (fF) | yp (fF) | xp to xn (fF) | enable lines on xp (fF) | yp to yn (fF) | rx_delay at ss_cold (ps) |
|---|---|---|---|---|---|---|---|
| first drawing of the new netlist (2b9fa19) | 2132 | 13.59 | 8.78 | 1.44 | 1.91 | | |
| switch gates contacted on the far side and reached on Metal3 (ccbb0a7) | 2114 | 12.30 | 8.78 | 1.40 | 0.72 | | |
| input and cross-coupled pairs in mirrored halves instead of common centroid (cb3193f) | 2094 | 10.54 | 9.13 | 0.50 | 0.72 | | |
| trim rows 1.75 um nearer the input pair, inner well ties dropped (261b5d5) | 1916 | 9.87 | 9.13 | 0.50 | 0.72 | 0.47 | 215.0 |
| latch's yp-gated devices in the cross and PMOS rows, cross pair still in halves (d7d2781) | 1825 | 10.24 | 8.71 | 0.50 | | 0.47 | 217.7 |
| cross pair whole in one row, all yp gates in one channel (101a638) | 1627 | 9.40 | 5.04 | 0.59 | | 1.25 | 218.7 |

Three more attempts were not adopted. On commit 261b5d5, xp and xn on one shared track above the
cross-coupled pair raised xp to 10.10 fF and left xn at 10.03 fF, and a vss track under yp and yn in
the latch channel took rb to yn from 0.27 to 0.14 fF but raised yp to 9.64 fF and clk_sa to 11.42
fF. On commit 101a638, a Metal1 vdd shield on the axis between the yp and yn gate straps (the cross
pair and the PMOS loads moved 0.135 and 0.02 um out for it) took yp to yn only from 1.25 to 1.06 fF
and raised yp to 5.38 fF.
Not closed: yp and yn are 1.7 times their budget and xp and xn about twice theirs. In the halves,
yp's 16.5 um Metal3 riser went from the cross-coupled channel past the PMOS row to the latch; the
halves alone still needed 11 um of it. With the cross pair whole that riser is gone, and of yp's
5.0 fF, 1.1 fF go to vss, 1.1 fF to vdd, 1.25 fF to yn, 0.68 fF to ypb and 0.44 fF to xp.  The
delay does not follow yp: the coupling between yp and yn, which swing apart, rose, and rx_out's own
wiring stayed (entry 'What sets the drawn receiver's delay' below). Of xp's 9.4 fF, 2.7 fF go to vss, 1.6 fF to
tail (the input pair's strips between tail strips) and 0.86 fF to clk_sa. By the kit's Magic
coefficients the switch rows alone need about 18 um of Metal2 on xp, because the 32 switch fingers
of a side stand 0.57 um apart, and the devices' strips add roughly 4 fF, so xp and xn cannot reach 5
fF with these sizes. The trim rows against the cross pair's sources were not tried.

The yp to yn coupling was cut next. In the channel
between the cross row and the PMOS row the gate risers of XM3 and XM5 (yn) and of XM4 and XM6 (yp)
ran on Metal1 from row to row, 0.54 um from the other net's drain riser and 0.76 um from each other
at the axis. XM3 and XM5 now share one poly gate across that channel, contacted only where it meets
yn's track, and XM4 and XM6 the same for yp. The track router also broke ties between nets of equal
left edge in the order of a Python set, which changes from run to run, so two track assignments
were seen; ties now go by net name. The figures after each step are below (`make wiring`,
`signoff run signoff/rx_core.toml --only drc,lvs`, and `signoff sim signoff/rx_core.toml rx --corner
ss_cold`, each on the commit named).

| drawing (commit) | area (um2) | xp, xn (fF) | yp, yn (fF) | ypb, ynb (fF) | rx_out, rb (fF) | clk_sa (fF) | yp to yn (fF) | rx_out to rb (fF) | rx_delay at ss_cold (ps) |
|---|---|---|---|---|---|---|---|---|---|
| as before (89e273f) | 1653 | 9.42, 9.38 | 5.04, 4.93 | 3.20, 2.73 | 4.65, 4.27 | 9.56 | 1.25 | 0.73 | 219.0 |
| shared poly gates, router ties by name (b2c763e) | 1653 | 9.39, 9.36 | 4.56, 4.44 | 3.20, 2.73 | 4.65, 4.27 | 9.56 | 0.56 | 0.73 | 208.5 |

rx_out to yp stays 0.143 fF against 0.146 fF from rb to yn. Widening the axis gaps of the cross
and PMOS rows by 0.2 um took yp to yn only to 0.52 fF and was not kept: what is left is taken to
lie in the devices, each drain's Metal1 strip beside the other net's gate fingers, which the
earlier drawing had too (0.47 fF in all).

The output latch was then rearranged (XO6 beside the rx_out keeper and clamp, the enable devices on
rb's side, ypb and ynb crossing the axis under the latch): rx_out and rb fell to 3.68 and 3.77 fF and
their coupling to 0.60 fF, but ynb, which drives the 0 path's pull-down, rose to 4.41 fF, and the
delay at ss_cold rose to 211.0 ps. It was not adopted; the cell stays at commit 03cdce2's drawing.

### The energy ledger of the re-sized receiver
Run: the power bench of the sizing (gl_rx and gl_clk clocked at 1 GHz, the data alternating every
cycle, tt) on gl_rx's schematic of commit 10ca451, with the x-node reset and trim switches, the
y-node reset and cross PMOS, and the output latch with the decode each on a supply of its own
(`signoff sim` of a scratch configuration). The x nodes take 81.7 uW, the y nodes 59.6 uW and the
output latch with the decode 23.0 uW. 81.7 uW is 2 x 28.4 fF x 1.44 V2 at 1 GHz, against 28.8 fF a
side from the per-net ledger (input pair drain and overlap 10.0, cross NMOS source and gate 9.1,
trim switch drains 4.2, wire 3.6, x reset 1.8 fF). gl_clk takes 83.3 uW and its clock pin 42.8 uW.
The link bench at tt on the drawn cell of commit 89e273f (`signoff sim signoff/gomlink.toml link
--corner tt --at skew_ps=0`) gives gl_rx 173.4 uW, gl_clk 85.2 uW and the clk_rx pin 42.6 uW, against
192.6, 100.7 and 54.8 uW on the receiver of commit b5ed9b4.

### Near-threshold decisions are still unresolved when the reset begins at ss_cold
Seen: cal10 on the re-sized receiver's schematic (`signoff sim` of a scratch configuration with gl_rx's
schematic, commit 31aa1c7) ended one wake a code low at ss_cold with +10 mV (1.37 LSB) and at ss_hot
with -10 mV (1.14 LSB); limit 1 LSB. A transient of the ss_cold case with the decisions saved shows,
for the step of bit 0 in the second wake (code 37, half unit on, the threshold about 1.2 mV from the
input), yp and yn at 0.47 and 0.48 V 450 ps after clk_sa rose: the StrongArm had not decided when the
reset began. rx_out stood at 0.85 V then, and fell to 0 V during the reset phase, while yp and yn
rose together and turned both halves of the output latch off in turn; the logic captured that 0 on
the next falling edge and cleared the bit. The search therefore needs its decisions right at margins
well under half a step, which the clocked hysteresis row (1 LSB) does not guarantee.
Not mended: a majority of three decisions a magnitude step was proposed and reviewed (V13, V14 in the
review table): it cannot remove a memory from one decision to the next and costs the logic's setup
slack, so it was not built. On the drawn cell of commit 89e273f the same rows are met (cal10 at
ss_hot and ss_cold: 0.34 to 0.80 LSB, `signoff sim signoff/gomlink.toml cal10`), and the CI run judges
them; the regeneration at ss_cold is the lever that would give them margin.

### What sets the drawn receiver's delay
Run: the rx bench at ss_cold on gl_rx's extraction of commit 89e273f, as extracted and with chosen
capacitors removed or moved to ground in a copy of the extracted netlist (`signoff sim` of a scratch
configuration).

| extracted gl_rx | clk_sa to rx_out at ss_cold (ps) |
|---|---|
| as extracted | 217.9 |
| yp to yn coupling (1.25 fF) moved to ground at both ends | 201.3 |
| every capacitor on rx_out removed (4.65 fF) | 200.3 |
| every capacitor on rx_out and rb removed | 198.2 |
| every capacitor on ypb and ynb removed | 214.2 |
| every capacitor on yp and yn removed | 188.5 |
| every capacitor on xp and xn removed | 211.5 |
| every capacitor removed | 163.0 |

The coupling between yp and yn, which swing apart, and the output rx_out's own wiring each cost about
17 ps; the devices alone decide in 163 ps.

### The link spends twice a repeated wire's power
Seen: bench/repeated.sp, one full-swing wire of the pair's Metal4 drawing (the partner wire at
ground) driven and repeated by four sg13g2_inv_8 stages a mm apart on the link bench's PRBS7 at 1
Gb/s, takes 0.253 mW at tt (63.2 fJ a bit and a mm, 419 ps from the data buffer to the far end;
`signoff sim` on the tree of commit 6be1513 with the bench added, 4 s). The link takes 0.534 mW over the
same 127 slots (link bench, CI run of commit 70d18a6): 2.1 times the repeated wire, where the
specification claims well under half.
Cause, measured: the link deck at tt from `signoff sim` of commit 0e2b35c, rerun by hand with a 0 V
source in each block's vdd pin, splits the 0.5345 mW over the same 127 slots as below. The plan's
budget was 0.17 to 0.24 mW in all.

| block | power (uW) | plan (uW) |
|---|---|---|
| gl_drv | 241 | 70 |
| gl_rx | 193 | 60 |
| gl_clk | 101 | 40 |
| gl_bias | 0.001 | |

The data's own work is small: each data change charges one output's C_1 + C_c C_w/(C_c + C_w),
about 53 fF from the model bench's parameters at tt, so about 38 uW at the PRBS7 toggle rate. The
rest is clocked: the driver's strobes, master clock and output sources switch every cycle, the
StrongArm's xp, xn, yp and yn (xp and xn with 19 fF of drawn wiring and the trim units each) reset to
vdd every cycle, and gl_clk drives the tail and reset gates of the drawn receiver. With a 4 mm wire
of 0.56 pF a wire to ground, the repeated wire's own switched energy (about 0.7 pF with its four
inverters, a quarter of the bits rising) is only 0.25 mW, so the link's clocked overhead alone
exceeds half of it. Meeting the claim needs the three clocked blocks cut about four times, an
architecture question (the driver's clocked output stage, the receiver's node capacitances, the
clock's load) that goes to a reviewer before design work. The plan's own budget does not reach the
claim either: it put the repeated wire at about 0.65 mW (an estimate) and the link at 0.17 to
0.24 mW, while the measured wire takes 0.253 mW, so half of it, 0.127 mW, lies below even the
plan's budget for the link. The gating row (energy_vs_repeated, at most half the repeated wire's
power at tt) stands in signoff/pending.

### The receiver and its clock take three to four times their budget
Seen: the link benches print each analog block's supply power and the power to drive each clock pin
over power_mw's 127 slots. The link bench at tt (`signoff sim signoff/gomlink.toml link --corner tt`
on the tree of commit dad016c) gives the split below: gl_rx misses its row by 3.2 times and gl_clk
with the clk_rx pin by 3.9 times.

| consumer | power at tt (uW) | row |
|---|---|---|
| gl_drv | 241.2 | reported |
| gl_rx | 192.6 | rx_power, <= 60 |
| gl_clk | 100.7 | reported |
| gl_bias | 0.001 | reported |
| clk_tx pin (about 51 fF) | 73.3 | reported |
| clk_rx pin (about 38 fF) | 54.8 | reported |
| gl_clk with the clk_rx pin | 155.5 | clk_power, <= 40 |

The four blocks add up to 534.53 uW against power_mw's 534.54 uW. bench/linkmeas.py fails a run in
which they differ by more than 0.1%, because vdd feeds these blocks alone.
Cause: as in the entry above, the StrongArm's nodes reset every cycle whatever the data, and gl_clk
drives the drawn receiver's tail and reset gates. Fix: the receiver is being re-sized; rx_power and
clk_power stand in signoff/pending until then.

### Late receiver clock at ss_cold
Seen: with the receiver's clock 80 ps late (skew_ps = 80) at ss_cold the link bench gives 839.6 ps of
latency and 64 errors of 127 (`signoff sim signoff/gomlink.toml link --corner ss_cold --at
skew_ps=80` on the tree of commit dad016c). The same skew at tt gives 741.3 ps and no error (the
tt run of the entry above, which runs the rows' skew point too).
Cause: latency grows by each picosecond of late skew, and at ss_cold the link has 38 ps of the 800 ps
left (762 ps on time). The errors are the PRBS7's 64 transitions reaching rx_out after the 800 ps
check instant; checked 880 ps after each launch, the same record has none. Fix: none yet;
errors_skew and latency_skew stand in signoff/pending and need a faster receiver at ss_cold.

### The logic misses setup in the slow library
Seen: the stock OpenROAD flow on gl_cal (flow/run.sh, 1 ns clock, slow and fast libraries, 5%
derate) routes with no violation and meets hold (+0.017 ns) but ends at -0.044 ns of setup slack at
the slow corner (the kit's slow Liberty is at 1.08 V and 125 C), 12 endpoints; CI run of commit
2c840d1, 79 s on one core. Cause: clock-to-output 0.36 to 0.38 ns and setup 0.19 to 0.20 ns leave
about 0.42 ns, and the synchroniser's en output (merged with clk_en's next state by synthesis) fans
out to about 45 loads through repair buffers against the library's fan-out limit of 8, ahead of the
one-hot AND terms; the trim next-state terms from CLK_ON come next. Attempts, each a full flow run:
a setup margin of 0.05 ns (-0.061), 45% utilisation (-0.052), ABC at 500 ps with the margin
(-0.061), sg13g2_buf_8 in the clock tree (-0.039), en_s copied six times in a scratch copy of the
RTL (-0.040, the trim paths from CLK_ON then lead); en_s in five and CLK_ON in two copies marked (* keep *), at most eight loads each (-0.084, flow/run.sh on a working copy of commit fd01245, not committed: synthesis merged the CLK_ON copies back into st[1], whose output the placer buffered again, and the launch clock arrived 50 ps after the capture clock). Not mended: the fix is in the RTL (en_s and
CLK_ON duplicated to at most eight loads each, the trim terms flattened); the row stood in
signoff/pending.
Later attempts in the RTL, each a full run of flow/run.sh on a working copy of commit 0e2b35c: the
trim loads and sat's clear taken from a flop of their own, wake = en_s and not en_s a cycle late,
which equals CLK_ON but is not merged into it (-0.030; the trim[5] terms then lead); the same with
the trim next states written as selections, the decision's step first (-0.008; en_s's fan-out leads
again); en_s in five copies, once with (* keep *) on the copies and once on their always_ff block
(-0.021 and -0.006: synthesis merged the copies both times); the last with TNS_END_PERCENT at 100
(-0.006); the later half of the states gated by a copy of en_s stored inverted, which synthesis
keeps (-0.032: ABC then put a mux2 in the trim[5] path); a sixth sign state in which the majority
of the three sign decisions is registered before trim[5] takes it, with the inverted copy of en_s
(-0.018, working copy of commit c38c2e3; the logic bench passed with its state indices moved by one;
wake to trim[5] through three gates then leads). The second of these is in rtl/gl_cal.sv; it
passes the logic bench with the same figures. Each change moves the worst path by a few tens of ps
between en_s's fan-out and the trim[5] terms, which the 1 ns period at 1.08 V and 125 C leaves no
room for without a copy of en_s that synthesis keeps or a pipelined majority.
Fix: with the RTL of commit 448590b, placement densities of 0.50 and 0.70 instead of 0.60 give
+0.009 and +0.004 ns (utilisation 35% gives -0.020, a clock-tree cluster of 16 -0.008; flow/run.sh
on clones of commit c6c0c0e, each once, and 0.50 twice with the same figures). flow/config.mk now
places at 0.50: setup +0.009 ns, hold +0.022 ns, no routing violation.

### clk_en against clk's falling edge
Seen: gl_clk's comment asked that clk_en change only while clk is high, since clk_sa is NOR(clk,
not clk_en); in the slow library the routed gl_cal of the CI run of commit 2cbf6ff puts clk_en at its
port 0.47 ns after the mean clock arrival (OpenROAD on 6_final.odb with the slow Liberty), close to
the 0.5 ns half period, and the flow's constraint treats it as a full-cycle output.
Cause: the comment asked more than the receiver needs. clk_en changes only entering CLK_ON and
entering SLEEP. A late rise clips the first clk_sa pulse of CLK_ON, while pre and eq hold the inputs
and no decision is used until SGN1's, four cycles later; a late fall clips the last pulse, while
rx_out is held low through the output latch once clk_en is low. Fix: the comment now says so, and
flow/constraint.sdc keeps clk_en a full-cycle output (0.20 ns before the next rising edge), which the
routed block meets by 0.33 ns. Not simulated with the kit flops' delay: the logic runs in d_cosim
with 10 ps outputs.

### An ideal offset source sat inside the IP
Seen: ip/gl_link.spice held the bench's offset source between gl_bias and gl_rx. First fix, dropped:
the link benches shifted the threshold of gl_rx's ip input device with `alter` of its delvto; on the
drawn receiver that device is six extracted fingers with names of the extraction's choosing, and the
alter found no device. Fix: the IP netlist holds blocks only; the link benches include the bench's
copy of the link (bench/common/gl_link_bench.spice), block for block with the source in series with
gl_rx's ip, and the trim benches keep theirs in bench/common/clocked_offset.spice.

### The pitchfork's tines touched the wire spine
Seen: the first extraction of the drawn pitchfork reported a and b shorted. Cause: the wire spine sat
one end gap too close, so the driver tines reached it. Fix: the spine moved out by the facing length
and two end gaps.

### Minimum-area errors at single vias
Seen: the first DRC of the wire segment and of gl_bias failed M1.d and M2.d at single vias. Cause: a
contact's or via's own metal stays under 0.09 um2. Fix: metal patches of 0.6 um at those vias. The
kit's via_stack PCell takes its column and row counts as integers; given as strings it fails.

### The extracted wire capacitance is lower than the hand estimate
Seen: the drawn segment extracts to 76.5 aF/um to ground and 64.3 aF/um between the pair, 0.820 pF
differential-mode over 4 mm, against 0.885 pF from the coefficients. Cause: the hand estimate kept
half the substrate fringe beside the grounded neighbours; the extraction shields nearly all of it.
Fix: gl_wire uses the extracted values, and the pitchfork's tines were shortened from 29 to 25.5 um
(C_c 36.3 fF) to keep the swing at 50 mV at 1.2 V.

### XSPICE slowed every analog run
Seen: a 45 ns calibration transient took 37.8 s and 4132 time points. Cause: XSPICE lowers the
truncation tolerance trtol to 1 wherever an A device is present. Fix: `xtrtol=7` in the sign-off
configuration keeps ngspice's default for the analog parts: 20.6 s and 2273 points, the same decisions;
a 234 ns link run takes about 2 minutes instead of 8 to 15.
Later, with the extracted receiver: the calibrations were not repeatable from run to run ('The
drawn receiver's couplings broke its trim at ss_cold'). Every trim run with xtrtol=7 logs d_cosim's
'XSPICE time is behind vtime' at the logic's output edges (10 times in the 45 ns calibration of
ss_cold sample 12): the analog solver stepped back behind a time the Verilog model had already
passed, which the model cannot undo, and the times of those steps differ in the eighth digit from
run to run. The same deck without xtrtol=7 logs none, took 98 s instead of about 60 s, and ended at
code 1 (1.69 mV) instead of code 32. The flip points moved too: trimrange without xtrtol=7 gives
0.75 mV of hysteresis at tt (2.0 mV with it) and 2.0 mV at ss_cold (0.75 mV with it), so the
mV-level trim figures were not converged in time step. Fix: xtrtol=7 dropped from the sign-off
configuration. The CI run of commit 838bc8b without it passed (SIGNOFF OPEN, rc 0) in 2775 s for
make test, its first 20 minutes sharing the machine with another CI run; its clean wall time is not
yet measured and may exceed the 30-minute aim.

### A calibration in CI ended without ready
Seen: the CI runs of commits 0f6abe0 and 654ccdb failed offset_trimmed in the same way: trim at
ss_cold sample 8 printed its raw offset and its flip-point decisions but no residual, and named
cal_not_ready_ns, so its calibration transient ran to 45 ns with the logic's ready low. Here the same
sample ends at code 8 (1.19 mV) with ready at 41.26 ns, in `signoff sim`, in the deck rerun by hand
(four copies side by side, an empty HOME, a bare environment, address randomisation off, another
folder), with reltol, abstol, trtol, vntol, the time step, the temperature and the integration method
nudged (eight variants) and with the C library's FMA and AVX2 code paths switched off. The runs here
are not always repeatable either: sample 16 at ss_cold ended at code 0 (2.44 mV) in the CI run of
263d166 in a fresh clone here (3340 time points in its calibration), and at code 1 (1.19 mV, 3352
points) in the same deck with the same library rerun alone, three times, and in `signoff sim`.
Cause, found in the d_cosim path rather than reproduced: ngspice's stock Verilator shim (i) sends an
output only when it differs from its own record of what it sent, so a change posted in a time step
that XSPICE then abandons is dropped with the step and never sent again; the deck with reltol 2e-3
logs 'XSPICE time is behind vtime' at 41.18 ns, the edge on which ready rises; (ii) keeps that record
in a static array, shared by every transient of a deck; (iii) frees its Verilator context at the end
of set-up while the model still points to it.
Fix: the project's own shim, rtl/gl_cal_shim.cpp, built by `make rtl` with Verilator: its state is
per instance, the context lives as long as the model, and every output is sent again on each rising
edge of clk, so d_cosim posts any bit that the circuit does not hold and a dropped change arrives one
cycle later. Trim at ss_cold (16 samples) in `signoff sim` gives the same code and residual in
every sample with the new library and with the stock one (sample 16 at code 1 in both); cal10 at
ss_cold and link at tt with the new library give the figures of the CI run of 263d166.

### Convergence of the trim figures in time step
Run: trimrange and cal10 at ss_cold and trimrange at tt with reltol=1e-4 in a scratch copy of
gomlink.toml (`signoff sim`, extracted receiver, commit 0f6abe0), against the CI run of 838bc8b at
the default reltol=1e-3. trimrange is converged: range 59.4 against 59.3 mV at tt and 34.6 against
34.0 mV at ss_cold, hysteresis 0.75 and 2.0 mV at both settings. cal10 is not: at ss_cold with +10
mV the wake ended at codes 40 and 39 (3.05 LSB) against 41 and 40 (1.58 LSB). With 2.0 mV of
hysteresis at a 1.1 mV step the search's last decisions turn on the decision before them, so the
calibration's last code is not fixed by the circuit alone; the hysteresis at ss_cold is the row to
mend first.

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
vntol gave nothing, trapezoidal integration 17%. Fix: only the measured nodes are saved, reltol stays
at 1e-3, CI runs the corners in parallel, and xtrtol (the entry on XSPICE above) brought a run to
about 2 minutes, until it was dropped again for the calibrations' sake.

### The model bench's flip points moved with the time step and the trim's history
Seen: the first receiver deck of the model bench (bench/model/receiver.sp), with three codes in one
transient at ngspice's default trtol of 7, read code 0's flip points at tt 2 and 3 mV below
trimrange's, and 1.75 mV of hysteresis against 0.75 mV. At ss_cold, with the codes in the order 63, 0,
31, the forced 1 just after the in-side loads were switched on read 0. With code 63 switched on
1.5 ns before its test, its flip point after a 1 lay at 28 to 30 mV (30 to 32 mV with the sign set
4 ns earlier), against 32 to 34 mV from its operating point. Cause: the flip points are not
converged in time step at trtol 7; against trtol 1, which XSPICE sets in the trim benches, trtol 2
and 3 and trtol 7 with a 10 ps step limit moved them by 0.25 to 0.75 mV. The trim loads switched on
at ss_cold had not settled 1.5 ns later; the mechanism was not examined. Fix: trtol=1 in the deck,
which gives trimrange's flip points at code 0 at tt (-1.375 and -2.125 mV) and takes about twice as
long a transient. Each full-scale code starts from its own operating point, and magnitude 0 follows
code 63 as code 32, which only switches loads off. Note that gl_cal's magnitude search also decides
1.5 cycles after each trim change; how much of cal10_error at ss_cold this explains was not examined.
Later, with code 32 searched over +-16 mV, the planted fault wire_n_width stopped the model bench
instead of failing its swing row: the n wire's tenfold resistance puts code 32's flip points at -15
to -22.5 mV over the corners. The search now spans +-32 mV with one more halving, and the fault
misses model_swing by figure at every corner (30 to 72%, `signoff sim` on a patched tree).

## Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI:
`make crossings` on the tree of commit 70d18a6, gl_rx extracted as gomlink simulates it, without
xtrtol: 4 minutes on 8 cores (27 CPU-minutes), SIGNOFF FAIL. The trim's range misses its 40 mV row at
the two slow crossings and its hysteresis misses 1 LSB at ss 1.08 V 0 C, as at ss_hot and ss_cold
(signoff/pending, gomlink:spec:trim_range and trim_hysteresis); every other row is met, and no block
stopped working.

| crossing | t_drv (ps) | bias settling (ns) | trim range (mV) | hysteresis (LSB) | trim step (mV) |
|---|---|---|---|---|---|
| ss 1.08 V 0 C | 85.1 | 11.5 | 34.0 | 1.80 | 1.11 |
| ff 1.08 V 85 C | 46.6 | 6.4 | 62.75 | 0.24 | 2.08 |
| ff 1.32 V 0 C | 31.1 | 4.8 | 78.6 | 0.57 | 2.63 |
| sf 1.08 V 85 C | 61.5 | 8.1 | 53.9 | 0.00 | 1.77 |
| fs 1.08 V 85 C | 61.7 | 10.0 | 47.4 | 0.32 | 1.55 |
| ff 1.32 V 85 C, slow wire | 31.8 | 6.3 | 85.1 | 0.18 | 2.85 |
| ss 1.08 V 85 C, fast wire | 79.1 | 10.0 | 37.0 | 0.21 | 1.20 |

The run with xtrtol=7 on the tree of commit 67add60 read the same range within 2.6 mV and 0.29 to
0.83 LSB of hysteresis (0.70 at ss 1.08 V 0 C). The earlier run, on the tree of commit 5b9db97 with
gl_rx's schematic, passed: trim range 46.5 to 104.5 mV, hysteresis 0.19 to 0.66 LSB.

## Records on the model

`make logic-sweep` wakes gl_cal around the receiver model (model/gl_rx_model.sv) once for every offset
of a fine sweep, in Icarus, with the step and hysteresis that trimrange measured on the extracted
receiver at two corners. These are fixed figures; the model bench measures the step and hysteresis
at its own corner and runs the same sweep with them, in quarter steps (datasheet, section 7). The worst error is the final threshold's distance from the offset, in
steps, over the offsets within full scale. Run on the tree of commit 70d18a6 with the logic bench
added, 18 s.

| receiver figures | sweep | worst error (LSB) | at (mV) | offsets over 1 LSB | sat wrong |
|---|---|---|---|---|---|
| tt: step 1.96 mV, hysteresis 0.75 mV | -70 to +70 mV in 0.25 mV | 0.679 | -43.75 | 0 of 561 | 0 |
| ss_cold: step 1.11 mV, hysteresis 2.0 mV | -40 to +40 mV in 0.25 mV | 1.396 | -31.75 | 86 of 321 | 0 |

With the hysteresis at 0.38 steps (tt) no offset misses; at 1.8 steps (ss_cold) 86 do, as the
transistors miss cal10_error there. sat is not judged within
half the hysteresis of its edge, where the last decision sets it.

## Wall time of each bench, one thread

Measured in the CI run of commit 448590b (`.ci/run` in a fresh clone with an empty HOME, 8 cores, the
runs of all benches sharing them, nothing else running), from each run's deck to its log. One ngspice
thread a run; gl_rx and gl_bias are simulated as extracted, without xtrtol.

| bench | runs | wall time a run | sum |
|---|---|---|---|
| link (234 ns, PRBS7 at 1 Gb/s) | 4 | 233 to 285 s | 1047 s |
| link32 | 4 | 228 to 279 s | 1009 s |
| link15 (192 ns) | 4 | 221 to 315 s | 1039 s |
| linkvos (ss_cold, +-36 mV) | 2 | 219 and 221 s | 440 s |
| trim (one mismatch sample) | 64 | 80 to 116 s | 6028 s |
| trimrange | 4 | 149 to 172 s | 645 s |
| cal10 | 8 | 120 to 152 s | 1108 s |
| drv | 4 | 9 to 11 s | 39 s |
| sleep | 1 | 43 s | 43 s |
| model (block decks, channel run, model in Icarus) | 4 | 27 to 29 s | 112 s |
| noise | 4 | 6 to 7 s | 26 s |
| repeated | 1 | 2 s | 2 s |
| logic (bench and reset test in Icarus) | 1 | 8 s | 8 s |
| flow (stock OpenROAD flow, one core) | 1 | 69 s | 69 s |
| bias (rx_core.toml) | 4 | 2 s | 8 s |
| rx (rx_core.toml) | 4 | 35 to 39 s | 147 s |

`make test` took 1962 s of the whole `.ci/run` (32 min 42 s, 209.4 CPU-minutes): gomlink's spec
check 1542 s, its planted faults 349 s, and signoff/rx_core.toml about 60 s (DRC, LVS and extraction
of the two drawn cells, the bias and rx benches, the layout fault). Every row printed the same figure
as in the CI run of commit 2cbf6ff. The faults took 349 s against 200 s in the CI run of commit
2c840d1: with three faults the check ran rx_sign_swapped's four trimrange runs two at a time (151 to
172 s each, two rounds), and that fault could catch nothing while trim_range is unmet. It is now
aimed at errors_trimmed, which the clean link meets: with the patch, linkvos at ss_cold gives 64 and
63 errors at -36 and +36 mV (`signoff sim` on a patched clone of commit 448590b, the two runs side by
side in 4 min 7 s). The trim bench is half the CPU time. The run is 2 min 42 s over the
30-minute aim, under the 120-minute limit.
The quiet CI run of commit 2c840d1 took 1821 s for `make test` (30 min 21 s, 209.6 CPU-minutes). The
CI run of commit 2cbf6ff passed (rc 0) in 2762 s for `make test`, 46 min 2 s in all, but shared the
machine throughout with a skew sweep on two cores (trim runs 118 to 161 s, link runs 308 to 389 s),
so its times say little about the aim.
The CI run of commit 5e7ebed (rx_sign_swapped aimed at errors_trimmed) passed (rc 0) with every row
at the same figure and all three planted faults of gomlink caught (226 s for the faults check, the
linkvos pair side by side): `make test` 1962 s became 2003 s (33 min 22 s, 226.9 CPU-minutes), the
spec check 1707 s against 1542 s, because the same trim and cal10 runs took 91 to 136 s and 165 to
201 s against 80 to 116 s and 120 to 152 s, nothing else running: the machine's own speed moves the
whole run by about 10%.
The CI run of commit 99fddd2 (placement density 0.50 in the flow) passed (rc 0): every row at the
same figure but the logic's setup slack, now +0.009 ns and met, all planted faults caught (243 s),
`make test` 1899 s (31 min 39 s, 211.0 CPU-minutes), 1 min 39 s over the 30-minute aim.
The model bench's receiver deck on commit de64d43 (eight pairs of transients of 6.5 and 2.5 ns at
trtol 1) took 41.5 to 48.0 s a corner at one thread in `signoff sim` at the four corners, on the
shared machine (load average 2.5 to 5), and the calibration on the model about 1.3 s. The whole bench
took 72 to 80 s there, against 27 to 29 s in the CI run of commit 448590b. The planted fault
wire_n_width reruns the model bench at every corner, so CI runs the deck eight times. It has not
been run in CI yet.
