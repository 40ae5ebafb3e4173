// Slicer model
`timescale 1ps / 1fs
module slicer_model #(
  parameter END = "near",
  parameter PHASE = "even",
  parameter int HISTORY = 64
) (
  input  logic tick,
  input  logic clock,
  input  real  in,
  output logic decision
);
  import sawdex_model_pkg::*;

  real step, share, lag, memory, threshold;
  real preamp;
  real history[HISTORY];
  int newest;
  realtime newest_at;

  initial begin
    real pole, delay, aperture, offset, shift;
    read_scalar("step", step);
    read_scalar("slicer_pole", pole);
    read_scalar("slicer_delay", delay);
    read_scalar("slicer_aperture", aperture);
    read_scalar("slicer_offset", offset);
    read_scalar("slicer_memory", memory);
    share = step / (pole + step);
    step = step * 1e12;
    lag = (delay - aperture) * 1e12;
    if (lag > (HISTORY - 2) * step) $fatal(1, "model: the slicer looks back %.1f ps, past its history", lag);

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

  // regenerate from the preamplifier output as the latch held it, pulled toward the last decision
  // A latch that follows past its own delay decides that much after the clock crossing.
  always @(negedge clock) begin
    real back, level;
    int older;
    if (lag < 0) #(-lag);
    back = (newest_at - $realtime + (lag > 0 ? lag : 0)) / step;
    if (back < 0) back = 0;
    older = $rtoi(back);
    level = history[(newest - older + HISTORY) % HISTORY];
    level += (back - older) * (history[(newest - older - 1 + HISTORY) % HISTORY] - level);
    level += decision ? memory : -memory;
    decision <= level > threshold;
  end
endmodule
