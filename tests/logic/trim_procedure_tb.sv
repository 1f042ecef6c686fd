// -----------------------------------------------------------------------------
// trim_procedure_tb.sv  one trim search for the Python procedure check
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_procedure_tb;

  localparam real PERIOD_NS     = 1000.0;
  localparam int  SEARCH_CYCLES = 45;
  localparam int  TRIALS        = 5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       wake;
  logic [3:0] trim;
  logic       det_rst;
  logic       done;
  logic       range_error;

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

  detector_model detector (
      .trim   (trim),
      .det_rst(det_rst),
      .wake   (wake)
  );

  always #(PERIOD_NS / 2.0) clk = !clk;

  // ---- detector settings ----------------------------------------------------

  real  code0_mv;
  real  lsb_mv;
  real  confirm_code0_mv;
  logic confirm_moves;

  initial begin
    if (!$value$plusargs("code0_mv=%f", code0_mv) || !$value$plusargs("lsb_mv=%f", lsb_mv)) begin
      $display("error: +code0_mv and +lsb_mv are required");
      $fatal(1);
    end
    confirm_moves = $value$plusargs("confirm_code0_mv=%f", confirm_code0_mv) != 0;
  end

  // ---- trial record ---------------------------------------------------------

  // Sampled at the falling edge. A trial's code is taken as det_rst falls and
  // its WAKE one cycle before the next det_rst or done, where the 700 ns
  // detector has long settled.
  int         trials = 0;
  logic [3:0] trial_code = 4'd0;
  logic       last_det_rst = 1'b0;
  logic       last_done = 1'b0;
  logic       last_wake = 1'b0;

  always @(negedge clk) begin
    if (rst_n) begin
      if (!det_rst && last_det_rst) trial_code = trim;

      if ((det_rst && !last_det_rst && trials > 0) || (done && !last_done))
        $display("trial = %0d %0d", trial_code, last_wake);

      // The fifth pulse opens the confirming trial, so a moved threshold is
      // seen there alone.
      if (det_rst && !last_det_rst) begin
        trials++;
        if (trials == TRIALS && confirm_moves) detector.code0_mv = confirm_code0_mv;
      end

      last_det_rst = det_rst;
      last_done    = done;
      last_wake    = wake;
    end
  end

  // ---- search ---------------------------------------------------------------

  int cycles = 0;

  initial begin
    repeat (3) @(negedge clk);
    detector.code0_mv = code0_mv;
    detector.lsb_mv   = lsb_mv;
    rst_n = 1'b1;

    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    while (!done && cycles < SEARCH_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    if (!done) begin
      $display("error: no done within %0d cycles", SEARCH_CYCLES);
      $fatal(1);
    end

    @(negedge clk);
    $display("code = %0d", trim);
    $display("range_error = %0d", range_error);
    $display("search finished");
    $finish;
  end

  // ---- watchdog -------------------------------------------------------------

  initial begin
    #1ms;
    $display("watchdog: search did not finish");
    $fatal(1);
  end

endmodule
