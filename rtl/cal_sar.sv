// Power-up calibration of OTA1's offset trim.
// After reset we wait 32 clocks for the bias and both common-mode loops, then set the 6-bit trim
// code by successive approximation, MSB first, in 7 clocks per bit (2 with OTA1 reset, 4 open
// loop, 1 strobe). A comparator result of 1 means the code is too high, so the trial bit is
// cleared. int_reset holds both integrators through the wait, is released for the search (it
// shorts OTA1's outputs), and returns for two clocks with the loop closed before cal_done holds
// the word until the next reset. trim_half keeps one half-LSB unit of the DAC on through the
// search and drops it with cal, so the held word sits half an LSB above the word last tested and
// the residual is centred on zero rather than up to one LSB on one side.

module cal_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] trim,
  output logic       trim_half,
  output logic       cal,
  output logic       ota_reset,
  output logic       int_reset,
  output logic       strobe_en,
  output logic       cal_done
);

  // Clock counts
  localparam int STARTUP_CLOCKS = 32;
  localparam int SYNC_CLOCKS = 2;
  localparam int RESET_SLOTS = 2;
  localparam int STROBE_SLOT = 6;
  localparam int SETTLE_CLOCKS = 2;

  // States
  localparam logic [1:0] WAIT = 2'd0;
  localparam logic [1:0] DECIDE = 2'd1;
  localparam logic [1:0] SETTLE = 2'd2;
  localparam logic [1:0] DONE = 2'd3;

  logic [1:0] sync;
  logic       running;
  logic [1:0] state;
  logic [4:0] count;
  logic [5:0] pointer;

  // Reset synchroniser
  // Every other flop holds its reset value until running rises, so only these two
  // see rst_n released close to a clock edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};
  end

  assign running = sync[1];
  assign trim_half = cal;

  // Sequencer and SAR register
  // The synchroniser uses the first two start-up clocks, so count starts at 2 and
  // the first decision begins at edge 32 after release.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= WAIT;
      count     <= 5'(SYNC_CLOCKS);
      pointer   <= 6'b100000;
      trim      <= 6'b100000;
      cal       <= 1'b1;
      ota_reset <= 1'b1;
      int_reset <= 1'b1;
      strobe_en <= 1'b0;
      cal_done  <= 1'b0;
    end else if (running) begin
      case (state)
        WAIT: begin
          count <= count + 5'd1;
          if (count == 5'(STARTUP_CLOCKS - 1)) begin
            state     <= DECIDE;
            count     <= 5'd0;
            int_reset <= 1'b0;
          end
        end

        DECIDE: begin
          count <= count + 5'd1;
          if (count == 5'(RESET_SLOTS - 1))
            ota_reset <= 1'b0;
          if (count == 5'(STROBE_SLOT - 1))
            strobe_en <= 1'b1;

          if (count == 5'(STROBE_SLOT)) begin
            // An unknown cmp keeps the bit in simulation, as the real flop settles either way.
            if (cmp)
              trim <= (trim & ~pointer) | (pointer >> 1);
            else
              trim <= trim | (pointer >> 1);
            pointer   <= pointer >> 1;
            count     <= 5'd0;
            strobe_en <= 1'b0;
            ota_reset <= 1'b1;

            if (pointer[0]) begin
              state     <= SETTLE;
              cal       <= 1'b0;
              ota_reset <= 1'b0;
              int_reset <= 1'b1;
              strobe_en <= 1'b1;
            end
          end
        end

        SETTLE: begin
          count <= count + 5'd1;
          if (count == 5'(SETTLE_CLOCKS - 1)) begin
            state     <= DONE;
            int_reset <= 1'b0;
            cal_done  <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
