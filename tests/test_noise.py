# ----------------------------------------------------------------------------
# test_noise.py    Known answers for the jitter budget's arithmetic
# ----------------------------------------------------------------------------
import csv
from pathlib import Path

import numpy as np
import pytest

import noise

CASES = Path(__file__).resolve().parent / "cases"
CYCLE = np.linspace(0, 2 * np.pi, 16, endpoint=False)


# ISF

def test_a_sine_isf_has_an_rms_of_its_peak_over_root_two():
    assert noise.isf_rms(3.0 * np.sin(CYCLE)) == pytest.approx(3.0 / np.sqrt(2), rel=1e-9)


def test_the_fourier_fit_returns_a_known_isf():
    values = 0.2 + np.sin(CYCLE) - 0.5 * np.cos(2 * CYCLE)
    fit = noise.fourier_fit(CYCLE, values, 3)
    assert fit[:5] == pytest.approx([0.2, 0.0, 1.0, -0.5, 0.0], abs=1e-9)
    assert noise.fourier_eval(fit, [np.pi / 2]) == pytest.approx([0.2 + 1.0 + 0.5])


def test_a_fit_with_too_few_kicks_fails():
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(CYCLE[:4], np.sin(CYCLE[:4]), 3)


def test_kick_phases_are_read_from_the_rising_crossings():
    period = 133e-12
    rising = np.arange(10) * period
    times = np.array([2.25, 5.5]) * period
    assert noise.kick_phases(rising, times) == pytest.approx([np.pi / 2, np.pi])


def test_a_late_kicked_deck_reads_as_a_negative_phase_shift():
    half = 66.5e-15 * 1e3
    reference = np.arange(200) * half
    kicks = np.array([40.3, 90.3, 150.3]) * half
    lags = np.array([0.2e-12, -0.1e-12, 0.05e-12])
    kicked = reference.copy()
    for time, lag in zip(kicks, lags):
        kicked[reference > time] += lag
    shifts = noise.phase_shifts(reference, kicked, kicks, lead=0.0)
    assert shifts == pytest.approx(-2 * np.pi * lags / (2 * half), rel=1e-9)


def test_decks_that_cross_a_different_number_of_times_fail():
    with pytest.raises(noise.NoiseError):
        noise.phase_shifts(np.arange(20.0), np.arange(21.0), [5.0])


def test_half_the_charge_reads_as_half_the_shift():
    phases = CYCLE + 0.1
    full = np.sin(CYCLE) + 0.2 * np.cos(2 * CYCLE)
    half = 0.5 * (np.sin(phases) + 0.2 * np.cos(2 * phases))
    assert noise.linearity(CYCLE, full, phases, half) == pytest.approx(1.0)
    assert noise.linearity(CYCLE, full, phases, 2 * half) == pytest.approx(2.0)


# device noise with the ISF

def test_flicker_into_a_node_whose_isf_is_a_sine_does_not_upconvert():
    isf = {"p": np.sin(CYCLE)}
    assert noise.flicker_dc(isf, {"p": np.ones(16)}) == pytest.approx(0.0, abs=1e-12)


def test_flicker_upconverts_through_the_isf_dc_part():
    isf = {"p": 0.3 + np.sin(CYCLE), "t": np.full(16, 2.0)}
    amplitude = {"p": -np.ones(16), "t": np.ones(16)}
    assert noise.flicker_dc(isf, amplitude) == pytest.approx(-0.3 + 2.0)


def test_flicker_is_the_difference_of_two_points():
    white, coefficient = 4e-24, 1e-20
    low = white + coefficient / 1e3
    high = white + coefficient / 1e6
    assert noise.flicker_part(low, high) == pytest.approx(coefficient)


def test_a_nan_density_fails():
    with pytest.raises(noise.NoiseError):
        noise.flicker_part(np.nan, 1e-24)
    with pytest.raises(noise.NoiseError):
        noise.density([1e-20, -1e-22], "test")


