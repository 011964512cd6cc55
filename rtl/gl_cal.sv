// gl_cal: start-up calibration sequencer of the gomlink receiver (rx end, on vdd_d).
//
// On en it turns the receiver's clock on, precharges and shorts the receiver inputs, finds the
// StrongArm's offset trim by successive approximation (sign, then 5 magnitude bits MSB first),
// releases the inputs, enables the far driver and raises ready. Every output is a flip-flop's Q:
// no decoded output, no glitch, and clk_en changes only on clk's rising edge (while clk is high),
// so the analog gate clk_sa = NOR(clk, not clk_en) never sees a runt pulse.
//
// Ports
//   clk          1 GHz, rising edge for all state; falling edge for the cmp capture
//   rst_n        asynchronous, active low: SLEEP, trim 0, sat 0
//   en           asynchronous wake request, synchronised by two flip-flops (en_s)
//   cal_en       1: search the trim; 0: apply trim_in (test, fast wake). Static: sampled while asleep
//   trim_in[5:0] trim applied when cal_en = 0. Static: sampled while asleep
//   cmp          receiver decision rx_out (1: ip > in), captured on clk's falling edge
//   clk_en       clock gate enable for gl_clk
//   tx_en        far driver enable (retimed again at gl_drv)
//   pre, eq      receiver input precharge and input short
//   trim[5:0]    trim[5] sign, trim[4:0] magnitude. trim[5] = 1 with magnitude m raises the
//                decision threshold by about m LSB (pushes decisions toward 0); trim[5] = 0 lowers it
//   ready        link usable; stays high until en falls
//   sat          the search ended at full scale: magnitude 31, the LSB decision still equal to the sign
//
// One decision. The trim changes on a rising edge R0; the receiver decides on the falling edge F0
// (R0 + 0.5 cycle) and rx_out is valid a few hundred ps later. cmp_n, a falling-edge flip-flop,
// captures it at F1 = R0 + 1.5 cycles. cmp_r retimes cmp_n onto the rising edge R2 with no gate between
// the two, so the block's one half-cycle path holds no logic. keep = (cmp_r == trim[5]) is registered
// at R3 and the trim bit takes it at R4. Sign: cmp_r holds the decisions of SGN1, SGN2, SGN3 during
// SGN3, SGN4, SGN5; v1, a2 = AND and o2 = OR of the first two are registered on the way, and trim[5]
// takes a2 | (o2 & cmp_r), the majority, at the SGN5 -> M4A edge.
//
// Sequence (cycles of clk). E0 is the rising edge that enters CLK_ON: the third rising edge after en
// rises, two for the synchroniser. en_s falling sends every state to SLEEP at the next edge; trim and
// sat then hold until the next wake, which loads the trim again (0 when searching).
//
//   state    cycles  clk_en pre eq tx_en ready  trim                                    entered at
//   SLEEP    -       0      1   0  0     0      held (0 out of reset)                   en_s = 0
//   CLK_ON   1       1      1   0  0     0      held                                    E0
//   PRE1     1       1      1   1  0     0      0, or trim_in when cal_en = 0           E1
//   PRE2     1       1      1   1  0     0      0 (PRE2S instead when cal_en = 0)       E2
//   SGN1-5   5       1      1   1  0     0      0; trim[5] = majority at the end        E3
//   Mk A-D   5 x 4   1      1   1  0     0      k = 4..0: trim[k] set entering A; the   E8 + 4(4-k)
//                                               decision made in A is compared with
//                                               trim[5] in D; leaving D trim[k] is
//                                               cleared if they differ (flipped)
//   REL1-2   2       1      0   0  0     0      final (trim[0] resolved entering REL1)  E28 (PRE2S: E3)
//   TX1-2    2       1      0   0  1     0      final; sat valid from TX1               E30 (PRE2S: E5)
//   READY    -       1      0   0  1     1      final                                   E32 (PRE2S: E7)
//
//   ready rises at E32: 34 to 35 cycles after en (9 to 10 with cal_en = 0).
//
// Logic depth. One-hot states, each bit en_s AND its predecessor; outputs are set/clear flip-flops;
// each trim bit is a sum of four products of at most three literals (load at CLK_ON, set, keep or
// clear, hold); the flip test, the majority's halves and the magnitude-31 test are registered a cycle
// ahead. At most two gate levels ahead of every flip-flop, for 1 GHz in the slow library.

