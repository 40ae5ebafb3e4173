"""Behavioural slicer latch and its fits."""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Latch:
    pole: float          # s, time constant of the preamplifier
    delay: float         # s, from the preamplifier output to the latch while it tracks
    aperture: float      # s, after the clock crossing, where the latch stops following
    offset: float        # V, input-referred threshold
    memory: float        # V, input-referred pull toward the last decision


@dataclass(frozen=True)
class Follower:
    gain: float
    pole: float          # s
    delay: float         # s
    constant: float      # V, at the output
    extra: tuple         # coefficients of the extra regressors
    residual: float      # V, rms

    @property
    def offset(self):
        """Input-referred offset, the input at which the output crosses zero."""
        return -self.constant / self.gain


def _grid(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.size < 3 or time.shape != volts.shape:
        raise ValueError("the waveform is empty or its time and voltage differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("the waveform holds values that are not finite")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise ValueError("the waveform must lie on a uniform rising time grid")
    return time, volts, float(steps.mean())


def preamplifier(time, volts, pole):
    """Input through one pole of unity gain, backward Euler on the waveform's own grid, settled at the start."""
    time, volts, step = _grid(time, volts)
    if not (math.isfinite(pole) and pole >= 0):
        raise ValueError("the pole must be a time constant of zero or more")
    share = step / (pole + step)
    out = np.empty_like(volts)
    out[0] = volts[0]
    for index in range(1, volts.size):
        out[index] = out[index - 1] + share * (volts[index] - out[index - 1])
    return out


def decide(latch, time, volts, crossings, last=False, threshold=0.0):
    """Decisions of one latch at its clock crossings, each read where it stops following its input.

    last is the decision held before the first crossing.
    """
    time, volts, _ = _grid(time, volts)
    return _decide(latch, time, preamplifier(time, volts, latch.pole), crossings, last, threshold)


def _decide(latch, time, filtered, crossings, last, threshold):
    crossings = np.asarray(crossings, dtype=float)
    reads = crossings + latch.aperture - latch.delay
    if crossings.ndim != 1 or crossings.size == 0 or not np.all(np.isfinite(crossings)):
        raise ValueError("the crossings are empty or not finite")
    if reads.min() < time[0] or reads.max() > time[-1]:
        raise ValueError("a crossing reads the latch outside the waveform")

    # pull toward the last decision, then compare with the threshold
    decisions = np.empty(crossings.size, dtype=bool)
    for index, level in enumerate(np.interp(reads, time, filtered)):
        pull = latch.memory if last else -latch.memory
        last = bool(level + pull > latch.offset + threshold)
        decisions[index] = last
    return decisions


def turning_points(level, decided):
    """Mean input at which a latch turns on a rising and on a falling ramp, from its decisions at each crossing.

    Near a turning point an unsettled latch may change more than once, so each ramp's
    turning point is the mean over every change of decision on it.
    """
    level = np.asarray(level, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if level.ndim != 1 or level.size < 3 or level.shape != decided.shape:
        raise ValueError("the levels and decisions are empty or differ in length")
    if not np.all(np.isfinite(level)):
        raise ValueError("a level is not finite")
    rising = np.diff(level) > 0
    turns = []
    for part, name in ((rising, "rising"), (~rising, "falling")):
        changes = np.flatnonzero(part & (decided[1:] != decided[:-1]))
        if changes.size == 0:
            raise ValueError(f"the latch never turned on the {name} ramp")
        turns.append(float(np.mean((level[changes] + level[changes + 1]) / 2)))
    return turns[0], turns[1]


def fit_aperture(latch, time, volts, crossings, decided, candidates, last=False):
    """Aperture at the middle of the widest run of candidates that decide as the latch did.

    Returns the aperture and the number of crossings that it still decides otherwise.
    """
    decided = np.asarray(decided, dtype=bool)
    candidates = np.asarray(candidates, dtype=float)
    if decided.shape != np.shape(crossings):
        raise ValueError(f"{decided.size} decisions for {np.size(crossings)} crossings")
    if candidates.ndim != 1 or candidates.size < 3 or np.any(np.diff(candidates) <= 0):
        raise ValueError("the candidate apertures must rise")
    time, volts, _ = _grid(time, volts)
    filtered = preamplifier(time, volts, latch.pole)
    wrong = np.array([np.count_nonzero(_decide(Latch(latch.pole, latch.delay, aperture, latch.offset, latch.memory),
                                               time, filtered, crossings, last, 0.0) != decided)
                      for aperture in candidates])

    # widest run of the fewest mismatches, which must lie inside the candidates
    best = wrong == wrong.min()
    edges = np.flatnonzero(np.diff(np.concatenate([[0], best.astype(int), [0]])))
    starts, stops = edges[::2], edges[1::2]
    widest = int(np.argmax(stops - starts))
    first, end = starts[widest], stops[widest] - 1
    if first == 0 or end == candidates.size - 1:
        raise ValueError("the fitted aperture lies at the edge of the candidates")
    return float((candidates[first] + candidates[end]) / 2), int(wrong.min())


def fit_follower(time, volts, output, poles, delays=(0.0,), window=None, extra=None):
    """Fit output = gain x (volts through one pole, delayed) + constant + extra regressors, least squares.

    The pole and the delay are taken from the given candidates, whichever leaves the least residual.
    """
    time, volts, _ = _grid(time, volts)
    output = np.asarray(output, dtype=float)
    if output.shape != volts.shape or not np.all(np.isfinite(output)):
        raise ValueError("the output differs in length from the input or is not finite")
    window = np.ones(volts.size, dtype=bool) if window is None else np.asarray(window, dtype=bool)
    if window.shape != volts.shape or np.count_nonzero(window) < 3:
        raise ValueError("the fit window holds fewer than three points")
    extra = np.zeros((volts.size, 0)) if extra is None else np.asarray(extra, dtype=float).reshape(volts.size, -1)
    best = None
    for pole in poles:
        filtered = preamplifier(time, volts, pole)
        for delay in delays:
            shifted = np.interp(time - delay, time, filtered)
            columns = np.column_stack([shifted, np.ones(volts.size), extra])[window]
            solution, *_ = np.linalg.lstsq(columns, output[window], rcond=None)
            residual = float(np.sqrt(np.mean((columns @ solution - output[window]) ** 2)))
            if best is None or residual < best.residual:
                best = Follower(gain=float(solution[0]), pole=float(pole), delay=float(delay),
                                constant=float(solution[1]), extra=tuple(float(value) for value in solution[2:]),
                                residual=residual)
    if best is None:
        raise ValueError("no candidate pole or delay was given")
    if best.gain == 0:
        raise ValueError("the output does not follow the input")
    return best
