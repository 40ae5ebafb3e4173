// Line model
`timescale 1ps / 1fs
module line_model (
  input  logic near_strobe,
  input  int   near_symbol,
  input  logic far_strobe,
  input  int   far_symbol,
  output logic to_near_strobe,
  output int   to_near_symbol,
  output logic to_far_strobe,
  output int   to_far_symbol
);
  import sawdex_model_pkg::*;

  localparam int SLOTS = 64;

  real delay, period;
  real to_far_times[SLOTS], to_near_times[SLOTS];
  int to_far_symbols[SLOTS], to_near_symbols[SLOTS];
  int to_far_written = 0, to_far_read = 0, to_near_written = 0, to_near_read = 0;

  initial begin
    read_scalar("line_delay", delay);
    delay = delay * 1e12;
    read_scalar("period", period);
    period = period * 1e12;
    {to_near_strobe, to_far_strobe} = 0;
    {to_near_symbol, to_far_symbol} = 0;
  end

  // carry each bit to the other end one line delay later, both ways at once
  // The loss and the reflections of the line are in the through and echo responses, which were
  // measured over the same line.
  always @(posedge near_strobe) begin
    to_far_times[to_far_written % SLOTS] = $realtime + delay;
    to_far_symbols[to_far_written % SLOTS] = near_symbol;
    to_far_written++;
  end
  always @(posedge far_strobe) begin
    to_near_times[to_near_written % SLOTS] = $realtime + delay;
    to_near_symbols[to_near_written % SLOTS] = far_symbol;
    to_near_written++;
  end

  // deliver each bit at its arrival time
  initial forever begin
    wait (to_far_read < to_far_written);
    #(to_far_times[to_far_read % SLOTS] - $realtime);
    to_far_symbol = to_far_symbols[to_far_read % SLOTS];
    to_far_read++;
    to_far_strobe = 1;
    #(period / 2) to_far_strobe = 0;
  end
  initial forever begin
    wait (to_near_read < to_near_written);
    #(to_near_times[to_near_read % SLOTS] - $realtime);
    to_near_symbol = to_near_symbols[to_near_read % SLOTS];
    to_near_read++;
    to_near_strobe = 1;
    #(period / 2) to_near_strobe = 0;
  end
endmodule
