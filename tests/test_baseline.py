"""Start baseline tests."""

import numpy as np
import pytest

from sawdex import baseline

PERIOD = 100e-12


def record(bits, step, decay):
    """Sampled NRZ of +-0.1 V with a decaying baseline step added."""
    time = np.arange(len(bits) * 100) * PERIOD / 100
    level = np.where(np.repeat(bits, 100) == 1, 0.1, -0.1)
    return time, level + step * np.exp(-time / decay)


def test_known_step():
    print("checking a known baseline step")
    bits = np.tile([1, 0, 0, 1, 1, 0, 1, 0], 20)
    time, volts = record(bits, 0.02, 200e-12)
    centres = (np.arange(bits.size) + 0.5) * PERIOD
    step = 0.02 * np.exp(-centres / 200e-12)
    ones = bits == 1
    means = np.where(ones, step[ones].mean(), step[~ones].mean())
    expected = np.mean((step - means)[:10])
    found = baseline.start_offset(time, volts, centres, bits, 10)
    assert found == pytest.approx(expected, rel=0.05, abs=2e-4)


def test_sign_follows_step():
    bits = np.tile([1, 0, 1, 1, 0, 0], 20)
    centres = (np.arange(bits.size) + 0.5) * PERIOD
    up = baseline.start_offset(*record(bits, 0.03, 300e-12), centres, bits, 10)
    down = baseline.start_offset(*record(bits, -0.03, 300e-12), centres, bits, 10)
    assert up > 0.005 and down < -0.005


def test_settled_record_is_near_zero():
    bits = np.tile([1, 0, 1, 1, 0, 0], 20)
    centres = (np.arange(bits.size) + 0.5) * PERIOD
    assert abs(baseline.start_offset(*record(bits, 0.0, 1e-12), centres, bits, 10)) < 1e-6


def test_too_many_bits_fails():
    bits = np.tile([1, 0], 10)
    centres = (np.arange(bits.size) + 0.5) * PERIOD
    with pytest.raises(ValueError):
        baseline.start_offset(*record(bits, 0.0, 1e-12), centres, bits, 30)


def test_sample_outside_record_fails():
    bits = np.tile([1, 0], 10)
    centres = (np.arange(bits.size) + 5.5) * PERIOD
    with pytest.raises(ValueError):
        baseline.start_offset(*record(bits, 0.0, 1e-12), centres, bits, 5)


def test_one_class_only_fails():
    bits = np.ones(20, dtype=int)
    centres = (np.arange(bits.size) + 0.5) * PERIOD
    with pytest.raises(ValueError):
        baseline.start_offset(*record(bits, 0.0, 1e-12), centres, bits, 5)
