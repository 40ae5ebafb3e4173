// AC coupling model
`timescale 1ps / 1fs
module coupling_model (
  input  logic tick,
  input  real  bridge,
  output real  gates
);
  import sawdex_model_pkg::*;

  real gain, pole, last;

  initial begin
    real step, corner;
    read_scalar("step", step);
    read_scalar("coupling_gain", gain);
    read_scalar("coupling_corner", corner);
    pole = 1 / (1 + 2 * 3.141592653589793 * corner * step);
    last = 0;
    gates = 0;
  end

  // high pass, gates = gain * bridge * s tau / (1 + s tau), backward Euler
  always @(posedge tick) begin
    gates <= pole * (gates + gain * (bridge - last));
    last <= bridge;
  end
endmodule
