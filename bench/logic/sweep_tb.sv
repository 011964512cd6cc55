//------------------------------------------------------------------------------
// sweep_tb.sv   Calibration over a fine offset sweep, on the model
//------------------------------------------------------------------------------
// One gl_cal and receiver model an offset, all woken together once. The worst error is taken
// over the offsets within full scale, against the offset itself. sat is not judged within H/2 of
// its edge.

`timescale 1ps / 1ps

module sweep_tb #(
  parameter real LSB    = 1.96,              // mV
  parameter real H      = 0.75,
  parameter real V_FROM = -70.0,
  parameter real V_STEP = 0.25,
  parameter int  POINTS = 561
);

  localparam int HALF = 500;

  function automatic real offset(input int i);
    offset = V_FROM + V_STEP * i;
  endfunction

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic en    = 1'b0;
  real  v_in  = 0.0;

  always #HALF clk = ~clk;

  logic [POINTS-1:0]      clk_en, trim_h, ready, sat, cmp;
  logic [POINTS-1:0][5:0] trim;

  for (genvar i = 0; i < POINTS; i++) begin : point
    gl_cal u_cal (
      .clk(clk), .rst_n(rst_n), .en(en), .cal_en(1'b1), .trim_in(6'd0), .cmp(cmp[i]),
      .clk_en(clk_en[i]), .tx_en(), .pre(), .eq(), .trim(trim[i]), .trim_h(trim_h[i]),
      .ready(ready[i]), .sat(sat[i])
    );
    gl_rx_model #(.V_os(offset(i)), .LSB(LSB), .H(H)) u_rx (
      .clk(clk), .clk_en(clk_en[i]), .trim(trim[i]), .trim_h(trim_h[i]), .v_in(v_in), .cmp(cmp[i])
    );
  end

  function automatic real code_error(input real v_os, input logic [5:0] code);
    real shift, full, target;
    full   = 31.0 * LSB;
    shift  = (code[5] ? 1.0 : -1.0) * code[4:0] * LSB;
    target = v_os > full ? full : (v_os < -full ? -full : v_os);
    code_error = (shift > target ? shift - target : target - shift) / LSB;
  endfunction

  // within H/2 of full scale less half a step, the hysteresis decides sat
  function automatic bit near_edge(input real v_os);
    real distance;
    distance = (v_os < 0.0 ? -v_os : v_os) - 30.5 * LSB;
    near_edge = distance <= H / 2.0 && distance >= -H / 2.0;
  endfunction

  real worst, error, v_os, at;
  int  misses, sat_wrong;

  initial begin
    #(2 * HALF + 300) rst_n = 1'b1;
    @(posedge clk); #200 en = 1'b1;
    repeat (100) begin
      @(posedge clk);
      if (&ready) break;
    end
    #1;
    if (!(&ready)) begin
      $display("sweep: no ready within 100 cycles");
      $finish;
    end

    worst = 0.0; misses = 0; sat_wrong = 0; at = 0.0;
    for (int i = 0; i < POINTS; i++) begin
      v_os  = offset(i);
      error = code_error(v_os, trim[i]);
      if (error > 1.0) misses++;
      if (sat[i] !== (v_os > 30.5 * LSB || v_os < -30.5 * LSB) && !near_edge(v_os)) sat_wrong++;
      if (v_os <= 31.0 * LSB && v_os >= -31.0 * LSB && error > worst) begin
        worst = error;
        at    = v_os;
      end
      $display("point %0.2f mV trim %0d sat %b error %0.3f LSB", v_os, trim[i], sat[i], error);
    end
    $display("worst_error_lsb = %0.3f", worst);
    $display("worst_at_mv = %0.2f", at);
    $display("misses = %0d", misses);
    $display("sat_wrong = %0d", sat_wrong);
    $finish;
  end

endmodule
