#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# planner.py    Tap planner against the line ladder in ngspice
# ----------------------------------------------------------------------------
"""Frequency shift of a probe capacitor at each tap, ngspice against the planner.

The resonance is taken where the susceptance at the open end rises through
zero, which is where the core's negative conductance holds the oscillation,
not at the impedance peak, which loss moves. The susceptance is nearly linear
there, so an inverse cubic through four points resolves it far below the
sweep step.

The planner is applied to what the deck holds, the lossy twelve-section
ladder, and not to the distributed line. Their difference belongs to the
line model, so it is printed apart as line_residual_pct. A tap's error is
the difference of the two shifts as a share of the planner's own shift, tap 1
included.
"""
import re
import sys
from pathlib import Path

import numpy as np

import spice

sys.path.insert(0, str(spice.ROOT))
from model import planner  # noqa: E402

LOAD        = 670e-15              # open-end load per side, near 7.5 GHz
PROBE       = 4e-15                # probe capacitor per side
START       = 6.5e9
STOP        = 8.5e9
POINTS      = 2001                 # 1 MHz apart
SHUNT       = "1g"                 # DC path only, it adds no susceptance
SUSCEPTANCE = "susceptance.txt"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(header, cells, sections):
    lines = ["planner bench: probe capacitor at each tap of the line ladder",
             f".include '{Path(header).resolve()}'",
             f".include '{Path(cells).resolve()}'",
             f".include '{spice.ROOT / 'ip' / 'line.spice'}'",
             f".param cload={LOAD:.6g} cprobe={PROBE:.6g}",
             ""]
    for copy in range(sections + 1):
        positive = [f"p{copy}_{tap}" for tap in range(1, sections + 1)]
        negative = [f"n{copy}_{tap}" for tap in range(1, sections + 1)]
        end_p, end_n = positive[-1], negative[-1]
        lines += [f"* copy {copy}",
                  f"X{copy} {' '.join(positive)} {' '.join(negative)} 0 0 line",
                  f"CLP{copy} {end_p} 0 {{cload}}",
                  f"CLN{copy} {end_n} 0 {{cload}}",
                  f"RSP{copy} {end_p} 0 {SHUNT}",
                  f"RSN{copy} {end_n} 0 {SHUNT}",
                  f"I{copy} {end_n} {end_p} dc 0 ac 1"]
        if copy:
            lines += [f"CPP{copy} p{copy}_{copy} 0 {{cprobe}}",
                      f"CPN{copy} n{copy}_{copy} 0 {{cprobe}}"]
    # .meas cannot read a phase or an imaginary part in AC, and rounds to
    # seven digits, so the susceptances are written out in full instead
    names = [f"b{copy}" for copy in range(sections + 1)]
    lines += ["", f".ac lin {POINTS} {START:.6g} {STOP:.6g}",
              ".control",
              "set wr_singlescale",
              "option numdgt=15",
              "run"]
    lines += [f"let b{copy} = imag(1 / v(p{copy}_{sections}))" for copy in range(sections + 1)]
    lines += [f"wrdata {SUSCEPTANCE} {' '.join(names)}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def rising_zero(frequency, susceptance):
    """First frequency where SUSCEPTANCE rises through zero."""
    frequency = np.asarray(frequency, dtype=float)
    susceptance = np.asarray(susceptance, dtype=float)
    if frequency.shape != susceptance.shape or len(frequency) < 4:
        raise ValueError("a crossing needs at least four points of frequency and susceptance")
    if not np.all(np.isfinite(susceptance)) or not np.all(np.diff(frequency) > 0):
        raise ValueError("susceptance is not finite or frequency does not rise")
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if not len(rising):
        raise ValueError(f"no resonance between {frequency[0] / 1e9:.3f} and {frequency[-1] / 1e9:.3f} GHz")

    start = int(np.clip(rising[0] - 1, 0, len(frequency) - 4))
    points_f = frequency[start:start + 4]
    points_b = susceptance[start:start + 4]
    result = 0.0
    for i in range(4):
        term = points_f[i]
        for j in range(4):
            if j != i:
                term *= points_b[j] / (points_b[j] - points_b[i])
        result += term
    return result


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def header_line_scale(header):
    """line_scale as the header defines it for the deck."""
    text = Path(header).read_text()
    found = re.findall(r"^\.param\b.*?\bline_scale\s*=\s*\{?\s*([-+0-9.eE]+)", text, re.M | re.I)
    if len(found) != 1:
        raise spice.SimulationError(f"{header} defines line_scale {len(found)} times, not once")
    return float(found[0])


def errors(simulated, planned):
    """Per-tap error in percent of the planned shift."""
    if sorted(simulated) != sorted(planned):
        raise ValueError("simulated and planned shifts cover different taps")
    if any(shift <= 0 for shift in planned.values()):
        raise ValueError("a planned shift is not a frequency drop")
    return {tap: 100 * abs(simulated[tap] - planned[tap]) / planned[tap] for tap in planned}


def main():
    folder = spice.workdir("planner")
    header = spice.header(folder)
    cells = spice.netlist(folder)

    # the planner must see the deck's own line_scale, because a 5% mismatch
    # alone moves every shift by almost 4%
    line_scale = header_line_scale(header)
    if abs(line_scale - spice.corner_value("line_scale")) > 1e-9:
        raise spice.SimulationError(f"header line_scale {line_scale} differs from the corner's "
                                    f"{spice.corner_value('line_scale')}")
    line = planner.read_line().scaled(line_scale)
    taps = range(1, line.sections + 1)

    data = folder / SUSCEPTANCE
    data.unlink(missing_ok=True)
    spice.run(deck(header, cells, line.sections), folder, "planner")
    names = [f"b{copy}" for copy in range(line.sections + 1)]
    columns = spice.read_wrdata(data, names)
    frequency = columns["time"]
    resonances = [rising_zero(frequency, columns[name]) for name in names]
    simulated = {tap: resonances[0] - resonances[tap] for tap in taps}

    # planner on the ladder, and the distributed line for the residual
    loads = {line.sections: LOAD}
    planned = {tap: planner.shift(line, loads, tap, PROBE, "ladder", lossy=True) for tap in taps}
    distributed = {tap: planner.shift(line, loads, tap, PROBE, "line", lossy=True) for tap in taps}
    tap_errors = errors(simulated, planned)
    residual = errors(planned, distributed)
    end = line.sections

    print(f"{'tap':>3}  {'ngspice MHz':>11}  {'planner MHz':>11}  {'line MHz':>9}  {'weight':>7}  {'error %':>7}")
    for tap in taps:
        print(f"{tap:3d}  {simulated[tap] / 1e6:11.4f}  {planned[tap] / 1e6:11.4f}  "
              f"{distributed[tap] / 1e6:9.4f}  {simulated[tap] / simulated[end]:7.4f}  {tap_errors[tap]:7.1e}")

    print(f"line_scale = {line.line_scale:g}")
    print(f"resonance_ghz = {resonances[0] / 1e9:.6f}")
    planned_resonance = planner.resonance(line, loads, "ladder", lossy=True)
    print(f"planner_resonance_ghz = {planned_resonance / 1e9:.6f}")
    print(f"resonance_error_pct = {100 * abs(resonances[0] / planned_resonance - 1):.3g}")
    print(f"line_resonance_ghz = {planner.resonance(line, loads, 'line', lossy=True) / 1e9:.6f}")
    print(f"open_end_shift_mhz = {simulated[end] / 1e6:.4f}")
    bank = planner.bank_from_netlist()
    lsb, msb = bank.lsb_tap, bank.msb_tap
    print(f"weight_lsb_tap = {simulated[lsb] / simulated[end]:.5f}")
    print(f"weight_msb_tap = {simulated[msb] / simulated[end]:.5f}")
    print(f"weight_ratio = {simulated[msb] / simulated[lsb]:.4f}")
    print(f"line_residual_pct = {max(residual.values()):.3f}")
    print(f"error_pct = {max(tap_errors.values()):.3g}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "planner bench", (OSError,))
