"""Bit error count."""

from typing import NamedTuple

import numpy as np


class Count(NamedTuple):
    mismatches: int
    decisions: np.ndarray


def count(time, volts, sample_times, bits):
    """Decide each bit from the sign of the waveform at its sample time and count the mismatches."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    sample_times = np.asarray(sample_times, dtype=float)
    bits = np.asarray(bits)

    # check the record and the request
    if any(array.ndim != 1 for array in (time, volts, sample_times, bits)):
        raise ValueError("the waveform, the sample times and the bits must each be one-dimensional")
    if time.size == 0 or time.shape != volts.shape:
        raise ValueError("the waveform is empty or its time and voltage differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("the waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("the time of the waveform runs backwards")
    if sample_times.size != bits.size:
        raise ValueError(f"{sample_times.size} sample times for {bits.size} bits")
    if bits.size == 0:
        raise ValueError("no bits to decide")
    if not np.all(np.isin(bits, (0, 1))):
        raise ValueError("the bits must be 0 or 1")
    if not np.all(np.isfinite(sample_times)):
        raise ValueError("a sample time is not finite")
    if sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise ValueError("a sample time lies outside the record")

    # decide and compare
    decisions = (np.interp(sample_times, time, volts) > 0).astype(int)
    return Count(int(np.count_nonzero(decisions != bits)), decisions)
