//------------------------------------------------------------------------------
// gl_cal.sv   Start-up calibration sequencer of the receiver
//------------------------------------------------------------------------------
// The trim changes on a rising edge R0 and the receiver decides one and a half cycles later, on
// the falling edge that follows R1: the switched loads turned on at R0 have then gone through a
// whole decision and reset, as they will in every later cycle. cmp is captured on the next falling
// edge and retimed onto a rising edge with no logic between, so the block's one half-cycle path
// holds no gate. During the magnitude search trim_h switches on a half-step unit on the side opposite
// the sign, so the search ends at the code nearest the offset rather than the one below it; sat then
// means the offset lies beyond full scale less that half step. Next-state logic is one-hot and at
// most three gate levels deep, for 1 GHz in the slow library.
//
//   state    cycles  clk_en pre eq tx_en ready  trim
//   SLEEP    -       0      1   0  0     0      held
//   CLK_ON   1       1      1   0  0     0      held
//   PRE1     1       1      1   1  0     0      0, or trim_in when cal_en = 0
//   PRE2     1       1      1   1  0     0      0 (PRE2S instead when cal_en = 0)
//   SGN1-5   5       1      1   1  0     0      trim[5] = majority of three decisions
//   Mk A-E   5 x 5   1      1   1  0     0      k = 4..0: trim[k] set entering A, decision in B,
//                                               cleared leaving E if the decision flipped; trim_h
//                                               on throughout
//   REL1-2   2       1      0   0  0     0      final
//   TX1-2    2       1      0   0  1     0      final; sat valid from TX1
//   READY    -       1      0   0  1     1      final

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
  output logic       trim_h,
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
  localparam int I_M4A   = 10;   // step k (4..0): A to E at I_M4A + 5*(4-k) + 0..4
  localparam int I_M0E   = 34;
  localparam int I_REL1  = 35;
  localparam int I_REL2  = 36;
  localparam int I_TX1   = 37;
  localparam int I_TX2   = 38;
  localparam int I_READY = 39;
  localparam int NS      = 40;

  localparam logic [NS-1:0] ONE = 1;

  // Explicit one-hot encoding of every state
  typedef enum logic [NS-1:0] {
    SLEEP = ONE << I_SLEEP,
    CLKON = ONE << I_CLKON,
    PRE1  = ONE << I_PRE1,
    PRE2  = ONE << I_PRE2,
    PRE2S = ONE << I_PRE2S,
    SGN1  = ONE << 5,  SGN2 = ONE << 6,  SGN3 = ONE << 7,  SGN4 = ONE << 8,  SGN5 = ONE << I_SGN5,
    M4A   = ONE << 10, M4B  = ONE << 11, M4C  = ONE << 12, M4D  = ONE << 13, M4E  = ONE << 14,
    M3A   = ONE << 15, M3B  = ONE << 16, M3C  = ONE << 17, M3D  = ONE << 18, M3E  = ONE << 19,
    M2A   = ONE << 20, M2B  = ONE << 21, M2C  = ONE << 22, M2D  = ONE << 23, M2E  = ONE << 24,
    M1A   = ONE << 25, M1B  = ONE << 26, M1C  = ONE << 27, M1D  = ONE << 28, M1E  = ONE << 29,
    M0A   = ONE << 30, M0B  = ONE << 31, M0C  = ONE << 32, M0D  = ONE << 33, M0E  = ONE << I_M0E,
    REL1  = ONE << I_REL1,
    REL2  = ONE << I_REL2,
    TX1   = ONE << I_TX1,
    TX2   = ONE << I_TX2,
    READY = ONE << I_READY
  } state_t;

  state_t          st;
  logic [NS-1:0]   st_n;

  logic            en_s1, en_s;        // two-flop synchroniser of en
  logic            en_d;               // en_s one cycle late
  // wake equals st[CLK_ON] but is built from en_d rather than st[SLEEP], so that synthesis keeps it a
  // flop of its own and the trim loads' fan-out stays off the state register
  logic            wake;
  logic            cal_r;              // cal_en, sampled while asleep
  logic [5:0]      tl;                 // trim loaded on waking: 0, or trim_in when cal_en = 0
  logic            cmp_n;              // cmp captured on clk's falling edge
  logic            cmp_r;              // cmp_n retimed on the rising edge (no logic between)
  logic            v1;                 // cmp_r one cycle late
  logic            a2, o2;             // AND and OR of two successive decisions
  logic            keep;               // the last decision equals the sign: keep the bit
  logic            full;               // magnitude 31
  logic            rel;                // the inputs are released at the next edge
  logic            clk_en_n, tx_en_n, pre_n, eq_n, ready_n, sat_n, cal_n, trim_h_n;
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
    for (int i = I_SGN1 + 1; i <= I_M0E; i++)
      st_n[i] = en_s & st[i-1];
    st_n[I_REL1]  = en_s & (st[I_M0E] | st[I_PRE2S]);
    st_n[I_REL2]  = en_s & st[I_REL1];
    st_n[I_TX1]   = en_s & st[I_REL2];
    st_n[I_TX2]   = en_s & st[I_TX1];
    st_n[I_READY] = en_s & (st[I_TX2] | st[I_READY]);
  end

  // ---- outputs and data: sums of products of exclusive (one-hot) state bits ----
  always_comb begin
    rel      = st[I_M0E] | st[I_PRE2S];

    clk_en_n = en_s;                                  // on in every state but SLEEP
    pre_n    = ~en_s | (pre & ~rel);                  // on until released, on again asleep
    eq_n     = en_s & (st[I_CLKON] | (eq & ~rel));    // on from PRE1 until released
    tx_en_n  = en_s & (st[I_REL2] | tx_en);           // on from TX1
    ready_n  = en_s & (st[I_TX2] | ready);            // on from READY until en falls
    trim_h_n = en_s & (st[I_SGN5] | (trim_h & ~st[I_M0E]));  // on from M4A through M0E

    // static settings, sampled while asleep
    cal_n    = st[I_SLEEP] ? cal_en : cal_r;
    tl_n     = st[I_SLEEP] ? (cal_en ? 6'b0 : trim_in) : tl;

    // trim[5]: loaded at CLK_ON; at SGN5 -> M4A the majority of the decisions made in SGN1, SGN2,
    // SGN3, which reach cmp_r in SGN3, SGN4, SGN5: a2 and o2 hold the first two
    trim_n[5] = st[I_SGN5] ? (a2 | (o2 & cmp_r)) : (wake ? tl[5] : trim[5]);

    // trim[k]: loaded at CLK_ON; set entering step k's A (from SGN5, or the E of step k+1); kept or
    // cleared leaving step k's E, by the decision made in B
    for (int k = 0; k < 5; k++)
      trim_n[k] = st[I_M4A + 5*(4-k) + 4] ? keep
                : (st[I_M4A + 5*(4-k) - 1] | (wake ? tl[k] : trim[k]));

    // sat: the search ended at magnitude 31; set at REL2 -> TX1, cleared on every wake
    sat_n = (st[I_REL2] & full & cal_r) | (sat & ~wake);
  end

  // ---- rising-edge flip-flops ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_s1  <= 1'b0;
      en_s   <= 1'b0;
      en_d   <= 1'b0;
      wake   <= 1'b0;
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
      trim_h <= 1'b0;
      sat    <= 1'b0;
    end else begin
      en_s1  <= en;
      en_s   <= en_s1;
      en_d   <= en_s;
      wake   <= en_s & ~en_d;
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
      trim_h <= trim_h_n;
      sat    <= sat_n;
    end
  end

  // ---- falling-edge capture of the receiver's decision ----
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) cmp_n <= 1'b0;
    else        cmp_n <= cmp;
  end

endmodule
