// Input switch and sampling capacitors

`timescale 1ns / 1ps

module input_switch #(
    parameter real common_mode = 0.6,
    parameter real tau_positive_0 = 0.0,
    parameter real tau_positive_1 = 0.0,
    parameter real tau_positive_2 = 0.0,
    parameter real tau_positive_3 = 0.0,
    parameter real tau_positive_4 = 0.0,
    parameter real tau_positive_5 = 0.0,
    parameter real tau_positive_6 = 0.0,
    parameter real tau_positive_7 = 0.0,
    parameter real tau_positive_8 = 0.0,
    parameter real tau_negative_0 = 0.0,
    parameter real tau_negative_1 = 0.0,
    parameter real tau_negative_2 = 0.0,
    parameter real tau_negative_3 = 0.0,
    parameter real tau_negative_4 = 0.0,
    parameter real tau_negative_5 = 0.0,
    parameter real tau_negative_6 = 0.0,
    parameter real tau_negative_7 = 0.0,
    parameter real tau_negative_8 = 0.0,
    parameter real static_positive_0 = 0.0,
    parameter real static_positive_1 = 0.0,
    parameter real static_positive_2 = 0.0,
    parameter real static_positive_3 = 0.0,
    parameter real static_positive_4 = 0.0,
    parameter real static_positive_5 = 0.0,
    parameter real static_positive_6 = 0.0,
    parameter real static_positive_7 = 0.0,
    parameter real static_positive_8 = 0.0,
    parameter real static_negative_0 = 0.0,
    parameter real static_negative_1 = 0.0,
    parameter real static_negative_2 = 0.0,
    parameter real static_negative_3 = 0.0,
    parameter real static_negative_4 = 0.0,
    parameter real static_negative_5 = 0.0,
    parameter real static_negative_6 = 0.0,
    parameter real static_negative_7 = 0.0,
    parameter real static_negative_8 = 0.0,
    parameter real sampled_noise = 0.0,
    parameter integer noise_enable = 0
) (
    input  logic clk,
    input  real  vin_p,
    input  real  vin_n,
    input  real  slope_p,
    input  real  slope_n,
    output real  sampled
);

  integer sampled_noise_seed = 1789;

  // Lag tau(v) of one side's plate behind its source, about the common mode
  function automatic real tau_positive(input real volts);
    real x;
    x = volts - common_mode;
    tau_positive = tau_positive_0 + x * (tau_positive_1 + x * (tau_positive_2 + x * (tau_positive_3
                 + x * (tau_positive_4 + x * (tau_positive_5 + x * (tau_positive_6 + x * (tau_positive_7
                 + x * tau_positive_8)))))));
  endfunction

  function automatic real tau_negative(input real volts);
    real x;
    x = volts - common_mode;
    tau_negative = tau_negative_0 + x * (tau_negative_1 + x * (tau_negative_2 + x * (tau_negative_3
                 + x * (tau_negative_4 + x * (tau_negative_5 + x * (tau_negative_6 + x * (tau_negative_7
                 + x * tau_negative_8)))))));
  endfunction

  // Static error e(v) of one side's plate against its source
  function automatic real static_positive(input real volts);
    real x;
    x = volts - common_mode;
    static_positive = static_positive_0 + x * (static_positive_1 + x * (static_positive_2 + x * (static_positive_3
                    + x * (static_positive_4 + x * (static_positive_5 + x * (static_positive_6 + x * (static_positive_7
                    + x * static_positive_8)))))));
  endfunction

  function automatic real static_negative(input real volts);
    real x;
    x = volts - common_mode;
    static_negative = static_negative_0 + x * (static_negative_1 + x * (static_negative_2 + x * (static_negative_3
                    + x * (static_negative_4 + x * (static_negative_5 + x * (static_negative_6 + x * (static_negative_7
                    + x * static_negative_8)))))));
  endfunction

  initial sampled = 0.0;

  // Sample at the end of the track phase
  // The inputs are the bench's sources. Each plate sits at its source plus
  // e(v), which the input's own current leaves across the source resistance,
  // and lags it by tau(v) dv/dt. The opening top-plate switches leave the
  // kT/C charge of the array.
  always @(negedge clk) begin
    real tracked_p, tracked_n, noise;
    tracked_p = vin_p + static_positive(vin_p) - tau_positive(vin_p) * slope_p;
    tracked_n = vin_n + static_negative(vin_n) - tau_negative(vin_n) * slope_n;
    noise = (noise_enable != 0) ? sampled_noise * $dist_normal(sampled_noise_seed, 0, 1000000) * 1.0e-6 : 0.0;
    sampled = tracked_p - tracked_n + noise;
  end

endmodule
