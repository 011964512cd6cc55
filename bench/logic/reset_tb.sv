// reset_tb: gl_cal's outputs are known (0 or 1) under reset and after it, whatever its inputs were.
// Reset is asserted with every input unknown (X) and the clock running, held, and released with the
// inputs random (fixed seed); then again in the middle of a calibration, and during sleep. Every
// output bit is sampled on both clock edges and between them, under reset and for 60 cycles after.
// Prints one line, "reset_unknowns = N": the number of output bits (of 13) ever seen X or Z.
// A known output bit with a wrong reset value prints a "reset_fail:" line (the script then fails).

`timescale 1ps / 1ps

module reset_tb;

  localparam int HALF = 500;           // 1 GHz clock
  localparam int NOUT = 13;

  logic       clk = 1'b0;
  logic       rst_n, en, cal_en, cmp;
  logic [5:0] trim_in;
  logic       clk_en, tx_en, pre, eq, ready, sat, trim_h;
  logic [5:0] trim;

  gl_cal dut (
    .clk(clk), .rst_n(rst_n), .en(en), .cal_en(cal_en), .trim_in(trim_in), .cmp(cmp),
    .clk_en(clk_en), .tx_en(tx_en), .pre(pre), .eq(eq), .trim(trim), .trim_h(trim_h), .ready(ready), .sat(sat)
  );

  always #HALF clk = ~clk;

  // all outputs as one vector, and the SLEEP values expected under reset
  wire [NOUT-1:0] outs     = {trim_h, sat, ready, trim, eq, pre, tx_en, clk_en};
  wire [NOUT-1:0] at_reset = {1'b0, 1'b0, 1'b0, 6'b0, 1'b0, 1'b1, 1'b0, 1'b0};

  logic [NOUT-1:0] unknown = '0;       // bits ever seen X or Z
  int              wrong   = 0;
  int              seed    = 7;
  int              samples = 0;

  // an unknown bit is counted; a known bit with the wrong value under reset is a failure
  task automatic look(input bit in_reset);
    bit bad = 1'b0;
    for (int i = 0; i < NOUT; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) unknown[i] = 1'b1;
      else if (in_reset && outs[i] !== at_reset[i]) bad = 1'b1;
    if (bad) begin
      wrong++;
      $display("reset_fail: outputs %b under reset at %0t ps, expected %b", outs, $time, at_reset);
    end
    samples++;
  endtask

  // sample at each edge (just after it) and in the middle of each half period
  task automatic watch(input int cycles, input bit in_reset);
    repeat (cycles) begin
      @(posedge clk); #1   look(in_reset);
      #(HALF/2)            look(in_reset);
      @(negedge clk); #1   look(in_reset);
      #(HALF/2)            look(in_reset);
    end
  endtask

  task automatic randomise_inputs();
    en      = $random(seed);
    cal_en  = $random(seed);
    trim_in = $random(seed);
    cmp     = $random(seed);
  endtask

  // the receiver's answer keeps changing on its own after release
  logic run_cmp = 1'b0;
  always @(negedge clk) if (run_cmp) #300 cmp = $random(seed);

  initial begin
    // 1. power-up: inputs unknown, reset asserted with the clock running
    {en, cal_en, trim_in, cmp} = 'x;
    rst_n = 1'bx;
    #10 rst_n = 1'b0;
    #1  look(1'b1);
    watch(5, 1'b1);

    // release away from a clock edge, inputs random, then run
    @(negedge clk); #(HALF/3);
    randomise_inputs();
    rst_n = 1'b1;
    #1 look(1'b0);
    run_cmp = 1'b1;
    watch(60, 1'b0);

    // 2. a wake with calibration, reset in the middle of the search (asynchronous assert)
    en = 1'b0;
    watch(5, 1'b0);
    en = 1'b1; cal_en = 1'b1;
    watch(20, 1'b0);
    #(HALF/5) rst_n = 1'b0;
    {en, cal_en, trim_in} = 'x;
    #1 look(1'b1);
    watch(4, 1'b1);
    @(posedge clk); #(HALF/2);
    randomise_inputs();
    en = 1'b1;
    rst_n = 1'b1;
    #1 look(1'b0);
    watch(60, 1'b0);

    // 3. reset from READY, released on a rising clock edge (en low)
    run_cmp = 1'b0;
    @(negedge clk); #1 rst_n = 1'b0;
    {en, cal_en, trim_in, cmp} = 'x;
    #1 look(1'b1);
    watch(3, 1'b1);
    randomise_inputs();
    en = 1'b0;
    @(posedge clk) rst_n = 1'b1;
    #1 look(1'b0);
    run_cmp = 1'b1;
    watch(60, 1'b0);

    $display("reset_unknowns = %0d", $countones(unknown));
    if (wrong != 0 || samples == 0) $display("reset_fail: %0d wrong reset values, %0d samples", wrong, samples);
    $finish;
  end

endmodule
