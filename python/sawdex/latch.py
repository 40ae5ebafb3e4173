"""Behavioural slicer latch and its fits."""

import math
from dataclasses import dataclass

import numpy as np

from . import pulse


@dataclass(frozen=True)
class Latch:
    pole: float          # s, time constant of the preamplifier
    delay: float         # s, from the preamplifier output to the latch while it tracks
    aperture: float      # s, after the clock crossing, where the latch stops following
    offset: float        # V, input-referred threshold
    memory: float        # V, input-referred pull toward the last decision
    regeneration: float = 0.0  # s, time constant of the held level while the latch still follows, 0 for none


# The latch is followed for this long after it is read, by the model as by the fits.
FOLLOW = 40e-12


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
    time, volts = pulse.waveform(time, volts)
    steps = np.diff(time)
    if time.size < 3 or np.ptp(steps) > 1e-6 * steps.mean():
        raise ValueError("the waveform must lie on a uniform rising time grid of three points or more")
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
    if reads.min() < time[0] or reads.max() + FOLLOW > time[-1]:
        raise ValueError("a crossing reads the latch outside the waveform")
    level = followed(latch, time, filtered, reads)

    # pull toward the last decision, then compare with the threshold
    decisions = np.empty(crossings.size, dtype=bool)
    for index, value in enumerate(level):
        pull = latch.memory if last else -latch.memory
        last = bool(value + pull > latch.offset + threshold)
        decisions[index] = last
    return decisions


def followed(latch, time, filtered, reads):
    """Preamplifier output as the latch holds it, its level at each read plus later changes as regeneration weighs them.

    The held level grows by step / regeneration each step while the preamplifier's changes
    still add to it, so the result is divided by the growth to stay input-referred.
    """
    level = np.interp(reads, time, filtered)
    if latch.regeneration <= 0:
        return level
    step = float(np.mean(np.diff(time)))
    growth = 1 + step / latch.regeneration
    previous = level
    for count in range(1, int(round(FOLLOW / step)) + 1):
        present = np.interp(reads + count * step, time, filtered)
        level = level * growth + present - previous
        previous = present
    return level / growth ** int(round(FOLLOW / step))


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


def fit_aperture(latch, runs, apertures, regenerations=(0.0,)):
    """Aperture and regeneration that decide as the latch did on every run, fitted together.

    Each run is (time, volts, crossings, decided, last). For each regeneration the aperture is
    the middle of the widest run of candidates with the fewest mismatches, and the regeneration
    kept is the one with the fewest, then the widest run. Returns the aperture, the regeneration
    and the number of crossings that they still decide otherwise.
    """
    apertures = np.asarray(apertures, dtype=float)
    if apertures.ndim != 1 or apertures.size < 3 or np.any(np.diff(apertures) <= 0):
        raise ValueError("the candidate apertures must rise")
    prepared = []
    for time, volts, crossings, decided, last in runs:
        decided = np.asarray(decided, dtype=bool)
        if decided.shape != np.shape(crossings):
            raise ValueError(f"{decided.size} decisions for {np.size(crossings)} crossings")
        time, volts, _ = _grid(time, volts)
        prepared.append((time, preamplifier(time, volts, latch.pole), crossings, decided, last))

    best = None
    for regeneration in regenerations:
        wrong = np.zeros(apertures.size, dtype=int)
        for index, aperture in enumerate(apertures):
            trial = Latch(latch.pole, latch.delay, aperture, latch.offset, latch.memory, regeneration)
            wrong[index] = sum(np.count_nonzero(_decide(trial, time, filtered, crossings, last, 0.0) != decided)
                               for time, filtered, crossings, decided, last in prepared)

        # widest run of the fewest mismatches, which must lie inside the candidates
        fewest = wrong == wrong.min()
        edges = np.flatnonzero(np.diff(np.concatenate([[0], fewest.astype(int), [0]])))
        starts, stops = edges[::2], edges[1::2]
        widest = int(np.argmax(stops - starts))
        first, end = starts[widest], stops[widest] - 1
        if first == 0 or end == apertures.size - 1:
            continue
        rank = (int(wrong.min()), -(end - first))
        if best is None or rank < best[0]:
            best = (rank, float((apertures[first] + apertures[end]) / 2), float(regeneration))
    if best is None:
        raise ValueError("the fitted aperture lies at the edge of the candidates for every regeneration")
    return best[1], best[2], best[0][0]


def fit_follower(time, volts, output, poles, delays=(0.0,), window=None, extra=None):
    """Fit output = gain x (volts through one pole, delayed) + constant + extra regressors, least squares.

    The pole and the delay are taken from the given candidates, whichever leaves the least residual.
    A choice at either end of several candidates is refused, except a pole or delay of zero.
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

    # the candidates must bracket the fit, zero being a bound rather than an edge
    for name, chosen, candidates in (("pole", best.pole, poles), ("delay", best.delay, delays)):
        candidates = np.asarray(candidates, dtype=float)
        if candidates.size > 1 and chosen != 0 and chosen in (candidates.min(), candidates.max()):
            raise ValueError(f"the fitted {name} of {chosen:.3g} s lies at the edge of the candidates")
    return best
