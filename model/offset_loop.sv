// Offset loop during calibration

// The OTA runs open loop while cal is high. Its output is reset while clk is
// low and integrates the net input offset while clk is high; the comparator
// decides at the falling edge and its SR latch holds the decision until the
// next one. The trim DAC is linear about mid-code, 31.5 steps from either end.
module offset_loop (
    input  logic       clk,
    input  logic       cal,
    input  logic [5:0] trim,
    input  real        offset_v,
    input  real        step_v,
    input  real        integrator_gain,
    input  real        comparator_offset_v,
    output logic       cmp
);

  real net_v;

  // Net offset at the applied code
  assign net_v = offset_v - step_v * ($itor(trim) - 31.5);

  // Latch the sign of the integrated offset
  initial cmp = 1'b0;

  always @(negedge clk) begin
    if (cal) cmp <= (integrator_gain * net_v + comparator_offset_v) > 0.0;
  end

endmodule
