# gomlink: datasheet

A capacitively driven, low-swing differential link for cross-die buses in IHP SG13G2: 1 Gb/s over a
4 mm Metal4 pair, about 50 mV of swing from a single 1.2 V supply, a StrongArm receiver trimmed by
switched MOS loads, and a start-up sequencer that wakes, precharges and trims the receiver. Supply
1.08 to 1.32 V, 0 to 85 C, sg13_lv devices only.

Every figure here is from the schematic (no layout is drawn yet); the netlist source of each table
is named above it, with the run that made it. Figures not met stand in signoff/pending.

## Pins

| pin | dir | block | meaning |
|---|---|---|---|
| clk_tx | in | gl_drv | transmitter end's local clock; the bit fires on its rising edge |
| d | in | gl_drv | data, changing on clk_tx's falling edge |
| clk_rx | in | gl_clk, gl_cal | receiver end's local clock; the receiver decides on its falling edge |
| rst_n, en, cal_en, trim_in[5:0] | in | gl_cal | reset, wake, search or apply trim_in |
| rx_out | out | gl_rx | received data, valid 800 ps after clk_tx's rising edge at the latest |
| ready, sat | out | gl_cal | link usable; trim search ended at full scale |
| vdd | supply | analog blocks | 1.08 to 1.32 V; the supply whose power is specified |
| vdd_d | supply | gl_cal and its buffers | logic supply |

## Results over corners (source: schematic)

| row | limit | tt | ss_hot | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| PRBS7 errors, 127 bits at 1 Gb/s | 0 | 0 | 0 | 0 | 0 | met |
| latency, driver clk to rx_out (ps) | <= 800 | 686 | 792 | 787 | 641 | met |
| analog power at 1 Gb/s (mW) | <= 0.7 at tt | 0.361 | 0.267 | 0.264 | 0.469 | met |
| wake-up, en to first correct bit (ns) | <= 100 | 35.3 | 36.3 | 36.3 | 35.3 | met |
| inner eye at the sampling instant (mV) | >= 8 at ss_hot | 101.6 | 90.5 | 90.4 | 111.8 | met |
| received swing (mV) | reported | 50.9 | 45.8 | 45.6 | 56.0 | reported |
| offset after trim, worst of 16 samples (mV) | <= 4 | 62.2 | 51.6 | 42.2 | 20.9 | unmet, pending |
| offset before trim, sigma of 16 samples (mV) | reported | 9.34 | 8.69 | 7.75 | 11.95 | reported |
| cal10: error after recovering +-10 mV (LSB) | <= 1 | 26.6 | 25.4 | 25.0 | 1.59 | unmet, pending |
| cal10: sign right | 1 | 1 | 1 | 1 | 1 | met |
| sleep current at ff_hot (uA) | <= 1 | | | | 0.706 | met |
| stretch: 32 identical bits, errors | 0 | 0 | 0 | 0 | 0 | met (stretch) |
| PRBS7 errors with a -36 / +36 mV receiver offset, ss_cold | 0 | | | 32 / 32 | | unmet, pending |
| stretch: PRBS7 at 1.5 Gb/s, errors | 0 | 0 | 64 | 64 | 0 | unmet at ss (stretch) |
| latency with a -36 / +36 mV receiver offset, ss_cold (ps) | <= 800 | | | 842 / 1010 | | unmet, pending |
| logic reset test: unknown outputs | 0 | 0 | | | | met |
| model, logic bench, flow, layout | | | | | | not built, pending |

All figures: schematic (transistors, the kit's models), from the sign-off run of commit 182c4ae
(`signoff run signoff/gomlink.toml`, 2026-12-21), the link rows re-measured from that run's records
by bench/linkmeas.py as now committed (the first script counted a bit whose output had crossed 50%
but not yet 80% of the swing at the 800 ps check instant as an error; see doc/design-notes.md).

Corners: tt 1.2 V 27 C nominal wire; ss_hot 1.08 V 85 C and ss_cold 1.08 V 0 C with the high-R
high-C wire (wire_rsq 0.103, wire_cscale 1.10); ff_hot 1.32 V 85 C with the low-R low-C wire.

## Design values (source: schematic, first cut)

| quantity | value | where from |
|---|---|---|
| wire, per line | R_w 440 ohm, C_w(dm) 0.885 pF at nominal | ip/gl_wire.spice, kit Metal4 coefficients |
| pitchfork C_c | 40.3 fF | ip/gl_fork.spice |
| swing V_s = VDD C_c/(C_c + C_w) | 51 mV at 1.2 V (50.9 measured at tt) | link run |
| driver t_drv, clk pin to out_p | 135 ps rising, 122 ps falling at tt | driver bench (design notes) |
| trim LSB | 1.41 (ss_cold) to 2.58 mV (ff_hot) | cal10 run, lsb_mv |
| sleep current | 0.706 uA at ff_hot, rx_out at 0 V | sleep run |

There is no feedback amplifier and no self-biased block in gomlink, so no stability or start-up
rows apply. ngspice has no periodic noise analysis and its devices are silent in transient: no noise
figure is given yet.

## Not yet characterised

The real-number model and its agreement with the transistors, the logic's own bench and the stock
flow, the drawn receiver core and its extraction, the wire and pitchfork test structures, a skew
sweep, and the datasheet's plots. See signoff/pending.
