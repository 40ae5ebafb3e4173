"""Echo rejection and return loss tests."""

import numpy as np
import pytest

from sawdex import isolation

FREQ = np.array([0.5e9, 1e9, 2e9, 3e9, 4e9, 5e9, 6e9])


def test_echo_worst_at_low_edge():
    echo = np.array([0.9, 0.2, 0.1, 0.1, 0.1, 0.1, 0.9])
    launch = np.ones(FREQ.size)
    result = isolation.echo_rejection_db(FREQ, echo, launch, 1e9, 5e9)
    assert result == pytest.approx(20 * np.log10(5), abs=1e-9)


def test_echo_worst_at_high_edge():
    echo = np.array([0.9, 0.1, 0.1, 0.1, 0.1, 0.2, 0.9])
    launch = np.ones(FREQ.size)
    result = isolation.echo_rejection_db(FREQ, echo, launch, 1e9, 5e9)
    assert result == pytest.approx(20 * np.log10(5), abs=1e-9)


def test_echo_uses_ratio_not_echo_alone():
    # The largest echo is not the worst point, because the launch is larger there too.
    echo = np.array([0.1, 0.4, 0.05, 0.1, 0.1, 0.1, 0.1])
    launch = np.array([1.0, 4.0, 0.25, 1.0, 1.0, 1.0, 1.0])
    result = isolation.echo_rejection_db(FREQ, echo, launch, 1e9, 5e9)
    assert result == pytest.approx(20 * np.log10(5), abs=1e-9)


def test_echo_complex_inputs():
    echo = 0.1 * np.exp(1j * np.linspace(0, 3, FREQ.size))
    launch = -1j * np.ones(FREQ.size)
    result = isolation.echo_rejection_db(FREQ, echo, launch, 1e9, 5e9)
    assert result == pytest.approx(20.0, abs=1e-9)


def test_echo_band_edges_tolerate_rounding():
    freq = FREQ * (1 + 1e-12)
    echo = np.array([0.9, 0.2, 0.1, 0.1, 0.1, 0.1, 0.9])
    result = isolation.echo_rejection_db(freq, echo, np.ones(FREQ.size), 1e9, 5e9)
    assert result == pytest.approx(20 * np.log10(5), abs=1e-9)


def test_return_loss_worst_first():
    reflection = 10 ** (np.array([-8, -20, -20, -20, -20, -20, -3]) / 20)
    assert isolation.return_loss_db(FREQ, reflection, 5e9) == pytest.approx(-8, abs=1e-9)


def test_return_loss_worst_last():
    reflection = 10 ** (np.array([-20, -20, -20, -20, -20, -8, -3]) / 20)
    assert isolation.return_loss_db(FREQ, reflection, 5e9) == pytest.approx(-8, abs=1e-9)


def test_return_loss_complex():
    reflection = 0.1j * np.ones(FREQ.size)
    assert isolation.return_loss_db(FREQ, reflection, 5e9) == pytest.approx(-20, abs=1e-9)


@pytest.mark.parametrize("low, high, message", [(7e9, 9e9, "does not reach"), (1.1e9, 1.9e9, "no point")])
def test_empty_band(low, high, message):
    with pytest.raises(ValueError, match=message):
        isolation.echo_rejection_db(FREQ, np.ones(FREQ.size), np.ones(FREQ.size), low, high)


def test_return_loss_empty_band():
    with pytest.raises(ValueError, match="no point"):
        isolation.return_loss_db(FREQ, np.ones(FREQ.size), 0.1e9)


def test_missing_input():
    with pytest.raises(ValueError, match="missing"):
        isolation.echo_rejection_db(FREQ, None, np.ones(FREQ.size), 1e9, 5e9)
    with pytest.raises(ValueError, match="missing"):
        isolation.return_loss_db(None, np.ones(FREQ.size), 5e9)


def test_not_finite_input():
    echo = np.full(FREQ.size, 0.1)
    echo[3] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        isolation.echo_rejection_db(FREQ, echo, np.ones(FREQ.size), 1e9, 5e9)
    reflection = np.full(FREQ.size, 0.1)
    reflection[0] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        isolation.return_loss_db(FREQ, reflection, 5e9)


def test_length_mismatch():
    with pytest.raises(ValueError, match="points"):
        isolation.echo_rejection_db(FREQ, np.ones(3), np.ones(FREQ.size), 1e9, 5e9)


@pytest.mark.parametrize("low, high", [(1e9, 8e9), (0.2e9, 5e9)])
def test_echo_sweep_short_of_a_band_edge(low, high):
    # A sweep that stops inside the band would judge only part of it.
    print(f"checking a sweep of {FREQ[0]:g} to {FREQ[-1]:g} Hz against a band of {low:g} to {high:g} Hz")
    with pytest.raises(ValueError, match="does not reach"):
        isolation.echo_rejection_db(FREQ, np.full(FREQ.size, 0.1), np.ones(FREQ.size), low, high)


def test_echo_sweep_ending_inside_the_band():
    # The echo rises to 3 GHz and the sweep stops there, so the worst of 1 to 5 GHz is unseen.
    freq = np.array([1e9, 2e9, 3e9])
    echo = np.array([0.01, 0.02, 0.024])
    with pytest.raises(ValueError, match="does not reach"):
        isolation.echo_rejection_db(freq, echo, np.ones(freq.size), 1e9, 5e9)


def test_return_loss_sweep_ending_inside_the_band():
    freq = np.array([0.1e9, 1e9, 3e9])
    with pytest.raises(ValueError, match="does not reach"):
        isolation.return_loss_db(freq, np.full(freq.size, 0.1), 5e9)


@pytest.mark.parametrize("order", [("txp", "txn"), ("txn", "txp")])
def test_worse_rejection_is_the_smaller(order):
    figures = dict(zip(order, [31.5, 24.0]))
    print(f"states {figures}")
    assert isolation.worse_rejection_db(figures) == pytest.approx(24.0, abs=1e-12)


@pytest.mark.parametrize("order", [("txp", "txn"), ("txn", "txp")])
def test_worse_reflection_is_the_larger(order):
    figures = dict(zip(order, [-14.2, -12.9]))
    print(f"states {figures}")
    assert isolation.worse_reflection_db(figures) == pytest.approx(-12.9, abs=1e-12)


def test_worse_of_one_state():
    assert isolation.worse_rejection_db({"txp": 20.0}) == 20.0
    assert isolation.worse_reflection_db({"txp": -20.0}) == -20.0


@pytest.mark.parametrize("figures, message", [
    ({}, "no state"),
    ({"txp": -14.0, "txn": None}, "missing"),
    ({"txp": float("nan"), "txn": -14.0}, "not finite"),
    ({"txp": -14.0, "txn": float("inf")}, "not finite"),
])
def test_worse_refuses_bad_states(figures, message):
    with pytest.raises(ValueError, match=message):
        isolation.worse_reflection_db(figures)
    with pytest.raises(ValueError, match=message):
        isolation.worse_rejection_db(figures)


def test_worse_refuses_text():
    with pytest.raises(ValueError):
        isolation.worse_rejection_db({"txp": "n/a"})
