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
    parameter real tau_negative_0 = 0.0,
    parameter real tau_negative_1 = 0.0,
    parameter real tau_negative_2 = 0.0,
    parameter real tau_negative_3 = 0.0,
    parameter real tau_negative_4 = 0.0,
    parameter real tau_negative_5 = 0.0,
    parameter real tau_negative_6 = 0.0,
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

  // tau(v) = R(v) C(v) of one side, about the common mode
  function automatic real tau_positive(input real volts);
    real x;
    x = volts - common_mode;
    tau_positive = tau_positive_0 + x * (tau_positive_1 + x * (tau_positive_2 + x * (tau_positive_3
                 + x * (tau_positive_4 + x * (tau_positive_5 + x * tau_positive_6)))));
  endfunction

  function automatic real tau_negative(input real volts);
    real x;
    x = volts - common_mode;
    tau_negative = tau_negative_0 + x * (tau_negative_1 + x * (tau_negative_2 + x * (tau_negative_3
                 + x * (tau_negative_4 + x * (tau_negative_5 + x * tau_negative_6)))));
  endfunction

  initial sampled = 0.0;

  // Sample at the end of the track phase
  // Each plate lags its input by tau(v) dv/dt, and the opening top-plate
  // switches leave the kT/C charge of the array.
  always @(negedge clk) begin
    real tracked_p, tracked_n, noise;
    tracked_p = vin_p - tau_positive(vin_p) * slope_p;
    tracked_n = vin_n - tau_negative(vin_n) * slope_n;
    noise = (noise_enable != 0) ? sampled_noise * $dist_normal(sampled_noise_seed, 0, 1000000) * 1.0e-6 : 0.0;
    sampled = tracked_p - tracked_n + noise;
  end

endmodule
