# gomlink: design review table

The findings of the plan's design review (R1 to R11) and of its second reading (C1, C2), each with
the test or run that shows it closed, or why it is not closed yet. "Run" means a `signoff sim` or
`signoff run` of the named bench on the schematic; the figures are in the README's results table and
the datasheet, with the run that made them.

| # | finding | what the design does | shown by | status |
|---|---|---|---|---|
| R1 | A kit flip-flop's clock-to-output eats the 0.5 ns settling window | gl_drv fires the bit through a C2MOS slave stage from a master latch; gl_clk samples on clk's falling edge through one NOR | link bench at ss_hot: eye 90.5 mV (row eye_slow, limit 8 mV); t_drv from a driver bench by hand (135 ps at tt, over its 90 ps budget); t_drv is not printed by the link bench yet | open in part: t_drv misses its budget and is not printed by the link bench |
| R2 | 0.4/0.4 um pair: C_w 1.5 pF, swing 30 mV, model off by 17% | Metal4 pair at w = s = 0.8 um with grounded neighbours, C per um from the kit's Metal4 coefficients (ip/gl_wire.spice) | link bench: swing 50.9 mV at tt, 45.6 at ss_cold; the wire_seg extraction and the model rows are not built | open: wire_seg and model are in signoff/pending |
| R3 | A latch-based clock gate on vdd toggles asleep: 14 uA | only static gates see the running clock: gl_clk is one NOR; gl_drv retimes tx_en in a latch clocked only while a change is pending and gates its clock with a NOR | sleep bench at ff_hot with d toggling: current_ua (row sleep_current) | closed by the sleep run |
| R4 | One gl_clk for both ends 4 mm apart | each end has its own clock input (clk_tx, clk_rx), each fed by its own kit buffer; tx_en crosses over a 4 mm control wire (a second gl_wire) | link bench topology (bench/common/linkbody.spice: skew_ps); the skew sweep for the datasheet is not run yet | open in part: no skew sweep yet |
| R5 | gl_clk's delay counted nowhere; cmp read too early; bridges default to 1 ns | gl_cal captures cmp on clk's falling edge, 1.5 cycles after the trim changes; the bench launches d on the falling edge; every bridge delay is set in ps (ip/gl_cal_io.spice); latency from gl_drv's clk pin | link bench at ss_cold: latency 787 ps, wake-up 36.3 ns, 0 errors; flow slack not built | open in part: the flow is in signoff/pending |
| R6 | Asleep, clk_sa high leaves the StrongArm metastable; rx_out mid-rail | asleep clk_sa is low (NOR with clk_en_b) and the SR latch is reset by clk_en low (see C2) | sleep bench prints rx_out_mv at ff_hot | closed by the sleep run |
| R7 | Second wake starts from the old trim | the search starts from trim 0 on every wake (rtl/gl_cal.sv, PRE1) | cal10 wakes twice and prints both codes: equal at every corner in the sign-off run; the logic's own bench is not built | closed by cal10; logic bench in signoff/pending |
| R8 | Logic too deep for 1 GHz in the slow library | one-hot states, at most two gate levels, comparisons registered a cycle ahead | flow rows (not built) | open: flow in signoff/pending |
| R9 | Errors counted over too few bits; stuck output matches half | 127 fixed slots from en + 100 ns; a missing or late bit is an error; no ready gives errors = 127 and wakeup = run length; the sent bits must be PRBS7 | tests/test_linkmeas.py (25 cases: stuck 0/1/mid-rail, late and no ready, late bit, swapped edge and sign, factor of 2, worst in both orders, missing and garbled input) | closed by the tests |
| R10 | 64 trim runs of slow ramps take hours | offsets by bisection of a bench source in short transients inside one control block; a run keeps its mismatch sample | trim bench: 141 to 377 s a sample in the sign-off run (design notes, wall times) | open in part: over the 60 s a run budget, and the whole run over 30 minutes |
| R11 | Swing single-ended and settled | swing = mean of abs(v(ip) - v(in)) at clk_sa's rising edges (bench/linkmeas.py) | link bench swing_mv; the model bench is not built | closed for the link bench |
| C1 | Latency signed off only with the trim loads off | the project's own rows latency_trimmed and errors_trimmed run the link at ss_cold with a bench offset of -36 and +36 mV in series with the receiver's ip, which the calibration answers with most of its range | bench linkvos in the sign-off run: 842 ps and 32 errors at -36 mV, against 787 ps and 0 errors with no offset | the case holds: unmet, in signoff/pending |
| C2 | pre resets the SR latch during the calibration that reads it | gl_rx has a clk_en port in place of pre: the SR latch is reset while clk_en is low (asleep); pre drives gl_bias only | trim and cal10 benches: the logic reads the receiver's decisions with pre and eq on and takes the right sign at every corner (cal10_sign met); the sleep run shows rx_out at 0 V asleep | closed; the search's magnitude is a separate miss (offset_trimmed, cal10_error) |
