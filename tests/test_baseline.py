"""Start baseline tests."""

import numpy as np
import pytest

from sawdex import baseline

PERIOD = 100e-12
LEAD = 8


def record(bits, before, offset=0.0):
    """A level before the bits, then NRZ of +-0.1 V about offset."""
    time = np.arange((LEAD + len(bits)) * 100) * PERIOD / 100
    level = np.where(np.repeat(bits, 100) == 1, 0.1, -0.1) + offset
    volts = np.concatenate([np.full(LEAD * 100, before), level])
    centres = (LEAD + np.arange(len(bits)) + 0.5) * PERIOD
    return time, volts, centres


def test_known_start_level():
    print("checking a known start level")
    bits = np.tile([1, 0, 0, 1, 1, 0, 1, 0], 16)
    time, volts, centres = record(bits, 0.012, offset=0.003)
    found = baseline.start_offset(time, volts, centres, bits, PERIOD)
    assert found == pytest.approx(0.009, abs=2e-4)


def test_sign_follows_start():
    bits = np.tile([1, 0, 1, 1, 0, 0], 20)
    up = baseline.start_offset(*record(bits, 0.02), bits, PERIOD)
    down = baseline.start_offset(*record(bits, -0.02), bits, PERIOD)
    assert up == pytest.approx(0.02, abs=2e-4) and down == pytest.approx(-0.02, abs=2e-4)


def test_unbalanced_pattern_keeps_the_midpoint():
    bits = np.tile([1, 1, 1, 0], 30)
    found = baseline.start_offset(*record(bits, 0.0), bits, PERIOD)
    assert abs(found) < 1e-6


def test_window_before_record_fails():
    bits = np.tile([1, 0], 20)
    with pytest.raises(ValueError):
        baseline.start_offset(*record(bits, 0.0), bits, PERIOD, window_bits=LEAD)


def test_sample_after_record_fails():
    bits = np.tile([1, 0], 20)
    time, volts, centres = record(bits, 0.0)
    with pytest.raises(ValueError):
        baseline.start_offset(time, volts, centres + 5 * PERIOD, bits, PERIOD)


def test_one_class_only_fails():
    bits = np.ones(20, dtype=int)
    with pytest.raises(ValueError):
        baseline.start_offset(*record(bits, 0.0), bits, PERIOD)


def test_garbled_waveform_fails():
    bits = np.tile([1, 0], 20)
    time, volts, centres = record(bits, 0.0)
    volts[50] = np.nan
    with pytest.raises(ValueError):
        baseline.start_offset(time, volts, centres, bits, PERIOD)
