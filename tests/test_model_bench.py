# ----------------------------------------------------------------------------
# test_model_bench.py    Known answers of the model bench's measurements
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 4e-9


def first_order(frequency, corner):
    return 1 / (1 + 1j * np.asarray(frequency) / corner)


def second_order(frequency, natural, damping):
    s = 1j * np.asarray(frequency) / natural
    return 1 / (s * s + 2 * damping * s + 1)


def tone_errors(response, frequency, amplitude, origin, count, offset=0.0):
    """Errors (divided less reference) at each reference edge for a loop
    whose transfer at the tone is RESPONSE."""
    at = origin + PERIOD * np.arange(count)
    phasor = amplitude * (response - 1) * np.exp(2j * np.pi * frequency * (at - origin))
    return at, phasor.imag + offset


# ----------------------------------------------------------------------------
# Transfer of one tone
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [0.3e6, 5e6, 30e6])
def test_tone_response_of_a_first_order_loop(frequency):
    expected = first_order(frequency, 5e6)
    window = max(400e-9, 0.5 / frequency)
    at, errors = tone_errors(expected, frequency, 5e-12, 100e-9, int(window / PERIOD) + 1, 3e-12)
    found = bench.tone_response(at, errors, frequency, 5e-12, 100e-9, at[0], at[-1])
    assert abs(found - expected) < 0.01


def test_tone_response_takes_up_a_drift_over_a_period():
    expected = first_order(5e6, 5e6)
    at, errors = tone_errors(expected, 5e6, 5e-12, 0.0, 200)
    errors = errors + 2e-12 * at / at[-1]
    found = bench.tone_response(at, errors, 5e6, 5e-12, 0.0, at[0], at[-1])
    assert abs(found - expected) < 0.02


def test_tone_response_sign_of_the_error():
    # a divided edge that lags the reference by the whole tone doubles it
    at = PERIOD * np.arange(100)
    errors = 5e-12 * np.sin(2 * np.pi * 5e6 * at)
    found = bench.tone_response(at, errors, 5e6, 5e-12, 0.0, at[0], at[-1])
    assert abs(found - 2) < 1e-6


@pytest.mark.parametrize("at, errors", [
    (np.arange(5) * PERIOD, np.zeros(5)),
    (np.arange(50) * PERIOD, np.zeros(49)),
    (np.arange(50) * PERIOD, np.full(50, np.nan)),
])
def test_tone_response_rejects_garbled_input(at, errors):
    with pytest.raises(bench.ModelError):
        bench.tone_response(at, errors, 5e6, 5e-12, 0.0, 0.0, at[-1])


# ----------------------------------------------------------------------------
# Bandwidth and peaking
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", [4e6, 5e6, 6e6])
def test_bandwidth_of_a_first_order_loop(corner):
    gains = bench.gain_db(first_order(bench.TONES, corner))
    assert bench.bandwidth(bench.TONES, gains) == pytest.approx(corner, rel=0.03)
    assert bench.peaking(bench.TONES, gains) == 0.0


def test_peaking_of_a_second_order_loop():
    damping = 0.3
    expected = -20 * np.log10(2 * damping * np.sqrt(1 - damping ** 2))
    tones = 4e6 * 1.05 ** np.arange(-12, 13)
    gains = bench.gain_db(second_order(tones, 4e6, damping))
    assert bench.peaking(tones, gains) == pytest.approx(expected, abs=0.1)


def test_peaking_picks_the_highest_tone_in_either_order():
    tones = np.array([1e6, 2e6, 3e6, 4e6, 5e6])
    assert bench.peaking(tones, [0.0, 1.0, 0.2, 0.1, -5]) == 1.0
    assert bench.peaking(tones, [0.0, 0.1, 0.2, 1.0, -5]) == 1.0
    assert bench.peaking(tones, [0.0, -1.0, -2.0, -3.5, -5]) == 0.0


