"""Eye of a known bit sequence."""

import math
from dataclasses import dataclass

import numpy as np

# Sampling phases are searched on a grid no coarser than this.
PHASE_STEP = 1e-12

# Latencies are evaluated in chunks of about this many samples to bound the memory.
CHUNK_SAMPLES = 1 << 20


@dataclass(frozen=True)
class Eye:
    height: float        # V, lowest one less highest zero at the best phase
    width: float         # UI, open span at the 0 V threshold around the best phase
    phase: float         # s, best sampling instant within the UI after arrival
    latency_bits: int    # whole bits from launch to arrival
    arrival: float       # s, start of the first bit's UI at the receiver
    period: float        # s

    @property
    def first_sample(self):
        """Best sampling instant of the first bit, in s."""
        return self.arrival + self.phase

    def sample_times(self, count):
        """Best sampling instants of the first count bits, in s."""
        return self.first_sample + self.period * np.arange(count)


def _check(time, volts, period, start, bits):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    bits = np.asarray(bits)
    if time.size == 0 or time.shape != volts.shape or time.ndim != 1:
        raise ValueError("the waveform is empty or its time and voltage differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("the waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("the time of the waveform runs backwards")
    if not (math.isfinite(period) and period > 0 and math.isfinite(start)):
        raise ValueError("the period must be positive and the start finite")
    if bits.ndim != 1 or not np.all(np.isin(bits, (0, 1))):
        raise ValueError("the bits must be a sequence of 0 and 1")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise ValueError("the bits must hold both ones and zeros")
    return time, volts, bits.astype(bool)


def _run_edge(latency, margin, best, direction):
    """Return the latency where the margin falls to zero, walking from best in direction."""
    index = best
    while 0 <= index + direction < margin.size and margin[index + direction] > 0:
        index += direction
    outside = index + direction
    if not 0 <= outside < margin.size:
        raise ValueError("the open span of the eye reaches the end of the record, so its width is unknown")
    fraction = margin[index] / (margin[index] - margin[outside])
    return latency[index] + fraction * (latency[outside] - latency[index])


def measure(time, volts, period, start, bits):
    """Measure the eye of a differential waveform against the bits launched from start."""
    time, volts, ones = _check(time, volts, period, start, bits)
    count = ones.size

    # latencies that keep every sample inside the record
    step = period / max(1, math.ceil(period / PHASE_STEP - 1e-9))
    first = max(0.0, time[0] - start)
    last = time[-1] - start - (count - 1) * period
    if time[-1] < start + count * period or last < first:
        raise ValueError(f"the record holds fewer than {count} bits after {start:g} s")
    latency = first + step * np.arange(math.floor((last - first) / step + 1e-9) + 1)

    # lowest one and highest zero at every latency
    offsets = period * np.arange(count)
    lowest_one = np.empty(latency.size)
    highest_zero = np.empty(latency.size)
    chunk_size = max(1, CHUNK_SAMPLES // count)
    for begin in range(0, latency.size, chunk_size):
        chunk = latency[begin:begin + chunk_size]
        samples = np.interp(start + chunk[:, None] + offsets[None, :], time, volts)
        lowest_one[begin:begin + chunk.size] = samples[:, ones].min(axis=1)
        highest_zero[begin:begin + chunk.size] = samples[:, ~ones].max(axis=1)
    height = lowest_one - highest_zero
    margin = np.minimum(lowest_one, -highest_zero)

    # best latency, the middle of a flat top
    best = int(np.argmax(height))
    if height[best] <= 0:
        raise ValueError("the eye is closed at every latency and phase")
    end = best
    while end + 1 < height.size and height[end + 1] == height[best]:
        end += 1
    best = (best + end) // 2

    # open span at the 0 V threshold
    if margin[best] > 0:
        width = (_run_edge(latency, margin, best, +1) - _run_edge(latency, margin, best, -1)) / period
    else:
        width = 0.0

    bits_late = int(math.floor(latency[best] / period + 1e-9))
    phase = latency[best] - bits_late * period
    return Eye(height=float(height[best]), width=float(width), phase=float(phase),
               latency_bits=bits_late, arrival=float(start + bits_late * period), period=float(period))
