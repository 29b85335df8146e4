# ----------------------------------------------------------------------------
# test_outbuf.py    Known answers for the output buffer bench's measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import outbuf

PERIOD = 1 / outbuf.FREQUENCY


def time_axis(periods=10, step=0.2e-12):
    return np.arange(0.0, periods * PERIOD + step / 2, step)


# fundamental and admittance

def test_fundamental_returns_amplitude_and_phase():
    t = time_axis()
    v = 0.6 + 0.3 * np.cos(2 * np.pi * outbuf.FREQUENCY * t + 0.5)
    phasor = outbuf.fundamental(t, v, 0.0, t[-1])
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.5, abs=1e-3)


def test_capacitor_current_gives_its_capacitance():
    t = time_axis()
    omega = 2 * np.pi * outbuf.FREQUENCY
    v = 0.6 + 0.5 * np.cos(omega * t)
    current = -8e-15 * 0.5 * omega * np.sin(omega * t)
    admittance = outbuf.fundamental(t, current, 0.0, t[-1]) / outbuf.fundamental(t, v, 0.0, t[-1])
    assert admittance.imag / omega == pytest.approx(8e-15, rel=1e-3)
    assert abs(admittance.real) < 1e-3 * admittance.imag


# swing

def test_swing_of_a_full_square_is_its_height():
    t = time_axis()
    v = np.where((t / PERIOD) % 1.0 < 0.5, 1.15, 0.05)
    assert outbuf.swing(t, v, 0.0, t[-1]) == pytest.approx(1.10)


def test_swing_reports_the_weakest_period():
    t = time_axis()
    v = np.where((t / PERIOD) % 1.0 < 0.5, 1.2, 0.0)
    weak = (t >= 4 * PERIOD) & (t < 5 * PERIOD)
    v[weak] = np.clip(v[weak], 0.3, 0.9)
    assert outbuf.swing(t, v, 0.0, t[-1]) == pytest.approx(0.6)
    assert outbuf.swing(t, v[::-1], 0.0, t[-1]) == pytest.approx(0.6)


def test_window_without_samples_is_refused():
    t = time_axis()
    v = np.sin(2 * np.pi * outbuf.FREQUENCY * t)
    with pytest.raises(ValueError):
        outbuf.swing(t, v, 2 * t[-1], 3 * t[-1])
