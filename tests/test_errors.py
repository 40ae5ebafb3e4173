"""Bit error count tests."""

import numpy as np
import pytest

from sawdex import errors

PERIOD = 100e-12
BITS = np.array([int(bit) for bit in "0110100011101100101"])


def waveform(bits):
    """Return an NRZ waveform of +-0.1 V with 20 ps ramps, and its bit centres."""
    time = np.arange(0, (bits.size + 1) * PERIOD, 1e-12)
    levels = np.where(bits, 0.1, -0.1)
    boundaries = PERIOD * np.arange(1, bits.size)
    corners = np.ravel(np.column_stack([boundaries, boundaries + 20e-12]))
    values = np.ravel(np.column_stack([levels[:-1], levels[1:]]))
    volts = np.interp(time, corners, values)
    centres = PERIOD * np.arange(bits.size) + PERIOD / 2
    return time, volts, centres


def test_clean_record():
    time, volts, centres = waveform(BITS)
    result = errors.count(time, volts, centres, BITS)
    assert result.mismatches == 0
    np.testing.assert_array_equal(result.decisions, BITS)


@pytest.mark.parametrize("flipped", [0, BITS.size - 1])
def test_one_error_first_or_last(flipped):
    time, volts, centres = waveform(BITS)
    expected = BITS.copy()
    expected[flipped] ^= 1
    mismatches, decisions = errors.count(time, volts, centres, expected)
    assert mismatches == 1
    np.testing.assert_array_equal(decisions, BITS)


def test_inverted_record():
    time, volts, centres = waveform(BITS)
    assert errors.count(time, -volts, centres, BITS).mismatches == BITS.size


def test_sample_on_an_edge():
    # Sampling 12 ps into each bit catches ones 60% up the ramp and zeros 60% down it.
    time, volts, centres = waveform(BITS)
    result = errors.count(time, volts, centres - 38e-12, BITS)
    assert result.mismatches == 0
    late = errors.count(time, volts, centres - 48e-12, BITS)
    assert late.mismatches > 0


def test_sample_outside_record():
    time, volts, centres = waveform(BITS)
    with pytest.raises(ValueError, match="outside"):
        errors.count(time, volts, centres + 2 * PERIOD, BITS)


def test_counts_differ():
    time, volts, centres = waveform(BITS)
    with pytest.raises(ValueError, match="sample times"):
        errors.count(time, volts, centres[:-1], BITS)


def test_not_finite():
    time, volts, centres = waveform(BITS)
    volts[40] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        errors.count(time, volts, centres, BITS)


@pytest.mark.parametrize("column", ["time", "volts", "centres", "bits"])
def test_column_arrays_refused(column):
    # A (n, 1) array broadcasts against a flat one and would count n * n comparisons.
    arrays = dict(zip(["time", "volts", "centres"], waveform(BITS)), bits=BITS)
    arrays[column] = arrays[column].reshape(-1, 1)
    with pytest.raises(ValueError, match="one-dimensional"):
        errors.count(arrays["time"], arrays["volts"], arrays["centres"], arrays["bits"])


def test_all_column_arrays_refused():
    time, volts, centres = waveform(BITS)
    with pytest.raises(ValueError, match="one-dimensional"):
        errors.count(time.reshape(-1, 1), volts.reshape(-1, 1), centres.reshape(-1, 1), BITS.reshape(-1, 1))
