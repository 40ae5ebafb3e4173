// Lane model
`timescale 1ps / 1fs
module lane_model (
  input  logic near_bit_clock,
  input  logic near_data,
  input  logic near_valid,
  input  logic near_clock,
  input  logic far_bit_clock,
  input  logic far_data,
  input  logic far_valid,
  input  logic far_clock,
  output real  near_launch,
  output real  near_slicer_in,
  output logic near_even,
  output logic near_odd,
  output real  far_launch,
  output real  far_slicer_in,
  output logic far_even,
  output logic far_odd
);
  import sawdex_model_pkg::*;

  logic tick;
  real half_step;
  logic near_strobe, far_strobe, to_near_strobe, to_far_strobe;
  int near_symbol, far_symbol, to_near_symbol, to_far_symbol;

  // step the model half a step off the bit grid, so that no tick meets a bit boundary
  initial begin
    read_scalar("step", half_step);
    half_step = half_step * 0.5e12;
    tick = 0;
    #(half_step) tick = 1;
    forever #(half_step) tick = ~tick;
  end

  end_model #(.NAME("near")) near_end (.tick, .bit_clock(near_bit_clock), .data(near_data), .valid(near_valid),
                                       .clock(near_clock), .arrived_strobe(to_near_strobe), .arrived_symbol(to_near_symbol),
                                       .strobe(near_strobe), .symbol(near_symbol), .launch(near_launch),
                                       .slicer_in(near_slicer_in), .even(near_even), .odd(near_odd));
  end_model #(.NAME("far")) far_end (.tick, .bit_clock(far_bit_clock), .data(far_data), .valid(far_valid),
                                     .clock(far_clock), .arrived_strobe(to_far_strobe), .arrived_symbol(to_far_symbol),
                                     .strobe(far_strobe), .symbol(far_symbol), .launch(far_launch),
                                     .slicer_in(far_slicer_in), .even(far_even), .odd(far_odd));
  line_model line (.near_strobe, .near_symbol, .far_strobe, .far_symbol,
                   .to_near_strobe, .to_near_symbol, .to_far_strobe, .to_far_symbol);
endmodule
