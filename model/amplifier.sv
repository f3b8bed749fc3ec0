// Amplify phase: charge transfer and settling

`timescale 1ns / 1ps

module amplifier #(
    parameter real unit_capacitance = 750e-15,
    parameter real parasitic_capacitance = 0.75e-12,
    parameter real ota_input_1 = 1.0e-4,
    parameter real ota_input_2 = 0.0,
    parameter real ota_input_3 = 0.0,
    parameter real ota_input_4 = 0.0,
    parameter real ota_input_5 = 0.0,
    parameter real offset = 0.0,
    parameter real trim_step = 150e-6,
    parameter real slew_rate_1 = 100e6,
    parameter real slew_rate_2 = 100e6,
    parameter real slew_rate_4 = 100e6,
    parameter real time_constant_1 = 10e-9,
    parameter real time_constant_2 = 10e-9,
    parameter real time_constant_4 = 10e-9,
    parameter real amplify_time = 200e-9,
    parameter real amplify_noise = 0.0,
    parameter integer noise_enable = 0
) (
    input  logic       clk,
    input  logic [1:0] gain,
    input  logic [5:0] trim,
    input  real        sampled,
    output real        held
);

  localparam real sampling_capacitance = 8 * unit_capacitance;

  integer amplify_noise_seed = 1848;

  // OTA input that holds an output, less the offset
  function automatic real ota_input(input real volts);
    ota_input = volts * (ota_input_1 + volts * (ota_input_2 + volts * (ota_input_3
              + volts * (ota_input_4 + volts * ota_input_5))));
  endfunction

  function automatic integer feedback_units(input logic [1:0] setting);
    case (setting)
      2'b00:   feedback_units = 8;
      2'b01:   feedback_units = 4;
      2'b10:   feedback_units = 2;
      default: feedback_units = 1;
    endcase
  endfunction

  initial held = 0.0;

  // Start the amplify phase 3 ns after the sampling edge, as the clock
  // generator does, so the sample of this edge is always the one taken
  always @(negedge clk) begin
    real feedback, total, net, final_value, slew, tau, step, left, slewing, settled, noise_gain;
    integer iteration;

    #3;

    // Charge balance at X: Cf vout = Cs vin + (Cs + Cf + Cp) vx, vx = net - ota_input(vout)
    feedback = feedback_units(gain) * unit_capacitance;
    total = sampling_capacitance + feedback + parasitic_capacitance;
    net = offset - trim_step * ($itor(trim) - 31.5);
    final_value = sampling_capacitance / feedback * sampled;
    for (iteration = 0; iteration < 8; iteration++)
      final_value = (sampling_capacitance * sampled + total * (net - ota_input(final_value))) / feedback;

    // Settle from the reset output: slew, then the linear time constant
    case (gain)
      2'b00:   begin slew = slew_rate_1; tau = time_constant_1; end
      2'b01:   begin slew = slew_rate_2; tau = time_constant_2; end
      default: begin slew = slew_rate_4; tau = time_constant_4; end
    endcase
    step = (final_value < 0.0) ? -final_value : final_value;
    if (step <= slew * tau) begin
      settled = final_value * (1.0 - $exp(-amplify_time / tau));
    end else begin
      slewing = step / slew - tau;
      left = (amplify_time > slewing) ? slew * tau * $exp(-(amplify_time - slewing) / tau)
                                      : step - slew * amplify_time;
      settled = (final_value < 0.0) ? final_value + left : final_value - left;
    end

    // Add the amplify-phase noise, measured at gain 1
    // Its power follows the noise gain, because the loop bandwidth falls as
    // the noise gain rises.
    noise_gain = total / feedback;
    if (noise_enable != 0)
      settled += amplify_noise * $sqrt(noise_gain * 8 * unit_capacitance
                                       / (sampling_capacitance + 8 * unit_capacitance + parasitic_capacitance))
                 * $dist_normal(amplify_noise_seed, 0, 1000000) * 1.0e-6;
    held = settled;
  end

endmodule