def test_bandwidth_needs_a_crossing():
    tones = np.array([1e6, 2e6, 4e6])
    with pytest.raises(bench.ModelError):
        bench.bandwidth(tones, [0.0, -1.0, -2.0])
    with pytest.raises(bench.ModelError):
        bench.bandwidth(tones, [-4.0, -5.0, -6.0])


@pytest.mark.parametrize("tones, gains", [
    ([1e6, 2e6], [0.0, -4.0]),
    ([1e6, 3e6, 2e6], [0.0, -1.0, -4.0]),
    ([1e6, 2e6, 3e6], [0.0, np.nan, -4.0]),
    ([1e6, 2e6, 3e6], [0.0, -4.0]),
])
def test_transfer_figures_reject_garbled_tables(tones, gains):
    with pytest.raises(bench.ModelError):
        bench.bandwidth(tones, gains)
    with pytest.raises(bench.ModelError):
        bench.peaking(tones, gains)


def test_tone_plan_keeps_the_reference_phase_continuous():
    for frequency, origin, start, end in bench.tone_plan():
        halves = 2 * frequency * (end - origin)
        assert halves == pytest.approx(round(halves), abs=1e-6)
        assert end - start >= 0.5 * (end - origin)
    nominal, rises = bench.modulated_rises(bench.tone_plan(), 5e-12, 8e-6)
    assert np.max(np.abs(rises - nominal)) == pytest.approx(5e-12, rel=0.01)
    fastest = 2 * np.pi * max(bench.TONES) * PERIOD * 5e-12
    assert np.max(np.abs(np.diff(rises - nominal))) <= 1.01 * fastest



def test_tone_windows_follow_the_amplitude():
    assert bench.tone_windows(2e-12) == bench.tone_windows(-2e-12) == (900e-9, 2e-6, 2e-6, 1e-6)
    assert bench.tone_windows(5e-12) == (250e-9,) * 4
    plan = bench.tone_plan(windows=bench.tone_windows(2e-12))
    for (frequency, origin, start, end), window in zip(plan, bench.tone_windows(2e-12)):
        assert end - start >= window - 1e-15
    assert plan[1][3] - plan[1][2] > 2 * (plan[0][3] - plan[0][2])
    with pytest.raises(bench.ModelError):
        bench.tone_windows(3e-12)
    with pytest.raises(bench.ModelError):
        bench.tone_plan(windows=(1e-6,))


def test_supply_run_covers_the_integral_slew_less_half_the_proportional_hold():
    # Kv Icp R of 0.8 GHz holds 2 MHz inside 10 ps, half of which is counted
    iref = 1e-6
    icp = 2
    fit = {"fit_push_mhz_per_v": -100.0, "fit_iref_ua": iref * 1e6, "fit_kv_ghz_per_v": 0.8,
           "fit_loop_resistor_kohm": 1e-3 / ((bench.PUMP_UNITS + icp) * iref)}
    left = 0.03 * 100e6 - 1e6
    expected = bench.INTEGRAL_ROOM * left / bench.KI_TARGET + bench.SUPPLY_HOLD / PERIOD + 1
    assert bench.supply_cycles(fit, {"icp": icp}) == pytest.approx(expected, abs=1)
    pushed_less = fit | {"fit_push_mhz_per_v": 50.0}
    assert bench.supply_cycles(pushed_less, {"icp": icp}) < bench.supply_cycles(fit, {"icp": icp})
    with pytest.raises(KeyError):
        bench.supply_cycles({"fit_push_mhz_per_v": 100.0}, {"icp": icp})

# ----------------------------------------------------------------------------
# Settling, worst case and dither
# ----------------------------------------------------------------------------

def decay(amplitude, tau, start=100e-9, stop=2e-6):
    at = np.arange(start, stop, PERIOD)
    return at, amplitude * np.exp(-(at - start) / tau)


@pytest.mark.parametrize("amplitude", [50e-12, -50e-12])
def test_settle_time_of_a_known_decay(amplitude):
    at, errors = decay(amplitude, 100e-9)
    expected = 100e-9 + 100e-9 * np.log(5) - 20e-9
    found = bench.settle_time(at, errors, 20e-9)
    assert expected <= found < expected + PERIOD


