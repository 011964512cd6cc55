# gomlink datasheet

gomlink is a capacitively driven, low-swing differential link for cross-die buses in IHP SG13G2. It
carries 1 Gb/s over a 4 mm Metal4 pair with about 50 mV of swing from one 1.08 to 1.32 V supply,
from 0 to 85 C, with sg13_lv devices only. A full-swing driver feeds each wire through a pitchfork
capacitor of metal sidewall capacitance; a StrongArm receiver, trimmed by switched MOS loads (5 bits
plus sign), decides half a period after the launch; a sequencer wakes, precharges and trims the
receiver before the first bit.

## 1. Pins

The link's pins are listed below; the two ends sit 4 mm apart and each takes its own local clock.

| pin | direction | block | function |
|---|---|---|---|
| clk_tx | in | gl_drv | transmitter end's clock; a bit is launched on its rising edge |
| d | in | gl_drv | data, taken while clk_tx is low and launched on its next rising edge. The link's figures hold with d switched by a kit sg13g2_buf_2 at clk_tx's falling edge; d that settles later in the low half delays the launch at the slow corners. |
| clk_rx | in | gl_clk, gl_cal | receiver end's clock; the receiver decides on its falling edge |
| rst_n | in | gl_cal | asynchronous reset, active low: asleep, trim 0 |
| en | in | gl_cal | wake request; falling returns the link to sleep at once |
| cal_en | in | gl_cal | 1: search the trim on every wake; 0: apply trim_in, a code found by a calibration at the present supply and temperature |
| trim_in[5:0] | in | gl_cal | trim applied when cal_en = 0 (trim_in[5] is the sign) |
| rx_out | out | gl_rx | received data, held for a cycle; 0 while asleep. The link's figures hold with rx_out loaded by one kit sg13g2_buf_1 besides the logic's cmp input. With d from a kit flop on clk_tx's falling edge and rx_out loaded by a buf_1 and 5 fF of wire, the latency at ss exceeds the specification's 800 ps. |
| ready | out | gl_cal | link usable |
| sat | out | gl_cal | the offset lies beyond full scale less half a trim step |
| vdd | supply | analog blocks | the supply whose power is specified |
| vdd_d | supply | gl_cal and its buffers | logic supply |
| vss | ground | all | |

## 2. Operation

Asleep, the receiver's clock is gated off, both receiver inputs are precharged to vdd and both
driver outputs stand high; nothing toggles on vdd while the clocks run. On en the sequencer turns the
receiver clock on, shorts and precharges the inputs, takes the sign of the receiver's offset from
three untrimmed decisions, and then sets five magnitude bits, MSB first, each kept unless the
decision it causes flips. Each magnitude decision is taken one and a half cycles after the trim
change. A half-step unit on the side opposite the sign is switched on during the magnitude search,
so that the search ends at the code nearest the offset. The sequencer then releases the inputs,
enables the driver and raises ready, about 40 cycles after en.

The trim is found at the wake's supply and temperature and does not follow them within a burst. A
code found at 1.2 V and held while the supply rises to 1.32 V can leave more than the
specification's 4 mV of offset, so the link is woken again after a supply change.

Running, the driver sets each output one or two gate levels after clk_tx rises (t_drv), and each
wire's far end moves by V_s = VDD C_c/(C_c + C_w) with the pre-emphasis of the capacitive drive. The
leaky keepers in gl_bias hold the common mode near vdd with a millisecond time constant. The receiver
samples on clk_rx's falling edge, half a period after the launch, and rx_out follows within the
next half period.

There is no feedback amplifier and no self-biased block in gomlink, so no stability or start-up rows
apply. ngspice has no periodic noise analysis and its devices are silent in transient: no noise
figure is given.

## 3. Results over corners

The table gives every row at each corner from the CI run of commit 44de240 (`signoff run
signoff/gomlink.toml` in a fresh clone). Source: transistors with the kit's models, gl_rx and
gl_bias extracted from their layouts, the other blocks from their schematics with estimated wire
loads, the calibration logic in the loop through d_cosim, d switched by a kit sg13g2_buf_2 at
clk_tx's falling edge and rx_out loaded by one kit sg13g2_buf_1 (section 1). Corners: tt 1.2 V 27 C
with the nominal wire; ss_hot 1.08 V 85 C and ss_cold 1.08 V 0 C with the high-R, high-C wire
(wire_rsq 0.103, wire_cscale 1.10); ff_hot 1.32 V 85 C with the low-R, low-C wire (0.073, 0.90).
signoff's own tables label these figures "on the schematic"; the decks' cells.spice hold gl_rx and
gl_bias as extracted by Magic.

