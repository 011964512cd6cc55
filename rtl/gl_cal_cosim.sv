//------------------------------------------------------------------------------
// gl_cal_cosim.sv   gl_cal with one input and one output vector
//------------------------------------------------------------------------------
// The shim (gl_cal_shim.cpp) maps d_cosim's two node lists onto these vectors, MSB first: din[10] is
// cmp, dout[12] is trim_h (ip/gl_cal_io.spice).

module gl_cal_cosim (
  input  logic [10:0] din,
  output logic [12:0] dout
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
    .sat     (dout[11]),
    .trim_h  (dout[12])
  );

endmodule
