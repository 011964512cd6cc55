//------------------------------------------------------------------------------
// gl_rx_model.sv   Real-number model of the trimmed receiver
//------------------------------------------------------------------------------
// The decision is ideal apart from V_os, the trim and the hysteresis: no noise and no
// metastability. The trim acts at once, where the transistors need the one and a half cycles that
// gl_cal allows them.

`timescale 1ps / 1ps

module gl_rx_model #(
  parameter real V_os = 0.0,       // mV, in series with ip
  parameter real LSB  = 1.96,      // mV
  parameter real H    = 0.75,      // mV
  parameter real t_rx = 250.0      // ps, clk falling to cmp
) (
  input  logic       clk,
  input  logic       clk_en,
  input  logic [5:0] trim,
  input  logic       trim_h,
  input  real        v_in,
  output logic       cmp = 1'b0
);

  real  s, M, shift, v_th;
  logic d = 1'b0;

  // StrongArm decides on clk falling (clk_sa rising)
  always @(negedge clk)
    if (clk_en) begin
      s     = trim[5] ? 1.0 : -1.0;
      M     = trim[4:0];
      shift = s * (M - trim_h / 2.0) * LSB;

      // hysteresis: the last decision moves the threshold by H/2, towards itself for H > 0
      v_th  = shift + (d ? -H / 2.0 : H / 2.0);

      d     = (v_in + V_os > v_th);
      cmp  <= #(t_rx) d;
    end

endmodule
