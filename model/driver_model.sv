// Transmit driver model
`timescale 1ps / 1fs
module driver_model (
  input  logic tick,
  input  logic bit_clock,
  input  logic data,
  input  logic valid,
  output logic strobe,
  output int   symbol,
  output real  launch
);
  initial begin
    strobe = 0;
    symbol = 0;
  end

  // launch a symbol on each rising bit clock, none while not valid, as the pair idles balanced
  always @(posedge bit_clock) begin
    symbol <= valid ? (data ? 1 : -1) : 0;
    strobe <= 1;
  end
  always @(negedge bit_clock) strobe <= 0;

  // launched wave at the line port, the measured pulse of one bit for each symbol
  pulse_train #(.RESPONSE("launch")) launch_edge (.tick, .strobe, .symbol, .wave(launch));
endmodule
