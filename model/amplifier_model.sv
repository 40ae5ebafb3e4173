// Receive amplifier model
`timescale 1ps / 1fs
module amplifier_model (
  input  logic tick,
  input  real  gates,
  output real  out
);
  import sawdex_model_pkg::*;

  real gain, share;

  initial begin
    real step, bandwidth;
    read_scalar("step", step);
    read_scalar("amplifier_gain", gain);
    read_scalar("amplifier_bandwidth", bandwidth);
    share = 2 * 3.141592653589793 * bandwidth * step;
    share = share / (1 + share);
    out = 0;
  end

  // one pole, out = gain * gates / (1 + s / (2 pi bandwidth)), backward Euler
  always @(posedge tick) out <= out + share * (gain * gates - out);
endmodule
