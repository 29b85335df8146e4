#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bank.py    Capacitor bank code steps on the line model
# ----------------------------------------------------------------------------
"""Frequency of every fine code, and of a few coarse codes at fine 64, with
the bank alone on the resonator line.

Each code is read at its own DC operating point by an AC sweep of the
differential admittance at the open end, and its frequency is where the
susceptance rises through zero, as in the planner bench. One control block
runs every code with alter, so the kit is loaded once.
"""
import importlib.util
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import spice  # noqa: E402

sys.path.insert(0, str(spice.ROOT))
from model import planner as plan  # noqa: E402

# benches/planner.py shares its module name with model/planner.py
_SPEC = importlib.util.spec_from_file_location("planner_bench", Path(__file__).with_name("planner.py"))
planner_bench = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(planner_bench)

TARGET_HZ = 7.5e9
MID_CODE = (32, 64)

# Sweeps, Hz. An even point count keeps 7.5 GHz between two grid points,
# so that the mid code's read tests the interpolation at its worst. At 40 MHz
# apart the inverse cubic reads the extracted bank within 20 Hz of a 5 MHz
# grid, and each point of the extracted bank costs about 1 ms.
FINE_SWEEP   = (7.2e9, 7.8e9, 16)
COARSE_SWEEP = (6.5e9, 8.5e9, 50)

# Every operating point of the extracted bank costs about 0.25 s, so the
# coarse codes are the ends and both sides of the carries into the two
# highest bits.
COARSE_CODES = (0, 1, 15, 16, 31, 32, 47, 48, 62, 63)

# Mid code is read on both grids, and each read must land this close to the
# 7.5 GHz that the load sets, the resolution that steps of 0.5 MHz need.
RESOLUTION_HZ = 1e3

# A side's load adds half its admittance to the differential one only while
# the open end is balanced. The fine groups pull down one plate alone, so
# the load is corrected from the admittance at 7.5 GHz a few times over.
LOAD_ITERATIONS = 3

FINE_DATA = "bank_fine.txt"
COARSE_DATA = "bank_coarse.txt"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def sweep_grid(sweep):
    start, stop, points = sweep
    return np.linspace(start, stop, points)


def code_changes(previous, levels, vdd):
    """Lines that alter the code sources from PREVIOUS to LEVELS."""
    return [f"alter V{port} dc = {vdd * level:g}" for port, level in levels.items()
            if previous[port] != level]


def fine_codes():
    return [(MID_CODE[0], fine) for fine in range(128)]


def coarse_codes():
    return [(coarse, MID_CODE[1]) for coarse in COARSE_CODES]


