# ----------------------------------------------------------------------------
# test_zeros.py    Known answers for the zeros bench's measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import measure
import zeros

VDD = 1.2


# schedule

def test_compares_sit_their_offsets_before_the_divided_rises():
    offsets = [20e-12, -5e-12, 3e-12]
    rises, first, enable = zeros.schedule(8e-9, offsets, shift=1e-12)
    compares = np.array(rises[first:])
    expected = 8e-9 + zeros.PERIOD * np.arange(3) - np.array(offsets) + 1e-12
    assert compares == pytest.approx(expected, abs=1e-16)
    assert np.diff(rises[:first + 1]) == pytest.approx(zeros.PERIOD, abs=1e-16)


def test_pump_starts_between_the_last_idle_fall_and_the_first_compare():
    rises, first, enable = zeros.schedule(8e-9, [0.0, 0.0])
    assert rises[first - 1] + zeros.PERIOD / 2 < enable < rises[first]
    assert rises[0] - zeros.REF_EDGE >= zeros.FIRST_REF


def test_schedule_without_an_idle_rise_is_refused():
    with pytest.raises(zeros.ZeroError):
        zeros.schedule(zeros.FIRST_REF + 1e-9, [0.0])


# offsets at the pins

def test_late_divided_edge_gives_a_positive_offset():
    refs = np.array([10e-9, 14e-9])
    divs = np.array([6.003e-9, 10.004e-9, 13.997e-9, 18e-9])
    assert zeros.pin_offsets(refs, divs) == pytest.approx([4e-12, -3e-12], abs=1e-16)


def test_compare_without_a_near_divided_edge_is_refused():
    with pytest.raises(zeros.ZeroError):
        zeros.pin_offsets(np.array([10e-9]), np.array([11.5e-9]))
    with pytest.raises(zeros.ZeroError):
        zeros.pin_offsets(np.array([10e-9]), np.array([]))


# line fit

def test_line_crosses_zero_at_its_known_offset():
    offsets = np.array([-20, -9, 3, 15, 20]) * 1e-12
    charges = 0.31e-15 / 1e-12 * (offsets + 4.3e-12)
    zero, slope, residual = zeros.line_zero(offsets, charges)
    assert zero == pytest.approx(-4.3e-12, abs=1e-15)
    assert slope == pytest.approx(0.31e-3, rel=1e-6)
    assert residual < 1e-20


def test_line_reports_its_worst_residual_of_either_sign():
    offsets = np.array([-20, -10, 0, 10, 20]) * 1e-12
    for bump in (0.2e-15, -0.2e-15):
        charges = 0.3e-3 * offsets
        charges[2] += bump
        _, _, residual = zeros.line_zero(offsets, charges)
        assert residual == pytest.approx(0.16e-15, rel=1e-6)


def test_falling_line_is_refused():
    offsets = np.array([-10, 0, 10]) * 1e-12
    with pytest.raises(zeros.ZeroError):
        zeros.line_zero(offsets, -0.3e-3 * offsets)


def test_short_or_garbled_line_is_refused():
    with pytest.raises(zeros.ZeroError):
        zeros.line_zero([0.0, 1e-12], [0.0, 1e-16])
    with pytest.raises(zeros.ZeroError):
        zeros.line_zero([0.0, 1e-12, 2e-12], [0.0, np.nan, 1e-16])
    with pytest.raises(zeros.ZeroError):
        zeros.line_zero([1e-12] * 3, [0.0, 1e-16, 2e-16])


# pulse widths

def pulses(starts, widths, step=1e-12, stop=20e-9):
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    for start, width in zip(starts, widths):
        wave[(time >= start) & (time < start + width)] = VDD
    return time, wave


def test_up_less_down_width_in_both_orders():
    compares = [6e-9, 10e-9]
    time, up = pulses([6.02e-9, 10.02e-9], [400e-12, 380e-12])
    _, dn = pulses([6.03e-9, 10.01e-9], [390e-12, 395e-12])
    found = zeros.pulse_difference(time, up, dn, VDD, compares)
    assert found == pytest.approx([10e-12, -15e-12], abs=1.5e-12)
    swapped = zeros.pulse_difference(time, dn, up, VDD, compares)
    assert swapped == pytest.approx(-found, abs=1e-15)


def test_missing_pulse_is_refused():
    time, up = pulses([6.02e-9], [400e-12])
    _, dn = pulses([], [])
    with pytest.raises(zeros.ZeroError):
        zeros.pulse_difference(time, up, dn, VDD, [6e-9])


# first divided edge

def test_first_divided_rise_after_the_release():
    time, div = pulses([5e-9, 8.5e-9, 12.5e-9], [2e-9, 2e-9, 2e-9])
    assert zeros.first_divided(time, div, VDD, 6e-9) == pytest.approx(8.5e-9, abs=1e-12)


