//------------------------------------------------------------------------------
// gl_link_model.sv   Real-number model of the driver, forks and pair
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module gl_link_model #(
  parameter real VDD    = 1.2,       // V
  parameter real t_drv  = 70.0e-12,  // s, clk pin to out 50%
  parameter real R_d    = 400.0,     // ohm, driver output
  parameter real C_1    = 18.0e-15,  // F, driver output and fork bottom plate
  parameter real C_c    = 36.3e-15,  // F, pitchfork coupling
  parameter real R_w    = 440.0,     // ohm, one wire of the pair
  parameter real C_w    = 850.0e-15, // F, one wire in differential mode with the receiver
  parameter real t_step = 1.0        // ps, output update interval
) (
  input  logic clk,
  input  logic d,
  input  logic tx_en,
  output real  v_bp,                 // near ends, after the forks
  output real  v_bn,
  output real  v_ip,                 // far ends, at the receiver
  output real  v_in
);

  //----- link equations --------------------------------------------------------
  localparam real V_s  = VDD * C_c / (C_c + C_w);
  localparam real V_B0 = VDD * C_c / (C_c + C_w / 2.0);
  localparam real tau  = R_d * (C_1 + C_c) + R_w * C_w / 4.0;

  // The near end first meets C_c against the near half of the wire (V_B0), and the charge then
  // spreads to the far half with tau. Each wire is its settled level less a lag that decays with
  // tau; every transition adds the step V_s to both, so the responses add up.
  real level_p = VDD, level_n = VDD;
  real lag_p = 0.0, lag_n = 0.0;
  real t_edge_p = 0.0, t_edge_n = 0.0;

  function automatic real now_s();
    return $realtime * 1.0e-12;
  endfunction

  function automatic real decay(input real t_edge);
    return $exp(-(now_s() - t_edge) / tau);
  endfunction

  //----- driver ----------------------------------------------------------------
  // Asleep both outputs are high. The bit is taken at clk's rising edge and reaches the outputs
  // t_drv later; tx_en is retimed on the same edge, so the first bit leaves one cycle after it.
  logic enable = 1'b0;
  logic out_p = 1'b1, out_n = 1'b1;

  always @(posedge clk) begin
    if (enable) begin
      out_p <= #(t_drv * 1.0e12) d;
      out_n <= #(t_drv * 1.0e12) !d;
    end else begin
      out_p <= #(t_drv * 1.0e12) 1'b1;
      out_n <= #(t_drv * 1.0e12) 1'b1;
    end
    enable <= tx_en;
  end

  //----- transitions -----------------------------------------------------------
  always @(out_p) begin
    lag_p    = lag_p * decay(t_edge_p) + (out_p ? V_s : -V_s);
    level_p  = level_p + (out_p ? V_s : -V_s);
    t_edge_p = now_s();
  end

  always @(out_n) begin
    lag_n    = lag_n * decay(t_edge_n) + (out_n ? V_s : -V_s);
    level_n  = level_n + (out_n ? V_s : -V_s);
    t_edge_n = now_s();
  end

  //----- near and far ends -----------------------------------------------------
  // v_B(t) = V_s + (V_B0 - V_s) e^(-t/tau) and V_s (1 - e^(-t/tau)) after each step
  always begin
    v_ip = level_p - lag_p * decay(t_edge_p);
    v_in = level_n - lag_n * decay(t_edge_n);
    v_bp = level_p + (V_B0 - V_s) / V_s * lag_p * decay(t_edge_p);
    v_bn = level_n + (V_B0 - V_s) / V_s * lag_n * decay(t_edge_n);
    #(t_step);
  end

endmodule
