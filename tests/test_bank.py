# ----------------------------------------------------------------------------
# test_bank.py    Known answers of the bank bench's measurement
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import planner  # noqa: E402

import bank  # noqa: E402
import dco  # noqa: E402
import spice  # noqa: E402

BANK = ROOT / "ip" / "cap_bank.spice"


def tank(frequency, resonance, capacitance=470e-15, conductance=2e-3):
    """Differential admittance of a parallel RLC, resonant at RESONANCE."""
    omega, omega_0 = 2 * np.pi * frequency, 2 * np.pi * resonance
    return conductance + 1j * capacitance * (omega - omega_0 ** 2 / omega)


def write_sweeps(path, grid, sweeps):
    """Susceptance sweeps appended one after the other, as wrdata writes them."""
    with open(path, "w") as handle:
        for susceptance in sweeps:
            for f, b in zip(grid, susceptance):
                handle.write(f" {f:.15e} {b:.15e} \n")
    return path


def fine_sweep(steps, start=7.4e9):
    return start + np.concatenate(([0.0], np.cumsum(np.asarray(steps, float) * 1e6)))


# ----------------------------------------------------------------------------
# Resonance of each code
# ----------------------------------------------------------------------------

def test_rlc_resonances_are_read_to_a_hertz_on_both_grids(tmp_path):
    for sweep, targets in ((bank.FINE_SWEEP, (7.2123e9, 7.5e9, 7.6543e9, 7.7987e9)),
                           (bank.COARSE_SWEEP, (6.5321e9, 7.5e9, 8.4876e9))):
        grid = bank.sweep_grid(sweep)
        path = write_sweeps(tmp_path / "rlc.txt", grid, [tank(grid, f).imag for f in targets])
        found = bank.code_resonances(path, len(targets), sweep)
        assert np.max(np.abs(found - np.array(targets))) < 1.0


def test_loaded_ladder_resonance_is_read_to_a_hertz():
    # the line model with a bank-like load, against the planner's exact solution
    line = planner.read_line()
    for sweep in (bank.FINE_SWEEP, bank.COARSE_SWEEP):
        grid = bank.sweep_grid(sweep)
        for load in (440e-15, 469.2e-15, 500e-15):
            loads = {3: 30e-15, 6: 120e-15, 8: 250e-15, 12: load}
            susceptance = [planner.admittance(line, f, loads, "ladder", lossy=True).imag for f in grid]
            exact = planner.resonance(line, loads, "ladder", lossy=True)
            assert grid[0] < exact < grid[-1]
            assert abs(bank.planner_bench.rising_zero(grid, susceptance) - exact) < 1.0


def test_a_reversed_probe_fails():
    # a probe current of the wrong sign flips the admittance, so the
    # resonance falls through zero and no rising crossing is left
    grid = bank.sweep_grid(bank.FINE_SWEEP)
    with pytest.raises(ValueError):
        bank.planner_bench.rising_zero(grid, -tank(grid, 7.4e9).imag)


def test_missing_or_garbled_sweeps_fail(tmp_path):
    grid = bank.sweep_grid(bank.FINE_SWEEP)
    good = [tank(grid, f).imag for f in (7.45e9, 7.55e9)]
    with pytest.raises(spice.SimulationError):
        bank.code_resonances(tmp_path / "absent.txt", 2, bank.FINE_SWEEP)

    short = write_sweeps(tmp_path / "short.txt", grid, good)
    with pytest.raises(spice.SimulationError):
        bank.code_resonances(short, 3, bank.FINE_SWEEP)

    shifted = write_sweeps(tmp_path / "shifted.txt", grid + 1e6, good)
    with pytest.raises(spice.SimulationError):
        bank.code_resonances(shifted, 2, bank.FINE_SWEEP)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(write_sweeps(tmp_path / "g.txt", grid, good).read_text().replace("e+09", "e+O9", 1))
    with pytest.raises(spice.SimulationError):
        bank.code_resonances(garbled, 2, bank.FINE_SWEEP)

    gap = [good[0], np.where(grid > 7.6e9, np.nan, good[1])]
    with pytest.raises(ValueError):
        bank.code_resonances(write_sweeps(tmp_path / "nan.txt", grid, gap), 2, bank.FINE_SWEEP)

    outside = [good[0], tank(grid, 7.9e9).imag]
    with pytest.raises(ValueError):
        bank.code_resonances(write_sweeps(tmp_path / "out.txt", grid, outside), 2, bank.FINE_SWEEP)

    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(spice.SimulationError):
        bank.code_resonances(empty, 2, bank.FINE_SWEEP)


