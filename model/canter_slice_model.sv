// Real-number model of the slice: track/hold, V/I and 14 current-mode stages.
`timescale 1ns / 1ps

module canter_slice_model (
    input  logic        clk,
    input  real         vin,        // differential input at the sampling edge (V)
    input  real         vin_slope,  // its time derivative (V/s)
    output logic [13:0] bits        // bits[13] = b13 = stage 1
);
  import model_parameters::*;

  real v_held;
  real residue [0:14];  // residue[0] feeds stage 1

  initial load();

  track_hold sampler (
      .clk(clk),
      .vin(vin),
      .vin_slope(vin_slope),
      .v_held(v_held)
  );

  transconductor front_end (
      .v_held(v_held),
      .current(residue[0])
  );

  // STAGES
  for (genvar k = 1; k <= 14; k++) begin : stages
    stage #(.INDEX(k)) pipeline_stage (
        .clk(clk),
        .r_in(residue[k-1]),
        .r_out(residue[k]),
        .decision(bits[14-k])
    );
  end

endmodule
