// Slicer model
`timescale 1ps / 1fs
module slicer_model (
  input  logic clock,
  input  real  in,
  output logic decision
);
  import sawdex_model_pkg::*;

  real offset;

  initial begin
    read_scalar("slicer_offset", offset);
    decision = 0;
  end

  // decide on the falling clock, and hold until the next one
  always @(negedge clock) decision <= in > offset;
endmodule
