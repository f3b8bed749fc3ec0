// Filsa model testbench, driven from a sample file

`timescale 1ns / 1ps

module testbench;

  logic clk = 1'b0;
  logic rstn = 1'b0;
  logic [1:0] gain = 2'b00;
  real vin_p = 0.6, vin_n = 0.6, slope_p = 0.0, slope_n = 0.0;
  logic trim_load = 1'b0;
  logic [5:0] trim_code = 6'd0;
  real vout;
  logic [5:0] trim;
  logic done;
  logic [5:0] searched;
  integer requested;

  integer stimulus, results, count, sample, found;
  integer setting;
  real next_p, next_n, next_slope_p, next_slope_n;
  integer cycles;

  filsa dut (.*);

  // Clock at 2 MHz, high in the track phase
  always #250 clk = ~clk;

  initial begin
    stimulus = $fopen("model_stimulus.txt", "r");
    results = $fopen("model_output.txt", "w");
    if (stimulus == 0 || results == 0) begin
      $display("model: ERROR cannot open model_stimulus.txt or model_output.txt");
      $finish;
    end

    // Release reset after two cycles and wait for the trim search
    repeat (2) @(posedge clk);
    #10 rstn = 1'b1;
    cycles = 0;
    while (!done && cycles < 60) begin
      @(posedge clk);
      cycles++;
    end
    if (!done) begin
      $display("model: ERROR done not raised within 60 cycles");
      $finish;
    end
    $display("model: done after %0d cycles, trim code %0d", cycles, trim);
    searched = trim;

    // Load a given code through the override port
    // The request passes two synchroniser flops, and the code must stay on the
    // port for two cycles after the request falls.
    if ($value$plusargs("trim_code=%d", requested)) begin
      trim_code = requested[5:0];
      trim_load = 1'b1;
      repeat (4) @(posedge clk);
      #10 trim_load = 1'b0;
      repeat (3) @(posedge clk);
      if (trim !== requested[5:0] || !done) begin
        $display("model: ERROR trim code %0d in use after loading %0d", trim, requested);
        $finish;
      end
      $display("model: trim code %0d loaded", trim);
    end
    $fdisplay(results, "trim_code %0d search %0d", trim, searched);

    // Apply one sample a cycle in the track phase, read it at the next rising edge
    sample = 0;
    while (!$feof(stimulus)) begin
      found = $fscanf(stimulus, "%d %f %f %f %f\n", setting, next_p, next_n, next_slope_p, next_slope_n);
      if (found != 5) begin
        if (found > 0) $display("model: ERROR sample %0d has %0d of 5 fields", sample, found);
        break;
      end
      gain = setting[1:0];
      vin_p = next_p;
      vin_n = next_n;
      slope_p = next_slope_p;
      slope_n = next_slope_n;
      @(negedge clk);
      @(posedge clk);
      $fdisplay(results, "%0d %0d %.12e %.12e", sample, setting, vin_p - vin_n, vout);
      sample++;
    end
    $display("model: %0d samples", sample);
    $fclose(results);
    $finish;
  end

endmodule
