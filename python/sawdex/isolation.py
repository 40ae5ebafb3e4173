"""Echo rejection and return loss."""

import numpy as np

# Sweep points are taken as in the band when they sit within this fraction of its edge.
EDGE = 1e-9


def _magnitudes(freq, **arrays):
    """Check the inputs and return the frequency and the magnitude of each array."""
    if freq is None or any(value is None for value in arrays.values()):
        raise ValueError("an input is missing")
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size == 0:
        raise ValueError("the frequency is empty")
    if not np.all(np.isfinite(freq)):
        raise ValueError("the frequency holds values that are not finite")
    result = {}
    for name, value in arrays.items():
        value = np.abs(np.asarray(value))
        if value.shape != freq.shape:
            raise ValueError(f"{name} has {value.size} points against {freq.size} frequencies")
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{name} holds values that are not finite")
        result[name] = value
    return freq, result


def _band(freq, low, high):
    """Return the mask of the points from low to high Hz, refusing a sweep that stops inside the band."""
    if (np.isfinite(low) and freq.min() > low * (1 + EDGE)) or freq.max() < high * (1 - EDGE):
        raise ValueError(f"the sweep from {freq.min():g} to {freq.max():g} Hz does not reach the band edges "
                         f"{low:g} and {high:g} Hz")
    inside = (freq >= low * (1 - EDGE)) & (freq <= high * (1 + EDGE))
    if not np.any(inside):
        raise ValueError(f"no point from {low:g} to {high:g} Hz")
    return inside


def echo_rejection_db(freq, echo, launch, low, high):
    """Return the smallest ratio of launch to echo, in dB, from low to high Hz."""
    freq, values = _magnitudes(freq, echo=echo, launch=launch)
    inside = _band(freq, low, high)
    echo, launch = values["echo"][inside], values["launch"][inside]
    if np.any(launch == 0):
        raise ValueError("the launch is zero in the band")
    if np.all(echo == 0):
        raise ValueError("the echo is zero across the band")

    # worst point is the smallest ratio
    with np.errstate(divide="ignore"):
        ratio = 20 * np.log10(launch / echo)
    return float(ratio.min())


def return_loss_db(freq, reflection, high):
    """Return the largest reflection, in dB, up to high Hz."""
    freq, values = _magnitudes(freq, reflection=reflection)
    inside = _band(freq, -np.inf, high)
    reflection = values["reflection"][inside]
    if np.all(reflection == 0):
        raise ValueError("the reflection is zero across the band")

    # worst point is the largest reflection
    with np.errstate(divide="ignore"):
        loss = 20 * np.log10(reflection)
    return float(loss.max())


def _states(by_state):
    """Check a mapping of state names to figures and return it as floats."""
    if not by_state:
        raise ValueError("no state was given")
    figures = {}
    for state, figure in by_state.items():
        if figure is None:
            raise ValueError(f"the figure of state {state!r} is missing")
        figure = float(figure)
        if not np.isfinite(figure):
            raise ValueError(f"the figure of state {state!r} is not finite")
        figures[state] = figure
    return figures


def worse_rejection_db(by_state):
    """Return the smallest rejection, in dB, of the data states given as {state: figure}."""
    return min(_states(by_state).values())


def worse_reflection_db(by_state):
    """Return the largest reflection, in dB, of the data states given as {state: figure}."""
    return max(_states(by_state).values())
