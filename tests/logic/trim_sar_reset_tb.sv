// -----------------------------------------------------------------------------
// trim_sar_reset_tb.sv  unknown outputs of the trim search after reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_sar_reset_tb;

  localparam real PERIOD_NS = 1000.0;

  logic       clk   = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       wake  = 1'b0;
  logic [3:0] trim;
  logic       det_rst;
  logic       done;
  logic       range_error;

  int unknown_outputs = 0;
  int checks          = 0;

  trim_sar dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .start      (start),
      .wake       (wake),
      .trim       (trim),
      .det_rst    (det_rst),
      .done       (done),
      .range_error(range_error)
  );

  always #(PERIOD_NS / 2.0) clk = !clk;

  // Counts every output bit that is x or z, one bit at a time.
  task automatic check(input string phase);
    logic [6:0] outputs;
    int         count;

    outputs = {trim, det_rst, done, range_error};
    count   = 0;
    for (int i = 0; i < 7; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    if (count > 0) $display("UNKNOWN %s: trim=%b det_rst=%b done=%b range_error=%b", phase, trim, det_rst,
                            done, range_error);
    unknown_outputs += count;
    checks++;
  endtask

  // ---- cases ----------------------------------------------------------------

  initial begin
    // reset from power-up, before any clock edge
    rst_n = 1'b0;
    #1 check("reset before the first clock edge");
    repeat (3) begin
      @(negedge clk);
      check("reset held with the clock running");
    end

    // idle after release, wake left unknown
    rst_n = 1'b1;
    wake  = 1'bx;
    #1 check("release");
    repeat (10) begin
      @(negedge clk);
      check("idle after reset");
    end

    // reset in the middle of a search
    wake = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (13) @(negedge clk);
    #200 rst_n = 1'b0;
    #1 check("reset in a search");
    repeat (2) begin
      @(negedge clk);
      check("reset held in a search");
    end
    rst_n = 1'b1;
    repeat (5) begin
      @(negedge clk);
      check("idle after a reset in a search");
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset test finished");
    $finish;
  end

endmodule