module gl_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cal_en,
  input  logic [5:0] trim_in,
  input  logic       cmp,
  output logic       clk_en,
  output logic       tx_en,
  output logic       pre,
  output logic       eq,
  output logic [5:0] trim,
  output logic       ready,
  output logic       sat
);

  // State bit positions (one bit a state)
  localparam int I_SLEEP = 0;
  localparam int I_CLKON = 1;
  localparam int I_PRE1  = 2;
  localparam int I_PRE2  = 3;    // pre, eq, then the search
  localparam int I_PRE2S = 4;    // pre, eq, then release: the search skipped (cal_en = 0)
  localparam int I_SGN1  = 5;    // SGN1..SGN5 at 5..9
  localparam int I_SGN5  = 9;
  localparam int I_M4A   = 10;   // step k (4..0): A, B, C, D at I_M4A + 4*(4-k) + 0..3
  localparam int I_M0D   = 29;
  localparam int I_REL1  = 30;
  localparam int I_REL2  = 31;
  localparam int I_TX1   = 32;
  localparam int I_TX2   = 33;
  localparam int I_READY = 34;
  localparam int NS      = 35;

  localparam logic [NS-1:0] ONE = 1;

  // Explicit one-hot encoding of every state
  typedef enum logic [NS-1:0] {
    SLEEP = ONE << I_SLEEP,
    CLKON = ONE << I_CLKON,
    PRE1  = ONE << I_PRE1,
    PRE2  = ONE << I_PRE2,
    PRE2S = ONE << I_PRE2S,
    SGN1  = ONE << 5,  SGN2 = ONE << 6,  SGN3 = ONE << 7,  SGN4 = ONE << 8,  SGN5 = ONE << I_SGN5,
    M4A   = ONE << 10, M4B  = ONE << 11, M4C  = ONE << 12, M4D  = ONE << 13,
    M3A   = ONE << 14, M3B  = ONE << 15, M3C  = ONE << 16, M3D  = ONE << 17,
    M2A   = ONE << 18, M2B  = ONE << 19, M2C  = ONE << 20, M2D  = ONE << 21,
    M1A   = ONE << 22, M1B  = ONE << 23, M1C  = ONE << 24, M1D  = ONE << 25,
    M0A   = ONE << 26, M0B  = ONE << 27, M0C  = ONE << 28, M0D  = ONE << I_M0D,
    REL1  = ONE << I_REL1,
    REL2  = ONE << I_REL2,
    TX1   = ONE << I_TX1,
    TX2   = ONE << I_TX2,
    READY = ONE << I_READY
  } state_t;

  state_t          st;
  logic [NS-1:0]   st_n;

  logic            en_s1, en_s;        // two-flop synchroniser of en
  logic            cal_r;              // cal_en, sampled while asleep
  logic [5:0]      tl;                 // trim loaded on waking: 0, or trim_in when cal_en = 0
  logic            cmp_n;              // cmp captured on clk's falling edge
  logic            cmp_r;              // cmp_n retimed on the rising edge (no logic between)
  logic            v1;                 // cmp_r one cycle late
  logic            a2, o2;             // AND and OR of two successive decisions
  logic            keep;               // the last decision equals the sign: keep the bit
  logic            full;               // magnitude 31
  logic            rel;                // the inputs are released at the next edge
  logic            clk_en_n, tx_en_n, pre_n, eq_n, ready_n, sat_n, cal_n;
  logic [5:0]      trim_n, tl_n;

  // ---- next state: one-hot, each bit en_s AND its predecessor ----
  always_comb begin
    st_n = '0;
    st_n[I_SLEEP] = ~en_s;
    st_n[I_CLKON] = en_s & st[I_SLEEP];
    st_n[I_PRE1]  = en_s & st[I_CLKON];
    st_n[I_PRE2]  = en_s & st[I_PRE1] & cal_r;
    st_n[I_PRE2S] = en_s & st[I_PRE1] & ~cal_r;
    st_n[I_SGN1]  = en_s & st[I_PRE2];
    for (int i = I_SGN1 + 1; i <= I_M0D; i++)
      st_n[i] = en_s & st[i-1];
    st_n[I_REL1]  = en_s & (st[I_M0D] | st[I_PRE2S]);
    st_n[I_REL2]  = en_s & st[I_REL1];
    st_n[I_TX1]   = en_s & st[I_REL2];
    st_n[I_TX2]   = en_s & st[I_TX1];
    st_n[I_READY] = en_s & (st[I_TX2] | st[I_READY]);
  end

  // ---- outputs and data: sums of products of exclusive (one-hot) state bits ----
  always_comb begin
    rel      = st[I_M0D] | st[I_PRE2S];

    clk_en_n = en_s;                                  // on in every state but SLEEP
    pre_n    = ~en_s | (pre & ~rel);                  // on until released, on again asleep
    eq_n     = en_s & (st[I_CLKON] | (eq & ~rel));    // on from PRE1 until released
    tx_en_n  = en_s & (st[I_REL2] | tx_en);           // on from TX1
    ready_n  = en_s & (st[I_TX2] | ready);            // on from READY until en falls

    // static settings, sampled while asleep
    cal_n    = st[I_SLEEP] ? cal_en : cal_r;
    tl_n     = st[I_SLEEP] ? (cal_en ? 6'b0 : trim_in) : tl;

    // trim[5]: loaded at CLK_ON; at SGN5 -> M4A the majority of the decisions made in SGN1, SGN2,
    // SGN3, which reach cmp_r in SGN3, SGN4, SGN5: a2 and o2 hold the first two
    trim_n[5] = (st[I_CLKON] & tl[5])
              | (st[I_SGN5] & a2)
              | (st[I_SGN5] & o2 & cmp_r)
              | (trim[5] & ~st[I_CLKON] & ~st[I_SGN5]);

    // trim[k]: loaded at CLK_ON; set entering step k's A (from SGN5, or the D of step k+1); kept or
    // cleared leaving step k's D, by the decision made in A
    for (int k = 0; k < 5; k++)
      trim_n[k] = (st[I_CLKON] & tl[k])
                | st[I_M4A + 4*(4-k) - 1]
                | (st[I_M4A + 4*(4-k) + 3] & keep)
                | (trim[k] & ~st[I_CLKON] & ~st[I_M4A + 4*(4-k) + 3]);

    // sat: the search ended at magnitude 31; set at REL2 -> TX1, cleared on every wake
    sat_n = (st[I_REL2] & full & cal_r) | (sat & ~st[I_CLKON]);
  end

  // ---- rising-edge flip-flops ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_s1  <= 1'b0;
      en_s   <= 1'b0;
      st     <= SLEEP;
      cal_r  <= 1'b0;
      tl     <= '0;
      cmp_r  <= 1'b0;
      v1     <= 1'b0;
      a2     <= 1'b0;
      o2     <= 1'b0;
      keep   <= 1'b0;
      full   <= 1'b0;
      clk_en <= 1'b0;
      pre    <= 1'b1;
      eq     <= 1'b0;
      tx_en  <= 1'b0;
      ready  <= 1'b0;
      trim   <= '0;
      sat    <= 1'b0;
    end else begin
      en_s1  <= en;
      en_s   <= en_s1;
      st     <= state_t'(st_n);
      cal_r  <= cal_n;
      tl     <= tl_n;
      cmp_r  <= cmp_n;
      v1     <= cmp_r;
      a2     <= v1 & cmp_r;
      o2     <= v1 | cmp_r;
      keep   <= ~(cmp_r ^ trim[5]);
      full   <= &trim[4:0];
      clk_en <= clk_en_n;
      pre    <= pre_n;
      eq     <= eq_n;
      tx_en  <= tx_en_n;
      ready  <= ready_n;
      trim   <= trim_n;
      sat    <= sat_n;
    end
  end

  // ---- falling-edge capture of the receiver's decision ----
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) cmp_n <= 1'b0;
    else        cmp_n <= cmp;
  end

endmodule