def test_flushed_edge_after_the_release_is_passed_over():
    time, div = pulses([6.5e-9, 8.1e-9, 12.1e-9, 16.1e-9], [0.3e-9, 2e-9, 2e-9, 2e-9])
    assert zeros.first_divided(time, div, VDD, 6e-9) == pytest.approx(8.1e-9, abs=1e-12)


def test_divider_without_a_whole_period_is_refused():
    time, div = pulses([8.5e-9, 11.5e-9], [1e-9, 1e-9])
    with pytest.raises(zeros.ZeroError):
        zeros.first_divided(time, div, VDD, 6e-9)
    time, div = pulses([5e-9], [0.5e-9])
    with pytest.raises(zeros.ZeroError):
        zeros.first_divided(time, div, VDD, 6e-9)


# zeros of the runs

def run(offsets, flip, charge_zero, slope=0.3e-3):
    offsets = np.asarray(offsets, dtype=float)
    return {"offset": offsets, "bit": (offsets < flip).astype(int),
            "charge": slope * (offsets - charge_zero),
            "width": offsets - charge_zero - 10e-12, "swept": offsets.size, "unresolved": 1}


def test_offset_is_sampler_less_detector():
    coarse = run(np.array([-15, -9, -3, 3, 9, 15]) * 1e-12, -7.4e-12, -4.3e-12)
    fine = run(np.array([-8, -7, -6]) * 1e-12, -7.4e-12, -4.3e-12)
    found = zeros.figures([coarse, fine])
    assert found["sampler_zero_ps"] == pytest.approx(-7.5, abs=1e-9)
    assert found["sampler_bracket_ps"] == pytest.approx(1.0, abs=1e-9)
    assert found["detector_zero_ps"] == pytest.approx(-4.3, abs=1e-9)
    assert found["zero_offset_ps"] == pytest.approx(-3.2, abs=1e-9)
    assert found["detector_width_zero_ps"] == pytest.approx(5.7, abs=1e-9)
    assert found["sampler_unresolved"] == 2


def test_offset_of_a_late_sampler_is_positive():
    coarse = run(np.array([-15, -9, -3, 3, 9, 15]) * 1e-12, 6.2e-12, 1.0e-12)
    found = zeros.figures([coarse])
    assert found["sampler_zero_ps"] == pytest.approx(6.0, abs=1e-9)
    assert found["zero_offset_ps"] == pytest.approx(5.0, abs=1e-9)


def test_swapped_decisions_are_refused():
    coarse = run(np.array([-15, -9, -3, 3, 9, 15]) * 1e-12, 0.0, 0.0)
    coarse["bit"] = 1 - coarse["bit"]
    with pytest.raises(zeros.ZeroError):
        zeros.figures([coarse])


# sources

def test_reference_crosses_mid_supply_at_its_rises():
    rises = [2e-9, 6.013e-9]
    points = np.array(zeros.reference_points(VDD, rises))
    time = np.arange(0.0, 9e-9, 0.5e-12)
    wave = np.interp(time, points[:, 0], points[:, 1])
    assert measure.crossings(time, wave, VDD / 2, "rise") == pytest.approx(rises, abs=1e-15)
    falls = measure.crossings(time, wave, VDD / 2, "fall")
    assert falls == pytest.approx(np.array(rises) + zeros.PERIOD / 2, abs=1e-15)


def test_logic_clock_toggles_after_every_reference_rise():
    rises = [2e-9, 6e-9, 10e-9]
    points = np.array(zeros.clock_points(VDD, rises))
    time = np.arange(0.0, 12e-9, 1e-12)
    wave = np.interp(time, points[:, 0], points[:, 1])
    up = measure.crossings(time, wave, VDD / 2, "rise")
    down = measure.crossings(time, wave, VDD / 2, "fall")
    delay = zeros.LOGIC_DELAY + zeros.LOGIC_EDGE / 2
    assert up == pytest.approx([2e-9 + delay, 10e-9 + delay], abs=1e-15)
    assert down == pytest.approx([6e-9 + delay], abs=1e-15)


# latch levels

def test_latch_between_the_bounds_is_unresolved():
    levels = np.array([0.0, 0.2, 0.578, 1.0, 1.2])
    assert list(zeros.latch_unresolved(levels, VDD)) == [False, False, True, False, False]


def test_garbled_latch_level_is_refused():
    with pytest.raises(zeros.ZeroError):
        zeros.latch_unresolved(np.array([0.0, np.nan]), VDD)


# flip of the decisions