def test_settle_time_waits_for_a_late_excursion():
    at, errors = decay(50e-12, 100e-9)
    errors[300] = -11e-12
    assert bench.settle_time(at, errors, 0.0) == pytest.approx(at[301])


def test_settle_time_is_nan_without_a_long_enough_hold():
    at, errors = decay(50e-12, 100e-9)
    errors[-1] = 20e-12
    assert np.isnan(bench.settle_time(at, errors, 0.0))
    errors[-40:-1] = 0.0
    errors[-41] = 20e-12
    errors[-1] = 0.0
    assert np.isnan(bench.settle_time(at, errors, 0.0, hold=200e-9))
    assert bench.settle_time(at, errors, 0.0, hold=100e-9) == pytest.approx(at[-40])


@pytest.mark.parametrize("at, errors", [
    (np.arange(10) * PERIOD, np.zeros(9)),
    (np.arange(10) * PERIOD, np.append(np.zeros(9), np.nan)),
    (np.arange(10)[::-1] * PERIOD, np.zeros(10)),
    (np.zeros(1), np.zeros(1)),
])
def test_settle_time_rejects_garbled_input(at, errors):
    with pytest.raises(bench.ModelError):
        bench.settle_time(at, errors, 0.0)


def test_worst_in_either_order():
    assert bench.worst([0.5e-6, 0.9e-6, 0.7e-6]) == 0.9e-6
    assert bench.worst([0.9e-6, 0.7e-6, 0.5e-6]) == 0.9e-6
    assert np.isnan(bench.worst([0.5e-6, np.nan]))
    assert np.isnan(bench.worst([np.nan, 0.5e-6]))
    with pytest.raises(bench.ModelError):
        bench.worst([])


BASE = (64 << 14) + 8192


