// Simulation wrapper for benches that hold a trim word, not part of the synthesised logic.

module cal_sar_force (
  input  logic [12:0] din,
  output logic [11:0] dout
);

  // din = {force_en, force_cal, keep_word, half, code[5:0], rst_n, cmp, clk}
  // dout = {cal_done, strobe_en, int_reset, ota_reset, cal, trim_half, trim[5:0]}
  // The low three input bits match cal_sar_cosim, so a deck can swap the two wrappers.
  // With keep_word set, a forced run holds the word that cal_sar itself found. The half-LSB
  // unit is always forced from its own input, so a bench can hold cal with the unit off.
  // A forced run that converts starts from reset: rst_n low holds both integrators, and they
  // are released at the first rising clock edge after rst_n rises, as at the end of calibration.
  logic       force_en;
  logic       force_cal;
  logic       keep_word;
  logic       half;
  logic [5:0] code;
  logic [5:0] trim;
  logic       trim_half;
  logic       cal;
  logic       ota_reset;
  logic       int_reset;
  logic       strobe_en;
  logic       cal_done;
  logic       restart;

  assign force_en = din[12];
  assign force_cal = din[11];
  assign keep_word = din[10];
  assign half = din[9];
  assign code = din[8:3];

  cal_sar core (
    .clk       (din[0]),
    .rst_n     (din[2]),
    .cmp       (din[1]),
    .trim      (trim),
    .trim_half (trim_half),
    .cal       (cal),
    .ota_reset (ota_reset),
    .int_reset (int_reset),
    .strobe_en (strobe_en),
    .cal_done  (cal_done)
  );

  always_ff @(posedge din[0] or negedge din[2]) begin
    if (!din[2])
      restart <= 1'b1;
    else
      restart <= 1'b0;
  end

  always_comb begin
    if (force_en)
      dout = {!force_cal && !restart, !force_cal, !force_cal && restart, 1'b0, force_cal, half,
              keep_word ? trim : code};
    else
      dout = {cal_done, strobe_en, int_reset, ota_reset, cal, trim_half, trim};
  end

endmodule