| row | limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| PRBS7 errors, 127 bits at 1 Gb/s | 0 | 0 | 0 | 0 | 0 |
| latency, clk_tx rising to rx_out 50% (ps) | <= 800 | 637 | 726 | 724 | 596 |
| latency with the receiver's clock 80 ps late (ps) / errors | <= 800 / 0 | | | 799.8 / 0 | |
| driver launch t_drv (ps) | <= 90 | 49.1 | 81.6 | 85.1 | 30.7 |
| analog power at 1 Gb/s, vdd; with the two clock pins (mW) | <= 0.7 at tt | 0.499; 0.615 | | | |
| wake-up, en to first correct bit (ns) | <= 100 | 40.4 | 41.4 | 41.4 | 40.3 |
| inner eye at the sampling instant (mV) | >= 8 at ss_hot | | 89.3 | | |
| received swing at the sampling instant (mV) | reported | 49.5 | 44.7 | 44.7 | 54.2 |
| offset after trim, worst of 16 samples (mV) | <= 4 | 2.31 | 1.31 | 1.31 | 2.94 |
| offset before trim, sigma of 16 samples (mV) | reported | 8.7 | 8.0 | 7.3 | 11.0 |
| cal10: error recovering -10 / +10 mV (LSB) | <= 1 | 0.20 / 0.50 | 0.43 / 0.56 | 0.20 / 0.60 | 0.49 / 0.60 |
| cal10: sign right | 1 | 1 | 1 | 1 | 1 |
| trim range in clocked operation, smaller side (mV) | >= 40 | 73.0 | 46.5 | 43.0 | 106.8 |
| trim step in clocked operation (mV) | reported | 2.41 | 1.51 | 1.39 | 3.60 |
| half unit (steps) | 0.4 to 0.6 | 0.47 | 0.54 | 0.49 | 0.46 |
| hysteresis, worst of codes 0, +-5, +-31 (steps / mV) | <= 1 / <= 2 | 0.26 / 0.63 | 0.25 / 0.38 | 0.09 / 0.13 | 0.17 / 0.63 |
| latency / errors with a -36 and +36 mV offset | <= 800 ps / 0 | | | 722 to 726 / 0 | |
| sleep current, clocks running (uA) | <= 1 at ff_hot | | | | 0.806 |
| stretch: 32 identical bits, errors | 0 | 0 | 0 | 0 | 0 |
| stretch: PRBS7 at 1.5 Gb/s, errors | 0 | 0 | 43 | 34 | 0 |

Not met: the 1.5 Gb/s stretch row at ss_hot and ss_cold (the driver's master path, next to be
redesigned); signoff/pending gives the reasons. The row with the receiver's clock 80 ps late holds
with the link bench's d source; with d from a kit flop on clk_tx's falling edge, its latency at
ss_cold exceeds 800 ps. The power rows are in section 9, the model's and the logic's rows in
sections 7 and 8. The hysteresis row passes, but near-threshold decisions at ss_cold are still
unresolved when the reset phase begins, and cal10's margin rests on the drawn cell (design notes,
'Near-threshold decisions are still unresolved when the reset begins at ss_cold').

The eye of the received differential voltage at ss_hot, folded on each of the link bench's 127 PRBS7
bits around its sampling instant, opens 89.3 mV there (the same run).

![Eye of v(ip) - v(in) at ss_hot](plots/eye_ss_hot.png)

The offsets of the 16 mismatch samples at each corner are shown before trim (signed) and after trim
(the worse flip point, in magnitude) against the 4 mV limit (the same run).

![Receiver offset before and after trim](plots/trim_offsets.png)

## 4. Drawn cells

The receiver core is drawn by klayout.db scripts (layout/) and signed off in signoff/rx_core.toml on
its extracted netlist. The figures are from the same CI run (`signoff run signoff/rx_core.toml`); the
row of each cell runs on a bench that holds that cell alone. gl_rx's wiring is the sum of the
extracted capacitances on each net (`make wiring`).

| cell | DRC | LVS | area (um2) | row | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| gl_bias | clean | match | 84.3 | precharge settling (ns), <= 30 | 7.6 | 12.2 | 11.5 | 5.2 |
| gl_rx | clean | match | 1653.1 | clk_sa to rx_out (ps), <= 190 | 136 | 216 | 209 | 106 |

The critical nets of the drawn receiver carry the wiring below, against the budgets of the plan.