def test_dither_figures_of_a_reversing_accumulator():
    errors = np.array([2, -2, 4, -4, 2, -2, 4, -4]) * 1e-12 + 1e-12
    # seven steps, turns on steps 2 and 5, one in each half
    trace = BASE + 200 * np.array([0, 1, 2, 1, 1, 0, 1, 2])
    found = bench.dither_figures(errors, [64, 64, 65, 65, 64, 65, 65, 64], trace)
    assert found["changes"] == 4 and found["reversals"] == 2 and found["dither"] == 1
    assert found["residual"] == pytest.approx(5e-12)
    assert found["offset"] == pytest.approx(1e-12)
    assert found["cycle"] == pytest.approx(np.sqrt(10) * 1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_dither_figures_give_no_residual_for_a_walking_accumulator(sign):
    # the lines toggle on every edge while the accumulator walks one way
    trace = BASE + sign * 200 * np.array([0, 1, 1, 2])
    found = bench.dither_figures(np.zeros(4), [64, 65, 64, 65], trace)
    assert found == {"changes": 3, "reversals": 0, "dither": 0}
    found = bench.dither_figures(np.zeros(4), [64] * 4, np.full(4, BASE))
    assert found == {"changes": 0, "reversals": 0, "dither": 0}


@pytest.mark.parametrize("sign", [1, -1])
def test_dither_figures_see_turns_in_both_orders(sign):
    trace = BASE + sign * 200 * np.array([0, 1, 0, 0, 1])
    found = bench.dither_figures(np.full(5, 3e-12), [64] * 5, trace)
    assert found["reversals"] == 2 and found["dither"] == 1
    assert found["residual"] == pytest.approx(3e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_dither_figures_of_a_single_turn_are_no_steady_state(sign):
    # one turn, on step 2 of 3: a run that overshoots once and walks back
    trace = BASE + sign * 200 * np.array([0, 1, 1, 0])
    found = bench.dither_figures(np.full(4, 3e-12), [64] * 4, trace)
    assert found == {"changes": 0, "reversals": 1, "dither": 0}


@pytest.mark.parametrize("errors, lines, trace", [
    (np.zeros(3), [64, 65, 64], [BASE]),
    (np.zeros(4), [64, np.nan, 64, 65], np.full(4, BASE)),
    (np.zeros(4), [64] * 4, [BASE, np.nan, BASE, BASE]),
    (np.array([0, np.nan, 0, 0]), [64] * 4, np.full(4, BASE)),
    (np.zeros(1), [64], [BASE]),
])
def test_dither_figures_reject_garbled_input(errors, lines, trace):
    with pytest.raises(bench.ModelError):
        bench.dither_figures(errors, lines, trace)


def clock(time, rises, width=2e-9, level=1.2):
    value = np.zeros_like(time)
    for rise in rises:
        value = np.maximum(value, np.clip((time - rise) / 30e-12 + 0.5, 0, 1)
                           * np.clip((rise + width - time) / 30e-12 + 0.5, 0, 1))
    return level * value


@pytest.mark.parametrize("offset", [172e-12, -150e-12])
def test_first_edge_after_the_release(offset):
    time = np.arange(0, 40e-9, 2e-12)
    refs = 2e-9 + PERIOD * np.arange(10)
    columns = {"time": time, "ref": clock(time, refs),
               "div_rst": 1.2 - clock(time, [12e-9], width=1),
               "div": clock(time, refs[4:] + offset)}
    found, released = bench.first_edge(columns, 1.2, 5e-9)
    assert found == pytest.approx(offset, abs=0.5e-12)
    assert released == pytest.approx(12e-9, abs=1e-12)
    with pytest.raises(bench.ModelError):
        bench.first_edge(columns, 1.2, 20e-9)


# ----------------------------------------------------------------------------
# Odd part of two inverted tone runs
# ----------------------------------------------------------------------------

def test_odd_part_cancels_what_does_not_follow_the_tone():
    expected = first_order(4e6, 5e6)
    at, tone = tone_errors(expected, 4e6, 5e-12, 0.0, 200)
    cycle = 3e-12 * np.sign(np.sin(2 * np.pi * 11e6 * at)) + 1e-12
    plus = dict(enumerate(tone + cycle))
    minus = dict(enumerate(-tone + cycle))
    index, errors = bench.odd_part(plus, minus)
    found = bench.tone_response(at[index], errors, 4e6, 5e-12, 0.0, at[0], at[-1])
    assert abs(found - expected) < 1e-9


def test_odd_part_keeps_the_shared_edges_in_order():
    index, errors = bench.odd_part({2: 7.0, 0: 3.0, 1: 5.0}, {3: 4.0, 1: 1.0, 2: -1.0})
    assert list(index) == [1, 2]
    assert list(errors) == [2.0, 4.0]
    with pytest.raises(bench.ModelError):
        bench.odd_part({0: 1.0, 1: 2.0}, {1: 1.0, 5: 2.0})


# ----------------------------------------------------------------------------
# Seeded reference jitter and the figures over seeds
# ----------------------------------------------------------------------------

def test_jitter_is_seeded_and_of_its_rms():
    rises = PERIOD * np.arange(20000)
    first = bench.jittered(rises, 1)
    assert np.array_equal(first, bench.jittered(rises, 1))
    assert not np.array_equal(first, bench.jittered(rises, 2))
    assert np.std(first - rises) == pytest.approx(0.8e-12, rel=0.03)
    assert abs(np.mean(first - rises)) < 0.05e-12
    assert np.array_equal(bench.jittered(rises, None), rises)


def test_seed_figures_come_from_the_mean_response():
    tones = [1e6, 2e6, 3e6]
    found = bench.seed_figures([[1.0, 1.2, 0.5], [1.0, 1.0, 0.5]], tones)
    assert found["peaking"] == pytest.approx(20 * np.log10(1.1))
    assert found["peaking_tone"] == 2e6
    assert found["peaking_spread"] == pytest.approx(20 * np.log10(1.2))
    share = (-3 - 20 * np.log10(1.1)) / (20 * np.log10(0.5) - 20 * np.log10(1.1))
    assert found["bandwidth"] == pytest.approx(2e6 * 1.5 ** share)
    first = 2e6 * 1.5 ** ((-3 - 20 * np.log10(1.2)) / (20 * np.log10(0.5 / 1.2)))
    second = 2e6 * 1.5 ** (-3 / (20 * np.log10(0.5)))
    assert found["bandwidth_spread"] == pytest.approx(first - second)


def test_peaking_is_not_the_mean_of_noisy_largest_gains():
    # each seed peaks at another tone, and the mean transfer is flatter
    found = bench.seed_figures([[1.2, 1.0, 0.5], [1.0, 1.2, 0.5]], [1e6, 2e6, 3e6])
    assert found["peaking"] == pytest.approx(20 * np.log10(1.1))
    assert found["peaking_spread"] == pytest.approx(0.0)


def test_responses_of_opposite_phase_cancel():
    found = bench.seed_figures([[1.0, 1j * 2.0, 0.5], [1.0, -1j * 1.0, 0.5]], [1e6, 2e6, 3e6])
    assert found["peaking"] == 0.0


def test_seed_without_a_bandwidth_leaves_the_mean_read():
    found = bench.seed_figures([[1.0, 1.0, 0.4], [1.0, 1.0, 0.9]], [1e6, 2e6, 3e6])
    assert np.isfinite(found["bandwidth"])
    assert np.isnan(found["bandwidth_spread"])


@pytest.mark.parametrize("responses", [
    [[1.0, 0.5]],
    [[1.0, 0.5], [1.0]],
    [[1.0, 0.5, 0.2], [1.0, 0.5, 0.2]],
    [[1.0, np.nan], [1.0, 0.5]],
    [[1.0, 0.0], [1.0, 0.5]],
])
def test_seed_figures_reject_garbled_input(responses):
    with pytest.raises(bench.ModelError):
        bench.seed_figures(responses, [1e6, 2e6])


def test_worse_bandwidth_is_nearest_a_limit_in_either_order():
    assert bench.worse_bandwidth([4.0e6, 6.5e6]) == 6.5e6
    assert bench.worse_bandwidth([6.5e6, 4.0e6]) == 6.5e6
    assert bench.worse_bandwidth([3.2e6, 6.5e6]) == 3.2e6
    assert bench.worse_bandwidth([6.5e6, 3.2e6]) == 3.2e6
    assert np.isnan(bench.worse_bandwidth([5e6, np.nan]))
    with pytest.raises(bench.ModelError):
        bench.worse_bandwidth([])


# ----------------------------------------------------------------------------
# Rest point of the integral path
# ----------------------------------------------------------------------------

FIT = {"fit_f_base_ghz": 7.3, "fit_coarse_step_mhz": 10.0, "fit_lsb_step_mhz": 1.0,
       "fit_msb_step_mhz": 4.0, "fit_kv_ghz_per_v": 0.3, "fit_vmid_v": 0.6,
       "fit_tc_ppm_per_k": 0.0, "fit_temp_c": 27.0, "fit_release_ns": 2.0,
       "fit_startup_mhz": 0.0, "fit_startup_ns": 10.0, "fit_push_mhz_per_v": 0.0}


def test_rest_point_meets_the_target():
    # 7.3 GHz + 10 x 10 MHz + 25 x 4 MHz = 7.5 GHz at code 100 exactly
    assert bench.lock_accumulator(FIT, 10, 27.0, 7.5e9) == 100 << 14
    # a quarter of the LSB step above code 101 (7.501 GHz)
    assert bench.lock_accumulator(FIT, 10, 27.0, 7.50125e9) == (101 << 14) + (1 << 12)
    # 1.5 MHz lower: half way from code 98 to 99
    assert bench.lock_accumulator(FIT, 10, 27.0, 7.4985e9) == (98 << 14) + (1 << 13)


def test_rest_point_outside_the_fine_range_raises():
    with pytest.raises(bench.ModelError):
        bench.lock_accumulator(FIT, 0, 27.0, 7.5e9)
    with pytest.raises(bench.ModelError):
        bench.lock_accumulator(FIT, 40, 27.0, 7.5e9)