def test_single_change_gives_a_positive_bracket():
    offsets = np.array([3e-12, -9e-12, -3e-12, 9e-12])
    bits = np.array([0, 1, 1, 0])
    zero, bracket = zeros.flip(offsets, bits)
    assert zero == pytest.approx(0.0, abs=1e-18)
    assert bracket == pytest.approx(6e-12, abs=1e-18)


def test_mixed_band_gives_its_middle_and_a_negative_bracket():
    offsets = np.array([-16, -15, -14, -13, -12]) * 1e-12
    bits = np.array([1, 0, 1, 0, 0])
    zero, bracket = zeros.flip(offsets, bits)
    assert zero == pytest.approx(-14.5e-12, abs=1e-18)
    assert bracket == pytest.approx(-1e-12, abs=1e-18)


def test_sweep_of_the_wrong_sense_or_without_a_bit_is_refused():
    offsets = np.array([-9e-12, -3e-12, 3e-12])
    with pytest.raises(zeros.ZeroError):
        zeros.flip(offsets, np.array([0, 1, 1]))
    with pytest.raises(zeros.ZeroError):
        zeros.flip(offsets, np.array([1, 1, 1]))
    with pytest.raises(zeros.ZeroError):
        zeros.flip(offsets, np.array([1, -1, 0]))


# REF pin delay

def test_pin_delay_gives_a_negative_shift():
    rises = [2e-9, 6e-9]
    points = np.array(zeros.reference_points(VDD, rises))
    time = np.arange(0.0, 9e-9, 0.25e-12)
    source = np.interp(time, points[:, 0], points[:, 1])
    pin = np.interp(time - 4e-12, time, source)
    assert zeros.source_shift(time, pin, VDD, rises) == pytest.approx(-4e-12, abs=0.3e-12)


def test_pin_rise_outside_its_edge_or_missing_is_refused():
    rises = [2e-9, 6e-9]
    points = np.array(zeros.reference_points(VDD, rises))
    time = np.arange(0.0, 9e-9, 0.25e-12)
    source = np.interp(time, points[:, 0], points[:, 1])
    with pytest.raises(zeros.ZeroError):
        zeros.source_shift(time, source, VDD, rises + [10e-9])
    late = np.interp(time - 40e-12, time, source)
    with pytest.raises(zeros.ZeroError):
        zeros.source_shift(time, late, VDD, rises)


# worse of the two zeros

def test_worst_zero_keeps_the_larger_size_and_its_sign():
    assert zeros.worst_zero(-2.5e-12, 1.0e-12) == -2.5e-12
    assert zeros.worst_zero(1.0e-12, -2.5e-12) == -2.5e-12
    assert zeros.worst_zero(0.5e-12, 3.2e-12) == 3.2e-12
    assert zeros.worst_zero(3.2e-12, 0.5e-12) == 3.2e-12


def test_worst_of_a_missing_zero_is_refused():
    with pytest.raises(zeros.ZeroError):
        zeros.worst_zero(np.nan, 1e-12)
    with pytest.raises(zeros.ZeroError):
        zeros.worst_zero(1e-12, np.inf)


def test_figures_print_the_worse_zero():
    coarse = run(np.array([-15, -9, -3, 3, 9, 15]) * 1e-12, 0.5e-12, -4.3e-12)
    assert zeros.figures([coarse])["worst_zero_ps"] == pytest.approx(-4.3, abs=1e-9)


# short sweep

def fake_sweeps(monkeypatch, zero):
    calls = []

    def sweep(folder, name, vdd, hold, first_div, offsets, shift, flush, latch):
        calls.append((list(offsets), flush, latch))
        return run(np.array(offsets) - 0.2e-12, zero, zero)

    monkeypatch.setattr(zeros, "sweep_run", sweep)
    return calls


def test_short_sweep_about_the_edge_runs_once(monkeypatch):
    calls = fake_sweeps(monkeypatch, 0.4e-12)
    runs, names = zeros.short_sweep(None, VDD, 0.6, 8e-9, -3e-12)
    assert len(runs) == 1 and names == ["short0"]
    assert calls[0] == (zeros.SHORT, zeros.SHORT_FLUSH, True)
    assert zeros.figures(runs)["sampler_zero_ps"] == pytest.approx(0.3, abs=1e-9)


def test_short_sweep_moves_toward_a_late_or_early_flip(monkeypatch):
    span = zeros.SHORT[-1] - zeros.SHORT[0] + zeros.SHORT[1] - zeros.SHORT[0]
    calls = fake_sweeps(monkeypatch, -9.5e-12)
    runs, _ = zeros.short_sweep(None, VDD, 0.6, 8e-9, 0.0)
    assert len(runs) == 2
    assert calls[1][0] == pytest.approx(np.array(zeros.SHORT) - span)
    assert zeros.figures(runs)["sampler_zero_ps"] == pytest.approx(-9.7, abs=1e-9)
    calls = fake_sweeps(monkeypatch, 6.5e-12)
    runs, _ = zeros.short_sweep(None, VDD, 0.6, 8e-9, 0.0)
    assert calls[1][0] == pytest.approx(np.array(zeros.SHORT) + span)
    assert zeros.figures(runs)["sampler_zero_ps"] == pytest.approx(6.3, abs=1e-9)


