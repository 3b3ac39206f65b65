// cal_sar with one input and one output vector for d_cosim, as vlnggen reorders single ports

module cal_sar_cosim (
  input  logic [2:0]  din,
  output logic [10:0] dout
);

  // din = {rst_n, cmp, clk}
  // dout = {cal_done, strobe_en, int_reset, ota_reset, cal, trim[5:0]}
  cal_sar core (
    .clk       (din[0]),
    .rst_n     (din[2]),
    .cmp       (din[1]),
    .trim      (dout[5:0]),
    .cal       (dout[6]),
    .ota_reset (dout[7]),
    .int_reset (dout[8]),
    .strobe_en (dout[9]),
    .cal_done  (dout[10])
  );

endmodule
