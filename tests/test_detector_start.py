# ----------------------------------------------------------------------------
# test_detector_start.py    Known answers for the detector start figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import detector_start

R_OHM    = 8.0e3
C_F      = 0.6e-12
R_FILTER = 30e3
C_FILTER = 1.35e-12
VMID     = 0.6
STEP     = 2e-12
WIDTH    = 0.3e-9
KICK_Q   = 20e-15


def response(pulses, stop=46e-9):
    """VCTRL of R to VMID, C to ground and the replica's R C filter,
    driven by (start, charge) pulses of WIDTH."""
    time = np.arange(0.0, stop, STEP)
    current = np.zeros_like(time)
    for start, charge in pulses:
        current[(time >= start) & (time < start + WIDTH)] += charge / WIDTH
    vctrl = np.full_like(time, VMID)
    filtered = VMID
    for index in range(1, time.size):
        into_filter = (vctrl[index - 1] - filtered) / R_FILTER
        out = (vctrl[index - 1] - VMID) / R_OHM + into_filter
        vctrl[index] = vctrl[index - 1] + STEP * (current[index - 1] - out) / C_F
        filtered += STEP * into_filter / C_FILTER
    return time, vctrl


def kick_step():
    time, vctrl = response([(1e-9 - WIDTH / 2, KICK_Q)])
    return detector_start.step_at(time, vctrl, 1e-9)


def compares(count=9):
    return 10e-9 + 4e-9 * np.arange(count)


def train(charges):
    at = compares(len(charges))
    return response([(t + detector_start.PULSE_DELAY - WIDTH / 2, q) for t, q in zip(at, charges)])


# pulse charges

def test_equal_pulses_read_their_charge_in_every_cycle():
    time, vctrl = train([6e-15] * 9)
    found = detector_start.pulse_charges(time, vctrl, compares() + detector_start.PULSE_DELAY,
                                         kick_step(), KICK_Q)
    assert found == pytest.approx([6e-15] * 9, rel=0.03)


def test_down_pulses_read_negative():
    time, vctrl = train([-5e-15] * 9)
    found = detector_start.pulse_charges(time, vctrl, compares() + detector_start.PULSE_DELAY,
                                         kick_step(), KICK_Q)
    assert found == pytest.approx([-5e-15] * 9, rel=0.03)


def test_a_doubled_kick_halves_the_charges():
    time, vctrl = train([6e-15] * 9)
    found = detector_start.pulse_charges(time, vctrl, compares() + detector_start.PULSE_DELAY,
                                         kick_step(), 2 * KICK_Q)
    assert found == pytest.approx([12e-15] * 9, rel=0.03)


def test_a_kick_that_lowers_vctrl_fails():
    time, vctrl = train([6e-15] * 9)
    with pytest.raises(ValueError):
        detector_start.pulse_charges(time, vctrl, compares(), -kick_step(), KICK_Q)


def test_pulse_at_the_end_of_the_record_fails():
    time, vctrl = train([6e-15] * 3)
    with pytest.raises(ValueError):
        detector_start.pulse_charges(time, vctrl, [time[-1] - 0.5e-9], kick_step(), KICK_Q)


def test_garbled_waveform_fails():
    time, vctrl = train([6e-15] * 9)
    vctrl[8000] = np.nan
    with pytest.raises(ValueError):
        detector_start.pulse_charges(time, vctrl, compares() + detector_start.PULSE_DELAY,
                                     kick_step(), KICK_Q)


# first and steady pulse

def figures(charges):
    time, vctrl = train(charges)
    found, _, moves = detector_start.start_figures(time, vctrl, compares(len(charges)),
                                                   kick_step(), KICK_Q)
    return found, moves


def test_a_large_first_pulse_stands_out_from_the_steady_ones():
    found, _ = figures([-20e-15] + [1e-15] * 8)
    assert found["first_pulse_charge_fc"] == pytest.approx(-20, rel=0.03)
    assert found["steady_pulse_charge_fc"] == pytest.approx(1, abs=0.05)


def test_a_small_first_pulse_stands_out_from_the_steady_ones():
    found, _ = figures([1e-15] + [-20e-15] * 8)
    assert found["first_pulse_charge_fc"] == pytest.approx(1, abs=0.05)
    assert found["steady_pulse_charge_fc"] == pytest.approx(-20, rel=0.03)


def test_move_follows_the_sign_and_size_of_the_charge():
    up, _ = figures([6e-15] * 9)
    down, _ = figures([-12e-15] * 9)
    assert up["vctrl_move_mv"] > 0
    assert down["vctrl_move_mv"] == pytest.approx(-2 * up["vctrl_move_mv"], rel=0.02)


def test_worst_move_keeps_its_sign():
    found, moves = figures([-20e-15] + [0.0] * 8)
    assert found["vctrl_worst_mv"] == pytest.approx(1e3 * moves.min())
    assert found["vctrl_worst_mv"] < -10


def test_too_few_compares_fail():
    time, vctrl = train([6e-15] * 4)
    with pytest.raises(ValueError):
        detector_start.start_figures(time, vctrl, compares(4), kick_step(), KICK_Q)


# held VCTRL

def hold_current(charges, idle=0.0):
    """Hold current with one WIDTH pulse of each charge after its compare."""
    at = compares(len(charges))
    time = np.arange(0.0, at[-1] + 4e-9, STEP)
    current = np.full_like(time, idle)
    for start, charge in zip(at + detector_start.PULSE_DELAY, charges):
        current[(time >= start) & (time < start + WIDTH)] += charge / WIDTH
    return time, current, at


def test_held_charges_read_each_cycle_in_order():
    time, current, at = hold_current([1e-15, -3e-15, 6e-15])
    found = detector_start.held_charges(time, current, at, at[0] - 2e-9)
    assert found == pytest.approx([1e-15, -3e-15, 6e-15], abs=0.02e-15)


def test_held_charges_remove_the_idle_current():
    time, current, at = hold_current([2e-15] * 4, idle=0.5e-6)
    found = detector_start.held_charges(time, current, at, at[0] - 2e-9)
    assert found == pytest.approx([2e-15] * 4, abs=0.02e-15)


def test_held_charges_outside_the_record_fail():
    time, current, at = hold_current([2e-15] * 4)
    with pytest.raises(ValueError):
        detector_start.held_charges(time, current, at + 2e-9, at[0])


def test_garbled_hold_current_fails():
    time, current, at = hold_current([2e-15] * 4)
    current[100] = np.inf
    with pytest.raises(ValueError):
        detector_start.held_charges(time, current, at, at[0] - 2e-9)
