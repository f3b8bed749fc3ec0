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

  // Polynomial of order 8 in x, lowest coefficient first
  function automatic real polynomial(input real x, input real c0, input real c1, input real c2, input real c3,
                                     input real c4, input real c5, input real c6, input real c7, input real c8);
    polynomial = c0 + x * (c1 + x * (c2 + x * (c3 + x * (c4 + x * (c5 + x * (c6 + x * (c7 + x * c8)))))));
  endfunction

  // Lag tau(v) of one side's plate behind its source, about the common mode
  function automatic real tau_positive(input real volts);
    tau_positive = polynomial(volts - common_mode, tau_positive_0, tau_positive_1, tau_positive_2, tau_positive_3,
                              tau_positive_4, tau_positive_5, tau_positive_6, tau_positive_7, tau_positive_8);
  endfunction

  function automatic real tau_negative(input real volts);
    tau_negative = polynomial(volts - common_mode, tau_negative_0, tau_negative_1, tau_negative_2, tau_negative_3,
                              tau_negative_4, tau_negative_5, tau_negative_6, tau_negative_7, tau_negative_8);
  endfunction

  // Static error e(v) of one side's plate against its source
  function automatic real static_positive(input real volts);
    static_positive = polynomial(volts - common_mode, static_positive_0, static_positive_1, static_positive_2,
                                 static_positive_3, static_positive_4, static_positive_5, static_positive_6,
                                 static_positive_7, static_positive_8);
  endfunction

  function automatic real static_negative(input real volts);
    static_negative = polynomial(volts - common_mode, static_negative_0, static_negative_1, static_negative_2,
                                 static_negative_3, static_negative_4, static_negative_5, static_negative_6,
                                 static_negative_7, static_negative_8);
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
