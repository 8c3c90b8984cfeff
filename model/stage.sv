// One pipeline stage: holds its input current, decides its bit and passes the residue on.
`timescale 1ns / 1ps

module stage #(
    parameter int unsigned INDEX = 1,     // 1 is the MSB stage
    parameter bit          ODD = bit'(INDEX % 2)
) (
    input  logic clk,
    input  real  r_in,      // A
    output real  r_out,     // A
    output logic decision   // 1 for d = +1
);
  import model_parameters::*;

  logic [63:0] output_noise;
  logic [63:0] input_noise;
  real  held, held_previous, residue;
  logic d;

  initial begin
    r_out = 0.0;
    decision = 1'b0;
    held_previous = 0.0;
    load();
    output_noise = model_noise::start(seed, INDEX);
    input_noise = model_noise::start(seed, 100 + INDEX);
  end

  // HOLD, DECIDE AND FORM THE RESIDUE
  always begin
    if (ODD) @(posedge clk);
    else @(negedge clk);

    held = r_in;
    if (INDEX == 1) begin
      input_noise = model_noise::advance(input_noise);
      held += stage1_noise_a * model_noise::gaussian(input_noise);
    end
    d = held > stage_thresholds_a[INDEX];

    output_noise = model_noise::advance(output_noise);
    residue = stage_gains[INDEX] * held + stage_a3_per_a2 * held * held * held + stage_offsets_a[INDEX]
            - (d ? stage_step_a : -stage_step_a) + stage_memory * held_previous
            + stage_noise_a * model_noise::gaussian(output_noise);
    if (residue > stage_limit_a) residue = stage_limit_a;
    if (residue < -stage_limit_a) residue = -stage_limit_a;
    r_out = residue;
    held_previous = held;

    // The comparator's bit follows the hold edge by decision_s.
    #(decision_s * 1.0e9);
    decision = d;
  end

endmodule
