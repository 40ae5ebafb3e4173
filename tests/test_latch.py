"""Slicer latch model and fit tests."""
import math

import numpy as np
import pytest

from sawdex import latch

STEP = 0.5e-12
TIME = np.arange(0, 8e-9, STEP)
POLE = 38e-12


def steps_at(times, levels, first):
    """A waveform that starts at first and jumps to each level at its time."""
    wave = np.full(TIME.size, first)
    for at, level in zip(times, levels):
        wave[TIME >= at] = level
    return wave


def test_one_pole_reaches_its_share_after_one_time_constant():
    filtered = latch.preamplifier(TIME, steps_at([1e-9], [1.0], 0.0), POLE)
    assert np.interp(1e-9 + POLE, TIME, filtered) == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert filtered[0] == 0 and filtered[-1] == pytest.approx(1.0)


def test_decision_turns_where_the_pole_crosses_the_threshold():
    # a step from -40 mV to +40 mV crosses zero ln 2 time constants later
    model = latch.Latch(pole=POLE, delay=15e-12, aperture=5e-12, offset=0.0, memory=0.0)
    turn = 1e-9 + POLE * math.log(2) + 10e-12
    wave = steps_at([1e-9], [0.04], -0.04)
    assert list(latch.decide(model, TIME, wave, [turn - 1e-12, turn + 1e-12])) == [False, True]


def test_offset_and_memory_move_the_threshold_their_own_way():
    wave = steps_at([1e-9, 2e-9], [0.003, -0.003], -0.02)
    crossings = [0.9e-9, 1.5e-9, 2.5e-9]
    ideal = latch.Latch(pole=POLE, delay=0.0, aperture=0.0, offset=0.0, memory=0.0)
    assert list(latch.decide(ideal, TIME, wave, crossings)) == [False, True, False]
    sticky = latch.Latch(pole=POLE, delay=0.0, aperture=0.0, offset=0.0, memory=0.005)
    assert list(latch.decide(sticky, TIME, wave, crossings)) == [False, False, False]
    near = steps_at([1e-9], [0.003], -0.003)
    assert list(latch.decide(sticky, TIME, near, crossings[:2], last=True)) == [True, True]
    assert list(latch.decide(sticky, TIME, near, crossings[:2])) == [False, False]
    high = latch.Latch(pole=POLE, delay=0.0, aperture=0.0, offset=0.004, memory=0.0)
    assert list(latch.decide(high, TIME, wave, crossings)) == [False, False, False]
    assert list(latch.decide(ideal, TIME, wave, crossings, threshold=-0.004)) == [False, True, True]


def test_turning_points_split_offset_and_memory():
    ramp = np.concatenate([np.linspace(-0.02, 0.02, 81), np.linspace(0.02, -0.02, 81)[1:]])
    up, down = 0.004, -0.002
    decided, last = [], False
    for index, level in enumerate(ramp):
        rising = index < 81
        last = level > up if rising else level > down
        decided.append(last)
    rising, falling = latch.turning_points(ramp, decided)
    assert rising == pytest.approx(up, abs=0.6e-3)
    assert falling == pytest.approx(down, abs=0.6e-3)
    swapped = [level > (down if index < 81 else up) for index, level in enumerate(ramp)]
    rising, falling = latch.turning_points(ramp, swapped)
    assert rising == pytest.approx(down, abs=0.6e-3)
    assert falling == pytest.approx(up, abs=0.6e-3)


def test_turning_points_refuse_a_latch_that_never_turns():
    with pytest.raises(ValueError, match="never turned"):
        latch.turning_points(np.linspace(-1, 1, 10), np.zeros(10, dtype=bool))


@pytest.mark.parametrize("aperture", [7e-12, -7e-12])
def test_aperture_fit_finds_the_sampling_instant(aperture):
    # steps swept past crossings every 400 ps, the decision known from the one-pole crossing
    crossings = 0.5e-9 + 0.4e-9 * np.arange(17)
    ahead = np.linspace(-80e-12, 0, 17)
    wave = np.full(TIME.size, -0.04)
    for crossing, early in zip(crossings, ahead):
        wave[(TIME >= crossing + early) & (TIME < crossing + 0.15e-9)] = 0.04
    delay = 15e-12
    decided = [crossing + aperture - delay - (crossing + early) > POLE * math.log(2)
               for crossing, early in zip(crossings, ahead)]
    assert 0 < sum(decided) < len(decided)
    model = latch.Latch(pole=POLE, delay=delay, aperture=0.0, offset=0.0, memory=0.0)
    found, regeneration, wrong = latch.fit_aperture(model, [(TIME, wave, crossings, decided, False)],
                                                    np.arange(-40e-12, 40e-12, 0.5e-12))
    assert wrong == 0
    assert regeneration == 0
    assert found == pytest.approx(aperture, abs=3.5e-12)


