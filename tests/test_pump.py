# ----------------------------------------------------------------------------
# test_pump.py    Known answers for the pump charge measurements
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import detector_pulse
import pump

R_OHM  = 8.0e3
C_F    = 0.6e-12
VMID   = 0.6
STEP   = 1e-12


def response(pulses, stop=40e-9):
    """VCTRL of R to VMID and C to ground, driven by (start, width, amps) pulses."""
    time = np.arange(0.0, stop, STEP)
    current = np.zeros_like(time)
    for start, width, amps in pulses:
        current[(time >= start) & (time < start + width)] += amps
    vctrl = np.empty_like(time)
    vctrl[0] = VMID
    for index in range(1, time.size):
        excess = vctrl[index - 1] - VMID
        vctrl[index] = vctrl[index - 1] + STEP * (current[index - 1] - excess / R_OHM) / C_F
    return time, vctrl, np.full_like(time, VMID)


# loop constants

def test_kick_gives_the_loop_resistor_and_capacitor():
    time, vctrl, vmid = response([(1e-9, 100e-12, 200e-6)])
    resistance, capacitance = detector_pulse.loop_constants(time, vctrl, vmid, 1e-9, 20e-15)
    assert resistance == pytest.approx(R_OHM, rel=0.02)
    assert capacitance == pytest.approx(C_F, rel=0.02)


def test_kick_of_the_wrong_size_moves_the_resistor_in_proportion():
    time, vctrl, vmid = response([(1e-9, 100e-12, 200e-6)])
    resistance, _ = detector_pulse.loop_constants(time, vctrl, vmid, 1e-9, 40e-15)
    assert resistance == pytest.approx(R_OHM / 2, rel=0.02)


def test_kick_with_a_value_that_is_not_finite_fails():
    time, vctrl, vmid = response([(1e-9, 100e-12, 200e-6)])
    vctrl[500] = np.nan
    with pytest.raises(ValueError):
        detector_pulse.loop_constants(time, vctrl, vmid, 1e-9, 20e-15)


def test_kick_with_no_response_fails():
    time, vctrl, vmid = response([])
    with pytest.raises(ValueError):
        detector_pulse.loop_constants(time, vctrl, vmid, 1e-9, 20e-15)


# charge per cycle

def test_up_and_down_pulses_give_their_charge_with_sign():
    pulses = [(1e-9, 67e-12, 300e-6), (5e-9, 100e-12, -300e-6), (9e-9, 50e-12, 300e-6)]
    time, vctrl, vmid = response(pulses)
    edges = [0.5e-9, 4.5e-9, 8.5e-9, 12.5e-9]
    found = detector_pulse.cycle_charges(time, vctrl, vmid, R_OHM, C_F, edges)
    assert found == pytest.approx([20.1e-15, -30e-15, 15e-15], rel=0.02)


def test_a_cycle_started_away_from_vmid_counts_only_its_own_charge():
    time, vctrl, vmid = response([(1e-9, 200e-12, 300e-6), (5e-9, 33e-12, 300e-6)])
    found = detector_pulse.cycle_charges(time, vctrl, vmid, R_OHM, C_F, [4.5e-9, 8.5e-9])
    assert found == pytest.approx([9.9e-15], rel=0.03)


def test_windows_outside_the_record_fail():
    time, vctrl, vmid = response([(1e-9, 67e-12, 300e-6)], stop=5e-9)
    with pytest.raises(ValueError):
        detector_pulse.cycle_charges(time, vctrl, vmid, R_OHM, C_F, [0.5e-9, 6e-9])


def test_unequal_records_fail():
    time, vctrl, vmid = response([(1e-9, 67e-12, 300e-6)], stop=5e-9)
    with pytest.raises(ValueError):
        detector_pulse.cycle_charges(time, vctrl[:-3], vmid, R_OHM, C_F, [0.5e-9, 4e-9])


# up and down mismatch

def test_mismatch_gives_its_percentage_with_sign():
    assert pump.mismatch_pct(310e-6, 300e-6) == pytest.approx(3.279, abs=0.002)
    assert pump.mismatch_pct(300e-6, 310e-6) == pytest.approx(-3.279, abs=0.002)


def test_half_a_down_current_reads_near_seventy_percent():
    assert pump.mismatch_pct(31e-6, 15e-6) == pytest.approx(69.57, abs=0.01)


@pytest.mark.parametrize("up, dn", [(0.0, 300e-6), (300e-6, -1e-6), (np.nan, 300e-6)])
def test_mismatch_of_a_missing_current_fails(up, dn):
    with pytest.raises(ValueError):
        pump.mismatch_pct(up, dn)


def test_worst_mismatch_is_the_largest_magnitude_in_either_order():
    assert pump.worst_mismatch([-1.5, 1.1, 0.4]) == pytest.approx(1.5)
    assert pump.worst_mismatch([0.4, 1.1, -1.5]) == pytest.approx(1.5)
    assert pump.worst_mismatch([1.5, -0.2]) == pytest.approx(1.5)
    assert pump.worst_mismatch([-0.2, 1.5]) == pytest.approx(1.5)


@pytest.mark.parametrize("values", [[], [0.3, np.nan]])
def test_worst_mismatch_of_nothing_or_garbage_fails(values):
    with pytest.raises(ValueError):
        pump.worst_mismatch(values)
