# gomlink

gomlink is a capacitively driven, low-swing differential link for a processor's cross-die buses, in
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 85 C). A full-swing driver pushes each wire of a
4 mm twisted pair through a pitchfork capacitor made of metal sidewall capacitance, so the wire
swings about 50 mV, with pre-emphasis and no second supply. A StrongArm receiver, trimmed by switched
MOS loads (5 bits plus sign), decides half a period after the launch. On enable a SystemVerilog
sequencer wakes the clocks, precharges and shorts the receiver inputs, trims the receiver's offset by
successive approximation and releases the link. The technique is that of "High-Speed and Low-Energy
Capacitively-Driven On-Chip Wires" (R. Ho, T. Ono, F. Liu, R. Hopkins, A. Chow, J. Schauer and
R. Drost, ISSCC).

```
 tx end (local clock clk_tx)                                        rx end (local clock clk_rx)
 clk_tx -> gl_drv =out_p,out_n=> gl_fork x2 =wp,wn=> gl_wire =ip,in=> gl_bias ==> gl_rx -> rx_out
           ^  ^                                      4 mm pair      (pre, eq,      ^  ^
           d  tx_en (over a 4 mm control wire)                       keepers) clk_sa  trim[5:0]
                                                         clk_rx -> gl_clk ----------'
 gl_cal (SystemVerilog, in ngspice through d_cosim): en, rst_n, cal_en, trim_in
        -> clk_en, tx_en, pre, eq, trim[5:0], trim_h, ready, sat;   cmp = rx_out
```

| block | file | what it is |
|---|---|---|
| gl_drv | ip/gl_drv.spice | master latch, launch data precomputed before the edge, outputs set on clk's rising edge; tx_en retimed, clock gated |
| gl_fork | ip/gl_fork.spice | the pitchfork C_c (Metal4 sidewall), 36.3 fF from its drawn test structure |
| gl_wire | ip/gl_wire.spice | the 4 mm Metal4 pair, 40 pi-sections, C per um from its drawn 100 um segment |
| gl_bias | ip/gl_bias.spice, layout/gl_bias.py | precharge, input short, leaky keepers; drawn |
| gl_rx | ip/gl_rx.spice, layout/gl_rx.py | StrongArm, output latch, switched-MOS trim (5 bits plus sign, and a half unit that makes the search round); drawn |
| gl_clk | ip/gl_clk.spice | the receiver's sampling clock: one NOR gate |
| gl_cal | rtl/gl_cal.sv | the start-up calibration sequencer |
| gl_link | ip/gl_link.spice | the whole link (includes the blocks; not a sign-off cell) |

## Results

The link's rows were run on transistors with the kit's models: gl_rx and gl_bias as extracted from
their layouts, the other blocks from their schematics with estimated wire loads, the logic in the
loop. All figures come from the CI run of commit 2cbf6ff (`.ci/run` in a fresh clone: `signoff run`
on each configuration in signoff/); the CI runs of commits 448590b and 5e7ebed printed the same
figure in every row in 32 min 42 s and 33 min 22 s on 8 cores, and that of commit 99fddd2 the same
but for the logic's setup slack, now met, in 31 min 39 s. The datasheet (doc/datasheet.md) has the
rest.

| row | limit | tt | ss_hot | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| PRBS7 errors, 127 bits at 1 Gb/s | 0 | 0 | 0 | 0 | 0 | met |
| latency, driver clk to rx_out (ps) | <= 800 | 663 | 762 | 762 | 611 | met |
| analog power at 1 Gb/s (mW) | <= 0.7 at tt | 0.535 | | | | met |
| wake-up, en to first correct bit (ns) | <= 100 | 40.4 | 41.4 | 41.4 | 40.3 | met |
| inner eye at the sampling instant (mV) | >= 8 at ss_hot | | 89.6 | | | met |
| received swing (mV) | reported | 49.6 | 44.8 | 44.9 | 54.3 | reported |
| offset after trim, worst of 16 samples (mV) | <= 4 | 1.94 | 2.19 | 2.81 | 2.06 | met |
| cal10: error after recovering +-10 mV (LSB) | <= 1 | 0.42 | 1.32 | 1.58 | 0.51 | unmet at ss, pending |
| cal10: sign right | 1 | 1 | 1 | 1 | 1 | met |
| sleep current at ff_hot (uA) | <= 1 | | | | 0.759 | met |
| model against transistors: swing at the sampling instant (%) | <= 15 | 2.27 | 5.71 | 5.73 | 0.73 | met |
| model: pre-emphasis peak over settled swing | >= 1.2 | 1.92 | 1.92 | 1.92 | 1.92 | met |
| model: settled swing against the divider, tau against its formula (%) | <= 5, <= 10 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| logic bench failures / reset unknowns | 0 / 0 | 0 / 0 | | | | met |
| logic, stock flow: route violations / hold slack (ns) | 0 / >= 0 | 0 / 0.022 | | | | met |
| logic, stock flow: setup slack, slow corner, 5% derate (ns) | >= 0 | 0.009 | | | | met (CI run of commit 99fddd2) |
| driver launch t_drv (ps) | <= 90 (project) | 49.1 | 81.6 | 85.1 | 30.7 | met |
| trim range in clocked operation (mV) | >= 40 (project) | 59.3 | 36.9 | 34.0 | 85.3 | unmet at ss, pending |
| trim hysteresis (LSB / mV) | <= 1 / <= 2 (project) | 0.38 / 0.75 | 0.42 / 0.5 | 1.80 / 2.0 | 0.17 / 0.5 | unmet at ss_cold (LSB), pending |
| half unit (LSB) | 0.4 to 0.6 (project) | 0.45 | 0.52 | 0.45 | 0.48 | met |
| latency / errors with a -36 and +36 mV offset, ss_cold | <= 800 ps, 0 (project) | | | 763 to 769 ps, 0 | | met |
| repeated full-swing wire, same PRBS7 (mW) | reported (project) | 0.253 | | | | reported |
| analog power against the repeated wire (mW) | <= 0.1265, half of it (project) | 0.535 | | | | unmet, pending |
| receiver input-referred noise, an estimate (uV rms) | reported (project) | 332 | 354 | 291 | 400 | reported |
| stretch: 32 identical bits, errors | 0 | 0 | 0 | 0 | 0 | met (stretch) |
| stretch: PRBS7 at 1.5 Gb/s, errors | 0 | 0 | 0 | 32 | 0 | unmet at ss_cold (stretch) |