# ----------------------------------------------------------------------------
# Fine and coarse steps
# ----------------------------------------------------------------------------

def test_worst_steps_are_found_in_either_order():
    rising = 1.0 + 0.01 * np.arange(127)
    result = bank.fine_figures(fine_sweep(rising))
    assert result["fine_step_min_mhz"] == pytest.approx(1.0)
    assert result["fine_step_min_code"] == 0
    assert result["fine_step_max_mhz"] == pytest.approx(2.26)
    assert result["fine_step_max_code"] == 126
    assert result["fine_step_40_mhz"] == pytest.approx(1.4)
    assert result["fine_reversals"] == 0
    assert result["fine_range_mhz"] == pytest.approx(np.sum(rising))

    result = bank.fine_figures(fine_sweep(rising[::-1]))
    assert result["fine_step_min_mhz"] == pytest.approx(1.0)
    assert result["fine_step_min_code"] == 126
    assert result["fine_step_max_mhz"] == pytest.approx(2.26)
    assert result["fine_step_max_code"] == 0
    assert result["fine_step_40_mhz"] == pytest.approx(2.26 - 0.4)


def test_every_step_is_printed_once():
    result = bank.fine_figures(fine_sweep(np.full(127, 1.5)))
    named = sorted(int(m.group(1)) for key in result if (m := re.fullmatch(r"fine_step_(\d+)_mhz", key)))
    assert named == list(range(127))


def test_reversals_are_counted_and_signed():
    steps = np.full(127, 1.5)
    steps[3], steps[90] = -0.25, 0.0
    result = bank.fine_figures(fine_sweep(steps))
    assert result["fine_reversals"] == 2
    assert result["fine_step_min_mhz"] == pytest.approx(-0.25)
    assert result["fine_step_min_code"] == 3


def test_wrap_steps_give_the_msb_ratio():
    # three LSB steps of 1.8 MHz and a wrap of 1.5 MHz: one MSB unit is 6.9 MHz
    steps = np.tile([1.8, 1.8, 1.8, 1.5], 32)[:127]
    result = bank.fine_figures(fine_sweep(steps))
    assert result["fine_ratio_min"] == pytest.approx(6.9 / 1.8)
    assert result["fine_step_min_mhz"] == pytest.approx(1.5)
    assert result["fine_below_mid_mhz"] == pytest.approx(16 * 6.9)


def test_coarse_range_mean_and_paired_steps():
    codes = (0, 1, 31, 32, 63)
    every = 7.1e9 + np.cumsum(np.concatenate(([0.0], 12e6 + 1e5 * np.arange(63))))
    result = bank.coarse_figures(every[list(codes)], codes)
    assert result["coarse_range_mhz"] == pytest.approx((every[-1] - every[0]) / 1e6)
    assert result["coarse_step_mhz"] == pytest.approx(np.mean(np.diff(every)) / 1e6)
    assert result["coarse_step_0_mhz"] == pytest.approx(12.0)
    assert result["coarse_step_31_mhz"] == pytest.approx(15.1)
    assert sorted(key for key in result if re.fullmatch(r"coarse_step_\d+_mhz", key)) == \
        ["coarse_step_0_mhz", "coarse_step_31_mhz"]


def test_coarse_codes_must_match_and_hold_both_ends():
    with pytest.raises(ValueError):
        bank.coarse_figures(np.linspace(7e9, 8e9, 4), (0, 1, 31, 32, 63))
    with pytest.raises(ValueError):
        bank.coarse_figures(np.linspace(7e9, 8e9, 4), (1, 31, 32, 63))
    with pytest.raises(ValueError):
        bank.coarse_figures(np.linspace(7e9, 8e9, 4), (0, 32, 31, 63))
    with pytest.raises(ValueError):
        bank.coarse_figures(np.array([7e9, np.nan, 8e9]), (0, 32, 63))


