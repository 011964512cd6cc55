# gomlink

gomlink is a capacitively driven, low-swing differential link for a processor's cross-die buses, in
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 85 C). A full-swing driver pushes each wire of a
4 mm twisted pair through a pitchfork capacitor made of metal sidewall capacitance, so the wire
swings about 50 mV, with pre-emphasis and no second supply. A StrongArm receiver, trimmed by switched
MOS loads (5 bits plus sign), decides half a period after the launch. On enable a SystemVerilog
sequencer wakes the clocks, precharges and shorts the receiver inputs, trims the receiver's offset by
successive approximation and releases the link. The technique is that of "High-Speed and Low-Energy
Capacitively-Driven On-Chip Wires" (R. Ho, T. Ono, F. Liu, R. Hopkins, A. Chow, J. Schauer and
R. Drost, Sun Microsystems; ISSCC paper 22.8).

```
 tx end (local clock clk_tx)                                        rx end (local clock clk_rx)
 clk_tx -> gl_drv =out_p,out_n=> gl_fork x2 =wp,wn=> gl_wire =ip,in=> gl_bias ==> gl_rx -> rx_out
           ^  ^                                      4 mm pair      (pre, eq,      ^  ^
           d  tx_en (over a 4 mm control wire)                       keepers) clk_sa  trim[5:0]
                                                         clk_rx -> gl_clk ----------'
 gl_cal (SystemVerilog, in ngspice through d_cosim): en, rst_n, cal_en, trim_in
        -> clk_en, tx_en, pre, eq, trim[5:0], ready, sat;   cmp = rx_out
```

| block | file | what it is |
|---|---|---|
| gl_drv | ip/gl_drv.spice | master latch, C2MOS firing stage, NAND outputs; tx_en retimed, clock gated |
| gl_fork | ip/gl_fork.spice | the pitchfork C_c (Metal4 sidewall), 40 fF |
| gl_wire | ip/gl_wire.spice | the 4 mm Metal4 pair, 40 pi-sections, R and C from the corner |
| gl_bias | ip/gl_bias.spice | precharge, input short, leaky keepers |
| gl_rx | ip/gl_rx.spice | StrongArm, switched-MOS trim (5 bits plus sign), SR latch |
| gl_clk | ip/gl_clk.spice | the receiver's sampling clock: one NOR gate |
| gl_cal | rtl/gl_cal.sv | the start-up calibration sequencer |
| gl_link | ip/gl_link.spice | the whole link (includes the blocks; not a sign-off cell) |

## Results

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

Figures come from `signoff sim` or `signoff run` on the schematic (transistors, with the kit's
models; no layout is drawn yet). The run that made each figure is named beside it; the datasheet
(doc/datasheet.md) has the rest. What is not met stands in signoff/pending with its best figure.

## Commands

    make link     # the whole link at typical (tt, 1.2 V, 27 C), logic in the loop: prints errors,
                  # latency_ps, power_mw, wakeup_ns, eye_mv, swing_mv
    make test     # the project's own tests, then `signoff run` on each configuration in signoff/

`make sim BENCH=trim CORNER=ss_cold` runs one bench at one corner. `.ci/run` installs what the run
needs and calls `make test`.

## Tools this project needs

ngspice 45 with XSPICE and d_cosim, Verilator (through ngspice's `vlnggen`), Icarus Verilog, Python 3,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run`'s
last line is its verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in signoff/pending, which CI prints; no release is cut while a row stands there.

## Layout of the repository

`ip/` blocks (SPICE), `rtl/` logic, `bench/` benches (ngspice decks, the measurement script),
`signoff/` the configuration, the locked limits and the pending list, `tests/` the project's own
tests (`tests/cases/` inputs written here, `tests/faults/` planted faults), `doc/` datasheet, design
notes and the design review's table. `model/`, `layout/` and `flow/` are not built yet (see
signoff/pending).
