// Calibration logic and offset loop

module calibration_top (
    input  logic       clk,
    input  logic       rstn,
    input  logic       trim_load,
    input  logic [5:0] trim_code,
    input  logic       cmp_forced,
    input  logic       cmp_value,
    output logic [5:0] trim,
    output logic       cal,
    output logic       done,
    output logic       cmp
);

  // Loop figures, set by the testbench
  real offset_v = 0.0;
  real step_v = 0.0;
  real integrator_gain = 0.0;
  real comparator_offset_v = 0.0;

  logic loop_cmp;

  offset_loop loop (
      .clk                (clk),
      .cal                (cal),
      .trim               (trim),
      .offset_v           (offset_v),
      .step_v             (step_v),
      .integrator_gain    (integrator_gain),
      .comparator_offset_v(comparator_offset_v),
      .cmp                (loop_cmp)
  );

  // The comparator is cut off while cal is low, so its output is driven
  // from the testbench to check that the code holds after done.
  assign cmp = cmp_forced ? cmp_value : loop_cmp;

  calibration #(
      .WAIT_CYCLES(13)
  ) dut (
      .clk      (clk),
      .rstn     (rstn),
      .cmp      (cmp),
      .trim_load(trim_load),
      .trim_code(trim_code),
      .trim     (trim),
      .cal      (cal),
      .done     (done)
  );

endmodule
