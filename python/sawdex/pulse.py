"""Cursors of a one-bit pulse."""

import math
from dataclasses import dataclass

import numpy as np

# The tail is summed from this many bits after the cursor up to TAIL_LAST.
TAIL_FIRST = 2
TAIL_LAST = 30


@dataclass(frozen=True)
class Cursors:
    cursor: float        # V, the pulse at its peak
    time: float          # s, instant of the peak
    pre: float           # one bit before the peak, as a share of the cursor
    post: float          # one bit after the peak, as a share of the cursor
    tail: float          # sum from TAIL_FIRST to TAIL_LAST bits after the peak, as a share of the cursor


def waveform(time, volts):
    """A waveform as float arrays, refused unless finite, of equal length and rising in time."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != volts.shape:
        raise ValueError("the waveform is empty or its time and voltage differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("the waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the time of the waveform must rise at every point")
    return time, volts


def one_bit(time, step, period):
    """Pulse of one bit from a step response, the step less itself one period later."""
    time, step = waveform(time, step)
    if not (math.isfinite(period) and period > 0):
        raise ValueError("the period must be positive")
    if time[-1] - time[0] <= period:
        raise ValueError("the step response is no longer than one bit")

    # shift the step by one bit, holding its first value before the record
    later = np.interp(time - period, time, step, left=step[0])
    return step - later


def cursors(time, pulse, period, tail_last=TAIL_LAST):
    """Cursor of a pulse at its largest excursion, its neighbours one bit away and its tail."""
    time, pulse = waveform(time, pulse)
    if not (math.isfinite(period) and period > 0):
        raise ValueError("the period must be positive")

    # take the cursor at the largest excursion, which must be positive
    peak = int(np.argmax(np.abs(pulse)))
    cursor = float(pulse[peak])
    if cursor <= 0:
        raise ValueError("the pulse's largest excursion is not positive")
    instant = float(time[peak])
    if instant - period < time[0]:
        raise ValueError("the record starts less than one bit before the cursor")
    if instant + tail_last * period > time[-1]:
        raise ValueError(f"the record ends less than {tail_last} bits after the cursor")

    # read the neighbours and the tail on the bit grid of the cursor
    def at(bits):
        return np.interp(instant + np.asarray(bits, dtype=float) * period, time, pulse)

    tail = np.sum(at(np.arange(TAIL_FIRST, tail_last + 1)))
    return Cursors(cursor=cursor, time=instant, pre=float(at(-1)) / cursor, post=float(at(1)) / cursor,
                   tail=float(tail) / cursor)
