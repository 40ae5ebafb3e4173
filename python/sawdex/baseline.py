"""Baseline at the start of a record."""

import numpy as np


def start_offset(time, volts, sample_times, bits, period, window_bits=4):
    """Offset of the waveform just before the first bit from its settled decision level, in V.

    The start level is the waveform's mean over window_bits bit periods that
    end one period before the first sample. The settled level is the midpoint
    of the mean one and the mean zero over all samples, which an unbalanced
    pattern does not move.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    sample_times = np.asarray(sample_times, dtype=float)
    bits = np.asarray(bits)

    # check the record and the request
    if time.size < 2 or time.shape != volts.shape:
        raise ValueError("the waveform is empty or its time and voltage differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts)) and np.all(np.isfinite(sample_times))):
        raise ValueError("the waveform or a sample time is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the time axis does not rise")
    if sample_times.size != bits.size or not np.all(np.isin(bits, (0, 1))):
        raise ValueError("the sample times and bits differ in count, or a bit is not 0 or 1")
    if not (period > 0 and window_bits > 0):
        raise ValueError("the period and the window must be positive")
    ones = bits.astype(bool)
    if not (ones.any() and (~ones).any()):
        raise ValueError("the bits must hold both ones and zeros")
    window_end = sample_times[0] - period
    window_start = window_end - window_bits * period
    if window_start < time[0] or sample_times.max() > time[-1]:
        raise ValueError("the window before the first bit or a sample time lies outside the record")

    # average the waveform over the window on a fine even grid
    grid = np.linspace(window_start, window_end, 200 * int(np.ceil(window_bits)) + 1)
    start_level = np.interp(grid, time, volts).mean()

    # take the settled decision level from the samples
    samples = np.interp(sample_times, time, volts)
    settled_level = (samples[ones].mean() + samples[~ones].mean()) / 2
    return float(start_level - settled_level)
