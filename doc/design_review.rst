==============================
gomlink: design review table
==============================

The findings of the plan's design review (R1 to R11), of its second reading (C1, C2), of the review of
the first circuit (D1 to D6), of the review of the revised receiver and calibration (F1 to F4, from a
reviewer given only the specification and the revision), of the review of the drawn receiver and the
energy comparison (E1 to E7, V1 to V5) and of the review of the receiver's re-sizing before it was
drawn (V6 to V10) and of a proposed change to the calibration sequence (V11 to V16), each from a
reviewer given only the specification, the plan and the proposal. Each row gives the failing case, its
severity, what the design does about it and the test or run that covers it. Figures are in the
README's results table, with the run that made them. The revision was reviewed after a first cut of its
output latch, clock driver and decode had been simulated, and before the rounding unit was built.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 30 24 12

   * - #
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - R1
     - A kit flip-flop's clock-to-output eats the 0.5 ns settling window
     - high
     - gl_drv precomputes the bit from a master latch and sets each output one or two gate levels
       after clk rises; gl_clk samples on clk's falling edge through one NOR
     - drv bench: t_drv_ps (project row t_drv, 90 ps, every corner); link bench: eye_mv at ss_hot
       (eye_slow) and t_drv_ps
     - closed
   * - R2
     - 0.4/0.4 um pair: C_w 1.5 pF, swing 30 mV, model off by 17%
     - high
     - Metal4 pair at w = s = 0.8 um with grounded neighbours; C per um from the drawn 100 um
       segment, extracted (make structures); C_c from the drawn pitchfork, its tines re-sized for
       50 mV
     - make structures; link bench swing_mv; model bench (swing_error_pct at every corner)
     - closed
   * - R3
     - A latch-based clock gate on vdd toggles asleep: 14 uA
     - high
     - only static gates see the running clock on an input; asleep every clock-driven node of
       gl_drv and gl_clk stays at its rail
     - sleep bench at ff_hot with d toggling (sleep_current)
     - closed
   * - R4
     - One gl_clk for both ends 4 mm apart
     - high
     - each end has its own clock input, fed by its own kit buffer; tx_en crosses over a 4 mm
       control wire
     - link bench topology (skew_ps); `make skew` at tt and ss_cold: no errors for the receiver's
       clock from 400 ps early to on time (datasheet section 11)
     - closed
   * - R5
     - gl_clk's delay counted nowhere; cmp read too early; bridges default to 1 ns
     - high
     - cmp is captured on clk's falling edge; the bench launches d on the falling edge; every
       bridge delay is set in ps; latency is measured from gl_drv's clk pin
     - link bench at ss_cold: latency, wake-up; flow bench (cmp at 0.30 ns after the falling
       edge); logic bench
     - closed
   * - R6
     - Asleep, clk_sa high leaves the StrongArm metastable; rx_out mid-rail
     - medium
     - asleep clk_sa is low and clk_en low holds rx_out at 0 through the output latch
     - sleep bench prints rx_out_mv at ff_hot
     - closed
   * - R7
     - A second wake starts from the old trim
     - medium
     - the search starts from trim 0 on every wake
     - cal10 wakes twice and takes the worse of the two codes (cal10_error); logic bench: two
       wakes, en dropped in every state, rst_n mid-search
     - closed
   * - R8
     - Logic too deep for 1 GHz in the slow library
     - medium
     - one-hot states, at most three gate levels, comparisons registered a cycle ahead
     - flow bench: routing, setup and hold slack at the slow and fast corners, 5% derate
     - closed: setup slack +0.009 ns at the slow corner (CI run of commit 99fddd2)
   * - R9
     - Errors counted over too few bits; a stuck output matches half
     - high
     - 127 fixed slots from en + 100 ns; a missing or late bit is an error; no ready gives errors =
       127
     - tests/test_linkmeas.py
     - closed by the tests
   * - R10
     - 64 trim runs of slow ramps take hours
     - medium
     - flip points by bisection in short clocked transients inside one control block; a run keeps
       its mismatch sample
     - trim bench wall time (doc/design-notes.md)
     - closed
   * - R11
     - Swing single-ended and settled
     - low
     - swing = mean of abs(v(ip) - v(in)) at clk_sa's rising edges
     - link bench swing_mv; model bench swing_error_pct, the same quantity
     - closed
   * - C1
     - Latency signed off only with the trim loads off
     - high
     - project rows latency_trimmed and errors_trimmed: the link at ss_cold with a 36 mV offset of
       each sign in series with gl_rx's ip (bench/linkvos.sp), which the calibration answers with
       most of its range
     - linkvos bench
     - see the results table
   * - C2
     - pre resets the SR latch during the calibration that reads it
     - high
     - clk_en, not pre, resets the output latch; pre drives gl_bias only
     - trim and cal10 benches; sleep bench
     - closed
   * - D1
     - The trim barely acts in clocked operation: xp/xn reset only to 1.0 V
     - high
     - clk_sa's pull-down 3 um and the reset PMOS 2.5 um (xp, xn) and 4.8 um (yp, yn), so every
       node is back at its rail at ss_cold; inverter-driven enable lines; the logic uses the
       decision made 1.5 cycles after a trim change
     - trim bench in clocked operation, both last decisions (offset_trimmed, 16 samples, every
       corner); trimrange bench (trim_range, trim_hysteresis), on the extracted receiver
     - offset_trimmed met; open in part: on the extracted receiver trim_range, trim_hysteresis and
       cal10_error miss (signoff/pending): the drawn xp/xn wiring dilutes the trim, and at ss_cold a
       near-threshold decision stalls with yp/yn near 0.5 V (design notes)
   * - D2
     - No latency margin: 787 ps at ss_cold, 842 and 1010 ps trimmed
     - high
     - an output latch one stage from yp and two from yn, a 10 um tail, gl_clk's NOR with 18 um
       PMOS; estimated wire loads on every internal net
     - link and linkvos benches at ss_cold; rx bench (rx_core.toml) on the drawn receiver
     - see the results table
   * - D3
     - Schematics without wire loads
     - medium
     - gl_drv and gl_clk carry labelled capacitors at 0.18 fF/um from estimated lengths, scaled by
       wire_cscale; gl_rx and gl_bias are drawn and carry their extracted wiring instead
     - the netlists; rx_core.toml pex
     - closed
   * - D4
     - An ideal offset source inside ip/gl_link.spice
     - medium
     - the IP netlist holds blocks only; the offset source is the bench's
       (bench/common/gl_link_bench.spice, bench/common/clocked_offset.spice)
     - ip/gl_link.spice
     - closed
   * - D5
     - The driver misses its budget unreported
     - high
     - a driver with the data precomputed before the edge and one or two gate levels after clk; the
       link bench prints t_drv_ps
     - drv bench (t_drv, every corner); link bench t_drv_ps; link15 (stretch)
     - closed; rate15 unmet at ss_hot and ss_cold (stretch, in signoff/pending)
   * - D6
     - CI took 85 minutes
     - medium
     - clocked bisections of four decisions a transient; xtrtol=7 for the analog parts; every row
       still runs
     - CI log; doc/design-notes.md, wall times
     - see doc/design-notes.md
   * - F1
     - The rounding half unit weighs 0.68 of a unit, not 0.5, with a 0.26 um capacitor
     - high
     - the half unit is a switch alone; the unit capacitor 0.15 x 0.21 um
     - trimrange bench: trim_half_unit (0.4 to 0.6, every corner)
     - closed
   * - F2
     - The set PMOS loads yp and yn by the last decision
     - medium
     - a 0.3 um PMOS on each of yp and yn with both ends on the other output adds the mirror image
       of that load; an 8 um input short clears the kickback between decisions
     - trimrange bench: trim_hysteresis and trim_hysteresis_mv at codes 0, +-5, +-31 and with the
       half unit
     - closed
   * - F3
     - sat no longer means out of range with the half unit on
     - low
     - sat now means the offset lies beyond full scale less the half step, as the logic's header
       says
     - logic bench: sat exactly when the offset exceeds full scale less half a step, both signs
     - closed
   * - F4
     - trim_h left on if en falls mid-search
     - low
     - trim_h is a flip-flop set entering M4A and cleared leaving M0E or when en_s falls, and reset
       by rst_n
     - reset test (logic_reset); logic bench with en dropped in every state and rst_n mid-search
     - closed
   * - E1
     - The link takes 2.1 times a repeated full-swing wire's power; the clock pins' charge is
       counted nowhere
     - high
     - the link benches print each block's power and each clock pin's, from 0 V sources in the
       bench's copy of the link; the driver whose energy follows the data is the next step
     - link bench: power_drv_uw, power_rx_uw, power_clk_uw, power_bias_uw and the two pin figures;
       energy_vs_repeated
     - open: energy_vs_repeated in signoff/pending
   * - E2
     - The drawn receiver sets four misses and half the power: 19 fF on xp and xn, 8.3 fF on yp
       and yn
     - high
     - gl_rx re-sized for its trim (the raw offset split by device group, the cross NMOS
       lengthened, one device a trim weight) and drawn compact within 5 fF on xp and xn and 3 fF
       on yp and yn
     - trimrange (trim_range, trim_hysteresis, trim_half_unit), cal10, rx (rx_delay), trim
       (offset_trimmed) on the extracted cell; make wiring
     - see signoff/pending
   * - E3
     - 38 ps of latency margin at ss: a receiver clock 40 ps late fails
     - high
     - faster output latch and gl_clk NOR; a project row runs the link at ss_cold with the
       receiver's clock 80 ps late
     - link bench at ss_cold, skew_ps = 80 (errors_skew, latency_skew)
     - see signoff/pending
   * - E4
     - The model's receiver LSB and hysteresis are typed in
     - medium
     - the model bench measures them at its corner with a short clocked flip-point run of the
       receiver and calibrates the model receiver with them
     - model bench: rx_lsb_mv, rx_hysteresis_mv at every corner
     - closed
   * - E5
     - A tx_en arriving in clk's high phase fires a stale bit mid-cycle
     - medium
     - belongs to the driver's redesign
     - a wake bench with tx_en in each phase
     - open: drv_wake_launch in signoff/pending
   * - E6
     - CI takes 33 minutes on 8 cores
     - medium
     - a receiver of 11 trim devices a side simulates faster; every row still runs
     - CI log; doc/design-notes.md, wall times
     - see doc/design-notes.md
   * - E7
     - PRBS7 at 1.5 Gb/s fails at ss_cold: the driver's master path takes 450 ps
     - low (stretch)
     - belongs to the driver's redesign
     - link15 (rate15, stretch)
     - open: rate15_stretch in signoff/pending
   * - V1
     - The first energy split cannot close; the blocks' floors add to about 170 uW
     - high
     - budgets from a per-net ledger; the attempts on the receiver's share are recorded
     - link bench power by block (rx_power, clk_power); energy_vs_repeated
     - open: rx_power, clk_power, energy_vs_repeated in signoff/pending
   * - V2
     - Removing gl_drv's clk NMOS makes a strobed fall three levels deep
     - medium
     - belongs to the driver's redesign
     - t_drv at every corner; driver power at tt
     - open (driver)
   * - V3
     - The StrongArm had 130 ps of a 210 ps budget against 230 ps extracted
     - high
     - clk_sa stays one NOR stage; the output latch's inverters and set PMOS sized for ss_cold;
       yp and yn drawn within 3 fF
     - rx bench on the extracted cell (rx_delay); link latency at ss; the skew rows
     - see signoff/pending
   * - V4
     - A 30 fF core is not drawable with 32 unit switches, and a 9 fF side gives a 13 mV step
     - high
     - one switch and one capacitor a weight, K fingers each; xp and xn kept near 29 fF by the
       12 um pair so that the step at ff_hot stays under 4 mV
     - trimrange (step, range, hysteresis, half unit) and trim (offset_trimmed) at every corner
     - see signoff/pending
   * - V5
     - sigma_raw over range/4 at ss_hot; the input pair is a seventh of the variance
     - high
     - raw offset split by device group on the trim bench's 16 seeds: the cross NMOS lead (two
       thirds), lengthened to 0.18 um; the pair not widened
     - trim bench offset_raw (sigma) against trimrange's range at every corner
     - closed
   * - V6
     - gl_clk with its clock pin needs 162 uW for the proposed clock load, against 40
     - high
     - tail back to 10 um and output resets to 4.8 um; the NOR's static PMOS wide (40 um) and the
       clocked one narrow (14 um): 126 uW on the schematic; the remaining gap is recorded
     - link bench: power_clk_with_pin_uw (clk_power)
     - open: clk_power in signoff/pending
   * - V7
     - xp and xn alone exceed the receiver's 60 uW at any size above 21 fF a side
     - high
     - an 8 um pair was tried: the step at ff_hot reached 4.1 mV and the half unit 0.61 of a step,
       so the pair stays at 12 um; the smaller receivers tried stall at ss_cold (design notes)
     - link bench: power_rx_uw (rx_power)
     - open: rx_power in signoff/pending
   * - V8
     - clk_sa to rx_out had no margin against 180 ps before drawing
     - high
     - gl_clk's NOR re-sized (15 ps at ss_cold); the link with the receiver's clock 80 ps late is a
       row, on the extracted cell
     - link at ss_cold with skew_ps = 80; latency_trimmed at +-36 mV
     - see signoff/pending
   * - V9
     - The trim range was reported at ss_cold and ff_hot only
     - medium
     - range measured at all four corners on the schematic before drawing and on the extracted
       cell in CI
     - trimrange at every corner (trim_range)
     - closed
   * - V10
     - Single-finger weights do not scale with their weight under the kit's width offsets
     - medium
     - weight K drawn as K fingers of 0.15 um, switch and capacitor
     - trimrange (trim_half_unit, trim_lsb) and trim (offset_trimmed, 16 samples) at every corner
     - closed
   * - V11
     - cal10 on the re-sized schematic ends a code off in one wake at ss_cold and ss_hot; the trace
       does not show which decision the logic used
     - medium
     - no change to the sequence: the trace's decisions are recorded against the states in the
       design notes, and the row is judged on the extracted cell
     - cal10 at every corner (cal10_error)
     - see signoff/pending
   * - V12
     - One wrong decision at a margin m leaves 0.5 + m LSB, so cal10 needs the search's decisions
       right beyond half a step; a near-threshold decision at ss_cold is still unresolved at the
       end of the evaluation phase
     - high
     - the receiver's regeneration at ss_cold is the open item; the clocked hysteresis stays a row
       (1 LSB, 2 mV)
     - cal10 (cal10_error), trimrange (trim_hysteresis)
     - see signoff/pending
   * - V13
     - A majority of three decisions cannot remove a systematic memory between decisions
     - medium
     - the majority vote proposed for the magnitude steps was not built
     - this review
     - closed: not built
   * - V14
     - The proposed vote adds a gate level where setup had 0.009 ns of slack
     - medium
     - not built (V13); the flow's slack stands as before
     - flow bench (flow_setup)
     - closed: not built
   * - V15
     - The logic bench's model receiver cannot exercise a vote
     - low
     - not built (V13)
     - this review
     - closed: not built
   * - V16
     - The plan's sequence (4-cycle steps, 37 ns) is older than the RTL's 5-cycle steps (41 ns)
     - low
     - the datasheet and README give the RTL's sequence and the measured wake-up; the plan is not
       the project's to edit
     - link bench wakeup_ns
     - open: the plan's text
