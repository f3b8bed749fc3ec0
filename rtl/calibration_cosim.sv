// Calibration wrapper for d_cosim

// The port order is fixed because vlnggen reorders scalar ports. The first
// node of each d_cosim vector lands on the top bit:
//   inputs  [clk rstn cmp load code5 ... code0]  -> in_bits[9:0]
//   outputs [trim5 trim4 ... trim0 cal done]     <- out_bits[7:0]
module calibration_cosim (
    input  logic [9:0] in_bits,
    output logic [7:0] out_bits
);

  calibration #(
      .WAIT_CYCLES(13)
  ) core (
      .clk      (in_bits[9]),
      .rstn     (in_bits[8]),
      .cmp      (in_bits[7]),
      .trim_load(in_bits[6]),
      .trim_code(in_bits[5:0]),
      .trim     (out_bits[7:2]),
      .cal      (out_bits[1]),
      .done     (out_bits[0])
  );

endmodule
