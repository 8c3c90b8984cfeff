// Track/hold: samples the differential input at the falling edge of clk.
`timescale 1ns / 1ps

module track_hold #(
    parameter int unsigned NOISE_INDEX = 0
) (
    input  logic clk,
    input  real  vin,        // V
    input  real  vin_slope,  // V/s
    output real  v_held      // V
);
  import model_parameters::*;

  logic [63:0] noise_state;

  initial begin
    v_held = 0.0;
    load();
    noise_state = model_noise::start(seed, NOISE_INDEX);
  end

  always @(negedge clk) begin
    noise_state = model_noise::advance(noise_state);
    v_held = th_gain * (vin - th_tau_s * vin_slope - th_k3_per_v2 * vin * vin * vin_slope)
           + th_noise_v * model_noise::gaussian(noise_state);
  end

endmodule