def test_aperture_fit_refuses_an_unbounded_answer():
    crossings = [1e-9, 2e-9]
    wave = np.full(TIME.size, 0.04)
    model = latch.Latch(pole=POLE, delay=0.0, aperture=0.0, offset=0.0, memory=0.0)
    with pytest.raises(ValueError, match="edge"):
        latch.fit_aperture(model, [(TIME, wave, crossings, [True, True], False)], np.arange(-20e-12, 20e-12, 1e-12))


def test_regeneration_lets_a_small_level_follow_a_falling_input():
    # a level held at the read, then the input falls 60 mV right after it
    crossing = 1e-9
    wave = np.where(TIME < crossing + 5e-12, 1.0, 0.0)
    followed = latch.Latch(pole=0.0, delay=0.0, aperture=0.0, offset=0.0, memory=0.0, regeneration=20e-12)
    for level, expected in ((0.004, False), (0.1, True)):
        volts = level - 0.06 * (1 - wave)
        assert list(latch.decide(followed, TIME, volts, [crossing])) == [expected]
    fixed = latch.Latch(pole=0.0, delay=0.0, aperture=0.0, offset=0.0, memory=0.0)
    assert list(latch.decide(fixed, TIME, 0.004 - 0.06 * (1 - wave), [crossing])) == [True]


@pytest.mark.parametrize("offset", [0.005, -0.003])
def test_follower_fit_recovers_gain_pole_and_offset(offset):
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 100) * 0.1 - 0.05
    wave = np.repeat(bits, int(round(100e-12 / STEP)))[:TIME.size]
    output = 2.89 * (latch.preamplifier(TIME, wave, POLE) - offset)
    fit = latch.fit_follower(TIME, wave, output, poles=[20e-12, 30e-12, 38e-12, 50e-12])
    assert fit.gain == pytest.approx(2.89, rel=1e-6)
    assert fit.pole == POLE
    assert fit.offset == pytest.approx(offset, abs=1e-9)


def test_follower_fit_finds_its_delay_and_extra_term():
    rng = np.random.default_rng(5)
    wave = np.repeat(rng.integers(0, 2, 100) * 0.1 - 0.05, int(round(100e-12 / STEP)))[:TIME.size]
    kick = np.sign(np.sin(2 * np.pi * TIME / 400e-12))
    output = 1.5 * np.interp(TIME - 12e-12, TIME, wave) + 0.002 + 0.01 * kick
    fit = latch.fit_follower(TIME, wave, output, poles=[0.0], delays=[0.0, 6e-12, 12e-12, 18e-12], extra=kick)
    assert fit.delay == 12e-12
    assert fit.extra[0] == pytest.approx(0.01, rel=1e-6)
    assert fit.offset == pytest.approx(-0.002 / 1.5, rel=1e-6)


def test_follower_fit_refuses_a_pole_or_delay_at_the_edge():
    rng = np.random.default_rng(7)
    wave = np.repeat(rng.integers(0, 2, 100) * 0.1 - 0.05, int(round(100e-12 / STEP)))[:TIME.size]
    output = 2.0 * np.interp(TIME - 8e-12, TIME, latch.preamplifier(TIME, wave, 15e-12))
    with pytest.raises(ValueError, match="pole .* edge"):
        latch.fit_follower(TIME, wave, output, poles=[20e-12, 30e-12, 40e-12], delays=[0.0, 8e-12, 16e-12])
    with pytest.raises(ValueError, match="delay .* edge"):
        latch.fit_follower(TIME, wave, output, poles=[5e-12, 15e-12, 25e-12], delays=[0.0, 4e-12, 6e-12])
    fit = latch.fit_follower(TIME, wave, output, poles=[5e-12, 15e-12, 25e-12], delays=[0.0, 8e-12, 16e-12])
    assert (fit.pole, fit.delay) == (15e-12, 8e-12)
    direct = latch.fit_follower(TIME, wave, 2.0 * wave, poles=[0.0, 10e-12, 20e-12], delays=[0.0, 8e-12])
    assert (direct.pole, direct.delay) == (0.0, 0.0)


def test_refuses_garbled_waveforms():
    with pytest.raises(ValueError, match="uniform"):
        latch.preamplifier([0, 1e-12, 3e-12], [0, 0, 0], POLE)
    with pytest.raises(ValueError, match="not finite"):
        latch.preamplifier([0, 1e-12, 2e-12], [0, math.nan, 0], POLE)
    with pytest.raises(ValueError, match="differ in length"):
        latch.preamplifier([0, 1e-12, 2e-12], [0, 0], POLE)
    model = latch.Latch(pole=POLE, delay=50e-12, aperture=0.0, offset=0.0, memory=0.0)
    with pytest.raises(ValueError, match="outside"):
        latch.decide(model, TIME, np.zeros(TIME.size), [10e-12])
