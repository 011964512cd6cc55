==============================
gomlink: design review table
==============================

The findings of the plan's design review (R1 to R11), of its second reading (C1, C2), of the review of
the first circuit (D1 to D6) and of the review of the revised receiver and calibration (F1 to F4, from a
reviewer given only the specification and the revision). Each row gives the failing case, its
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
