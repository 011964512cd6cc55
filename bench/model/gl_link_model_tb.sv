//------------------------------------------------------------------------------
// gl_link_model_tb.sv   Model run on the channel bench's pattern
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module gl_link_model_tb;

  //----- parameters from the block benches -------------------------------------
  parameter real VDD      = 1.2;
  parameter real t_drv    = 70.0e-12;
  parameter real R_d      = 400.0;
  parameter real C_1      = 18.0e-15;
  parameter real C_c      = 36.3e-15;
  parameter real R_w      = 440.0;
  parameter real C_w      = 850.0e-15;
  parameter real t_sample = 620.0e-12;  // launch to sampling instant
  parameter integer bits  = 16;         // channel slots in pattern.mem
  parameter integer run   = 12;         // ones, then zeros, then ones after them
  parameter integer asleep = 0;         // 1: both outputs high before slot 0

  localparam real    period     = 1000.0;  // ps
  localparam real    first_edge = 500.0;   // ps
  localparam integer first_slot = 4;       // the clock edge of slot 0

  logic clk = 1'b0, d = 1'b0, tx_en = 1'b0;
  real  v_bp, v_bn, v_ip, v_in;
  logic pattern [0:bits];                 // the bit held before slot 0, then the slots

  gl_link_model #(
    .VDD(VDD), .t_drv(t_drv), .R_d(R_d), .C_1(C_1), .C_c(C_c), .R_w(R_w), .C_w(C_w),
    .t_step(1.0)
  ) model (
    .clk(clk), .d(d), .tx_en(tx_en), .v_bp(v_bp), .v_bn(v_bn), .v_ip(v_ip), .v_in(v_in)
  );

  //----- clock -----------------------------------------------------------------
  initial begin
    #(first_edge);
    forever begin
      clk = 1'b1;
      #(period / 2.0);
      clk = 1'b0;
      #(period / 2.0);
    end
  end

  //----- wake and data ---------------------------------------------------------
  // tx_en is in before the edge ahead of slot 0's, so that edge sends the bit the transistors held
  // before slot 0; asleep, it comes a cycle later. d moves on the clock's falling edges.
  integer slot, sampled, t;

  initial begin
    $readmemb("pattern.mem", pattern);
    #(first_edge + (first_slot - 2) * period - period / 2.0);
    tx_en = !asleep;
    #(period);
    tx_en = 1'b1;
    d = pattern[0];
    for (slot = 0; slot < bits + 3 * run; slot = slot + 1) begin
      #(period);
      if (slot < bits)
        d = pattern[slot + 1];
      else
        d = ((slot - bits) / run) % 2 == 0;
    end
  end

  //----- samples at the sampling instants --------------------------------------
  initial begin
    for (sampled = 0; sampled < bits; sampled = sampled + 1) begin
      #(first_edge + (first_slot + sampled) * period + t_sample * 1.0e12 - $realtime);
      $display("sample %0d %.6e", sampled, v_ip - v_in);
    end
  end

  //----- far end over the pattern ----------------------------------------------
  // from a period before slot 0's clock edge to a period after the last slot's, every 10 ps: time
  // from slot 0's clock edge, far end
  integer point;

  initial begin
    #(first_edge + (first_slot - 1) * period);
    for (point = 0; point <= (bits + 1) * 100; point = point + 1) begin
      $display("trace %.6e %.6e", ($realtime - first_edge - first_slot * period) * 1.0e-12, v_ip - v_in);
      #10;
    end
  end

  //----- the last step, settled from a long run --------------------------------
  // from 50 ps before the last run's edge to its end, every ps: time, near end, far end
  initial begin
    #(first_edge + (first_slot + bits + 2 * run) * period - 50.0);
    for (t = 0; t < run * 1000 - 100; t = t + 1) begin
      $display("wave %.6e %.6e %.6e", $realtime * 1.0e-12, v_bp - v_bn, v_ip - v_in);
      #1;
    end
    $finish;
  end

endmodule
