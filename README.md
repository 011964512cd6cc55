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
| gl_rx | ip/gl_rx.spice, layout/gl_rx.py | StrongArm, output latch, switched-MOS trim (5 bits plus sign, one switch and capacitor a weight, and a half unit that makes the search round); drawn |
| gl_clk | ip/gl_clk.spice | the receiver's sampling clock: one NOR gate |
| gl_cal | rtl/gl_cal.sv | the start-up calibration sequencer |
| gl_link | ip/gl_link.spice | the whole link (includes the blocks; not a sign-off cell) |

## Results

The link's rows were run on transistors with the kit's models: gl_rx and gl_bias as extracted from
their layouts, the other blocks from their schematics with estimated wire loads, the logic in the
loop, d switched by a kit sg13g2_buf_2 at clk_tx's falling edge and rx_out loaded by one kit
sg13g2_buf_1; d that settles later in clk_tx's low half delays the launch at the slow corners
(datasheet, section 1). All figures come from the CI run of commit 44de240 (`.ci/run` in a fresh
clone with an empty HOME: `signoff run` on each configuration in signoff/, 31 min 22 s on 8 cores).
signoff's tables label every gomlink figure "on the schematic"; the decks' cells.spice hold gl_rx
and gl_bias as extracted by Magic. The datasheet (doc/datasheet.md) has the rest.

| row | limit | tt | ss_hot | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| PRBS7 errors, 127 bits at 1 Gb/s | 0 | 0 | 0 | 0 | 0 | met |
| latency, driver clk to rx_out (ps) | <= 800 | 637 | 726 | 724 | 596 | met |
| analog power at 1 Gb/s, vdd only (mW); with the two clock pins | <= 0.7 at tt | 0.499; 0.615 | | | | met |
| wake-up, en to first correct bit (ns) | <= 100 | 40.4 | 41.4 | 41.4 | 40.3 | met |
| inner eye at the sampling instant (mV) | >= 8 at ss_hot | | 89.3 | | | met |
| received swing (mV) | reported | 49.5 | 44.7 | 44.7 | 54.2 | reported |
| offset after trim, worst of 16 samples (mV) | <= 4 | 2.31 | 1.31 | 1.31 | 2.94 | met |
| offset before trim, sigma of 16 samples (mV) | reported | 8.7 | 8.0 | 7.3 | 11.0 | reported |
| cal10: error after recovering +-10 mV (LSB) | <= 1 | 0.50 | 0.56 | 0.60 | 0.60 | met |
| cal10: sign right | 1 | 1 | 1 | 1 | 1 | met |
| sleep current at ff_hot (uA) | <= 1 | | | | 0.806 | met |
| model against transistors: swing at the sampling instant (%) | <= 15 | 2.18 | 5.98 | 5.94 | 0.19 | met |
| model: pre-emphasis peak over settled swing | >= 1.2 | 1.92 | 1.92 | 1.92 | 1.92 | met |
| model: settled swing against the divider, tau against its formula (%) | <= 5, <= 10 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| model: receiver step and hysteresis measured at the corner (mV) | reported | 2.40, -0.75 | 1.50, 0.5 | 1.39, 0 | 3.60, 0.75 | reported |
| logic bench failures / reset unknowns | 0 / 0 | 0 / 0 | | | | met |
| logic, stock flow: route violations / hold slack (ns) | 0 / >= 0 | 0 / 0.022 | | | | met |
| logic, stock flow: setup slack, slow corner, 5% derate (ns) | >= 0 | 0.009 | | | | met |
| driver launch t_drv (ps) | <= 90 (project) | 49.1 | 81.6 | 85.1 | 30.7 | met |
| trim range in clocked operation (mV) | >= 40 (project) | 73.0 | 46.5 | 43.0 | 106.8 | met |
| trim hysteresis (LSB / mV) | <= 1 / <= 2 (project) | 0.26 / 0.63 | 0.25 / 0.38 | 0.09 / 0.13 | 0.17 / 0.63 | met |
| half unit (LSB) | 0.4 to 0.6 (project) | 0.47 | 0.54 | 0.49 | 0.46 | met |
| latency / errors with a -36 and +36 mV offset, ss_cold | <= 800 ps, 0 (project) | | | 722 to 726 ps, 0 | | met |
| latency / errors with the receiver's clock 80 ps late, ss_cold, d from the bench's buf_2 | <= 800 ps, 0 (project) | | | 799.8 ps, 0 | | met |
| gl_rx power at tt (uW) | <= 60 (project) | 171.8 | | | | unmet, pending |
| gl_clk with the clk_rx pin at tt (uW) | <= 40 (project) | 129.1 | | | | unmet, pending |
| gl_drv, clk_tx pin, gl_bias at tt (uW) | reported (project) | 241.1, 73.3, 0 | | | | reported |
| repeated full-swing wire, same PRBS7 (mW) | reported (project) | 0.253 | | | | reported |
| analog power against the repeated wire, vdd; with the two clock pins (mW) | <= 0.1265, half of it (project) | 0.499; 0.615 | | | | unmet, pending |
| receiver input-referred noise, an estimate (uV rms) | reported (project) | 369 | 395 | 326 | 441 | reported |
| stretch: 32 identical bits, errors | 0 | 0 | 0 | 0 | 0 | met (stretch) |
| stretch: PRBS7 at 1.5 Gb/s, errors | 0 | 0 | 43 | 34 | 0 | unmet at ss (stretch) |

The drawn cells are signed off in signoff/rx_core.toml (kind analog), on their extracted netlists,
figures from the same CI run:

| cell | DRC | LVS | area (um2) | row on its own bench, extracted | status |
|---|---|---|---|---|---|
| gl_bias | clean | match | 84.3 | precharge settling 5.2 to 12.2 ns (limit 30) | met |
| gl_rx | clean | match | 1653.1 | clk_sa to rx_out 106 to 216 ps (limit 190) | unmet at ss, pending |

The receiver is sized for its trim rather than for its raw offset (design notes, 'The receiver was
sized for its raw offset, not for its trim'): its cross-coupled NMOS, two thirds of the raw offset's
variance, are lengthened, and each trim weight is one switch and one capacitor of K fingers, so the
drawn cell is 1653 um2 against 2553 um2 before. Every locked row is met on it, and so are the trim's
range, hysteresis and half unit at every corner and the link with its receiver clock 80 ps late. Its
own delay row at ss (216 ps against 190), its drawn wiring (9.4 fF on xp and xn, 4.5 fF on yp and
yn, against 5 and 3 fF) and the power budgets of the receiver and its clock stand in signoff/pending
with their attempts. The link takes 2.4 times the power of a repeated full-swing wire of the same
drawing with its two clock pins (2.0 times on vdd alone), where the specification claims well under
half; the driver, the largest share, is the next step. Four planted faults check the checks: two in
circuits (rx_sign_swapped, caught by the link with a 36 mV receiver offset of each sign;
wire_n_width, caught by the model's swing row), one in the layout (bias_precharge_via) and one in
the logic (cal_keep_inverted), each caught.

## Commands

    make link     # the whole link at typical (tt, 1.2 V, 27 C), logic in the loop: prints errors,
                  # latency_ps, t_drv_ps, power_mw, wakeup_ns, eye_mv, swing_mv and the power of
                  # each analog block and clock pin
    make test     # the project's own tests, then `signoff run` on each configuration in signoff/

`make sim BENCH=trim CORNER=ss_cold` runs one bench at one corner; `make layout` draws the cells and
test structures, `make wiring` extracts gl_rx and prints the wiring of its critical nets, `make
structures` extracts the test structures' capacitance, `make plots` draws the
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