def test_short_or_garbled_sweeps_fail_the_figures():
    frequency = fine_sweep(np.full(127, 1.5))
    with pytest.raises(ValueError):
        bank.fine_figures(frequency[:-1])
    with pytest.raises(ValueError):
        bank.fine_figures(np.where(np.arange(128) == 7, np.nan, frequency))
    with pytest.raises(ValueError):
        bank.fine_figures(np.where(np.arange(128) == 7, 0.0, frequency))


# ----------------------------------------------------------------------------
# Load and mid code
# ----------------------------------------------------------------------------

def test_load_is_read_from_the_log_and_must_fit():
    assert bank.load_capacitance("cload = 4.691e-13\n") == pytest.approx(469.1e-15)
    with pytest.raises(spice.SimulationError):
        bank.load_capacitance("no load here\n")
    with pytest.raises(spice.SimulationError):
        bank.load_capacitance("cload = -1.2e-14\n")


def test_mid_code_off_its_load_fails():
    fine = fine_sweep(np.full(127, 1.5), start=7.5e9 - 64 * 1.5e6)
    coarse = 7.5e9 + 13e6 * (np.array(bank.COARSE_CODES) - 32)
    result = bank.figures("cload = 4.7e-13\n", fine, coarse)
    assert result["mid_error_hz"] == pytest.approx(0.0, abs=1e-3)
    assert result["repeat_error_hz"] == pytest.approx(0.0, abs=1e-3)
    assert result["load_ff"] == pytest.approx(470.0)
    with pytest.raises(ValueError):
        bank.figures("cload = 4.7e-13\n", fine + 2e3, coarse)
    with pytest.raises(ValueError):
        bank.figures("cload = 4.7e-13\n", fine, coarse - 2e3)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def replay(text, vdd):
    """Code line levels at each AC sweep of the deck, from its alter lines."""
    state = {}
    for match in re.finditer(r"^V(\w+) \1_SRC 0 dc (\S+)$", text, re.M):
        state[match.group(1)] = float(match.group(2))
    levels = []
    for line in text.splitlines():
        alter = re.fullmatch(r"alter V(\w+) dc = (\S+)", line)
        if alter:
            assert alter.group(1) in state
            state[alter.group(1)] = float(alter.group(2))
        elif re.fullmatch(r"ac lin (16|50) .*", line):
            levels.append({port: int(round(value / vdd)) for port, value in state.items()})
    return levels


def test_deck_steps_every_code_in_order():
    vdd = 1.14
    text = bank.deck("header.spice", BANK, vdd)
    levels = replay(text, vdd)
    expected = [dco.code_levels(*code) for code in bank.fine_codes() + bank.coarse_codes()]
    assert len(levels) == 128 + len(bank.COARSE_CODES)
    assert levels == expected
    assert text.count("wrdata bank_fine.txt b") == 128
    assert text.count("wrdata bank_coarse.txt b") == len(bank.COARSE_CODES)
    for port in dco.BANK_PORTS:
        assert f"R{port} {port}_SRC {port} {dco.CODE_RESISTANCE}" in text


def test_deck_follows_the_netlist_port_order(tmp_path):
    ports = dco._subcircuit_ports(BANK, "cap_bank")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt cap_bank " + " ".join(reversed(ports)) + "\n.ends cap_bank\n")
    text = bank.deck("header.spice", cells, 1.2)
    instance = next(line for line in text.splitlines() if line.startswith("XBANK "))
    assert instance.split()[1:-1] == [{"VSS": "0"}.get(p, p) for p in reversed(ports)]
    assert instance.split()[-1] == "cap_bank"


def test_deck_rejects_a_bank_without_its_code_ports(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt cap_bank VDD VSS TP3 TN3 TP6 TN6 TP8 TN8 COARSE0\n.ends cap_bank\n")
    with pytest.raises(spice.SimulationError):
        bank.deck("header.spice", cells, 1.2)
    with pytest.raises(OSError):
        bank.deck("header.spice", tmp_path / "absent.spice", 1.2)
