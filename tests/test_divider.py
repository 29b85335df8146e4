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


# DIV against DIVB

def complement(t, period, first_rise, fall_delay, rise_delay):
    """DIVB for square(t, period, first_rise): falls FALL_DELAY after each DIV
    rise and rises RISE_DELAY after each DIV fall."""
    divb = np.full(t.shape, 1.2)
    for rise in np.arange(first_rise, t[-1], period):
        divb[(t >= rise + fall_delay) & (t < rise + period / 2 + rise_delay)] = 0.0
    return divb


def test_pair_skews_known_answer():
    t = time_axis(20e-9)
    div = square(t, 4e-9, 1.0e-9)
    divb = complement(t, 4e-9, 1.0e-9, 7e-12, -3e-12)
    rising, falling = divider.pair_skews(t, div, divb, LEVEL, 0.5e-9)
    assert rising.size == 5 and falling.size == 5
    assert np.allclose(rising, 7e-12, atol=2 * STEP)
    assert np.allclose(falling, -3e-12, atol=2 * STEP)


def test_pair_skews_sign_follows_divb():
    t = time_axis(20e-9)
    div = square(t, 4e-9, 1.0e-9)
    divb = complement(t, 4e-9, 1.0e-9, -12e-12, 5e-12)
    rising, falling = divider.pair_skews(t, div, divb, LEVEL, 0.5e-9)
    assert np.allclose(rising, -12e-12, atol=2 * STEP)
    assert np.allclose(falling, 5e-12, atol=2 * STEP)


@pytest.mark.parametrize("start, stop", [(8.5e-9, 10.5e-9), (9.05e-9, 9.1e-9)],
                         ids=["missing_divb_edge", "glitch_on_divb"])
def test_pair_skews_garbled_divb_is_refused(start, stop):
    t = time_axis(20e-9)
    div = square(t, 4e-9, 1.0e-9)
    divb = complement(t, 4e-9, 1.0e-9, 7e-12, -3e-12)
    divb[(t > start) & (t < stop)] = 1.2
    with pytest.raises(ValueError):
        divider.pair_skews(t, div, divb, LEVEL, 0.5e-9)


def test_pair_skews_without_div_edges_is_refused():
    t = time_axis(20e-9)
    with pytest.raises(ValueError):
        divider.pair_skews(t, np.zeros(t.shape), np.full(t.shape, 1.2), LEVEL, 0.5e-9)


# release against the reference

REFERENCE = [2.6e-9, 6.6e-9]


def released(t, release, first_rise):
    """Reset released at RELEASE, DIV rising every 4 ns from FIRST_RISE."""
    return reset_falling_at(t, release), square(t, 266.7e-12, 0.05e-9), square(t, 4e-9, first_rise)


def test_release_edge_known_answer():
    t = time_axis()
    reset, clock, divided = released(t, 0.73e-9, 2.65e-9)
    to_edge, offset = divider.release_edge(t, reset, clock, divided, LEVEL, REFERENCE)
    assert to_edge == pytest.approx(1.92e-9, abs=2 * STEP)
    assert offset == pytest.approx(50e-12, abs=2 * STEP)


def test_release_edge_early_divided_edge_is_negative():
    t = time_axis()
    reset, clock, divided = released(t, 0.73e-9, 2.45e-9)
    to_edge, offset = divider.release_edge(t, reset, clock, divided, LEVEL, REFERENCE)
    assert to_edge == pytest.approx(1.72e-9, abs=2 * STEP)
    assert offset == pytest.approx(-150e-12, abs=2 * STEP)


def test_release_edge_takes_the_reference_after_the_release():
    t = time_axis()
    reset, clock, divided = released(t, 0.73e-9, 2.65e-9)
    _, offset = divider.release_edge(t, reset, clock, divided, LEVEL, [0.5e-9] + REFERENCE)
    assert offset == pytest.approx(50e-12, abs=2 * STEP)


def test_release_edge_without_divided_edge_is_refused():
    t = time_axis()
    reset, clock, _ = released(t, 0.73e-9, 2.65e-9)
    with pytest.raises(ValueError):
        divider.release_edge(t, reset, clock, np.zeros(t.shape), LEVEL, REFERENCE)


def test_release_edge_with_divided_edge_in_reset_is_refused():
    t = time_axis()
    reset, clock, divided = released(t, 0.73e-9, 2.65e-9)
    divided[(t > 0.3e-9) & (t < 0.4e-9)] = 1.2
    with pytest.raises(ValueError):
        divider.release_edge(t, reset, clock, divided, LEVEL, REFERENCE)


def test_release_edge_without_later_reference_is_refused():
    t = time_axis()
    reset, clock, divided = released(t, 0.73e-9, 2.65e-9)
    with pytest.raises(ValueError):
        divider.release_edge(t, reset, clock, divided, LEVEL, [0.5e-9])


def test_release_edge_garbled_wave_is_refused():
    t = time_axis()
    reset, clock, divided = released(t, 0.73e-9, 2.65e-9)
    divided[3000] = np.nan
    with pytest.raises(ValueError):
        divider.release_edge(t, reset, clock, divided, LEVEL, REFERENCE)


def test_release_summary_known_answer():
    mean, worst = divider.release_summary([1.8e-9, 2.0e-9], [-50e-12, 150e-12])
    assert mean == pytest.approx(1.9e-9)
    assert worst == pytest.approx(150e-12)


@pytest.mark.parametrize("offsets, expected", [([-200e-12, 150e-12], -200e-12),
                                               ([150e-12, -200e-12], -200e-12),
                                               ([250e-12, -100e-12], 250e-12),
                                               ([-100e-12, 250e-12], 250e-12)],
                         ids=["early_first", "early_last", "late_first", "late_last"])
def test_release_summary_worst_in_either_order(offsets, expected):
    _, worst = divider.release_summary([2e-9, 2e-9], offsets)
    assert worst == pytest.approx(expected)


@pytest.mark.parametrize("delays, offsets", [([], []), ([2e-9, 2e-9], [1e-12])],
                         ids=["none", "unequal"])
def test_release_summary_refuses_missing_runs(delays, offsets):
    with pytest.raises(ValueError):
        divider.release_summary(delays, offsets)


def test_release_deck_places_the_release_after_the_falling_reference_edge():
    deck = divider.release_deck(1.2, divider.reset_state(), 0.2e-9, "out.txt")
    source = next(line for line in deck.splitlines() if line.startswith("VRS"))
    times = [float(value) for value in source.split("pwl(")[1].rstrip(")").split()[0::2]]
    assert times[1] == pytest.approx(divider.REFERENCE_FALL + 101e-12, abs=1e-15)
    assert times[2] - times[1] == pytest.approx(50e-12, abs=1e-15)
    assert divider.reference_rises()[0] - divider.REFERENCE_FALL == pytest.approx(2e-9)
