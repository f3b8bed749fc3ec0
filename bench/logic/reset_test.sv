// Reset test of the calibration logic

`timescale 1ns / 1ps

module reset_test;

  localparam real HALF_PERIOD = 250.0;

  logic clk, rstn, cmp, trim_load;
  logic [5:0] trim_code;
  wire [5:0] trim;
  wire cal, done;

  logic [7:0] unknown = '0;
  int samples = 0;
  int known_registers = 0;
  logic [15:0] pattern = 16'hace1;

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

  // Mark every output bit that is X or Z
  task automatic sample();
    logic [7:0] bits;
    bits = {trim, cal, done};
    for (int i = 0; i < 8; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) unknown[i] = 1'b1;
    samples++;
  endtask

  // Count register bits that are already 0 or 1
  task automatic count_known(input logic [31:0] bits, input int width);
    for (int i = 0; i < width; i++) if (bits[i] === 1'b0 || bits[i] === 1'b1) known_registers++;
  endtask

  task automatic cycle();
    #(HALF_PERIOD) clk = 1'b0;
    pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    cmp = pattern[0];
    sample();
    #(HALF_PERIOD) clk = 1'b1;
    #1 sample();
  endtask

  initial begin
    // Start with every input and register unknown
    clk = 1'bx;
    rstn = 1'bx;
    cmp = 1'bx;
    trim_load = 1'bx;
    trim_code = 6'bx;
    force dut.reset_sync = 'x;
    force dut.load_sync = 'x;
    force dut.count = 'x;
    force dut.probe = 'x;
    force dut.trim = 'x;
    force dut.cal = 'x;
    force dut.done = 'x;
    #1;
    release dut.reset_sync;
    release dut.load_sync;
    release dut.count;
    release dut.probe;
    release dut.trim;
    release dut.cal;
    release dut.done;
    #1;
    count_known(32'(dut.reset_sync), $bits(dut.reset_sync));
    count_known(32'(dut.load_sync), $bits(dut.load_sync));
    count_known(32'(dut.count), $bits(dut.count));
    count_known(32'(dut.probe), $bits(dut.probe));
    count_known(32'(dut.trim), $bits(dut.trim));
    count_known(32'(dut.cal), 1);
    count_known(32'(dut.done), 1);
    if (known_registers != 0) $fatal(1, "reset: %0d register bits are known before reset", known_registers);
    $display("reset: every input and register bit starts unknown");

    // Assert reset with the other inputs still unknown
    #10 rstn = 1'b0;
    #10 sample();
    $display("reset: %0d output bits unknown in reset with unknown inputs", $countones(unknown));

    // Drive the inputs and clock in reset
    clk = 1'b1;
    cmp = 1'b0;
    trim_load = 1'b0;
    trim_code = 6'd0;
    repeat (4) cycle();

    // Release, search and hold
    #100 rstn = 1'b1;
    repeat (40) cycle();
    $display("reset: search finished, done %b, trim %0d", done, trim);

    // Load a code, then release the request
    trim_code = 6'd37;
    trim_load = 1'b1;
    repeat (6) cycle();
    trim_load = 1'b0;
    repeat (6) cycle();

    $display("reset: %0d samples of 8 output bits, unknown bits %b", samples, unknown);
    $display("unknown_outputs %0d", $countones(unknown));
    $finish;
  end

endmodule
