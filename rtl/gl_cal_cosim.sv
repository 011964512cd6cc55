// gl_cal_cosim: gl_cal with one input vector and one output vector, for ngspice's d_cosim.
// ngspice's vlnggen lists a Verilated module's ports in its own order, so the wrapper has exactly
// two ports. d_cosim maps its node lists MSB first: the first node of the input list is din[10]
// (cmp) and the first node of the output list is dout[11] (sat); see ip/gl_cal_io.spice.
//
//   din[0] clk     din[1] rst_n   din[2] en      din[3] cal_en   din[9:4] trim_in[5:0]   din[10] cmp
//   dout[0] clk_en dout[1] tx_en  dout[2] pre    dout[3] eq      dout[9:4] trim[5:0]
//   dout[10] ready dout[11] sat

module gl_cal_cosim (
  input  logic [10:0] din,
  output logic [11:0] dout
);

  gl_cal u_cal (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .en      (din[2]),
    .cal_en  (din[3]),
    .trim_in (din[9:4]),
    .cmp     (din[10]),
    .clk_en  (dout[0]),
    .tx_en   (dout[1]),
    .pre     (dout[2]),
    .eq      (dout[3]),
    .trim    (dout[9:4]),
    .ready   (dout[10]),
    .sat     (dout[11])
  );

endmodule