def test_device_totals_are_read_from_a_noise_plot():
    vectors = noise.read_raw(CASES / "noise_small.raw")
    spectra = noise.device_spectra(vectors)
    assert sorted(spectra) == ["xcore.xmn1", "xline.rp1"]
    assert spectra["xcore.xmn1"] == pytest.approx([4e-24, 9e-24])
    assert noise.grouped(spectra, noise.DCO_GROUPS) == {
        "pair": pytest.approx([4e-24, 9e-24]), "line": pytest.approx([1e-24, 1e-24])}


def test_a_truncated_noise_file_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_raw(CASES / "noise_truncated.raw")


def test_a_missing_source_group_fails():
    spectra = noise.device_spectra(noise.read_raw(CASES / "noise_small.raw"))
    found = noise.grouped(spectra, noise.DCO_GROUPS)
    with pytest.raises(noise.NoiseError):
        noise.require_groups(found, noise.ISF_SOURCES, "test plot")
    assert noise.require_groups(found, ["pair", "line"], "test plot") is found


def test_a_noise_plot_without_devices_fails():
    with pytest.raises(noise.NoiseError):
        noise.device_spectra({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


# phase noise and jitter

def test_flat_phase_noise_integrates_to_a_known_jitter():
    grid = np.logspace(3, 9, 61)
    s_phi = np.full(grid.shape, 2e-11)                 # -110 dBc/Hz
    expected = np.sqrt(2e-11 * (1e8 - 1e4)) / (2 * np.pi * 7.5e9)
    assert noise.jitter(grid, s_phi) == pytest.approx(expected, rel=0.005)
    assert noise.dbc(s_phi[0]) == pytest.approx(-110.0)


def test_white_frequency_noise_falls_as_one_over_f_squared():
    grid = np.array([1e5, 1e6])
    s_phi = noise.white_fm(4e6, grid)
    assert s_phi == pytest.approx(4e6 / (2 * np.pi * grid) ** 2)


def test_a_spectrum_that_misses_the_band_fails():
    grid = np.logspace(5, 9, 41)
    with pytest.raises(noise.NoiseError):
        noise.jitter(grid, np.full(grid.shape, 1e-12))


def test_shares_sum_to_a_hundred_percent():
    found = noise.shares({"pump": 0.3, "pair": 0.4, "tail": 0.1})
    assert sum(found.values()) == pytest.approx(100.0)
    assert found["pair"] == pytest.approx(100 * 0.16 / 0.26)


def test_the_largest_source_is_found_in_either_order():
    assert noise.largest({"pump": 0.3, "pair": 0.4}) == "pair"
    assert noise.largest({"pair": 0.4, "pump": 0.3}) == "pair"
    assert noise.largest({"pump": 0.5, "pair": 0.4}) == "pump"


def test_a_nan_share_or_source_fails():
    with pytest.raises(noise.NoiseError):
        noise.shares({"pump": np.nan, "pair": 0.4})
    with pytest.raises(noise.NoiseError):
        noise.largest({"pump": 0.3, "pair": np.nan})


# loop

def proportional_loop():
    return noise.loop_parameters(kv=0.313e9, icp=3.0 / 8.1e3, resistor=8.1e3, capacitor=0.0,
                                 ki_hz=0.0, bang_bang=0.0)


def test_dco_noise_is_high_passed_at_the_proportional_crossover():
    loop = proportional_loop()
    crossover = 0.313e9 * 3.0 / (2 * np.pi * 30)
    high = np.abs(noise.dco_transfer([crossover / 100, crossover, crossover * 100], loop))
    assert high == pytest.approx([0.01, 1 / np.sqrt(2), 1.0], rel=2e-3)


def test_reference_noise_is_low_passed_with_n_in_band():
    loop = proportional_loop()
    crossover = 0.313e9 * 3.0 / (2 * np.pi * 30)
    low = np.abs(noise.reference_transfer([crossover / 100, crossover, crossover * 100], loop))
    assert low == pytest.approx([30.0, 30 / np.sqrt(2), 0.3], rel=2e-3)


def test_the_integral_path_raises_the_loop_gain_in_band():
    loop = proportional_loop()
    with_integral = dict(loop, ki_hz=8e3, bang_bang=noise.bang_bang_gain(1e-12))
    point = [1e5]
    assert abs(noise.dco_transfer(point, with_integral)[0]) < abs(noise.dco_transfer(point, loop)[0])


def test_the_bang_bang_gain_follows_the_timing_error():
    assert noise.bang_bang_gain(1e-12) == pytest.approx(np.sqrt(2 / np.pi) * 1e12)
    with pytest.raises(noise.NoiseError):
        noise.bang_bang_gain(0.0)


def test_the_filter_pole_is_found_at_half_power():
    grid = np.logspace(3, 9, 31)
    values = 1e-16 / (1 + (grid / 40e6) ** 2)
    assert noise.filter_pole(grid, values) == pytest.approx(40e6, rel=0.05)


# trims

def test_the_pump_trim_picks_the_least_miss():
    assert noise.pump_trim(196) == 8       # 6076 beats 5684
    assert noise.pump_trim(100) == 15
    with pytest.raises(noise.NoiseError):
        noise.pump_trim(0)


def test_the_integral_trim_gives_three_kilohertz_a_sample():
    step = 1.5e6
    ki = noise.integral_trim(noise.window_count(64 * step))
    assert ki / 2 ** 14 * step == pytest.approx(3e3, rel=0.02)


def test_the_kick_smear_is_divided_out_harmonic_by_harmonic():
    width = 0.2
    smeared = [0.1, 1.0 * np.exp(-0.02), 0.0, 0.5 * np.exp(-0.08), 0.0]
    assert noise.unsmeared(smeared, width) == pytest.approx([0.1, 1.0, 0.0, 0.5, 0.0])


def test_the_kick_schedule_walks_the_phase_round_in_each_group():
    kicks = noise.kick_schedule(start_ns=0.0, period_ns=1.0)
    tank = [time for time, node, charge in kicks if node == "tank" and charge == noise.TANK_CHARGE]
    tail = [time for time, node, _ in kicks if node == "tail"]
    assert len(kicks) >= 20
    assert np.diff(tank) % 1.0 == pytest.approx(np.full(len(tank) - 1, 1 / noise.TANK_KICKS))
    assert np.diff(tail) % 1.0 == pytest.approx(np.full(len(tail) - 1, 1 / noise.TAIL_KICKS))


def test_the_probe_period_is_read_from_its_last_crossings():
    rising = np.arange(30) * 137.5e-12
    stop = rising[-1] + 10e-12
    assert noise.probe_period(rising, stop) == pytest.approx(137.5e-12, rel=1e-9)


def test_a_probe_that_saw_no_oscillation_fails():
    with pytest.raises(noise.NoiseError):
        noise.probe_period(np.array([0.1e-9, 0.3e-9]), 3.5e-9)
    with pytest.raises(noise.NoiseError):
        noise.probe_period(np.arange(30) * 300e-12, 8.5e-9)


def test_evenly_spread_kicks_cover_the_cycle_in_any_order():
    phases = np.linspace(0, 2 * np.pi, 8, endpoint=False) + 0.3
    assert noise.kick_coverage(phases, "test") == pytest.approx(np.pi / 4)
    assert noise.kick_coverage(phases[::-1], "test") == pytest.approx(np.pi / 4)


def aliased_phases(node, charge):
    lines = [line for line in (CASES / "noise_aliased_kicks.csv").read_text().splitlines()
             if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    return np.radians([float(row["phase_deg"]) for row in rows
                       if row["node"] == node and float(row["charge_fc"]) == charge])


@pytest.mark.parametrize("node, charge", [("tank", 10.0), ("tank", 5.0), ("tail", 20.0)])
def test_the_extracted_banks_aliased_kicks_fail(node, charge):
    phases = aliased_phases(node, charge)
    assert phases.size >= 6
    with pytest.raises(noise.NoiseError):
        noise.kick_coverage(phases, node)


def simulated_kicks(period, kicks, peak):
    """Both edges of an unkicked and a kicked DCO of PERIOD (s), whose
    tank ISF is PEAK sin(phase) (rad/C)."""
    reference = np.arange(int(20e-9 / period) * 2) * period / 2
    kicked = reference.copy()
    for time, node, charge in kicks:
        if node != "tank":
            continue
        phase = 2 * np.pi * (time * 1e-9 / period % 1.0)
        kicked[reference > time * 1e-9] -= peak * np.sin(phase) * charge * period / (2 * np.pi)
    return reference, kicked


def read_tank_isf(period, schedule_period_ns):
    kicks = [kick for kick in noise.kick_schedule(period_ns=schedule_period_ns)
             if kick[1] == "tank" and kick[2] == noise.TANK_CHARGE]
    reference, kicked = simulated_kicks(period, kicks, peak=1e12)
    times = np.array([time for time, _, _ in kicks]) * 1e-9
    phases = noise.kick_phases(reference[::2], times)
    shifts = noise.phase_shifts(reference, kicked, times, lead=0.0)
    noise.kick_coverage(phases, "tank")
    fit = noise.fourier_fit(phases, shifts / noise.TANK_CHARGE, 2)
    return noise.isf_rms(noise.fourier_eval(fit, CYCLE))


def test_kicks_spaced_by_the_dcos_own_period_give_its_isf():
    period = 137.5e-12
    assert read_tank_isf(period, period * 1e9) == pytest.approx(1e12 / np.sqrt(2), rel=0.01)


def test_kicks_spaced_by_the_nominal_period_on_a_slower_dco_fail():
    with pytest.raises(noise.NoiseError):
        read_tank_isf(137.5e-12, noise.PERIOD_NS)


def test_a_bad_kick_schedule_period_fails():
    with pytest.raises(noise.NoiseError):
        noise.kick_schedule(period_ns=float("nan"))


# free-running sanity bound

def test_the_coherence_bound_is_one_percent_period_jitter():
    level = noise.coherence_bound()
    coefficient = 2 * 10 ** (level / 10) * 1e6 ** 2
    spread = np.sqrt(2 * np.pi ** 2 * coefficient / noise.F0)
    assert spread / (2 * np.pi) == pytest.approx(0.01, rel=1e-6)
    assert level == pytest.approx(-61.2, abs=0.1)


def test_free_running_noise_above_the_bound_or_nan_fails():
    assert noise.check_free_running(-100.0) == -100.0
    for level in (36.3, -50.0, np.nan):
        with pytest.raises(noise.NoiseError):
            noise.check_free_running(level)


def device_plot(paths, white, frequency=(1e3, 1e6)):
    vectors = {"frequency": np.array(frequency)}
    for path in paths:
        vectors[f"onoise_{path}"] = np.full(len(frequency), white.get(path, 1e-12))
    return vectors


def test_a_source_with_no_weighted_white_noise_fails():
    paths = ["xcore.xmn1", "xcore.xmv1", "xcore.xmt", "xbank.xu1", "xline.rp1", "xbias.xm1"]
    weights = [{"P": 1.0, "N": -1.0, "T": 0.1}]
    plots = {label: device_plot(paths, {}) for label in ("p", "n", "t", "v")}
    sound = [dict(plots, w=device_plot(paths, {}))]
    white, *_ = noise.isf_rates([0.0], weights, sound)
    assert white["bank"] == pytest.approx(1e-24)
    silent = [dict(plots, w=device_plot(paths, {"xbank.xu1": 0.0}))]
    with pytest.raises(noise.NoiseError):
        noise.isf_rates([0.0], weights, silent)


# phase-noise table of the plot

def plot_script():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "doc" / "plots" / "plot_phase_noise.py"
    spec = importlib.util.spec_from_file_location("plot_phase_noise", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["noise_table_missing.csv", "noise_table_nan.csv"])
def test_a_table_without_its_total_or_with_a_nan_fails(name):
    with pytest.raises(SystemExit):
        plot_script().read(CASES / name)
