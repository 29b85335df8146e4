#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# planner.py    Tap planner for the shorted quarter-wave line
# ----------------------------------------------------------------------------
"""Resonance of the shorted resonator line with capacitors at its taps.

The line is solved exactly by chaining the transfer matrices of the twelve
segments between taps, from the short to the open end, and the resonance is
the lowest frequency at which the admittance seen at the open end is real.
A tap's weight is its frequency shift per unit capacitance, by central
difference of that solution, relative to the same capacitance at the open
end. On a line loaded at its open end to an electrical length theta it
follows (sin(k theta / 12) / sin(theta))^2.

The equivalent input capacitance of "Spatial Sensitivity of Capacitors in
Distributed Resonators" (Section 3.2, equation (14)) holds for a capacitor
that is the line's only load, so it serves the bare line and the tests. All
capacitances are per conductor to ground, which is the differential
half-circuit of the line.
"""
import argparse
import cmath
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LINE_NETLIST = ROOT / "ip" / "line.spice"

FEMTO = 1e-15
MEGA = 1e6
GIGA = 1e9

# ----------------------------------------------------------------------------
# Line model
# ----------------------------------------------------------------------------

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


@dataclass(frozen=True)
class Line:
    inductance: float       # one section, H
    capacitance: float      # one section at line_scale 1, F
    resistance: float       # one section, ohm
    sections: int
    line_scale: float = 1.0

    def scaled(self, line_scale):
        if not line_scale > 0:
            raise ValueError(f"line_scale must be positive, got {line_scale}")
        return replace(self, line_scale=line_scale)

    @property
    def section_capacitance(self):
        return self.capacitance * self.line_scale

    @property
    def impedance(self):
        return math.sqrt(self.inductance / self.section_capacitance)

    @property
    def delay(self):
        return self.sections * math.sqrt(self.inductance * self.section_capacitance)

    @property
    def quarter_wave(self):
        return 1.0 / (4.0 * self.delay)

    def theta(self, frequency):
        """Electrical length in radians at FREQUENCY."""
        return 2.0 * math.pi * frequency * self.delay


def read_line(path=LINE_NETLIST):
    """Section L, C and R and the section count of the line subcircuit."""
    text = Path(path).read_text()
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", text, re.M))
    for name in ("lsec", "rsec", "csec"):
        if name not in params:
            raise ValueError(f"{path}: no .param {name}")
    scaled = re.fullmatch(r"\{\s*(\S+)\s*\*\s*line_scale\s*\}", params["csec"])
    if not scaled:
        raise ValueError(f"{path}: csec is not a value times line_scale: {params['csec']}")

    header = re.search(r"^\.subckt\s+line\s+(.*?)^(?!\+)", text, re.M | re.S | re.I)
    if not header:
        raise ValueError(f"{path}: no .subckt line")
    taps = [int(n) for n in re.findall(r"\bTP(\d+)\b", header.group(1))]
    if not taps or sorted(taps) != list(range(1, max(taps) + 1)):
        raise ValueError(f"{path}: tap ports TP1 .. TPn are missing or out of order")

    line = Line(inductance=spice_number(params["lsec"]),
                capacitance=spice_number(scaled.group(1)),
                resistance=spice_number(params["rsec"]),
                sections=max(taps))
    if min(line.inductance, line.capacitance) <= 0 or line.resistance < 0:
        raise ValueError(f"{path}: section values must be positive")
    return line


# ----------------------------------------------------------------------------
# Exact resonance
# ----------------------------------------------------------------------------
# model "line" is the distributed line, "ladder" the lumped sections of the
# SPICE model with their half capacitors at both ends. Loads map a tap (0 at
# the short, sections at the open end) to a capacitance in farads.

MODELS = ("line", "ladder")


def check_loads(line, loads):
    checked = {}
    for tap, capacitance in dict(loads).items():
        if isinstance(tap, bool) or not isinstance(tap, int) or not 0 <= tap <= line.sections:
            raise ValueError(f"tap {tap!r} is outside 0 .. {line.sections}")
        capacitance = float(capacitance)
        if not math.isfinite(capacitance) or capacitance < 0:
            raise ValueError(f"capacitance {capacitance!r} at tap {tap} must be finite and >= 0")
        checked[tap] = checked.get(tap, 0.0) + capacitance
    return checked


