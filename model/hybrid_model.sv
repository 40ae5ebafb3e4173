// Hybrid model
`timescale 1ps / 1fs
module hybrid_model (
  input  logic tick,
  input  logic own_strobe,
  input  int   own_symbol,
  input  logic arrived_strobe,
  input  int   arrived_symbol,
  output real  bridge
);
  real through, echo;

  // bridge output: the far end's bits through the hybrid, and the echo of this end's own bits
  pulse_train #(.RESPONSE("through")) through_path (.tick, .strobe(arrived_strobe), .symbol(arrived_symbol),
                                                    .wave(through));
  pulse_train #(.RESPONSE("echo")) echo_path (.tick, .strobe(own_strobe), .symbol(own_symbol), .wave(echo));

  always @(posedge tick) bridge <= through + echo;
endmodule
