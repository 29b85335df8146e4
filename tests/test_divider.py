# ----------------------------------------------------------------------------
# test_divider.py    Known answers for the divider bench's reset edges
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import divider

STEP = 1e-12
LEVEL = 0.6


def time_axis(stop=8e-9):
    return np.arange(0.0, stop, STEP)


def square(t, period, first_rise):
    """1.2 V square wave with 50% duty and its first rise at first_rise."""
    phase = ((t - first_rise) / period) % 1.0
    return np.where((t >= first_rise) & (phase < 0.5), 1.2, 0.0)


def reset_falling_at(t, when):
    return np.where(t < when, 1.2, 0.0)


# known answer

def test_edges_after_release():
    t = time_axis()
    reset = reset_falling_at(t, 2.0e-9)
    clock = square(t, 266.7e-12, 0.05e-9)
    divided = square(t, 4e-9, 4.1e-9)
    release, first_clock, first_div = divider.first_edges(t, reset, clock, divided, LEVEL)
    assert release == pytest.approx(2.0e-9, abs=2 * STEP)
    assert first_clock == pytest.approx(0.05e-9 + 8 * 266.7e-12, abs=2 * STEP)
    assert first_div == pytest.approx(4.1e-9, abs=2 * STEP)


def test_divided_edge_before_release_is_ignored():
    t = time_axis()
    reset = reset_falling_at(t, 3.0e-9)
    clock = square(t, 266.7e-12, 0.05e-9)
    divided = square(t, 4e-9, 1.0e-9)
    _, _, first_div = divider.first_edges(t, reset, clock, divided, LEVEL)
    assert first_div == pytest.approx(5.0e-9, abs=2 * STEP)


def test_falling_divided_edge_is_not_taken():
    t = time_axis()
    reset = reset_falling_at(t, 2.0e-9)
    clock = square(t, 266.7e-12, 0.05e-9)
    divided = 1.2 - square(t, 4e-9, 1.0e-9)
    _, _, first_div = divider.first_edges(t, reset, clock, divided, LEVEL)
    assert first_div == pytest.approx(3.0e-9, abs=2 * STEP)


# refused inputs

def test_reset_that_never_falls_is_refused():
    t = time_axis()
    with pytest.raises(ValueError):
        divider.first_edges(t, np.full(t.shape, 1.2), square(t, 266.7e-12, 0.0),
                            square(t, 4e-9, 1e-9), LEVEL)


def test_reset_that_falls_twice_is_refused():
    t = time_axis()
    reset = reset_falling_at(t, 2e-9) + reset_falling_at(t, 4e-9) - reset_falling_at(t, 3e-9)
    with pytest.raises(ValueError):
        divider.first_edges(t, reset, square(t, 266.7e-12, 0.0), square(t, 4e-9, 1e-9), LEVEL)


def test_missing_divided_edge_is_refused():
    t = time_axis()
    with pytest.raises(ValueError):
        divider.first_edges(t, reset_falling_at(t, 2e-9), square(t, 266.7e-12, 0.0),
                            np.zeros(t.shape), LEVEL)
