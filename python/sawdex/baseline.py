"""Baseline at the start of a record."""

import numpy as np


def start_offset(time, volts, sample_times, bits, count):
    """Mean offset of the first count samples from the mean level of their own bit value, in V."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    sample_times = np.asarray(sample_times, dtype=float)
    bits = np.asarray(bits)

    # check the record and the request
    if time.size == 0 or time.shape != volts.shape:
        raise ValueError("the waveform is empty or its time and voltage differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts)) and np.all(np.isfinite(sample_times))):
        raise ValueError("the waveform or a sample time is not finite")
    if sample_times.size != bits.size or not np.all(np.isin(bits, (0, 1))):
        raise ValueError("the sample times and bits differ in count, or a bit is not 0 or 1")
    if not 0 < count <= bits.size:
        raise ValueError(f"cannot take the first {count} of {bits.size} bits")
    if sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise ValueError("a sample time lies outside the record")
    ones = bits.astype(bool)
    if not (ones.any() and (~ones).any()):
        raise ValueError("the bits must hold both ones and zeros")

    # compare each early sample with the mean of its class over the record
    samples = np.interp(sample_times, time, volts)
    means = np.where(ones, samples[ones].mean(), samples[~ones].mean())
    return float(np.mean((samples - means)[:count]))
