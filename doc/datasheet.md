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
| d | in | gl_drv | data, changing on clk_tx's falling edge |
| clk_rx | in | gl_clk, gl_cal | receiver end's clock; the receiver decides on its falling edge |
| rst_n | in | gl_cal | asynchronous reset, active low: asleep, trim 0 |
| en | in | gl_cal | wake request; falling returns the link to sleep at once |
| cal_en | in | gl_cal | 1: search the trim on every wake; 0: apply trim_in |
| trim_in[5:0] | in | gl_cal | trim applied when cal_en = 0 (trim_in[5] is the sign) |
| rx_out | out | gl_rx | received data, held for a cycle; 0 while asleep |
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

Running, the driver sets each output one or two gate levels after clk_tx rises (t_drv), and each
wire's far end moves by V_s = VDD C_c/(C_c + C_w) with the pre-emphasis of the capacitive drive. The
leaky keepers in gl_bias hold the common mode near vdd with a millisecond time constant. The receiver
samples on clk_rx's falling edge, half a period after the launch, and rx_out follows within the
next half period.

There is no feedback amplifier and no self-biased block in gomlink, so no stability or start-up rows
apply. ngspice has no periodic noise analysis and its devices are silent in transient: no noise
figure is given.

## 3. Results over corners

The table gives every row at each corner from the CI run of commit 67add60 (`signoff run
signoff/gomlink.toml` in a fresh clone). Source: transistors with the kit's models, gl_rx and gl_bias
extracted from their layouts, the other blocks from their schematics with estimated wire loads, the
calibration logic in the loop through d_cosim. Corners: tt 1.2 V 27 C with the nominal wire; ss_hot
1.08 V 85 C and ss_cold 1.08 V 0 C with the high-R, high-C wire (wire_rsq 0.103, wire_cscale 1.10);
ff_hot 1.32 V 85 C with the low-R, low-C wire (0.073, 0.90). The run used xtrtol=7, since dropped
(design notes, 'XSPICE slowed every analog run'); signoff/pending gives the trim rows without it.

| row | limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| PRBS7 errors, 127 bits at 1 Gb/s | 0 | 0 | 0 | 0 | 0 |
| latency, clk_tx rising to rx_out 50% (ps) | <= 800 | 666 | 765 | 765 | 612 |
| driver launch t_drv (ps) | <= 90 | 49.1 | 81.6 | 85.1 | 30.7 |
| analog power at 1 Gb/s (mW) | <= 0.7 at tt | 0.534 | | | |
| wake-up, en to first correct bit (ns) | <= 100 | 40.4 | 41.4 | 41.4 | 40.3 |
| inner eye at the sampling instant (mV) | >= 8 at ss_hot | | 89.4 | | |
| received swing at the sampling instant (mV) | reported | 49.3 | 44.8 | 44.8 | 54.1 |
| offset after trim, worst of 16 samples (mV) | <= 4 | 2.69 | 1.44 | 2.31 | 2.69 |
| offset before trim, sigma of 16 samples (mV) | reported | 16.4 | 14.7 | 12.5 | 16.0 |
| cal10: error recovering -10 / +10 mV (LSB) | <= 1 | 1.34 / 1.04 | 0.71 / 2.09 | 0.64 / 1.10 | 0.77 / 0.22 |
| cal10: sign right | 1 | 1 | 1 | 1 | 1 |
| trim range in clocked operation, smaller side (mV) | >= 40 | 58.4 | 36.6 | 32.0 | 87.3 |
| trim step in clocked operation (mV) | reported | 1.98 | 1.20 | 1.08 | 2.90 |
| half unit (steps) | 0.4 to 0.6 | 0.44 | 0.52 | 0.46 | 0.48 |
| hysteresis, worst of codes 0, +-5, +-31 (steps / mV) | <= 1 / <= 2 | 1.01 / 2.0 | 0.84 / 1.0 | 0.70 / 0.75 | 0.43 / 1.25 |
| latency / errors with a -36 and +36 mV offset | <= 800 ps / 0 | | | 764 to 774 / 0 | |
| sleep current, clocks running (uA) | <= 1 at ff_hot | | | | 0.722 |
| stretch: 32 identical bits, errors | 0 | 0 | 0 | 0 | 0 |
| stretch: PRBS7 at 1.5 Gb/s, errors | 0 | 0 | 27 | 5 | 0 |
| logic reset test: unknown outputs | 0 | 0 | | | |

Not met: cal10's recovery at tt, ss_hot and ss_cold, the trim range at ss_hot and ss_cold, the
hysteresis in steps at tt, and the 1.5 Gb/s stretch row at ss; signoff/pending gives the reasons and
the attempts. The model's rows, the logic's bench and its flow are not built yet.

## 4. Drawn cells

The receiver core is drawn by klayout.db scripts (layout/) and signed off in signoff/rx_core.toml on
its extracted netlist. The figures are from the same CI run (`signoff run signoff/rx_core.toml`); the
row of each cell runs on a bench that holds that cell alone. Wiring is the sum of the extracted
capacitances.

| cell | DRC | LVS | area (um2) | wiring (fF) | row | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| gl_bias | clean | match | 84.3 | 7.7 | precharge settling (ns), <= 30 | 7.6 | 12.2 | 11.5 | 5.2 |
| gl_rx | clean | match | 2552.9 | 295.6 | clk_sa to rx_out (ps), <= 190 | 145 | 233 | 230 | 103 |

The drawn receiver misses its own row at the slow corners: its yp and yn carry 8.3 fF of wiring
against 2.7 fF estimated, and xp and xn 19 fF against 3.6 fF. The link's rows in section 3 run on it.
Pictures of the drawn cells and test structures are in doc/plots/.

## 5. Design values

The values below set the link's swing and time constants; the run or file that gives each is named.

| quantity | value | source |
|---|---|---|
| wire capacitance to ground, between the pair | 76.5, 64.3 aF/um | drawn 100 um segment, extracted (`make structures`) |
| wire differential-mode capacitance, 4 mm | 0.820 pF | the same |
| wire resistance | 440 ohm a wire at wire_rsq 0.088 | ip/gl_wire.spice |
| pitchfork C_c | 36.3 fF (tines 25.5 um) | drawn pitchfork, extracted (`make structures`) |
| swing V_s = VDD C_c/(C_c + C_w) | 49.9 mV at 1.2 V | `make structures`, with 15 fF of receiver load |
| trim unit | 0.15/0.13 um PMOS switch, 0.15 x 0.21 um NMOS capacitor | ip/gl_rx.spice |
| input pair | 12 um / 0.13 um, six fingers | ip/gl_rx.spice |
| offset before trim, sigma of 16 samples | 12.5 to 16.4 mV over the corners | CI run of commit 67add60, trim bench, extracted receiver |

## 6. Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges (`make
crossings`, outside CI, gl_rx extracted, tree of commit 70d18a6): no block stopped working; the trim
range misses its 40 mV row at the two slow crossings (34.0 and 37.0 mV) and its hysteresis misses
1 LSB at ss 1.08 V 0 C (1.80 LSB), as at the slow corners. The design notes hold the table.
