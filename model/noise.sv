// Seeded Gaussian streams that repeat exactly in Verilator and Icarus.
`timescale 1ns / 1ps

package model_noise;

  localparam logic [63:0] GOLDEN = 64'h9E3779B97F4A7C15;

  // SPLITMIX64 OUTPUT
  function automatic logic [63:0] mix(input logic [63:0] value);
    logic [63:0] z;
    z = value;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // First state of one source's stream.
  function automatic logic [63:0] start(input int unsigned seed, input int unsigned index);
    return mix({seed, index});
  endfunction

  // Advance a stream by one Gaussian draw.
  function automatic logic [63:0] advance(input logic [63:0] state);
    return state + 2 * GOLDEN;
  endfunction

  // Unit Gaussian from the two words after state (Box-Muller). The top 53 bits
  // of a word are exact in a real, and the first uniform lies in (0, 1] to keep
  // the logarithm finite.
  function automatic real gaussian(input logic [63:0] state);
    real first, second;
    first = (real'(mix(state + GOLDEN) >> 11) + 1.0) / 9007199254740992.0;
    second = real'(mix(state + 2 * GOLDEN) >> 11) / 9007199254740992.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979323846 * second);
  endfunction

endpackage
