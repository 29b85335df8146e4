# ----------------------------------------------------------------------------
# test_model_bench.py    Known answers of the model bench's measurements
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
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

@pytest.mark.parametrize("corner", [2.5e6, 5e6, 9e6])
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
