//------------------------------------------------------------------------------
// gl_cal_tb.sv   Self-checking bench of gl_cal around the receiver model
//------------------------------------------------------------------------------

`timescale 1ps / 1ps

module gl_cal_tb;

  //------------------------------------------------------------------------------
  // Settings
  //------------------------------------------------------------------------------
  localparam int  HALF        = 500;         // 1 GHz
  localparam int  READY_LIMIT = 100;         // cycles from en
  localparam int  SHOWN       = 40;          // failure messages printed

  // fixed receiver figures from trimrange at tt and ss_cold; the model bench measures its own at
  // each corner
  localparam real LSB_TT      = 1.96;        // mV
  localparam real H_TT        = 0.75;
  localparam real LSB_SS      = 1.11;
  localparam real H_SS        = 2.0;

  localparam int  SIZES       = 19;
  localparam int  N_TT        = 2 * SIZES + 1;
  localparam int  N_SS        = 161;         // -40 to +40 mV in 0.5 mV steps

  // fixed offsets of the typical group: both signs, and exactly zero last
  function automatic real offset_size(input int i);
    case (i)
      0:  offset_size = 0.2;
      1:  offset_size = 0.5;
      2:  offset_size = 1.5;
      3:  offset_size = 3.0;
      4:  offset_size = 5.2;
      5:  offset_size = 7.3;
      6:  offset_size = 10.0;
      7:  offset_size = 15.6;
      8:  offset_size = 22.0;
      9:  offset_size = 31.4;
      10: offset_size = 40.0;
      11: offset_size = 47.7;
      12: offset_size = 55.1;
      13: offset_size = 58.0;
      14: offset_size = 59.0;
      15: offset_size = 60.5;
      16: offset_size = 62.0;
      17: offset_size = 75.0;
      18: offset_size = 120.0;
      default: offset_size = 0.0;
    endcase
  endfunction

  function automatic real offset_tt(input int i);
    if (i < SIZES)          offset_tt = offset_size(i);
    else if (i < 2 * SIZES) offset_tt = -offset_size(i - SIZES);
    else                         offset_tt = 0.0;
  endfunction

  function automatic real offset_ss(input int i);
    offset_ss = -40.0 + 0.5 * i;
  endfunction

  //------------------------------------------------------------------------------
  // Calibration logic and receiver, one pair an offset
  //------------------------------------------------------------------------------
  logic       clk     = 1'b0;
  logic       rst_n   = 1'b0;
  logic       en      = 1'b0;
  logic       cal_en  = 1'b1;
  logic [5:0] trim_in = '0;
  real        v_in    = 0.0;                 // inputs shorted by pre and eq

  always #HALF clk = ~clk;

  // The ss_cold group runs on the same inputs, is judged on its first calibration alone (misses
  // are reported, not counted as failures), and is then stopped, for run time.
  logic ss_on = 1'b1;
  wire  ss_clk = clk & ss_on;

  logic [N_TT-1:0]      clk_en, tx_en, pre, eq, trim_h, ready, sat, cmp;
  logic [N_TT-1:0][5:0] trim;

  logic [N_SS-1:0]      ss_clk_en, ss_tx_en, ss_pre, ss_eq, ss_trim_h, ss_ready, ss_sat, ss_cmp;
  logic [N_SS-1:0][5:0] ss_trim;

  for (genvar i = 0; i < N_TT; i++) begin : tt
    gl_cal u_cal (
      .clk(clk), .rst_n(rst_n), .en(en), .cal_en(cal_en), .trim_in(trim_in), .cmp(cmp[i]),
      .clk_en(clk_en[i]), .tx_en(tx_en[i]), .pre(pre[i]), .eq(eq[i]), .trim(trim[i]),
      .trim_h(trim_h[i]), .ready(ready[i]), .sat(sat[i])
    );
    gl_rx_model #(.V_os(offset_tt(i)), .LSB(LSB_TT), .H(H_TT)) u_rx (
      .clk(clk), .clk_en(clk_en[i]), .trim(trim[i]), .trim_h(trim_h[i]), .v_in(v_in), .cmp(cmp[i])
    );
  end

  for (genvar i = 0; i < N_SS; i++) begin : ss_cold
    gl_cal u_cal (
      .clk(ss_clk), .rst_n(rst_n), .en(en), .cal_en(cal_en), .trim_in(trim_in), .cmp(ss_cmp[i]),
      .clk_en(ss_clk_en[i]), .tx_en(ss_tx_en[i]), .pre(ss_pre[i]), .eq(ss_eq[i]), .trim(ss_trim[i]),
      .trim_h(ss_trim_h[i]), .ready(ss_ready[i]), .sat(ss_sat[i])
    );
    gl_rx_model #(.V_os(offset_ss(i)), .LSB(LSB_SS), .H(H_SS)) u_rx (
      .clk(ss_clk), .clk_en(ss_clk_en[i]), .trim(ss_trim[i]), .trim_h(ss_trim_h[i]), .v_in(v_in),
      .cmp(ss_cmp[i])
    );
  end

  // The vote pair has no offset, and its input is driven through the three sign decisions.
  real        vote_in = 0.0;
  logic       vote_clk_en, vote_trim_h, vote_cmp;
  logic [5:0] vote_trim;

  gl_cal u_vote_cal (
    .clk(clk), .rst_n(rst_n), .en(en), .cal_en(cal_en), .trim_in(trim_in), .cmp(vote_cmp),
    .clk_en(vote_clk_en), .tx_en(), .pre(), .eq(), .trim(vote_trim), .trim_h(vote_trim_h),
    .ready(), .sat()
  );
  gl_rx_model #(.V_os(0.0), .LSB(LSB_TT), .H(H_TT)) u_vote_rx (
    .clk(clk), .clk_en(vote_clk_en), .trim(vote_trim), .trim_h(vote_trim_h), .v_in(vote_in),
    .cmp(vote_cmp)
  );

  //------------------------------------------------------------------------------
  // Expected sequence
  //------------------------------------------------------------------------------
  // Edge n is the n-th rising edge after en rises. The synchroniser takes edges 1 and 2, so the
  // state entered at edge n is the sequence's (n - 2)-th.
  typedef enum {SLEEP, CLK_ON, PRE1, PRE2, SIGN, MAGNITUDE, RELEASE, TRANSMIT, READY} phase_t;

  localparam int FIRST_SEARCH = 6;           // SGN1
  localparam int FIRST_MAG    = 11;          // M4A
  localparam int FIRST_REL    = 36;
  localparam int FIRST_TX     = 38;
  localparam int FIRST_READY  = 40;
  localparam int SKIP         = 30;          // cycles saved when cal_en = 0

  function automatic phase_t phase_at(input int n, input bit cal);
    int m;
    m = (cal || n < FIRST_SEARCH) ? n : n + SKIP;
    if      (m <= 2)            phase_at = SLEEP;
    else if (m == 3)            phase_at = CLK_ON;
    else if (m == 4)            phase_at = PRE1;
    else if (m == 5)            phase_at = PRE2;
    else if (m <  FIRST_MAG)    phase_at = SIGN;
    else if (m <  FIRST_REL)    phase_at = MAGNITUDE;
    else if (m <  FIRST_TX)     phase_at = RELEASE;
    else if (m <  FIRST_READY)  phase_at = TRANSMIT;
    else                        phase_at = READY;
  endfunction

  function automatic string state_name(input int n, input bit cal);
    int m;
    m = (cal || n < FIRST_SEARCH) ? n : n + SKIP;
    if      (m <= 2)            state_name = "SLEEP";
    else if (m == 3)            state_name = "CLK_ON";
    else if (m == 4)            state_name = "PRE1";
    else if (m == 5)            state_name = cal ? "PRE2" : "PRE2S";
    else if (m <  FIRST_MAG)    state_name = $sformatf("SGN%0d", m - FIRST_SEARCH + 1);
    else if (m <  FIRST_REL)    state_name = $sformatf("M%0d%c", 4 - (m - FIRST_MAG) / 5,
                                                       8'd65 + (m - FIRST_MAG) % 5);
    else if (m <  FIRST_TX)     state_name = $sformatf("REL%0d", m - FIRST_REL + 1);
    else if (m <  FIRST_READY)  state_name = $sformatf("TX%0d", m - FIRST_TX + 1);
    else                        state_name = "READY";
  endfunction

  //  outputs                     clk_en pre eq tx_en ready trim_h
  function automatic logic [5:0] outputs_in(input phase_t phase);
    case (phase)
      SLEEP:     outputs_in = 6'b0_1_0_0_0_0;
      CLK_ON:    outputs_in = 6'b1_1_0_0_0_0;
      PRE1,
      PRE2,
      SIGN:      outputs_in = 6'b1_1_1_0_0_0;
      MAGNITUDE: outputs_in = 6'b1_1_1_0_0_1;
      RELEASE:   outputs_in = 6'b1_0_0_0_0_0;
      TRANSMIT:  outputs_in = 6'b1_0_0_1_0_0;
      default:   outputs_in = 6'b1_0_0_1_1_0;
    endcase
  endfunction

  function automatic logic [5:0] outputs_of(input int i);
    outputs_of = {clk_en[i], pre[i], eq[i], tx_en[i], ready[i], trim_h[i]};
  endfunction

  // error of the final code in steps, against the offset clipped to full scale
  function automatic real code_error(input real v_os, input real lsb, input logic [5:0] code);
    real shift, full, target;
    full   = 31.0 * lsb;
    shift  = (code[5] ? 1.0 : -1.0) * code[4:0] * lsb;
    target = v_os > full ? full : (v_os < -full ? -full : v_os);
    code_error = (shift > target ? shift - target : target - shift) / lsb;
  endfunction

  function automatic bit at_zero(input logic [5:0] code);
    at_zero = code[4:0] === 5'd0;
  endfunction

  // The sign and sat are judged where the hysteresis cannot decide them: the sign beyond H/2, sat
  // (beyond full scale less half a step) further than H/2 from that edge. The typical offsets all
  // lie outside the sat band.
  function automatic bit code_right(input real v_os, input real lsb, input real h,
                                    input logic [5:0] code, input logic saturated);
    real absolute, limit;
    absolute   = v_os < 0.0 ? -v_os : v_os;
    limit      = 30.5 * lsb;
    code_right = code_error(v_os, lsb, code) <= 1.0
              && (saturated === (absolute > limit)
                  || (absolute - limit <= h / 2.0 && limit - absolute <= h / 2.0))
              && (absolute <= h / 2.0 || code[5] === (v_os > 0.0));
  endfunction

  //------------------------------------------------------------------------------
  // Checks
  //------------------------------------------------------------------------------
  int                   failures  = 0;
  int                   ss_misses = 0;
  string                test      = "reset";
  logic [5:0]           applied;             // trim_in at the wake
  logic [N_TT-1:0][5:0] held;
  logic [N_TT-1:0][5:0] first;               // codes of the first calibration

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("fail: %s: %s at %0t ps", test, message, $time);
  endtask

  task automatic check_code(input int i);
    if (!code_right(offset_tt(i), LSB_TT, H_TT, trim[i], sat[i]))
      fail($sformatf("V_os %0.2f mV: trim %0d, sat %b, error %0.2f LSB",
                     offset_tt(i), trim[i], sat[i], code_error(offset_tt(i), LSB_TT, trim[i])));
  endtask

  task automatic judge_ss_cold();
    for (int i = 0; i < N_SS; i++)
      if (!code_right(offset_ss(i), LSB_SS, H_SS, ss_trim[i], ss_sat[i])) begin
        ss_misses++;
        $display("ss_cold_miss: V_os %0.2f mV: trim %0d, sat %b, error %0.2f LSB", offset_ss(i),
                 ss_trim[i], ss_sat[i], code_error(offset_ss(i), LSB_SS, ss_trim[i]));
      end
  endtask

  // one rising edge of a wake, 1 ps after it
  task automatic check_edge(input int n, input bit cal);
    phase_t phase;
    phase = phase_at(n, cal);
    for (int i = 0; i < N_TT; i++) begin
      if (outputs_of(i) !== outputs_in(phase))
        fail($sformatf("edge %0d (%s), V_os %0.2f: clk_en pre eq tx_en ready trim_h = %b, not %b",
                       n, state_name(n, cal), offset_tt(i), outputs_of(i), outputs_in(phase)));

      if (phase >= PRE1 && phase <= SIGN && cal && trim[i] !== 6'd0)
        fail($sformatf("edge %0d (%s): trim %0d, the search must start from 0",
                       n, state_name(n, cal), trim[i]));
      if (phase > CLK_ON && !cal && trim[i] !== applied)
        fail($sformatf("edge %0d (%s): trim %0d, trim_in %0d",
                       n, state_name(n, cal), trim[i], applied));

      if (phase > CLK_ON && phase < TRANSMIT && sat[i] !== 1'b0)
        fail($sformatf("edge %0d (%s): sat set before TX1", n, state_name(n, cal)));
      if (phase >= TRANSMIT && !cal && sat[i] !== 1'b0)
        fail($sformatf("edge %0d (%s): sat set with cal_en = 0", n, state_name(n, cal)));

      if (n == FIRST_READY && cal) check_code(i);
    end
  endtask

  // sign decisions of the vote pair, SGN1 first in bit 0 (none while votes is 0)
  logic [2:0] votes  = '0;
  bit         voting = 1'b0;

  task automatic drive_vote(input int n);
    if (voting && n >= FIRST_SEARCH && n < FIRST_SEARCH + 3)
      vote_in = votes[n - FIRST_SEARCH] ? 5.0 : -5.0;
    else
      vote_in = 0.0;
  endtask

  // en rises after a rising edge; edges until READY, or until the edge after which en drops
  task automatic wake(input bit cal, input int drop_at, output int last);
    int ready_at;
    ready_at = 0;
    cal_en   = cal;
    applied  = trim_in;
    @(posedge clk); #200 en = 1'b1;
    for (last = 1; last <= READY_LIMIT; last++) begin
      @(posedge clk); #1;
      check_edge(last, cal);
      drive_vote(last);
      if (ready_at == 0 && &ready) ready_at = last;
      if (last == drop_at || (ready_at != 0 && last == ready_at + 3)) break;
    end
    if (drop_at == 0 && ready_at == 0) fail($sformatf("no ready within %0d cycles", READY_LIMIT));
  endtask

  // en drops 200 ps after edge n, the state runs on through the synchroniser, then SLEEP at once
  task automatic sleep(input int n, input bit cal, input int cycles);
    #199 en = 1'b0;
    @(posedge clk); #1 check_edge(n + 1, cal);
    @(posedge clk); #1 check_edge(n + 2, cal);
    for (int k = 0; k < cycles; k++) begin
      @(posedge clk); #1;
      for (int i = 0; i < N_TT; i++) begin
        if (k == 0) held[i] = trim[i];
        if (outputs_of(i) !== outputs_in(SLEEP))
          fail($sformatf("asleep %0d cycles after %s: clk_en pre eq tx_en ready trim_h = %b",
                         k + 1, state_name(n + 2, cal), outputs_of(i)));
        if (trim[i] !== held[i])
          fail($sformatf("asleep: trim %0d changed from %0d", trim[i], held[i]));
      end
    end
  endtask

  task automatic check_reset();
    for (int i = 0; i < N_TT; i++)
      if (outputs_of(i) !== outputs_in(SLEEP) || trim[i] !== 6'd0 || sat[i] !== 1'b0)
        fail($sformatf("under reset: outputs %b, trim %0d, sat %b",
                       outputs_of(i), trim[i], sat[i]));
  endtask

  //------------------------------------------------------------------------------
  // Tests
  //------------------------------------------------------------------------------
  int last;

  initial begin
    #(2 * HALF + 300) rst_n = 1'b1;
    #1 check_reset();

    // first calibration: every offset, and the ss_cold group
    test = "first wake";
    wake(1'b1, 0, last);
    judge_ss_cold();
    @(negedge clk) #1 ss_on = 1'b0;
    for (int i = 0; i < N_TT; i++) first[i] = trim[i];
    sleep(last, 1'b1, 10);

    // second wake: from zero again, to the same code (or magnitude 0 again, with either sign)
    test = "second wake";
    wake(1'b1, 0, last);
    for (int i = 0; i < N_TT; i++)
      if (trim[i] !== first[i] && !(at_zero(trim[i]) && at_zero(first[i])))
        fail($sformatf("V_os %0.2f: trim %0d, first wake %0d", offset_tt(i), trim[i], first[i]));
    sleep(last, 1'b1, 10);

    // en dropped in every state, each drop followed by a whole wake
    for (int cal = 1; cal >= 0; cal--) begin
      trim_in = cal ? 6'd0 : 6'd45;
      for (int d = 1; d <= (cal ? FIRST_READY - 2 : FIRST_READY - SKIP - 2); d++) begin
        test = $sformatf("en dropped, cal_en %0d, in %s", cal, state_name(d + 2, cal));
        wake(cal, d, last);
        sleep(last, cal, 5);
        wake(cal, 0, last);
        sleep(last, cal, 3);
      end
    end

    // sign: majority of three decisions, each order
    voting = 1'b1;
    for (int v = 0; v < 8; v++) begin
      bit majority;
      votes    = v;
      majority = (votes[0] & votes[1]) | (votes[0] & votes[2]) | (votes[1] & votes[2]);
      test     = $sformatf("sign decisions %b (SGN3 to SGN1)", votes);
      wake(1'b1, 0, last);
      if (vote_trim[5] !== majority)
        fail($sformatf("trim %0d, sign %b expected", vote_trim, majority));
      sleep(last, 1'b1, 3);
    end
    voting = 1'b0;

    // rst_n in the middle of the search, and in READY
    for (int r = 0; r < 2; r++) begin
      test = r ? "rst_n in READY" : "rst_n mid-search";
      trim_in = 6'd0;
      wake(1'b1, r ? 0 : 20, last);
      #299 rst_n = 1'b0;
      #1 check_reset();
      en = 1'b0;
      repeat (3) @(posedge clk);
      #1 check_reset();
      #(HALF) rst_n = 1'b1;
      repeat (3) @(posedge clk);
      #1 check_reset();
      wake(1'b1, 0, last);
      sleep(last, 1'b1, 3);
    end

    // cal_en = 0: trim_in applied, no search; trim_in is sampled asleep and not after
    for (int t = 0; t < 7; t++) begin
      logic [5:0] value;
      case (t)
        0: value = 6'd0;    1: value = 6'd41;   2: value = 6'd63;   3: value = 6'd31;
        4: value = 6'd32;   5: value = 6'd21;   default: value = 6'd10;
      endcase
      test    = $sformatf("cal_en 0, trim_in %0d", value);
      trim_in = value;
      fork
        wake(1'b0, 0, last);
        begin
          repeat (6) @(posedge clk);
          #300 trim_in = ~value;
        end
      join
      trim_in = value;
      sleep(last, 1'b0, 3);
    end

    // back to calibration
    test    = "cal_en 1 after cal_en 0";
    trim_in = 6'd0;
    wake(1'b1, 0, last);
    sleep(last, 1'b1, 3);

    $display("ss_cold_misses = %0d", ss_misses);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung sequence ends with no result line
  initial begin
    #(200_000 * 2 * HALF);
    $display("fail: watchdog at %0t ps", $time);
    $finish;
  end

endmodule
