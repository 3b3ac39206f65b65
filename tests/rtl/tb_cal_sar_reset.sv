// Reset test for cal_sar: no output may be X or Z after reset, whatever the inputs do.
`timescale 1ns / 1ps

module tb_cal_sar_reset;

  localparam real HALF_PERIOD = 1953.125;

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic [5:0] trim;
  logic       trim_half;
  logic       cal;
  logic       ota_reset;
  logic       int_reset;
  logic       strobe_en;
  logic       cal_done;

  logic [11:0] cosim_out;
  logic [11:0] force_out;
  logic        force_en;
  logic        force_cal;
  logic        keep_word;
  logic        force_half;
  logic [5:0]  force_code;

  int unknown_outputs = 0;
  int checks = 0;
  int seed = 11;

  cal_sar dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .cmp       (cmp),
    .trim      (trim),
    .trim_half (trim_half),
    .cal       (cal),
    .ota_reset (ota_reset),
    .int_reset (int_reset),
    .strobe_en (strobe_en),
    .cal_done  (cal_done)
  );

  cal_sar_cosim cosim (
    .din  ({rst_n, cmp, clk}),
    .dout (cosim_out)
  );

  cal_sar_force forced (
    .din  ({force_en, force_cal, keep_word, force_half, force_code, rst_n, cmp, clk}),
    .dout (force_out)
  );

  // Count every unknown output bit
  task automatic check(input string where);
    logic [11:0] word;
    word = {cal_done, strobe_en, int_reset, ota_reset, cal, trim_half, trim};
    checks++;
    for (int index = 0; index < 12; index++) begin
      if ($isunknown(word[index]) || $isunknown(cosim_out[index])
          || $isunknown(force_out[index])) begin
        unknown_outputs++;
        if (unknown_outputs <= 20)
          $display("unknown output bit %0d at %0t ns (%s): %b %b %b", index, $time, where,
                   word, cosim_out, force_out);
      end
    end
  endtask

  task automatic run_clocks(input int clocks, input int cmp_mode, input string where);
    repeat (clocks) begin
      #(HALF_PERIOD) clk = 1'b1;
      cmp = cmp_mode == 0 ? 1'bx : 1'($random(seed));
      force_cal = 1'($random(seed));
      keep_word = 1'($random(seed));
      force_half = 1'($random(seed));
      force_code = 6'($random(seed));
      #1 check(where);
      #(HALF_PERIOD - 1) clk = 1'b0;
      #1 check(where);
    end
  endtask

  initial begin
    // Power-up with every input unknown, then reset with clk still unknown
    clk = 1'bx;
    cmp = 1'bx;
    rst_n = 1'bx;
    force_en = 1'b0;
    force_cal = 1'b0;
    keep_word = 1'b0;
    force_half = 1'b0;
    force_code = 6'd0;
    #10 rst_n = 1'b0;
    #1 check("reset, clk unknown");

    clk = 1'b0;
    run_clocks(4, 0, "reset, cmp unknown");
    rst_n = 1'b1;
    run_clocks(100, 0, "calibration, cmp unknown");

    rst_n = 1'b0;
    #1 check("second reset");
    run_clocks(3, 1, "reset, cmp random");
    rst_n = 1'b1;
    run_clocks(100, 1, "calibration, cmp random");

    rst_n = 1'b0;
    run_clocks(2, 1, "third reset");
    rst_n = 1'b1;
    run_clocks(50, 1, "calibration before a mid-run reset");
    rst_n = 1'b0;
    #1 check("mid-run reset");
    run_clocks(2, 0, "mid-run reset");
    rst_n = 1'b1;
    force_en = 1'b1;
    run_clocks(20, 1, "forced word");
    force_en = 1'b0;
    run_clocks(90, 1, "calibration after a mid-run reset");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
