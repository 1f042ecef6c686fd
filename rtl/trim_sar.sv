// -----------------------------------------------------------------------------
// trim_sar.sv  successive-approximation search of the wake threshold code
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       wake,
    output logic [3:0] trim,
    output logic       det_rst,
    output logic       done,
    output logic       range_error
);

  localparam logic [2:0] RESET_CYCLES = 3'd2;
  localparam logic [2:0] WAIT_CYCLES  = 3'd6;

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    RESET  = 2'd1,
    WAIT   = 2'd2,
    FINISH = 2'd3
  } state_t;

  state_t     state;
  logic [2:0] count;
  logic [4:0] mask;
  logic       passed;
  logic       start_last;
  logic       wake_meta;
  logic       wake_sync;
  logic       start_edge;

  // ---- wake synchroniser ----------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
    end else begin
      wake_meta <= wake;
      wake_sync <= wake_meta;
    end
  end

  // ---- start edge -----------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_last <= 1'b0;
    else        start_last <= start;
  end

  assign start_edge = start && !start_last;

  // ---- search ---------------------------------------------------------------

  // The code changes one cycle after det_rst rises, so the divider switches
  // while the detector is held. mask[4] marks the first trial and an empty
  // mask the confirming trial. Through the synchroniser, the decision sees
  // WAKE as it was 4 cycles after det_rst fell.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      count       <= 3'd0;
      mask        <= 5'b00000;
      passed      <= 1'b0;
      trim        <= 4'b0000;
      det_rst     <= 1'b0;
      done        <= 1'b0;
      range_error <= 1'b0;
    end else begin
      case (state)
        IDLE, FINISH: begin
          if (start_edge) begin
            state       <= RESET;
            count       <= 3'd1;
            mask        <= 5'b10000;
            passed      <= 1'b1;
            det_rst     <= 1'b1;
            done        <= 1'b0;
            range_error <= 1'b0;
          end
        end

        RESET: begin
          if (count == 3'd1) begin
            if (mask[4]) trim <= 4'b1000;
            else         trim <= (passed ? trim : trim & ~mask[3:0]) | mask[4:1];
            mask  <= mask >> 1;
            count <= count + 3'd1;
          end else if (count == RESET_CYCLES) begin
            state   <= WAIT;
            count   <= 3'd1;
            det_rst <= 1'b0;
          end else begin
            count <= count + 3'd1;
          end
        end

        WAIT: begin
          if (count != WAIT_CYCLES) begin
            count <= count + 3'd1;
          end else if (mask == 5'b00000) begin
            state       <= FINISH;
            count       <= 3'd0;
            done        <= 1'b1;
            range_error <= (trim == 4'd0 && !wake_sync) || (trim == 4'd15 && wake_sync);
          end else begin
            state   <= RESET;
            count   <= 3'd1;
            passed  <= wake_sync;
            det_rst <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