def test_short_sweep_stops_after_its_moves(monkeypatch):
    calls = fake_sweeps(monkeypatch, 80e-12)
    runs, _ = zeros.short_sweep(None, VDD, 0.6, 8e-9, 0.0)
    assert len(calls) == zeros.SHORT_MOVES + 1
    with pytest.raises(zeros.ZeroError):
        zeros.figures(runs)


# edges at the pins

def ramps(rises, edge, step=0.25e-12, stop=12e-9, falls=None):
    """Trapezoid pulses whose 0 to 100% ramps last EDGE, rising at RISES."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + zeros.PERIOD / 2 if falls is None else falls
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                   (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    points = np.array(points)
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, points[:, 0], points[:, 1])


def test_edge_time_of_known_ramps():
    time, wave = ramps([2e-9, 6e-9], 30e-12)
    assert zeros.edge_time(time, wave, VDD, 1e-9) == pytest.approx(18e-12, abs=0.3e-12)
    time, wave = ramps([2e-9, 6e-9], 60e-12)
    assert zeros.edge_time(time, wave, VDD, 1e-9, "fall") == pytest.approx(36e-12, abs=0.3e-12)


def test_edge_time_takes_only_edges_after_the_start():
    slow_time, slow = ramps([2e-9], 80e-12)
    fast_time, fast = ramps([6e-9], 20e-12)
    wave = np.where(slow_time < 5e-9, slow, fast)
    assert zeros.edge_time(slow_time, wave, VDD, 5e-9) == pytest.approx(12e-12, abs=0.3e-12)
    assert zeros.edge_time(slow_time, wave, VDD, 1e-9) == pytest.approx(30e-12, abs=0.3e-12)


def test_edge_time_without_an_edge_is_refused():
    time = np.arange(0.0, 4e-9, 1e-12)
    with pytest.raises(zeros.ZeroError):
        zeros.edge_time(time, np.full_like(time, VDD / 2), VDD, 0.0)
    time, wave = ramps([2e-9], 30e-12)
    with pytest.raises(zeros.ZeroError):
        zeros.edge_time(time, wave, VDD, 3e-9)


def test_pair_skew_keeps_the_larger_of_either_sign():
    time, div = ramps([2e-9, 6e-9], 30e-12)

    def complement(shift):
        return np.interp(time - shift, time, VDD - div)

    first_small = np.where(time < 4e-9, complement(-3e-12), complement(5e-12))
    assert zeros.pair_skew(time, div, first_small, VDD, 1e-9) == pytest.approx(5e-12, abs=0.3e-12)
    first_large = np.where(time < 4e-9, complement(-5e-12), complement(3e-12))
    assert zeros.pair_skew(time, div, first_large, VDD, 1e-9) == pytest.approx(-5e-12, abs=0.3e-12)


def test_pair_skew_without_a_near_fall_is_refused():
    time, div = ramps([2e-9, 6e-9], 30e-12)
    with pytest.raises(zeros.ZeroError):
        zeros.pair_skew(time, div, np.zeros_like(div), VDD, 1e-9)
    with pytest.raises(zeros.ZeroError):
        zeros.pair_skew(time, div, 1.2 - div, VDD, 7e-9)


# schedule anchor

def test_anchor_follows_the_second_divided_rise():
    time, div = pulses([8e-9, 11.9973e-9, 15.9973e-9], [2e-9, 2e-9, 2e-9], step=0.1e-12, stop=18e-9)
    assert zeros.steady_anchor(time, div, VDD, 8e-9) == pytest.approx(7.9973e-9, abs=0.2e-12)
    time, div = pulses([8e-9, 12.0021e-9], [2e-9, 2e-9], step=0.1e-12, stop=18e-9)
    assert zeros.steady_anchor(time, div, VDD, 8e-9) == pytest.approx(8.0021e-9, abs=0.2e-12)


def test_anchor_without_a_whole_second_period_is_refused():
    time, div = pulses([8e-9], [2e-9], stop=14e-9)
    with pytest.raises(zeros.ZeroError):
        zeros.steady_anchor(time, div, VDD, 8e-9)
    time, div = pulses([8e-9, 12.5e-9], [2e-9, 2e-9], stop=16e-9)
    with pytest.raises(zeros.ZeroError):
        zeros.steady_anchor(time, div, VDD, 8e-9)