The drawn cells are signed off in signoff/rx_core.toml (kind analog), on their extracted netlists,
figures from the same CI run:

| cell | DRC | LVS | area (um2) | row on its own bench, extracted | status |
|---|---|---|---|---|---|
| gl_bias | clean | match | 84.3 | precharge settling 5.2 to 12.2 ns (limit 30) | met |
| gl_rx | clean | match | 2552.9 | clk_sa to rx_out 103 to 233 ps (limit 190) | unmet at ss, pending |

On the extracted receiver the link's locked rows and the offset after trim are met; the trim's range
at ss, its hysteresis at ss_cold and the cal10 recovery at ss are not, and stand in signoff/pending
with their attempts. The link takes 2.1 times the
power of a repeated full-swing wire of the same drawing, where the specification claims well under
half; the driver, the receiver and its clock switch every cycle whatever the data (design notes,
'The link spends twice a repeated wire's power'). Four planted faults check the checks: two in
circuits (rx_sign_swapped, caught by the link with a 36 mV receiver offset of each sign; wire_n_width,
caught by the model's swing row), one in the layout (bias_precharge_via) and one in the logic
(cal_keep_inverted), each caught.

## Commands

    make link     # the whole link at typical (tt, 1.2 V, 27 C), logic in the loop: prints errors,
                  # latency_ps, t_drv_ps, power_mw, wakeup_ns, eye_mv, swing_mv and the power of
                  # each analog block and clock pin
    make test     # the project's own tests, then `signoff run` on each configuration in signoff/

`make sim BENCH=trim CORNER=ss_cold` runs one bench at one corner; `make layout` draws the cells and
test structures, `make structures` extracts the test structures' capacitance, `make plots` draws the
layout pictures in doc/plots/, and `make crossings` runs each block's shortest bench at the corners'
crossings (outside CI), `make logic-sweep` wakes the logic around the receiver model over a fine
offset sweep (a record on the model, outside CI), `make skew` runs the link at tt and ss_cold over a
list of clock skews between the two ends (outside CI, about 45 minutes), and `make datasheet-plots
RUN=<sign-off run folder> SOURCE="<name of that run>"` draws the datasheet's curves into doc/plots/
(it installs matplotlib into build/venv). `.ci/run` installs what the run needs and calls `make test`.

## Tools this project needs

ngspice 45 with XSPICE and d_cosim, Verilator with ngspice's d_cosim headers (the shim rtl/gl_cal_shim.cpp is the project's), Icarus Verilog, Python 3,
KLayout with its Python module, Magic and netgen (used by signoff for extraction and LVS), the stock
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (read_slang built in), the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run`'s
last line is its verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in signoff/pending, which CI prints; no release is cut while a row stands there.

## Layout of the repository

`ip/` blocks (SPICE), `rtl/` logic, `model/` the real-number model (driver, forks and pair; receiver
offset and trim), `flow/` the stock OpenROAD flow script for gl_cal, `layout/` klayout.db scripts of
the drawn cells and test structures (GDS only under build/), `bench/` benches (ngspice decks, the
measurement scripts, the logic's bench in `bench/logic/`, the model's in `bench/model/`),
`signoff/` the configurations, the locked limits and the pending list, `crossings/` the crossings
run, `tests/` the project's own tests (`tests/cases/` inputs written here, `tests/faults/` planted
faults), `doc/` datasheet, design notes, the design review's table and the layout pictures.
