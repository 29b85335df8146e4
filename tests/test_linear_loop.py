# ----------------------------------------------------------------------------
# test_linear_loop.py    Known answers of the linearised loop
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import linear_loop

SIGMA = 1e-12


def loop_of(crossover, natural=0.0, capacitance=0.0, proportional_delay=0.0,
            integral_delay=0.0):
    """Loop whose proportional path alone crosses over at CROSSOVER (Hz) and
    whose integral path, at the Gaussian sampler gain of SIGMA, gives the
    natural frequency NATURAL (Hz)."""
    divide, kv, resistor = 30, 0.3e9, 8e3
    icp = 2 * np.pi * crossover * divide / (kv * resistor)
    gain = np.sqrt(2 / np.pi) / SIGMA
    ki_hz = (2 * np.pi * natural) ** 2 * divide / (linear_loop.SAMPLE_RATE * gain
                                                   * linear_loop.REF_PERIOD)
    return linear_loop.parameters(kv, icp, resistor, capacitance, ki_hz, proportional_delay,
                                  integral_delay, divide)


def second_order(frequency, natural, damping):
    s = 1j * np.asarray(frequency) / natural
    return (2 * damping * s + 1) / (s * s + 2 * damping * s + 1)


@pytest.mark.parametrize("crossover", [2e6, 5e6])
def test_proportional_loop_is_first_order(crossover):
    loop = loop_of(crossover)
    # exactly -3 dB, not half power
    expected = crossover * np.sqrt(10 ** 0.3 - 1)
    assert linear_loop.bandwidth(loop) == pytest.approx(expected, rel=1e-5)
    assert linear_loop.peaking(loop) == 0.0


@pytest.mark.parametrize("damping", [0.5, 0.707, 1.2])
def test_type_two_loop_matches_its_closed_form(damping):
    natural = 2e6
    loop = loop_of(damping * natural * 2, natural)
    dense = np.logspace(5, 8, 200001)
    gains = 20 * np.log10(np.abs(second_order(dense, natural, damping)))
    width = dense[np.nonzero(gains < -3)[0][0]]
    assert linear_loop.bandwidth(loop, 0.0, SIGMA) == pytest.approx(width, rel=1e-4)
    expected = np.max(gains)
    assert linear_loop.peaking(loop, 0.0, SIGMA) == pytest.approx(expected, abs=0.01)


def test_delay_and_ripple_capacitor_raise_the_peaking():
    plain = linear_loop.peaking(loop_of(4e6, 1e6), 0.0, SIGMA)
    delayed = linear_loop.peaking(loop_of(4e6, 1e6, integral_delay=16e-9,
                                          proportional_delay=2e-9), 0.0, SIGMA)
    filtered = linear_loop.peaking(loop_of(4e6, 1e6, capacitance=2e-12), 0.0, SIGMA)
    assert delayed > plain + 0.01
    assert filtered > plain + 0.01


def test_sampler_gain_limits():
    assert linear_loop.sampler_gain(5e-12, 0.0) == pytest.approx(4 / (np.pi * 5e-12))
    assert linear_loop.sampler_gain(0.0, 0.8e-12) == pytest.approx(np.sqrt(2 / np.pi) / 0.8e-12)
    # a small sine in wide noise sees the noise's gain
    assert linear_loop.sampler_gain(0.01e-12, 1e-12) == pytest.approx(np.sqrt(2 / np.pi) / 1e-12,
                                                                       rel=1e-3)
    # a large sine in small noise sees the sine's
    assert linear_loop.sampler_gain(10e-12, 0.1e-12) == pytest.approx(4 / (np.pi * 10e-12),
                                                                       rel=0.01)


def test_sampler_gain_falls_with_either_input():
    assert linear_loop.sampler_gain(2e-12, 0.8e-12) > linear_loop.sampler_gain(5e-12, 0.8e-12)
    assert linear_loop.sampler_gain(2e-12, 0.5e-12) > linear_loop.sampler_gain(2e-12, 1.0e-12)


def test_smaller_tone_gives_the_wider_loop():
    loop = loop_of(3.9e6, 1.2e6, 0.65e-12, 2e-9, 16e-9)
    assert linear_loop.bandwidth(loop, 2e-12, 0.8e-12) > linear_loop.bandwidth(loop, 5e-12, 0.8e-12)
    assert linear_loop.peaking(loop, 2e-12, 0.8e-12) > linear_loop.peaking(loop, 5e-12, 0.8e-12)


@pytest.mark.parametrize("name, value", [("kv", 0.0), ("icp", -1e-6), ("resistor", np.nan),
                                         ("ki_hz", np.inf), ("integral_delay", -1e-9)])
def test_unusable_parameters_raise(name, value):
    values = {"kv": 0.3e9, "icp": 3e-4, "resistor": 8e3, "capacitance": 0.5e-12, "ki_hz": 200.0,
              "proportional_delay": 2e-9, "integral_delay": 16e-9}
    values[name] = value
    with pytest.raises(linear_loop.LinearLoopError):
        linear_loop.parameters(**values)


def test_sampler_without_input_raises():
    with pytest.raises(linear_loop.LinearLoopError):
        linear_loop.sampler_gain(0.0, 0.0)
    with pytest.raises(linear_loop.LinearLoopError):
        linear_loop.sampler_gain(-1e-12, 1e-12)


def test_bandwidth_outside_the_grid_raises():
    with pytest.raises(linear_loop.LinearLoopError):
        linear_loop.bandwidth(loop_of(500e6))
