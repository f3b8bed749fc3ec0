// Filsa sample-and-hold, real-number model

`timescale 1ns / 1ps

module filsa (
    input  logic       clk,
    input  logic       rstn,
    input  logic [1:0] gain,
    input  real        vin_p,
    input  real        vin_n,
    input  real        slope_p,
    input  real        slope_n,
    input  logic       trim_load,
    input  logic [5:0] trim_code,
    output real        vout,
    output logic [5:0] trim,
    output logic       done
);

  `include "model_parameters.svh"

  logic cal;
  logic cmp;
  real sampled;

  // Start-up offset search, as in the transistors
  calibration #(
      .WAIT_CYCLES(13)
  ) search (
      .clk      (clk),
      .rstn     (rstn),
      .cmp      (cmp),
      .trim_load(trim_load),
      .trim_code(trim_code),
      .trim     (trim),
      .cal      (cal),
      .done     (done)
  );

  offset_loop loop (
      .clk                (clk),
      .cal                (cal),
      .trim               (trim),
      .offset_v           (offset),
      .step_v             (trim_step),
      .integrator_gain    (integrator_gain),
      .comparator_offset_v(comparator_offset),
      .cmp                (cmp)
  );

  input_switch #(
      .common_mode      (common_mode),
      .tau_positive_0   (switch_tau_positive_0),
      .tau_positive_1   (switch_tau_positive_1),
      .tau_positive_2   (switch_tau_positive_2),
      .tau_positive_3   (switch_tau_positive_3),
      .tau_positive_4   (switch_tau_positive_4),
      .tau_positive_5   (switch_tau_positive_5),
      .tau_positive_6   (switch_tau_positive_6),
      .tau_positive_7   (switch_tau_positive_7),
      .tau_positive_8   (switch_tau_positive_8),
      .tau_negative_0   (switch_tau_negative_0),
      .tau_negative_1   (switch_tau_negative_1),
      .tau_negative_2   (switch_tau_negative_2),
      .tau_negative_3   (switch_tau_negative_3),
      .tau_negative_4   (switch_tau_negative_4),
      .tau_negative_5   (switch_tau_negative_5),
      .tau_negative_6   (switch_tau_negative_6),
      .tau_negative_7   (switch_tau_negative_7),
      .tau_negative_8   (switch_tau_negative_8),
      .static_positive_0(switch_static_positive_0),
      .static_positive_1(switch_static_positive_1),
      .static_positive_2(switch_static_positive_2),
      .static_positive_3(switch_static_positive_3),
      .static_positive_4(switch_static_positive_4),
      .static_positive_5(switch_static_positive_5),
      .static_positive_6(switch_static_positive_6),
      .static_positive_7(switch_static_positive_7),
      .static_positive_8(switch_static_positive_8),
      .static_negative_0(switch_static_negative_0),
      .static_negative_1(switch_static_negative_1),
      .static_negative_2(switch_static_negative_2),
      .static_negative_3(switch_static_negative_3),
      .static_negative_4(switch_static_negative_4),
      .static_negative_5(switch_static_negative_5),
      .static_negative_6(switch_static_negative_6),
      .static_negative_7(switch_static_negative_7),
      .static_negative_8(switch_static_negative_8),
      .sampled_noise    (sampled_noise),
      .noise_enable     (noise_enable)
  ) switches (
      .clk    (clk),
      .vin_p  (vin_p),
      .vin_n  (vin_n),
      .slope_p(slope_p),
      .slope_n(slope_n),
      .sampled(sampled)
  );

  amplifier #(
      .unit_capacitance     (unit_capacitance),
      .parasitic_capacitance(parasitic_capacitance),
      .ota_input_1          (ota_input_1),
      .ota_input_2          (ota_input_2),
      .ota_input_3          (ota_input_3),
      .ota_input_4          (ota_input_4),
      .ota_input_5          (ota_input_5),
      .offset               (offset),
      .trim_step            (trim_step),
      .slew_rate_1          (slew_rate_1),
      .slew_rate_2          (slew_rate_2),
      .slew_rate_4          (slew_rate_4),
      .time_constant_1      (time_constant_1),
      .time_constant_2      (time_constant_2),
      .time_constant_4      (time_constant_4),
      .amplify_time         (amplify_time),
      .amplify_noise        (amplify_noise),
      .noise_enable         (noise_enable)
  ) core (
      .clk    (clk),
      .gain   (gain),
      .trim   (trim),
      .sampled(sampled),
      .held   (vout)
  );

endmodule
