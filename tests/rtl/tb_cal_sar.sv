// Self-checking testbench for cal_sar and its two d_cosim wrappers.
`timescale 1ns / 1ps

module tb_cal_sar;

  localparam real HALF_PERIOD = 1953.125;
  localparam int STARTUP = 32;
  localparam int DECISION = 7;
  localparam int FIRST_SETTLE = STARTUP + 6 * DECISION;
  localparam int DONE_EDGE = FIRST_SETTLE + 2;
  localparam int HOLD_CLOCKS = 24;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic [5:0] trim;
  logic       trim_half;
  logic       cal;
  logic       ota_reset;
  logic       int_reset;
  logic       strobe_en;
  logic       cal_done;

  logic        force_en = 1'b0;
  logic        force_cal = 1'b0;
  logic        keep_word = 1'b0;
  logic        force_half = 1'b0;
  logic [5:0]  force_code = 6'd0;
  logic [11:0] cosim_out;
  logic [11:0] force_out;

  real offset = 0.0;
  int  expected = 32;
  int  failures = 0;
  int  off_centre = 0;
  int  reported = 0;
  int  seed = 7;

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

  always #(HALF_PERIOD) clk = ~clk;

  // OTA1 and comparator model
  // The offset is in trim LSBs and a positive value pushes OTA1's output positive, as a
  // higher code does. The half-LSB unit on foldp lowers it by half an LSB. cmp is random
  // whenever no calibration strobe happens, so any sample taken outside the decision clock
  // shows up as a wrong code.
  function automatic real residual(input logic [5:0] code, input logic half);
    return offset + real'(code) - 32.0 - (half ? 0.5 : 0.0);
  endfunction

  always @(negedge clk) begin
    #100;
    if (cal && strobe_en)
      cmp = residual(trim, trim_half) > 0.0;
    else
      cmp = $random(seed);
  end

  // SAR result expected from the model: the highest code whose residual, half unit on, is not
  // positive
  function automatic int ideal_code(input real value);
    real code;
    code = $floor(32.5 - value);
    if (code < 0.0)
      return 0;
    if (code > 63.0)
      return 63;
    return int'(code);
  endfunction

  task automatic fail(input string what, input int edge_index, input logic [11:0] got,
                      input logic [11:0] want);
    failures++;
    if (reported < 20) begin
      reported++;
      $display("FAIL offset %0.2f edge %0d %s got %b expected %b", offset, edge_index, what,
               got, want);
    end
  endtask

  task automatic expect_bit(input string what, input int edge_index, input logic got,
                            input logic want);
    if (got !== want)
      fail(what, edge_index, got, want);
  endtask

  // Expected outputs after a given rising edge since rst_n rose (0 is before the first edge)
  task automatic check_outputs(input int edge_index);
    logic [5:0] want_trim;
    logic want_cal, want_ota_reset, want_int_reset, want_strobe, want_done;
    int decision, slot, bit_index;

    want_trim = 6'b100000;
    want_cal = 1'b1;
    want_ota_reset = 1'b1;
    want_int_reset = 1'b1;
    want_strobe = 1'b0;
    want_done = 1'b0;

    if (edge_index >= STARTUP && edge_index < FIRST_SETTLE) begin
      decision = (edge_index - STARTUP) / DECISION;
      slot = (edge_index - STARTUP) % DECISION;
      bit_index = 5 - decision;
      want_trim = 6'(expected) & (6'b111111 << (bit_index + 1));
      want_trim[bit_index] = 1'b1;
      want_ota_reset = slot < 2;
      want_int_reset = 1'b0;
      want_strobe = slot == 6;
    end else if (edge_index >= FIRST_SETTLE) begin
      want_trim = 6'(expected);
      want_cal = 1'b0;
      want_ota_reset = 1'b0;
      want_int_reset = edge_index < DONE_EDGE;
      want_strobe = 1'b1;
      want_done = edge_index >= DONE_EDGE;
    end

    if (trim !== want_trim)
      fail("trim", edge_index, trim, want_trim);
    expect_bit("cal", edge_index, cal, want_cal);
    expect_bit("trim_half", edge_index, trim_half, want_cal);
    expect_bit("ota_reset", edge_index, ota_reset, want_ota_reset);
    expect_bit("int_reset", edge_index, int_reset, want_int_reset);
    expect_bit("strobe_en", edge_index, strobe_en, want_strobe);
    expect_bit("cal_done", edge_index, cal_done, want_done);
    check_wrappers(edge_index);
  endtask

  task automatic check_wrappers(input int edge_index);
    logic [11:0] word;
    word = {cal_done, strobe_en, int_reset, ota_reset, cal, trim_half, trim};
    if (cosim_out !== word)
      fail("cal_sar_cosim dout", edge_index, cosim_out, word);
    if (force_en) begin
      word = {!force_cal, !force_cal, 1'b0, 1'b0, force_cal, force_half,
              keep_word ? trim : force_code};
      if (force_out !== word)
        fail("cal_sar_force forced dout", edge_index, force_out, word);
    end else if (force_out !== cosim_out) begin
      fail("cal_sar_force dout", edge_index, force_out, cosim_out);
    end
  endtask

  // Assert rst_n in the high half of the clock and check the reset word at once and while held
  task automatic apply_reset(input int clocks);
    @(posedge clk);
    #500 rst_n = 1'b0;
    #1 check_outputs(-1);
    repeat (clocks) begin
      @(posedge clk);
      #10 check_outputs(-1);
    end
  endtask

  // Release rst_n in the low half of the clock and follow the sequence up to last_edge
  task automatic calibrate(input real value, input int last_edge);
    offset = value;
    expected = ideal_code(value);
    @(negedge clk);
    #500 rst_n = 1'b1;
    #1 check_outputs(0);
    for (int edge_index = 1; edge_index <= last_edge; edge_index++) begin
      @(posedge clk);
      #10 check_outputs(edge_index);
    end
  endtask

  task automatic expect_forced(input string name, input logic int_reset_want, input logic done_want);
    logic [11:0] word;
    word = {done_want, 1'b1, int_reset_want, 1'b0, 1'b0, force_half, force_code};
    if (force_out !== word)
      fail(name, -3, force_out, word);
  endtask

  task automatic apply_forced_reset();
    @(posedge clk);
    #500 rst_n = 1'b0;
    #1 expect_forced("forced reset", 1'b1, 1'b0);
    @(posedge clk);
    #10 expect_forced("forced reset held", 1'b1, 1'b0);
    @(negedge clk);
    #500 rst_n = 1'b1;
    #1 expect_forced("forced release before the edge", 1'b1, 1'b0);
    @(posedge clk);
    #10 expect_forced("forced release", 1'b0, 1'b1);
    repeat (3) @(posedge clk);
    #10 expect_forced("forced conversion", 1'b0, 1'b1);
  endtask

  task automatic full_run(input real value);
    int previous;
    previous = failures;
    apply_reset(3);
    calibrate(value, DONE_EDGE + HOLD_CLOCKS);

    // held residual within half an LSB wherever the range reaches
    if (trim > 0 && trim < 63 && (residual(trim, trim_half) > 0.5 || residual(trim, trim_half) < -0.5)) begin
      off_centre++;
      fail("held residual", DONE_EDGE + HOLD_CLOCKS, trim, trim);
    end
    $display("offset %6.2f LSB  code %2d  expected %2d  held residual %5.2f LSB  %s", value, trim,
             expected, residual(trim, trim_half), failures == previous ? "pass" : "FAIL");
  endtask

  // rst_n falls from X so the reset flops see an edge at power-up
  initial begin
    #1 rst_n = 1'b0;
    #1 check_outputs(-1);

    // Both signs, zero, exact ties and codes past either end
    full_run(0.0);
    full_run(0.4);
    full_run(-0.4);
    full_run(2.0);
    full_run(5.3);
    full_run(-5.3);
    full_run(13.0);
    full_run(-17.6);
    full_run(24.8);
    full_run(-26.1);
    full_run(31.5);
    full_run(-30.5);
    full_run(31.9);
    full_run(-31.2);
    full_run(40.0);
    full_run(-45.0);
    full_run(100.0);
    full_run(-100.0);

    for (int run = 0; run < 12; run++)
      full_run(($random(seed) % 3400) / 100.0);

    // Reset in the middle of a decision, during the integrator reset and after the end
    apply_reset(2);
    calibrate(-12.3, 50);
    full_run(7.7);
    apply_reset(2);
    calibrate(20.2, FIRST_SETTLE + 1);
    full_run(-3.6);
    full_run(-3.6);

    // Forced trim word, then back to the calibrated word
    force_code = 6'd45;
    force_cal = 1'b0;
    force_en = 1'b1;
    repeat (4) @(posedge clk);
    #10 check_wrappers(-2);
    force_cal = 1'b1;
    #10 check_wrappers(-2);
    force_half = 1'b1;
    #10 check_wrappers(-2);
    force_half = 1'b0;
    force_code = 6'd3;
    #10 check_wrappers(-2);
    keep_word = 1'b1;
    #10 check_wrappers(-2);
    if (force_out[5:0] !== trim)
      fail("cal_sar_force kept word", -2, force_out[5:0], trim);
    keep_word = 1'b0;
    force_en = 1'b0;
    #10 check_wrappers(-2);

    // Forced restart: integrators held through reset and released at the next rising edge
    force_code = 6'd31;
    force_cal = 1'b0;
    force_en = 1'b1;
    apply_forced_reset();
    force_en = 1'b0;

    $display("off_centre = %0d", off_centre);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #50ms;
    $display("timeout");
    $fatal(1);
  end

endmodule
