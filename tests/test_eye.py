"""Eye measurement tests."""

import numpy as np
import pytest

from sawdex import eye

PERIOD = 100e-12
START = 50e-12
BITS = [int(bit) for bit in "0011101000110111110010110100010000011010110011101001"]


def nrz(bits, levels, rise, delay, rising_late=0.0, falling_early=0.0):
    """Return the breakpoints of an NRZ waveform with linear edges starting at each boundary."""
    time = [0.0]
    volts = [levels[0]]
    for index in range(1, len(bits)):
        if levels[index] == levels[index - 1]:
            continue
        if levels[index] > levels[index - 1]:
            begin = START + delay + index * PERIOD + rising_late
        else:
            begin = START + delay + index * PERIOD - falling_early
        time += [begin, begin + rise]
        volts += [levels[index - 1], levels[index]]
    end = START + delay + (len(bits) + 4) * PERIOD
    return np.array(time + [end]), np.array(volts + [levels[-1]])


def plain_levels(bits, amplitude):
    return [amplitude if bit else -amplitude for bit in bits]


def test_duty_cycle_distortion():
    # Rising edges 10 ps late and falling edges 10 ps early with 30 ps ramps: the
    # 0 V crossings sit at 25 ps after a rising boundary and 5 ps after a falling
    # one, so the eye is open from 25 to 105 ps (0.8 UI). Every ramp is over
    # from 40 to 90 ps, where the height is the full 0.4 V.
    delay = 3 * PERIOD + 12e-12
    time, volts = nrz(BITS, plain_levels(BITS, 0.2), 30e-12, delay, 10e-12, 10e-12)
    result = eye.measure(time, volts, PERIOD, START, BITS)
    assert result.height == pytest.approx(0.4, abs=1e-9)
    assert result.width == pytest.approx(0.8, abs=0.005)
    assert result.latency_bits == 3
    assert result.arrival == pytest.approx(START + 3 * PERIOD, abs=1e-15)
    assert result.phase == pytest.approx(12e-12 + 65e-12, abs=1.01e-12)
    assert result.first_sample == pytest.approx(START + delay + 65e-12, abs=1.01e-12)


def test_intersymbol_interference():
    # A level of 0.2 V a bit plus 0.05 V of the previous bit leaves ones no lower
    # than 0.15 V and zeros no higher than -0.15 V. With 20 ps ramps the latest
    # crossing is 62.5% up a ramp (12.5 ps) and the earliest halfway (10 ps).
    levels = [0.2 * (2 * bit - 1) + 0.05 * (2 * previous - 1) for bit, previous in zip(BITS, [0] + BITS)]
    time, volts = nrz(BITS, levels, 20e-12, 2 * PERIOD)
    result = eye.measure(time, volts, PERIOD, START, BITS)
    assert result.height == pytest.approx(0.3, abs=1e-9)
    assert result.width == pytest.approx(0.975, abs=0.005)
    assert result.latency_bits == 2


@pytest.mark.parametrize("weak", [BITS.index(1), len(BITS) - 1 - BITS[::-1].index(1)])
def test_weak_one_first_or_last(weak):
    levels = plain_levels(BITS, 0.2)
    levels[weak] = 0.05
    time, volts = nrz(BITS, levels, 20e-12, PERIOD)
    result = eye.measure(time, volts, PERIOD, START, BITS)
    assert result.height == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("weak", [BITS.index(0), len(BITS) - 1 - BITS[::-1].index(0)])
def test_weak_zero_first_or_last(weak):
    levels = plain_levels(BITS, 0.2)
    levels[weak] = -0.08
    time, volts = nrz(BITS, levels, 20e-12, PERIOD)
    result = eye.measure(time, volts, PERIOD, START, BITS)
    assert result.height == pytest.approx(0.28, abs=1e-9)


def test_offset_eye_has_no_width():
    time, volts = nrz(BITS, [level + 0.3 for level in plain_levels(BITS, 0.2)], 20e-12, PERIOD)
    result = eye.measure(time, volts, PERIOD, START, BITS)
    assert result.height == pytest.approx(0.4, abs=1e-9)
    assert result.width == 0.0


def test_inverted_waveform_is_closed():
    time, volts = nrz(BITS, plain_levels(BITS, 0.2), 20e-12, PERIOD)
    with pytest.raises(ValueError, match="closed"):
        eye.measure(time, -volts, PERIOD, START, BITS)


def test_flat_waveform_is_closed():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="closed"):
        eye.measure(time, np.zeros(time.size), PERIOD, START, BITS)


def test_short_record():
    time, volts = nrz(BITS, plain_levels(BITS, 0.2), 20e-12, 0.0)
    keep = time < START + (len(BITS) - 2) * PERIOD
    with pytest.raises(ValueError, match="fewer"):
        eye.measure(time[keep], volts[keep], PERIOD, START, BITS)


@pytest.mark.parametrize("bad", ["empty", "nan", "length"])
def test_bad_waveform(bad):
    time, volts = nrz(BITS, plain_levels(BITS, 0.2), 20e-12, PERIOD)
    if bad == "empty":
        time, volts = np.array([]), np.array([])
    elif bad == "nan":
        volts[5] = np.nan
    else:
        volts = volts[:-1]
    with pytest.raises(ValueError):
        eye.measure(time, volts, PERIOD, START, BITS)


def test_record_cut_after_the_last_bit():
    # The bits arrive half a UI late and the record ends 0.2 UI after the last bit's
    # slot, so the open span of an ideal eye is cut off by the end of the search and
    # would read 0.6 UI for 1.0.
    time, volts = nrz(BITS, plain_levels(BITS, 0.2), 20e-12, PERIOD / 2)
    end = START + (len(BITS) + 0.2) * PERIOD
    keep = time < end
    time = np.append(time[keep], end)
    volts = np.append(volts[keep], np.interp(end, time[:-1], volts[keep]))
    with pytest.raises(ValueError, match="end of the record"):
        eye.measure(time, volts, PERIOD, START, BITS)


def test_record_with_room_after_the_last_bit():
    time, volts = nrz(BITS, plain_levels(BITS, 0.2), 20e-12, 0.0)
    result = eye.measure(time, volts, PERIOD, START, BITS)
    assert result.width == pytest.approx(1.0, abs=0.005)
    assert result.height == pytest.approx(0.4, abs=1e-9)