def deck(header, cells, vdd):
    """Bank on the line, its codes stepped by alter in one control block.

    The open end's load is the bench's condition. It stands for the core,
    varactor, divider and buffer, and is found at the start of the run as
    the capacitance a side that puts mid code exactly on 7.5 GHz.
    """
    ports = dco._subcircuit_ports(cells, "cap_bank")
    dco.bank_taps(cells)
    nodes = " ".join({"VSS": "0"}.get(port, port) for port in ports)
    taps = " ".join(f"TP{k}" for k in range(1, 13)) + " " + " ".join(f"TN{k}" for k in range(1, 13))
    mid = dco.code_levels(*MID_CODE)

    lines = ["bank bench: cap_bank alone on the resonator line model",
             f".include '{Path(header).resolve()}'",
             f".include '{Path(cells).resolve()}'",
             f".include '{spice.ROOT / 'ip' / 'line.spice'}'",
             "",
             "* supply, and the line's short on it",
             "VDD VDD 0 {vdd}",
             f"XLINE {taps} 0 VDD line",
             f"XBANK {nodes} cap_bank",
             "",
             "* open-end load, set below",
             "CLOADP TP12 0 1f",
             "CLOADN TN12 0 1f",
             "",
             "* differential probe current",
             "IPROBE TN12 TP12 dc 0 ac 1",
             "",
             "* code lines through the logic's source resistance"]
    for port in dco.BANK_PORTS:
        lines += [f"V{port} {port}_SRC 0 dc {vdd * mid[port]:g}",
                  f"R{port} {port}_SRC {port} {dco.CODE_RESISTANCE}"]

    omega = 2 * np.pi * TARGET_HZ
    lines += ["",
              ".options klu",
              ".save v(TP12) v(TN12)",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set appendwrite",
              "option numdgt=15",
              "",
              "* load for mid code on target",
              "alter CLOADP c = 0",
              "alter CLOADN c = 0"]
    for _ in range(LOAD_ITERATIONS):
        lines += [f"ac lin 1 {TARGET_HZ:.6e} {TARGET_HZ:.6e}",
                  f"let cload = @CLOADP[capacitance] - 2 * imag(1 / (v(TP12) - v(TN12))) / {omega:.15e}",
                  "alter CLOADP c = cload",
                  "alter CLOADN c = cload"]
    lines += ["print cload"]

    previous = mid
    for name, codes, sweep in (("fine", fine_codes(), FINE_SWEEP),
                               ("coarse", coarse_codes(), COARSE_SWEEP)):
        start, stop, points = sweep
        data = FINE_DATA if name == "fine" else COARSE_DATA
        lines += ["", f"* {name} codes"]
        for code in codes:
            levels = dco.code_levels(*code)
            lines += code_changes(previous, levels, vdd)
            lines += [f"ac lin {points} {start:.6e} {stop:.6e}",
                      "let b = imag(1 / (v(TP12) - v(TN12)))",
                      f"wrdata {data} b",
                      "destroy all"]
            previous = levels
    lines += ["", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def code_resonances(path, count, sweep):
    """Resonance (Hz) of each of COUNT sweeps appended in one wrdata file."""
    grid = sweep_grid(sweep)
    columns = spice.read_wrdata(path, ["b"])
    frequency, susceptance = columns["time"], columns["b"]
    if frequency.size != count * grid.size:
        raise spice.SimulationError(f"{path} holds {frequency.size} points, "
                                    f"not {count} sweeps of {grid.size}")
    frequency = frequency.reshape(count, grid.size)
    susceptance = susceptance.reshape(count, grid.size)
    if not np.allclose(frequency, grid, rtol=1e-12, atol=0):
        raise spice.SimulationError(f"{path}: a sweep is not on the grid of {sweep}")
    return np.array([planner_bench.rising_zero(grid, row) for row in susceptance])


def fine_figures(frequency):
    """Fine steps in MHz from the frequencies (Hz) of codes 0 to 127."""
    frequency = np.asarray(frequency, float)
    if frequency.shape != (128,):
        raise ValueError(f"a fine sweep needs 128 codes, not {frequency.size}")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("a fine code has no frequency")
    planned = plan.fine_figures(frequency)
    steps = np.diff(frequency) / 1e6
    result = {"fine_step_min_mhz": float(steps.min()),
              "fine_step_min_code": int(np.argmin(steps)),
              "fine_step_max_mhz": float(steps.max()),
              "fine_step_max_code": int(np.argmax(steps)),
              "fine_reversals": int(np.sum(steps <= 0)),
              "fine_range_mhz": float(frequency[-1] - frequency[0]) / 1e6,
              "fine_below_mid_mhz": planned["below_mid"] / 1e6,
              "fine_above_mid_mhz": planned["above_mid"] / 1e6,
              "fine_ratio_min": planned["ratio_min"],
              "fine_ratio_max": planned["ratio_max"]}
    result.update({f"fine_step_{code}_mhz": float(step) for code, step in enumerate(steps)})
    return result


def coarse_figures(frequency, codes=COARSE_CODES):
    """Range, mean step and the steps that CODES hold in pairs, in MHz,
    from the frequencies (Hz) of CODES."""
    frequency = np.asarray(frequency, float)
    codes = list(codes)
    if frequency.shape != (len(codes),) or codes != sorted(set(codes)):
        raise ValueError(f"{frequency.size} coarse frequencies for codes {codes}")
    if codes[0] != 0 or codes[-1] != 63:
        raise ValueError("the coarse codes must hold both ends")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("a coarse code has no frequency")
    span = float(frequency[-1] - frequency[0]) / 1e6
    result = {"coarse_range_mhz": span, "coarse_step_mhz": span / 63}
    for index, code in enumerate(codes[:-1]):
        if codes[index + 1] == code + 1:
            step = (frequency[index + 1] - frequency[index]) / 1e6
            result[f"coarse_step_{code}_mhz"] = float(step)
    return result


def load_capacitance(log):
    """Open-end load a side, in farads, as the deck printed it."""
    value = spice.measures(log).get("cload")
    if value is None or not np.isfinite(value):
        raise spice.SimulationError("the deck printed no open-end load")
    if value <= 0:
        raise spice.SimulationError("the bank alone pulls mid code below 7.5 GHz, so no load fits")
    return value


def figures(log, fine, coarse):
    """Every printed figure from the log and the two sweeps' resonances (Hz)."""
    result = {"load_ff": load_capacitance(log) * 1e15}
    result.update(fine_figures(fine))
    result.update(coarse_figures(coarse))
    mid_fine = fine[MID_CODE[1]]
    mid_coarse = coarse[COARSE_CODES.index(MID_CODE[0])]
    result["f_mid_ghz"] = mid_fine / 1e9
    result["mid_error_hz"] = mid_fine - TARGET_HZ
    result["repeat_error_hz"] = mid_coarse - mid_fine
    worst = max(abs(mid_fine - TARGET_HZ), abs(mid_coarse - TARGET_HZ))
    if worst > RESOLUTION_HZ:
        raise ValueError(f"mid code reads {worst:.0f} Hz off the frequency its load sets")
    return result


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    folder = spice.workdir("bank")
    header = spice.header(folder)
    cells = spice.netlist(folder, ["cap_bank"])
    vdd = spice.corner_value("vdd")
    for name in (FINE_DATA, COARSE_DATA):
        (folder / name).unlink(missing_ok=True)

    log = spice.run(deck(header, cells, vdd), folder, "bank")
    fine = code_resonances(folder / FINE_DATA, len(fine_codes()), FINE_SWEEP)
    coarse = code_resonances(folder / COARSE_DATA, len(coarse_codes()), COARSE_SWEEP)
    for name, value in figures(log, fine, coarse).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "bank", (OSError,))
