// Lane end model
`timescale 1ps / 1fs
module end_model #(
  parameter NAME = "near"
) (
  input  logic tick,
  input  logic bit_clock,
  input  logic data,
  input  logic valid,
  input  logic clock,
  input  logic arrived_strobe,
  input  int   arrived_symbol,
  output logic strobe,
  output int   symbol,
  output real  launch,
  output real  slicer_in,
  output logic even,
  output logic odd
);
  real bridge, gates;
  logic clock_bar;

  assign clock_bar = ~clock;

  driver_model driver (.tick, .bit_clock, .data, .valid, .strobe, .symbol, .launch);
  hybrid_model hybrid (.tick, .own_strobe(strobe), .own_symbol(symbol), .arrived_strobe, .arrived_symbol,
                       .bridge);
  coupling_model coupling (.tick, .bridge, .gates);
  amplifier_model amplifier (.tick, .gates, .out(slicer_in));

  // half-rate slicers, even holding from the falling clock and odd from the rising one
  slicer_model #(.END(NAME), .PHASE("even")) even_slicer (.tick, .clock, .in(slicer_in), .decision(even));
  slicer_model #(.END(NAME), .PHASE("odd")) odd_slicer (.tick, .clock(clock_bar), .in(slicer_in), .decision(odd));
endmodule
