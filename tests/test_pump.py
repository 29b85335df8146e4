# ----------------------------------------------------------------------------
# test_pump.py    Known answers for the pump charge measurements
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import detector_pulse
import pump
import spice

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


def test_worst_magnitude_is_the_largest_magnitude_in_either_order():
    assert pump.worst_magnitude([-1.5, 1.1, 0.4]) == pytest.approx(1.5)
    assert pump.worst_magnitude([0.4, 1.1, -1.5]) == pytest.approx(1.5)
    assert pump.worst_magnitude([1.5, -0.2]) == pytest.approx(1.5)
    assert pump.worst_magnitude([-0.2, 1.5]) == pytest.approx(1.5)


@pytest.mark.parametrize("values", [[], [0.3, np.nan]])
def test_worst_magnitude_of_nothing_or_garbage_fails(values):
    with pytest.raises(ValueError):
        pump.worst_magnitude(values)


# VCTRL impedance

CASES = Path(__file__).resolve().parent / "cases"
AC_PRINT = (CASES / "pump_ac_print.log").read_text()


def test_ac_print_of_a_known_network_matches_r_parallel_c():
    frequency, columns = pump.ac_table(AC_PRINT, ["z_re", "z_im"], 4)
    assert frequency == pytest.approx([10e6, 20e6, 30e6, 40e6])
    found = columns["z_re"] + 1j * columns["z_im"]
    expected = pump.rc_impedance(frequency, R_OHM, 0.5e-12)
    assert np.abs(found) == pytest.approx(np.abs(expected), rel=1e-5)
    assert np.angle(found) == pytest.approx(np.angle(expected), rel=1e-5)


def test_rc_impedance_at_its_pole_is_r_over_root_two_lagging_45_degrees():
    pole = 1 / (2 * np.pi * R_OHM * C_F)
    found = pump.rc_impedance(pole, R_OHM, C_F)
    assert abs(found) == pytest.approx(R_OHM / np.sqrt(2), rel=1e-9)
    assert np.degrees(np.angle(found)) == pytest.approx(-45.0, abs=1e-9)


def test_rc_impedance_with_twice_the_capacitor_is_apart():
    single = abs(pump.rc_impedance(30e6, R_OHM, C_F))
    double = abs(pump.rc_impedance(30e6, R_OHM, 2 * C_F))
    assert double / single == pytest.approx(0.652, abs=0.002)


def test_capacitance_is_read_at_the_lowest_frequency_in_either_order():
    frequency = np.array([1e6, 30e6])
    admittance = np.array([2j * np.pi * 1e6 * 200e-15, 2j * np.pi * 30e6 * 150e-15])
    assert pump.capacitance(frequency, admittance) == pytest.approx(200e-15, rel=1e-9)
    assert pump.capacitance(frequency[::-1], admittance[::-1]) == pytest.approx(200e-15, rel=1e-9)


@pytest.mark.parametrize("admittance", [[-2e-6j], [np.nan + 0j], [0j]])
def test_capacitance_of_an_inductive_or_missing_admittance_fails(admittance):
    with pytest.raises(ValueError):
        pump.capacitance([1e6], admittance)


def test_capacitance_of_nothing_fails():
    with pytest.raises(ValueError):
        pump.capacitance([], [])


def test_magnitude_errors_keep_their_sign():
    errors = pump.magnitude_errors_pct([8.4e3, 7.6e3j], [8.0e3, 8.0e3])
    assert errors == pytest.approx([5.0, -5.0])


def test_magnitude_errors_against_a_zero_network_fail():
    with pytest.raises(ValueError):
        pump.magnitude_errors_pct([8e3], [0.0])


def test_ac_print_that_is_missing_fails():
    with pytest.raises(ValueError):
        pump.ac_table(AC_PRINT, ["var_re", "var_im"], 4)


def test_ac_print_with_a_garbled_row_fails():
    garbled = AC_PRINT.replace("6.386400e+03", "6.38#400e+03")
    with pytest.raises(ValueError):
        pump.ac_table(garbled, ["z_re", "z_im"], 4)


def test_ac_print_with_a_missing_column_fails():
    garbled = AC_PRINT.replace("\t-3.21015e+03", "")
    with pytest.raises(ValueError):
        pump.ac_table(garbled, ["z_re", "z_im"], 4)


def test_ac_print_cut_short_fails():
    cut = AC_PRINT.split("2\t3.000000e+07")[0]
    with pytest.raises(ValueError):
        pump.ac_table(cut, ["z_re", "z_im"], 4)


def test_table_frequency_off_the_sweep_fails():
    with pytest.raises(ValueError):
        pump.at_frequency(np.array([1e6, 2e6, 3e6]), 5e6)
    assert pump.at_frequency(np.array([1e6, 2e6, 3e6]), 3e6) == 2


def test_ripple_capacitor_is_read_from_the_pump_subcircuit():
    text = (".subckt other A\nXCR VCTRL VSS cap_cmim w=1u l=1u\n.ends other\n"
            ".subckt charge_pump VDD VSS VCTRL\n"
            "XCR   VCTRL VSS    cap_cmim w=18.3u l=18.3u                       $ 0.5 pF\n"
            ".ends charge_pump\n")
    assert pump.ripple_device(text) == "cap_cmim w=18.3u l=18.3u"


def test_pump_without_a_ripple_capacitor_fails():
    with pytest.raises(spice.SimulationError):
        pump.ripple_device(".subckt charge_pump VDD VSS VCTRL\n.ends charge_pump\n")
