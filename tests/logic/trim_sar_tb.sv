// -----------------------------------------------------------------------------
// trim_sar_tb.sv  self-checking testbench of the trim search
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_sar_tb;

  localparam real PERIOD_NS      = 1000.0;
  localparam int  SEARCH_CYCLES  = 45;
  localparam int  HOLD_CYCLES    = 30;
  localparam int  TRIALS         = 5;
  localparam int  RESET_CYCLES   = 2;
  localparam int  WAIT_CYCLES    = 6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       wake;
  logic [3:0] trim;
  logic       det_rst;
  logic       done;
  logic       range_error;

  int failures = 0;
  int cases    = 0;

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

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f us: %s", $realtime / 1000.0, message);
  endtask

  // ---- protocol monitor -----------------------------------------------------

  // Sampled at the falling edge, half a cycle away from every output change.
  int         high_run = 0;
  int         low_run  = 0;
  int         pulses   = 0;
  logic       searching = 1'b0;
  logic       last_det_rst = 1'b0;
  logic [3:0] last_trim = 4'd0;

  always @(negedge clk) begin
    if (!rst_n) begin
      high_run     = 0;
      low_run      = 0;
      pulses       = 0;
      searching    = 1'b0;
      last_det_rst = 1'b0;
      last_trim    = 4'd0;
    end else begin
      // Icarus gives $isunknown of a concatenation as 1, so reduce instead.
      if ((^{trim, det_rst, done, range_error}) === 1'bx)
        fail("unknown output during operation");

      if (trim !== last_trim && !det_rst && !last_det_rst)
        fail($sformatf("trim moved from %0d to %0d with the detector active", last_trim, trim));

      if (det_rst && !last_det_rst) begin
        if (searching && low_run != WAIT_CYCLES)
          fail($sformatf("detector active for %0d cycles between trials, expected %0d", low_run, WAIT_CYCLES));
        if (!searching) pulses = 0;
        searching = 1'b1;
        pulses++;
        high_run = 0;
      end

      if (!det_rst && last_det_rst && high_run != RESET_CYCLES)
        fail($sformatf("det_rst held for %0d cycles, expected %0d", high_run, RESET_CYCLES));

      if (det_rst) begin
        high_run++;
        low_run = 0;
      end else begin
        low_run++;
      end

      if (done && searching) begin
        if (pulses != TRIALS)
          fail($sformatf("search ran %0d trials, expected %0d", pulses, TRIALS));
        if (low_run != WAIT_CYCLES + 1)
          fail($sformatf("done rose %0d cycles after the last release, expected %0d", low_run, WAIT_CYCLES + 1));
        searching = 1'b0;
        pulses    = 0;
      end

      last_det_rst = det_rst;
      last_trim    = trim;
    end
  end

  // ---- stimulus -------------------------------------------------------------

  task automatic set_detector(input real code0_mv, input real delay_ns);
    detector.code0_mv = code0_mv;
    detector.delay_ns = delay_ns;
  endtask

  task automatic reset_dut();
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
  endtask

  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // Highest code whose threshold is not above VOUT, and the flag for an
  // answer at either end of the range.
  task automatic expected(output logic [3:0] code, output logic flag);
    code = 4'd0;
    flag = 1'b1;
    for (int c = 0; c < 16; c++) begin
      if (detector.threshold_mv(c[3:0]) <= detector.vout_mv) begin
        code = c[3:0];
        flag = (c == 15);
      end
    end
  endtask

  task automatic run_search(input string name, input logic stray_start = 1'b0);
    logic [3:0] code;
    logic       flag;
    int         cycles;
    logic       held;

    cases++;
    expected(code, flag);
    pulse_start();

    cycles = 0;
    while (!done && cycles < SEARCH_CYCLES) begin
      @(negedge clk);
      cycles++;
      if (stray_start && cycles == 12) start = 1'b1;
      if (stray_start && cycles == 13) start = 1'b0;
    end

    if (!done) begin
      fail($sformatf("%s: no done within %0d cycles", name, SEARCH_CYCLES));
    end else begin
      if (trim !== code)
        fail($sformatf("%s: code %0d, expected %0d", name, trim, code));
      if (range_error !== flag)
        fail($sformatf("%s: range_error %b, expected %b", name, range_error, flag));

      held = 1'b1;
      repeat (HOLD_CYCLES) begin
        @(negedge clk);
        if (trim !== code || done !== 1'b1 || det_rst !== 1'b0 || range_error !== flag) held = 1'b0;
      end
      if (!held) fail($sformatf("%s: result not held after done", name));
    end
  endtask

  // Threshold of code k set 6 mV below VOUT, so k is the answer.
  function automatic real code0_for(input int k);
    return 1194.0 - 12.0 * k;
  endfunction

  // ---- cases ----------------------------------------------------------------

  initial begin
    start = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    if (done !== 1'b0 || det_rst !== 1'b0 || trim !== 4'd0)
      fail("outputs not idle after reset");

    // every answer code, fast and slow detector
    for (int k = 0; k < 16; k++) begin
      reset_dut();
      set_detector(code0_for(k), 700.0);
      run_search($sformatf("code %0d, 0.7 us", k));
    end
    for (int k = 0; k < 16; k += 3) begin
      reset_dut();
      set_detector(code0_for(k), 3700.0);
      run_search($sformatf("code %0d, 3.7 us", k));
    end

    // threshold exactly at VOUT
    reset_dut();
    set_detector(1200.0 - 12.0 * 9, 1300.0);
    run_search("code 9, threshold equal to VOUT");

    // out of range at both ends
    reset_dut();
    set_detector(1250.0, 700.0);
    run_search("below code 0");
    reset_dut();
    set_detector(1000.0, 700.0);
    run_search("above code 15");

    // restart by start after done, no reset between
    set_detector(code0_for(12), 1500.0);
    run_search("restart to code 12");
    set_detector(code0_for(3), 2500.0);
    run_search("restart to code 3");
    set_detector(1300.0, 900.0);
    run_search("restart below code 0");
    set_detector(code0_for(6), 900.0);
    run_search("restart after range error to code 6");

    // stray start during a search is ignored
    set_detector(code0_for(10), 900.0);
    run_search("stray start, code 10", 1'b1);

    // reset in the middle of a search
    set_detector(code0_for(5), 900.0);
    cases++;
    pulse_start();
    repeat (17) @(negedge clk);
    #250 rst_n = 1'b0;
    #1;
    if (trim !== 4'd0 || det_rst !== 1'b0 || done !== 1'b0 || range_error !== 1'b0)
      fail("reset in a search: outputs not cleared at once");
    repeat (3) @(negedge clk);
    if (trim !== 4'd0 || det_rst !== 1'b0 || done !== 1'b0)
      fail("reset in a search: outputs moved while reset");
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    if (det_rst !== 1'b0 || done !== 1'b0)
      fail("reset in a search: search went on after reset");
    set_detector(code0_for(13), 900.0);
    run_search("after a reset in a search, code 13");

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("bench finished");
    $finish;
  end

  // ---- watchdog -------------------------------------------------------------

  initial begin
    #10ms;
    $display("watchdog: bench did not finish");
    $fatal(1);
  end

endmodule
