// Slicer model
`timescale 1ps / 1fs
module slicer_model #(
  parameter END = "near",
  parameter PHASE = "even",
  parameter int HISTORY = 64,
  parameter real FOLLOW = 40e-12
) (
  input  logic tick,
  input  logic clock,
  input  real  in,
  output logic decision
);
  import sawdex_model_pkg::*;

  real step, share, lag, span, memory, growth, threshold;
  real preamp;
  real history[HISTORY];
  int newest;
  realtime newest_at;

  initial begin
    real pole, delay, aperture, offset, shift;
    real regeneration;
    read_scalar("step", step);
    read_scalar("slicer_pole", pole);
    read_scalar("slicer_delay", delay);
    read_scalar("slicer_aperture", aperture);
    read_scalar("slicer_offset", offset);
    read_scalar("slicer_memory", memory);
    read_scalar("slicer_regeneration", regeneration);
    share = step / (pole + step);
    growth = regeneration > 0 ? step / regeneration : 0;
    step = step * 1e12;
    lag = (delay - aperture) * 1e12;
    span = growth > 0 ? $rtoi(FOLLOW * 1e12 / step + 0.5) * step : 0;
    if ((lag > span ? lag : span) > (HISTORY - 2) * step)
      $fatal(1, "model: the slicer looks back %.1f ps, past its history", lag > span ? lag : span);

    // add the threshold shifts in mV, for every slicer and for this one
    threshold = offset;
    if ($value$plusargs("threshold_mv=%f", shift)) threshold += shift * 1e-3;
    if ($value$plusargs($sformatf("threshold_%s_%s_mv=%%f", END, PHASE), shift)) threshold += shift * 1e-3;
    foreach (history[index]) history[index] = 0;
    preamp = 0;
    newest = 0;
    newest_at = 0;
    decision = 0;
  end

  // preamplifier, one pole of unity gain referred to the input, backward Euler
  // The amplifier's output is one tick old when it is read here, so it is stamped a step back.
  always @(posedge tick) begin
    preamp = preamp + share * (in - preamp);
    newest = (newest + 1) % HISTORY;
    history[newest] = preamp;
    newest_at = $realtime - step;
  end

  // preamplifier output at an earlier time, interpolated in the history
  function automatic real held_at(realtime at);
    real back;
    int older;
    back = (newest_at - at) / step;
    if (back < 0) back = 0;
    older = $rtoi(back);
    return history[(newest - older + HISTORY) % HISTORY]
           + (back - older) * (history[(newest - older - 1 + HISTORY) % HISTORY]
                               - history[(newest - older + HISTORY) % HISTORY]);
  endfunction

  // read the preamplifier as the latch held it, pulled toward the last decision
  // The held level then regenerates while the latch still follows the preamplifier, so a
  // small level is moved by what follows the read. The decision waits for the end of it.
  always @(negedge clock) begin
    realtime read_at;
    real level, previous, present;
    int count;
    read_at = $realtime - lag;
    if (read_at + span > $realtime) #(read_at + span - $realtime);
    previous = held_at(read_at);
    level = previous + (decision ? memory : -memory) - threshold;
    for (count = 1; count * step <= span + step / 2; count++) begin
      present = held_at(read_at + count * step);
      level += level * growth + present - previous;
      previous = present;
    end
    decision <= level > 0;
  end
endmodule
