// cal_sar with one input and one output vector for d_cosim, as vlnggen reorders single ports

module cal_sar_cosim (
  input  logic [2:0]  din,
  output logic [11:0] dout
);

  // din = {rst_n, cmp, clk}
  // dout = {cal_done, strobe_en, int_reset, ota_reset, cal, trim_half, trim[5:0]}
  cal_sar core (
    .clk       (din[0]),
    .rst_n     (din[2]),
    .cmp       (din[1]),
    .trim      (dout[5:0]),
    .trim_half (dout[6]),
    .cal       (dout[7]),
    .ota_reset (dout[8]),
    .int_reset (dout[9]),
    .strobe_en (dout[10]),
    .cal_done  (dout[11])
  );

endmodule