def admittance(line, frequency, loads, model="line", lossy=False):
    """Admittance into the open end, loads included, per conductor."""
    if model not in MODELS:
        raise ValueError(f"model must be one of {MODELS}, got {model!r}")
    omega = 2.0 * math.pi * frequency
    resistance = line.resistance if lossy else 0.0
    series = complex(resistance, omega * line.inductance)
    shunt = complex(0.0, omega * line.section_capacitance)
    if model == "line":
        gamma = cmath.sqrt(series * shunt)
        characteristic = cmath.sqrt(series / shunt)
        cosh, sinh = cmath.cosh(gamma), cmath.sinh(gamma)

    # march from the short, with I the current towards it
    voltage, current = 0j, 1 + 0j
    for tap in range(1, line.sections + 1):
        if model == "line":
            voltage, current = (cosh * voltage + characteristic * sinh * current,
                                sinh / characteristic * voltage + cosh * current)
            own = 0.0
        else:
            voltage = voltage + series * current
            own = line.section_capacitance / (2 if tap == line.sections else 1)
        current = current + 1j * omega * (own + loads.get(tap, 0.0)) * voltage
    return current / voltage


def _bisect(function, low, high, tolerance=1e-13):
    f_low = function(low)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if high - low <= tolerance * middle:
            break
        f_middle = function(middle)
        if (f_middle < 0) == (f_low < 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


def resonance(line, loads=None, model="line", lossy=False):
    """Lowest parallel resonance in Hz, where Im(Y) rises through zero."""
    return _resonance(line, check_loads(line, loads or {}), model, lossy)


def _resonance(line, loads, model, lossy):
    def susceptance(frequency):
        return admittance(line, frequency, loads, model, lossy).imag

    # Im(Y) is inductive below the quarter wave, and a pole of Y (falling
    # through zero) lies only above it, so the first rising crossing is the one.
    step = 1.02
    low = 1e-3 * line.quarter_wave
    b_low = susceptance(low)
    while low < 2.0 * line.quarter_wave:
        high = low * step
        b_high = susceptance(high)
        if b_low < 0 <= b_high:
            return _bisect(susceptance, low, high)
        low, b_low = high, b_high
    raise ValueError("no quarter-wave resonance below twice the bare line's")


def sensitivity(line, loads, tap, model="line", lossy=False, delta=0.01 * FEMTO):
    """Frequency drop per farad of a capacitor at TAP, in Hz/F."""
    loads = check_loads(line, loads)
    check_loads(line, {tap: 0.0})

    # the lower point may hold a slightly negative capacitance, which the
    # solution takes without harm, so the difference stays central
    upper, lower = dict(loads), dict(loads)
    upper[tap] = loads.get(tap, 0.0) + delta
    lower[tap] = loads.get(tap, 0.0) - delta
    return (_resonance(line, lower, model, lossy) - _resonance(line, upper, model, lossy)) / (2 * delta)


def weights(line, loads, model="line", lossy=False):
    """Weight of every tap 0 .. sections, relative to the open end."""
    slopes = [sensitivity(line, loads, tap, model, lossy) for tap in range(line.sections + 1)]
    return [slope / slopes[-1] for slope in slopes]


def load_for_frequency(line, frequency, model="line", lossy=False):
    """Open-end capacitance that sets the resonance to FREQUENCY."""
    if not 0 < frequency < resonance(line, {}, model, lossy):
        raise ValueError(f"{frequency / GIGA:.4g} GHz is not below the bare resonance")
    low, high = 0.0, FEMTO
    while resonance(line, {line.sections: high}, model, lossy) > frequency:
        low, high = high, 2 * high
    return _bisect(lambda c: frequency - resonance(line, {line.sections: c}, model, lossy),
                   low, high, tolerance=1e-12)


def shift(line, loads, tap, capacitance, model="line", lossy=False):
    """Frequency drop in Hz when CAPACITANCE is added at TAP."""
    loads = check_loads(line, loads)
    added = dict(loads)
    added[tap] = added.get(tap, 0.0) + capacitance
    return resonance(line, loads, model, lossy) - resonance(line, check_loads(line, added), model, lossy)


# ----------------------------------------------------------------------------
# Equivalent input capacitance (bare line only)
# ----------------------------------------------------------------------------

def equivalent_input_capacitance(capacitance, position, theta):
    """Equation (14): CAPACITANCE at POSITION (0 short, 1 open end), length THETA."""
    if not 0 <= position <= 1:
        raise ValueError(f"position {position} is outside 0 .. 1")
    if capacitance < 0:
        raise ValueError(f"capacitance {capacitance} is negative")
    half = capacitance / 2
    twice = 2 * position * theta
    return half + half * math.sin(twice) / math.tan(theta) - half * math.cos(twice)


def input_capacitance_resonance(line, capacitance, tap, iterations=60):
    """Bare line with one capacitor, solved through equation (14) and the input condition."""
    check_loads(line, {tap: capacitance})
    position = tap / line.sections
    frequency = line.quarter_wave
    for _ in range(iterations):
        equivalent = equivalent_input_capacitance(capacitance, position, line.theta(frequency))

        def condition(f):
            theta = line.theta(f)
            return math.cos(theta) - 2 * math.pi * f * equivalent * line.impedance * math.sin(theta)

        previous, frequency = frequency, _bisect(condition, 1e-3 * line.quarter_wave, line.quarter_wave)
        if abs(frequency - previous) <= 1e-13 * frequency:
            break
    return frequency


# ----------------------------------------------------------------------------
# Tap plan
# ----------------------------------------------------------------------------

COARSE_STEP = 20 * MEGA
COARSE_TAP = 12
LSB_TAP = 2
MSB_TAP = 4
LSB_UNITS = 3
RATIO_LIMITS = (3.6, 4.4)


def unit_for_step(line, load, step=COARSE_STEP, tap=COARSE_TAP, model="line", lossy=False):
    """Unit capacitance per side whose removal at TAP raises the frequency by STEP."""
    loads = {line.sections: load}

    def excess(unit):
        return shift(line, loads, tap, unit, model, lossy) - step

    high = FEMTO
    while excess(high) < 0:
        high *= 2
    return _bisect(excess, 0.0, high, tolerance=1e-12)


def plan(line, load, unit=None, model="line", lossy=False):
    """Weights, unit and steps of the bank for an open-end LOAD per side."""
    loads = {line.sections: load}
    frequency = resonance(line, loads, model, lossy)
    tap_weights = weights(line, loads, model, lossy)
    if unit is None:
        unit = unit_for_step(line, load, model=model, lossy=lossy)
    steps = {tap: shift(line, loads, tap, unit, model, lossy)
             for tap in (LSB_TAP, MSB_TAP, COARSE_TAP)}
    return {"frequency": frequency,
            "theta": line.theta(frequency),
            "weights": tap_weights,
            "ratio": tap_weights[MSB_TAP] / tap_weights[LSB_TAP],
            "unit": unit,
            "steps": steps,
            "step_ratio": steps[MSB_TAP] / steps[LSB_TAP],
            "wrap_step": steps[MSB_TAP] - LSB_UNITS * steps[LSB_TAP]}


def corner_plans(line, frequency=7.5 * GIGA, model="line", lossy=False,
                 line_scales=(0.95, 1.0, 1.05), cmim_scales=(0.9, 1.0, 1.1)):
    """Plans at each line_scale and cap_cmim spread, the load retuned to FREQUENCY.

    The unit is sized once at line_scale 1, then scaled with cap_cmim, because
    the band search retunes the load but the drawn unit follows the process.
    """
    nominal = unit_for_step(line, load_for_frequency(line, frequency, model, lossy),
                            model=model, lossy=lossy)
    rows = []
    for line_scale in line_scales:
        scaled = line.scaled(line_scale)
        load = load_for_frequency(scaled, frequency, model, lossy)
        for cmim in cmim_scales:
            rows.append((line_scale, cmim, load,
                         plan(scaled, load, nominal * cmim, model, lossy)))
    return rows


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Tap weights and bank steps of the resonator line")
    load = parser.add_mutually_exclusive_group(required=True)
    load.add_argument("--load-ff", type=float, help="open-end load per side, fF")
    load.add_argument("--target-ghz", type=float, help="solve the load for this resonance")
    parser.add_argument("--line-scale", type=float, default=1.0)
    parser.add_argument("--model", choices=MODELS, default="line")
    parser.add_argument("--lossy", action="store_true", help="keep the line's series R")
    parser.add_argument("--corners", action="store_true",
                        help="also plan at line_scale 0.95 .. 1.05 and cap_cmim +/-10%%")
    args = parser.parse_args(argv)

    line = read_line().scaled(args.line_scale)
    if args.load_ff is not None:
        load = args.load_ff * FEMTO
        check_loads(line, {line.sections: load})
    else:
        load = load_for_frequency(line, args.target_ghz * GIGA, args.model, args.lossy)
    result = plan(line, load, model=args.model, lossy=args.lossy)

    print(f"line          {line.impedance:.2f} ohm, quarter wave {line.quarter_wave / GIGA:.4f} GHz, "
          f"line_scale {line.line_scale:g}, model {args.model}{' lossy' if args.lossy else ''}")
    print(f"load          {load / FEMTO:.2f} fF per side")
    print(f"resonance     {result['frequency'] / GIGA:.5f} GHz, theta {math.degrees(result['theta']):.2f} deg")
    print()
    print("tap  weight    MHz/fF   sin^2 rule")
    slope = sensitivity(line, {line.sections: load}, line.sections, args.model, args.lossy)
    for tap, weight in enumerate(result["weights"]):
        rule = (math.sin(tap * result["theta"] / line.sections) / math.sin(result["theta"])) ** 2
        print(f"{tap:3d}  {weight:8.5f}  {weight * slope * FEMTO / MEGA:7.3f}  {rule:8.5f}")
    print()
    print(f"ratio tap {MSB_TAP}/{LSB_TAP}  {result['ratio']:.3f} (limits {RATIO_LIMITS[0]} .. {RATIO_LIMITS[1]})")
    print(f"unit          {result['unit'] / FEMTO:.3f} fF per side for {COARSE_STEP / MEGA:.0f} MHz at tap {COARSE_TAP}")
    for tap, step in result["steps"].items():
        print(f"step tap {tap:2d}   {step / MEGA:8.3f} MHz")
    print(f"step ratio    {result['step_ratio']:.3f}")
    print(f"wrap step     {result['wrap_step'] / MEGA:8.3f} MHz (one tap {MSB_TAP} unit for {LSB_UNITS} tap {LSB_TAP} units)")

    if args.corners:
        print()
        print("line_scale  cmim  load fF  theta deg  unit fF  tap 2 MHz  tap 4 MHz  tap 12 MHz  wrap MHz  ratio")
        failed = False
        for line_scale, cmim, corner_load, row in corner_plans(line.scaled(1.0), model=args.model,
                                                               lossy=args.lossy):
            inside = RATIO_LIMITS[0] <= row["step_ratio"] <= RATIO_LIMITS[1]
            failed |= not inside
            print(f"{line_scale:10.2f}  {cmim:4.2f}  {corner_load / FEMTO:7.2f}  "
                  f"{math.degrees(row['theta']):9.2f}  {row['unit'] / FEMTO:7.3f}  "
                  f"{row['steps'][LSB_TAP] / MEGA:9.3f}  {row['steps'][MSB_TAP] / MEGA:9.3f}  "
                  f"{row['steps'][COARSE_TAP] / MEGA:10.3f}  {row['wrap_step'] / MEGA:8.3f}  "
                  f"{row['step_ratio']:5.3f}"
                  f"{'' if inside else '  outside'}")
        return 1 if failed else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