| net | xp, xn | yp, yn | rx_out, rb | ypb, ynb | clk_sa | yp to yn | xp to xn |
|---|---|---|---|---|---|---|---|
| wiring (fF) | 9.39, 9.36 | 4.56, 4.44 | 4.65, 4.27 | 3.20, 2.73 | 9.56 | 0.56 | 0.59 |
| budget (fF) | 5 | 3 | | | | | |

The receiver misses its own delay row at the slow corners: with every extracted capacitor removed it
decides in 163 ps at ss_cold, and the coupling between yp and yn and rx_out's own wiring each add about
17 ps (design notes, 'What sets the drawn receiver's delay'). The link's rows in section 3 run on it.
Pictures of the drawn cells and test structures are in doc/plots/.

![Drawn receiver gl_rx](plots/gl_rx.png)

## 5. Design values

The values below set the link's swing and time constants; the run or file that gives each is named.

| quantity | value | source |
|---|---|---|
| wire capacitance to ground, between the pair | 76.5, 64.3 aF/um | drawn 100 um segment, extracted (`make structures`) |
| wire differential-mode capacitance, 4 mm | 0.820 pF | the same |
| wire resistance | 440 ohm a wire at wire_rsq 0.088 | ip/gl_wire.spice |
| pitchfork C_c | 36.3 fF (tines 25.5 um) | drawn pitchfork, extracted (`make structures`) |
| swing V_s = VDD C_c/(C_c + C_w) | 49.9 mV at 1.2 V | `make structures`, with 15 fF of receiver load |
| trim weight K | a PMOS switch of K fingers 0.15/0.13 um in series with an NMOS capacitor of K fingers 0.15 x 0.28 um; the half unit a 0.15/0.13 um switch alone | ip/gl_rx.spice |
| input pair; cross NMOS | 12 um / 0.13 um, six fingers; 4.4 um / 0.18 um, two fingers (lengthened for the offset) | ip/gl_rx.spice |
| offset before trim, sigma of 16 samples | 7.3 to 11.0 mV over the corners | CI run of commit 44de240, trim bench, extracted receiver |

## 6. Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges (`make
crossings`, outside CI, gl_rx extracted, tree of commit 70d18a6): no block stopped working; the trim
range misses its 40 mV row at the two slow crossings (34.0 and 37.0 mV) and its hysteresis misses
1 LSB at ss 1.08 V 0 C (1.80 LSB), as at the slow corners. The design notes hold the table.

## 7. Real-number model

model/gl_link_model.sv models the driver, the two pitchforks and the pair: after each launch the
near end follows v_B(t) = V_s + (V_B0 - V_s) e^(-t/tau) and the far end V_s (1 - e^(-t/tau)), with
V_s = VDD C_c/(C_c + C_w), tau = R_d (C_1 + C_c) + R_w C_w/4 and V_B0 = VDD C_c/(C_c + C_w/2), and
the responses of successive launches add. model/gl_rx_model.sv models the receiver's decision with
its offset, trim (sign, code times LSB, the half unit) and hysteresis. The model bench
(bench/model/run.py) measures the parameters from the blocks' netlists at each corner, including the
receiver's step and hysteresis, runs a 21.5 ns transistor channel with 16 bits, runs the model in
Icarus on the same bits and compares the two on the swing at the sampling instant. The parameters
below were measured in the CI run of commit 2cbf6ff.

| corner | t_drv (ps) | R_d (ohm) | C_1 (fF) | C_c (fF) | R_w (ohm) | C_w (fF) | V_s (mV) | tau (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 47.6 | 281 | 17.9 | 36.3 | 440 | 848 | 49.3 | 108.5 |
| ss_hot | 80.2 | 407 | 18.4 | 39.9 | 515 | 930 | 44.5 | 143.5 |
| ss_cold | 82.9 | 384 | 18.3 | 39.9 | 515 | 930 | 44.5 | 142.0 |
| ff_hot | 29.8 | 241 | 17.5 | 32.7 | 365 | 765 | 54.1 | 81.9 |

The model's rows from the same run are listed below. The swing error compares the model with the
transistors; the divider and time-constant errors compare the model's waveform with its own formulas,
so they are zero unless the model's code departs from its equations; the spike ratio is the model's
near-end peak over its settled swing.

| row | limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| swing at the sampling instant, transistors (mV) | reported | 49.6 | 44.7 | 44.8 | 54.3 |
| swing at the sampling instant, model (mV) | reported | 48.5 | 42.2 | 42.3 | 53.9 |
| swing error, model against transistors (%) | <= 15 | 2.27 | 5.71 | 5.73 | 0.73 |
| near-end peak over settled swing | >= 1.2 | 1.92 | 1.92 | 1.92 | 1.92 |
| settled far-end swing against the divider (%) | <= 5 | 0 | 0 | 0 | 0 |
| far-end time constant against its formula (%) | <= 10 | 0 | 0 | 0 | 0 |

The receiver's step and hysteresis are bisected in clocked operation at 1 GHz
(bench/model/receiver.sp), with gl_rx, gl_clk, gl_bias, the pitchforks and the pair held as in the
trim benches and the control pins driven from the bench. An offset source in series with ip sets
each test decision, and a forced decision comes before each test. At codes 63 and 31 the flip point
after a 1 is found, each code from its own operating point, and at code 32 (magnitude 0, no trim load
on, as at code 0) the flip points after a 1 and after a 0. Eight pairs of transients leave the
full-scale flip points within 1 mV, so the step within 0.02 mV, and those at magnitude 0 within
0.25 mV. The step is the full-scale distance over 62 steps. The hysteresis is the flip point after a
0 less that after a 1, the sign that gl_rx_model takes: a negative value means that a decision makes
the next one of the same value harder. gl_cal is then woken around gl_rx_model with these figures at
257 offsets from -32 to +32 steps, and the worst distance of the trimmed threshold from its offset
within full scale is reported.

The receiver figures below come from `signoff sim signoff/gomlink.toml model` at each corner on
commit de64d43, in which the model's four rows above printed the same figures as in the CI run of
commit 2cbf6ff. trimrange's step from that CI run is given for comparison (it takes the mean of both
flip points at each full-scale code).

| row | limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| receiver step for the model (mV) | reported | 1.952 | 1.194 | 1.097 | 2.855 |
| trimrange's step (mV) | reported | 1.95 | 1.20 | 1.11 | 2.86 |
| hysteresis at magnitude 0 for the model (mV) | reported | -0.75 | 0.5 | 2.0 | -0.25 |
| calibration on the model, worst error (LSB) | reported | 0.50 | 0.50 | 1.25 | 0.50 |

The far-end differential voltage of the transistor channel at tt over the 16-bit pattern is drawn
below with the model's far-end waveform over it and its value at each sampling instant (model bench,
CI run of commit 2cbf6ff).

![Far-end voltage, transistors and model](plots/far_end_model.png)

## 8. Calibration logic

gl_cal is checked by a self-checking testbench around the receiver model in Icarus
(bench/logic/gl_cal_tb.sv): offsets of both signs across and beyond the trim range, two wakes in a
row, en dropped in every state, rst_n during the search, cal_en = 0 with a given trim_in, and the
output sequence of every wake against the state table. It keeps fixed receiver figures, the step and
hysteresis that trimrange measured at tt (1.96 and 0.75 mV), and reports a group at the ss_cold
figures (1.11 and 2.0 mV) without counting it. The flow row runs the stock OpenROAD flow on the ihp-sg13g2 platform with a 1 ns clock,
the slow and fast libraries and a 5% derate (flow/run.sh); cmp is constrained to 0.30 ns after the
clock's falling edge, the receiver's 233 ps at ss_hot plus margin. The figures below are from the CI
run of commit 2cbf6ff.

| row | limit | result |
|---|---|---|
| bench failures | 0 | 0 |
| bench at the ss_cold receiver figures, offsets off by more than 1 LSB (reported) | | 44 of 161 |
| unknown outputs after reset | 0 | 0 |
| routing violations | 0 | 0 |
| worst setup slack, slow and fast corners (ns) | >= 0 | 0.009 (CI run of commit 99fddd2) |
| worst hold slack (ns) | >= 0 | 0.022 (the same) |

In the CI run of commit 2cbf6ff the setup slack missed in the slow library (1.08 V, 125 C) by 8 ps,
the synchroniser's en output fanning out to about 45 loads through buffers; with the placement
density at 0.50 instead of 0.60 the routed block meets it by 9 ps (the design notes hold the
attempts). `make
logic-sweep` runs the calibration over a fine offset sweep on the model (design notes, 'Records on
the model').

## 9. Energy

A repeated full-swing wire of the pair's drawing carries the same PRBS7 at 1 Gb/s at tt in
bench/repeated.sp: one wire with its partner at ground, driven and repeated by four sg13g2_inv_8
stages a mm apart. The figures in this section are from the CI run of commit f943422 (`.ci/run` in
a fresh clone with an empty HOME; its netlists differ from commit 44de240's in comments only, and
its tt power and latency are those of section 3). gomlink's power counts the charge into its two
clock pins.

| link | power at 1 Gb/s (mW) | energy (fJ a bit and a mm) | delay (ps) |
|---|---|---|---|
| gomlink: vdd; with the clk_tx and clk_rx pins | 0.499; 0.615 | 124.8; 153.8 | 637 (latency, clk_tx to rx_out) |
| repeated full-swing wire | 0.253 | 63.2 | 419 (data buffer to the far end) |

![Energy of the link and of a repeated wire](plots/energy.png)

gomlink takes 2.4 times the repeated wire's power with its clock pins (2.0 times on vdd alone),
where the specification claims well under half (the row energy_vs_repeated, which signoff judges on
vdd's 0.499 mW, unmet and listed in signoff/pending). The link bench measures each block's supply
through a 0 V source in its vdd pin, and each clock pin's charging current between the bench's clock
buffer and the pin; the blocks add up to power_mw, vdd's power.

| block | power at 1 Gb/s, tt (uW) | row |
|---|---|---|
| gl_drv, driver with its clocked output stage | 241.1 | reported |
| gl_rx, StrongArm receiver with trim loads | 171.8 | <= 60, unmet |
| gl_clk, receiver clock gate | 86.5 | reported |
| gl_bias, precharge and keepers | 0.0 | reported |
| clk_tx pin, driven by the chip's clock | 73.3 | reported |
| clk_rx pin, driven by the chip's clock | 42.6 | reported |
| gl_clk with the clk_rx pin | 129.1 | <= 40, unmet |

The data's own work, the charge of one output's C_1 and coupled C_c on each data change, is about
38 uW; the rest is switched every clock cycle whatever the data.

## 10. Noise

The receiver's input-referred noise is an estimate, not a periodic-noise analysis: bench/noise.sp
finds the integration window of one decision of the extracted receiver in a transient (from the
xp/xn common mode falling back through vdd to its reaching vdd/2), holds a second receiver with
clk_sa high and xp, xn, yp and yn at their mid-window voltages, and integrates the input-referred
density from .noise over the window's equivalent bandwidth 1/(2 t_int). The reset noise left on xp
and xn as clk_sa rises is not in the figure; a hand estimate of it (sqrt(2kT/C) on about 44 fF,
divided by an integration gain of about 3.4) adds about 8% in quadrature at ss_hot. The figures
below are from the CI run of commit 2cbf6ff (noise bench, reported rows noise_estimate and
noise_ber).

| corner | integration window (ps) | input-referred noise (uV rms) |
|---|---|---|
| tt | 20.1 | 332 |
| ss_hot | 31.6 | 354 |
| ss_cold | 29.6 | 291 |
| ff_hot | 16.5 | 400 |

Against half of the 89.6 mV eye at ss_hot (section 3), 354 uV gives an error rate near 10^-3472, so
noise sets no limit on the link; offset, hysteresis and the eye's own closure do.

## 11. Clock skew

Each end has its own clock. `make skew` runs the link bench with the receiver's clock delayed by a
skew against the driver's (negative: the receiver's clock early). The table gives the zero-error
window and the latency across it, from `signoff sim` of the link bench at each skew on the tree of
commit 0e2b35c, in 50 ps steps near the edges.

| corner | zero-error window (ps) | latency across it (ps) | first failing skews (ps) |
|---|---|---|---|
| tt | -425 to +100 | 267 to 761 | -450, +150 |
| ss_cold | -400 to 0 | 438 to 762 | -425, +50 |

The early edge is a sampling limit: a new bit's differential crosses zero about 110 ps (tt) and
165 ps (ss_cold) after its launch, and a receiver clock that rises before that decides the old bit;
at ss_cold -400 ps the inner eye at clk_sa's midpoint has already closed and the receiver resolves
the new bit only because the StrongArm keeps integrating past that point, so the usable window is
taken inside it. The late edge is the 800 ps latency row, not the data: latency grows by each
picosecond of late skew, and bench/linkmeas.py run again on the same records with its check
instant moved by the skew finds every bit right up to +400 ps. Across both corners the link runs
without errors for receiver clocks from 400 ps early (with no margin left at ss_cold) to on time.

The project rows errors_skew and latency_skew hold the link at ss_cold with the receiver's clock
80 ps late. On the present receiver both are met, 0 errors and 799.8 ps (section 3, CI run of
commit 44de240), with d switched by the link bench's kit sg13g2_buf_2 at clk_tx's falling edge. With
d from a kit flop on clk_tx's falling edge, the latency there exceeds 800 ps.

