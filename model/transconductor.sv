// V/I: held voltage to stage 1's differential input current.
`timescale 1ns / 1ps

module transconductor (
    input  real v_held,  // V
    output real current  // A
);
  import model_parameters::*;

  assign current = vi_gm_s * v_held + vi_a3_a_per_v3 * v_held * v_held * v_held + vi_offset_a;

endmodule
