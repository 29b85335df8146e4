# ----------------------------------------------------------------------------
# test_dco_start.py    Known answers for the start-up bench's margin
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import dco_start
import measure

FREQUENCY = np.linspace(5e9, 10e9, 1001)


def tank(conductance, f0=7.5e9, capacitance=330e-15):
    """Differential impedance of a parallel RLC tank."""
    omega = 2 * np.pi * FREQUENCY
    inductance = 1 / ((2 * np.pi * f0) ** 2 * capacitance)
    return 1 / (conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def test_margin_of_a_known_negative_conductance():
    loss = 1 / 400
    for margin in (1.5, 3.0):
        found, f0 = dco_start.gm_margin(FREQUENCY, tank(loss - margin * loss), tank(loss))
        assert found == pytest.approx(margin, rel=1e-3)
        assert f0 == pytest.approx(7.5e9, rel=1e-4)


def test_swapped_sweeps_give_no_margin():
    loss = 1 / 400
    with pytest.raises(measure.MeasurementError):
        dco_start.gm_margin(FREQUENCY, tank(loss), tank(loss - 3 * loss))
    found, _ = dco_start.gm_margin(FREQUENCY, tank(2 * loss), tank(loss))
    assert found == pytest.approx(-1.0, rel=1e-3)


def test_resonance_is_read_where_the_core_is_enabled():
    loss = 1 / 400
    _, f0 = dco_start.gm_margin(FREQUENCY, tank(-loss, f0=7.2e9), tank(loss, f0=7.6e9))
    assert f0 == pytest.approx(7.2e9, rel=1e-4)


def test_resonance_takes_the_crossing_nearest_the_peak():
    # a second, weaker resonance at 9 GHz in series must not be taken
    impedance = tank(1 / 400) + tank(1 / 40, f0=9e9)
    assert dco_start.resonance(FREQUENCY, impedance) == pytest.approx(7.5e9, rel=3e-3)


def test_sweep_without_resonance_fails():
    capacitive = 1 / (1j * 2 * np.pi * FREQUENCY * 330e-15 + 1 / 400)
    with pytest.raises(measure.MeasurementError):
        dco_start.resonance(FREQUENCY, capacitive)


def test_garbled_or_uneven_sweep_fails():
    impedance = tank(1 / 400)
    with pytest.raises(measure.MeasurementError):
        dco_start.resonance(FREQUENCY[::-1], impedance)
    with pytest.raises(measure.MeasurementError):
        dco_start.resonance(FREQUENCY, impedance[:-1])
    broken = impedance.copy()
    broken[500] = np.nan
    with pytest.raises(measure.MeasurementError):
        dco_start.resonance(FREQUENCY, broken)


def test_lossless_tank_fails():
    with pytest.raises(measure.MeasurementError):
        dco_start.gm_margin(FREQUENCY, tank(-1 / 400), tank(0.0))


def test_impedance_file_is_read_and_a_short_one_fails(tmp_path):
    good = tmp_path / "enabled.dat"
    rows = np.column_stack([FREQUENCY[:5], np.arange(5.0), -np.arange(5.0)])
    np.savetxt(good, rows)
    frequency, impedance = dco_start.read_impedance(good)
    assert impedance[3] == pytest.approx(3 - 3j)
    bad = tmp_path / "bad.dat"
    np.savetxt(bad, rows[:, :2])
    with pytest.raises(dco_start.spice.SimulationError):
        dco_start.read_impedance(bad)
    with pytest.raises(dco_start.spice.SimulationError):
        dco_start.read_impedance(tmp_path / "missing.dat")
