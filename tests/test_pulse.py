"""Pulse cursor tests."""
import math

import numpy as np
import pytest

from sawdex import pulse

PERIOD = 100e-12
TIME = np.arange(0, 40e-9, 1e-12)


def triangle(rise_bits, fall_bits, peak_at=2e-9):
    """A pulse of height 1 that rises and falls linearly over whole bits."""
    before = np.clip((TIME - (peak_at - rise_bits * PERIOD)) / (rise_bits * PERIOD), 0, 1)
    after = np.clip(1 - (TIME - peak_at) / (fall_bits * PERIOD), 0, 1)
    return np.where(TIME <= peak_at, before, after)


def test_one_pole_step_gives_its_post_cursor_and_tail():
    tau = PERIOD
    step = np.where(TIME >= 1e-9, 1 - np.exp(-(TIME - 1e-9) / tau), 0.0)
    found = pulse.cursors(TIME, pulse.one_bit(TIME, step, PERIOD), PERIOD)
    assert found.cursor == pytest.approx(1 - math.exp(-1), rel=1e-3)
    assert found.time == pytest.approx(1e-9 + PERIOD, abs=2e-12)
    assert found.pre == pytest.approx(0, abs=1e-3)
    assert found.post == pytest.approx(math.exp(-1), rel=1e-2)
    tail = sum(math.exp(-k) for k in range(2, 31))
    assert found.tail == pytest.approx(tail, rel=1e-2)


def test_pre_and_post_cursor_keep_their_sides():
    found = pulse.cursors(TIME, triangle(2, 4), PERIOD)
    assert found.pre == pytest.approx(0.5, abs=1e-3)
    assert found.post == pytest.approx(0.75, abs=1e-3)
    found = pulse.cursors(TIME, triangle(4, 2), PERIOD)
    assert found.pre == pytest.approx(0.75, abs=1e-3)
    assert found.post == pytest.approx(0.5, abs=1e-3)


def test_tail_keeps_its_sign():
    wave = triangle(1, 1) - 0.01 * ((TIME > 2.15e-9) & (TIME < 5.05e-9)) + 0.5 * (TIME > 5.15e-9)
    found = pulse.cursors(TIME, wave, PERIOD)
    assert found.tail == pytest.approx(-0.01 * 29, rel=1e-6)


def test_pulse_scales_with_its_step():
    step = np.where(TIME >= 1e-9, 0.2, 0.0)
    found = pulse.cursors(TIME, pulse.one_bit(TIME, step, PERIOD), PERIOD)
    assert found.cursor == pytest.approx(0.2)


def test_refuses_a_record_that_ends_inside_the_tail():
    with pytest.raises(ValueError, match="bits after the cursor"):
        pulse.cursors(TIME[:4000], triangle(1, 1)[:4000], PERIOD)


def test_refuses_a_negative_pulse():
    with pytest.raises(ValueError, match="not positive"):
        pulse.cursors(TIME, -triangle(1, 1), PERIOD)


def test_refuses_garbled_records():
    wave = triangle(1, 1)
    with pytest.raises(ValueError):
        pulse.cursors(TIME[:-1], wave, PERIOD)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        pulse.cursors(TIME, broken, PERIOD)
    with pytest.raises(ValueError):
        pulse.cursors(TIME[::-1], wave, PERIOD)
    with pytest.raises(ValueError):
        pulse.one_bit(TIME[:50], wave[:50], PERIOD)
