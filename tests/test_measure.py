# ----------------------------------------------------------------------------
# test_measure.py    Known answers for the waveform measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import measure


def square(frequency, duty, stop, step=1e-12, delay=0.0, low=0.0, high=1.2):
    t = np.arange(0.0, stop, step)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, high, low)


def sine(frequency, stop, step=1e-12, delay=0.0):
    t = np.arange(0.0, stop, step)
    return t, np.sin(2 * np.pi * frequency * (t - delay))


# crossings

def test_rising_crossings_of_a_sine_land_on_whole_periods():
    t, v = sine(1e9, 5.5e-9, delay=0.1e-9)
    edges = measure.crossings(t, v, 0.0, "rise")
    assert np.allclose(edges[:3], [0.1e-9, 1.1e-9, 2.1e-9], atol=1e-14)


def test_falling_crossings_sit_half_a_period_after_the_rising_ones():
    t, v = sine(1e9, 5.5e-9, delay=0.1e-9)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    assert np.allclose(falls[:3] - rises[:3], 0.5e-9, atol=1e-14)


def test_unknown_edge_name_is_refused():
    t, v = sine(1e9, 3e-9)
    with pytest.raises(measure.MeasurementError):
        measure.crossings(t, v, 0.0, "both")


# frequency and duty

def test_frequency_of_a_7p5_ghz_sine():
    t, v = sine(7.5e9, 4e-9, step=0.2e-12)
    assert measure.frequency(t, v, 0.0) == pytest.approx(7.5e9, rel=1e-6)


def test_frequency_window_picks_the_later_tone():
    t1, v1 = sine(1e9, 10e-9)
    t2 = np.arange(10e-9, 20e-9, 1e-12)
    v2 = np.sin(2 * np.pi * 2e9 * (t2 - 10e-9))
    t, v = np.concatenate([t1, t2[1:]]), np.concatenate([v1, v2[1:]])
    assert measure.frequency(t, v, 0.0, start=11e-9) == pytest.approx(2e9, rel=1e-4)
    assert measure.frequency(t, v, 0.0, stop=9.5e-9) == pytest.approx(1e9, rel=1e-4)


def test_duty_of_a_30_percent_square():
    t, v = square(250e6, 0.3, 40e-9, delay=1e-9)
    assert measure.duty(t, v, 0.6) == pytest.approx(0.3, abs=1e-3)


def test_too_short_a_window_fails():
    t, v = sine(1e9, 1.2e-9)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(t, v, 0.0)


# phase error

def test_late_divided_edges_give_positive_error():
    reference = np.arange(10) * 4e-9
    divided = reference + 12e-12
    at, error = measure.phase_error(reference, divided)
    assert at.size == 10
    assert np.allclose(error, 12e-12)


def test_early_divided_edges_give_negative_error():
    reference = np.arange(10) * 4e-9
    divided = reference - 7e-12
    _, error = measure.phase_error(reference, divided)
    assert np.allclose(error[1:], -7e-12)


def test_missing_divided_edges_are_left_out():
    reference = np.arange(10) * 4e-9
    divided = reference[:5] + 3e-12
    at, error = measure.phase_error(reference, divided)
    assert at.size == 5 and np.allclose(error, 3e-12)


def test_phase_error_needs_edges():
    with pytest.raises(measure.MeasurementError):
        measure.phase_error([0.0, 4e-9], [])


# settling, pulses and worst value

def test_settled_judges_only_the_last_count():
    errors = [50e-12, 20e-12] + [5e-12] * 25
    assert measure.settled(errors, 10e-12, 25) == 1
    assert measure.settled(errors, 10e-12, 26) == 0


def test_settled_with_too_few_errors_fails():
    with pytest.raises(measure.MeasurementError):
        measure.settled([1e-12] * 3, 10e-12, 25)


def test_pulse_widths_of_a_500_ps_pulse_train():
    t, v = square(250e6, 0.125, 20e-9, delay=0.5e-9)
    widths = measure.pulse_widths(t, v, 0.6)
    assert np.allclose(widths, 0.5e-9, atol=2e-12)


def test_worst_keeps_the_sign_in_both_orders():
    assert measure.worst([3.0, -8.0, 5.0]) == -8.0
    assert measure.worst([-3.0, 8.0, -5.0]) == 8.0


# garbled input

def test_unequal_lengths_fail():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_not_a_number_fails():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)


def test_time_going_backwards_fails():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


# model against transistors

def test_response_error_sees_a_bandwidth_off_by_two():
    cycles = np.arange(40) * 4e-9
    model = np.exp(-cycles / 32e-9)
    slow = np.exp(-cycles / 64e-9)
    fast = np.exp(-cycles / 16e-9)
    assert measure.response_error_pct(model, slow) == pytest.approx(53.3, abs=0.5)
    assert measure.response_error_pct(model, fast) == pytest.approx(38.4, abs=0.5)
    assert measure.response_error_pct(model, model) == 0.0


def test_response_error_is_not_symmetric_in_its_arguments():
    cycles = np.arange(40) * 4e-9
    model = np.exp(-cycles / 32e-9)
    slow = np.exp(-cycles / 64e-9)
    assert measure.response_error_pct(slow, model) < measure.response_error_pct(model, slow)


def test_response_error_of_unequal_lengths_fails():
    with pytest.raises(measure.MeasurementError):
        measure.response_error_pct([1.0, 0.5], [1.0])


# supply power

def test_supply_power_of_a_delivering_source_is_positive():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -2e-3, -6e-3)
    assert measure.supply_power(t, current, 1.2) == pytest.approx(4.8e-3, rel=1e-3)
    assert measure.supply_power(t, current, 1.2, t >= 5e-9) == pytest.approx(7.2e-3, rel=1e-9)
    assert measure.supply_power(t, -current, 1.2) < 0


def test_supply_power_needs_a_window():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.supply_power(t, -np.ones(11), 1.2, t > 2e-9)
