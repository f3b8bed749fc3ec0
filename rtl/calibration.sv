// Offset trim search

module calibration #(
    parameter int WAIT_CYCLES = 13
) (
    input  logic       clk,
    input  logic       rstn,
    input  logic       cmp,
    input  logic       trim_load,
    input  logic [5:0] trim_code,
    output logic [5:0] trim,
    output logic       cal,
    output logic       done
);

  localparam int COUNT_LAST = WAIT_CYCLES + 2;
  localparam int COUNT_WIDTH = $clog2(COUNT_LAST + 1);

  logic [1:0] reset_sync;
  logic reset_n;
  logic [1:0] load_sync;
  logic load;
  logic [COUNT_WIDTH-1:0] count;
  logic [5:0] probe;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Synchronise the override request
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) load_sync <= 2'b00;
    else load_sync <= {load_sync[0], trim_load};
  end

  assign load = load_sync[1];

  // Count wait cycles, then step through the bits
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      count <= '0;
      probe <= 6'b000000;
      trim  <= 6'd32;
      cal   <= 1'b0;
      done  <= 1'b0;
    end else if (load) begin
      // Hold the loaded code and end any search. The code lines must be
      // static from trim_load rising until two clock cycles after it falls,
      // while the synchronised request is high, so they need no synchroniser.
      probe <= 6'b000000;
      trim  <= trim_code;
      cal   <= 1'b0;
      done  <= 1'b1;
    end else if (!done) begin
      if (count != COUNT_WIDTH'(COUNT_LAST)) count <= count + 1'b1;

      // Start with a priming trial whose decision is dropped
      if (count == COUNT_WIDTH'(WAIT_CYCLES)) cal <= 1'b1;

      // Apply the MSB trial
      if (count == COUNT_WIDTH'(WAIT_CYCLES + 1)) begin
        probe <= 6'b100000;
        trim  <= 6'b100000;
      end

      // Keep or clear the bit under test, then try the next one
      if (probe != 6'b000000) begin
        trim  <= (cmp ? trim : trim & ~probe) | (probe >> 1);
        probe <= probe >> 1;
        if (probe == 6'b000001) begin
          cal  <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
