// -----------------------------------------------------------------------------
// detector_model.sv  behavioural divider and wake comparator for trim tests
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module detector_model (
    input  logic [3:0] trim,
    input  logic       det_rst,
    output logic       wake
);

  // ---- set by the testbench -------------------------------------------------

  real vout_mv      = 1200.0;
  real code0_mv     = 1104.0;
  real lsb_mv       = 12.0;
  real delay_ns     = 700.0;

  real released_at  = -1.0;

  function automatic real threshold_mv(input logic [3:0] code);
    return code0_mv + lsb_mv * code;
  endfunction

  // ---- detector -------------------------------------------------------------

  // Polled every 10 ns, so the response lands at no fixed phase of the clock.
  initial wake = 1'b0;

  always #10 begin
    if (det_rst !== 1'b0) begin
      wake        = 1'b0;
      released_at = -1.0;
    end else begin
      if (released_at < 0.0) released_at = $realtime;
      if ($realtime - released_at >= delay_ns) wake = (threshold_mv(trim) <= vout_mv);
    end
  end

endmodule
