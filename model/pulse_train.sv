// Pulse train
`timescale 1ps / 1fs
module pulse_train #(
  parameter string RESPONSE = "echo",
  parameter int HISTORY = 48
) (
  input  logic tick,
  input  logic strobe,
  input  int   symbol,
  output real  wave
);
  import sawdex_model_pkg::*;

  real pulse[MAX_SAMPLES];
  int count;
  real step, period;
  int history[HISTORY];
  realtime boundary;
  logic pending;

  // read the measured pulse response
  initial begin
    int file;
    open_entry(RESPONSE, file, count);
    for (int index = 0; index < count; index++)
      if ($fscanf(file, " %f", pulse[index]) != 1) $fatal(1, "model: %s ends after %0d values", RESPONSE, index);
    $fclose(file);
    read_scalar("step", step);
    step = step * 1e12;
    read_scalar("period", period);
    period = period * 1e12;
    if (count * step > HISTORY * period) $fatal(1, "model: the %s response outlasts %0d bits", RESPONSE, HISTORY);
    foreach (history[index]) history[index] = 0;
    boundary = 0;
    pending = 0;
    wave = 0;
  end

  // mark each bit boundary, and read its symbol on the next tick once it is settled
  always @(posedge strobe) begin
    boundary = $realtime;
    pending = 1;
  end

  // sample the pulse response between its points
  function automatic real response_at(real time_ps);
    real position;
    int index;
    position = time_ps / step;
    index = $rtoi(position);
    if (time_ps < 0 || index + 1 >= count) return 0;
    return pulse[index] + (position - index) * (pulse[index + 1] - pulse[index]);
  endfunction

  // add the responses of the recent symbols, newest first
  always @(posedge tick) begin
    real sum, phase;
    if (pending) begin
      for (int index = HISTORY - 1; index > 0; index--) history[index] = history[index - 1];
      history[0] = symbol;
      pending = 0;
    end
    phase = $realtime - boundary;
    sum = 0;
    for (int index = 0; index < HISTORY; index++)
      if (history[index] != 0) sum += history[index] * response_at(phase + index * period);
    wave <= sum;
  end
endmodule
