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
# Bank netlist
# ----------------------------------------------------------------------------
# A group is a subcircuit with ports P, N and CODE that holds cap_bank_unit
# instances, and the top cap_bank wires every group to one tap pair.

BANK_NETLIST = ROOT / "ip" / "cap_bank.spice"
UNIT_CELL = "cap_bank_unit"
GROUP_PORTS = ("P", "N", "CODE")


def _subcircuits(text):
    """Ports and instance lines of every subcircuit, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", joined, re.M | re.S | re.I):
        name, ports, body = match.group(1).lower(), match.group(2).split(), match.group(3)
        instances = [line.split() for line in body.splitlines() if line[:1] in ("x", "X")]
        found[name] = (ports, instances)
    return found


def _model(tokens):
    names = [token for token in tokens[1:] if "=" not in token]
    if not names:
        raise ValueError(f"instance {tokens[0]} names no subcircuit")
    return names[-1].lower(), names[:-1]


def read_bank(path=BANK_NETLIST):
    """Port list of cap_bank and the tap and unit count of every code port."""
    circuits = _subcircuits(Path(path).read_text())
    if "cap_bank" not in circuits:
        raise ValueError(f"{path}: no .subckt cap_bank")

    def units(name, seen=()):
        if name in seen:
            raise ValueError(f"{path}: {name} instantiates itself")
        count = 0
        for tokens in circuits[name][1]:
            model, _ = _model(tokens)
            if model == UNIT_CELL:
                count += 1
            elif model in circuits:
                count += units(model, seen + (name,))
        return count

    ports, instances = circuits["cap_bank"]
    codes = {}
    for tokens in instances:
        model, nodes = _model(tokens)
        if model == UNIT_CELL:
            raise ValueError(f"{path}: unit {tokens[0]} sits in the top outside a group")
        if model not in circuits or not units(model):
            continue
        group_ports = circuits[model][0]
        if not all(port in group_ports for port in GROUP_PORTS) or len(nodes) != len(group_ports):
            raise ValueError(f"{path}: {tokens[0]} is no group with ports {' '.join(GROUP_PORTS)}")
        node = dict(zip(group_ports, nodes))
        positive = re.fullmatch(r"TP(\d+)", node["P"])
        if not positive or node["N"] != f"TN{positive.group(1)}":
            raise ValueError(f"{path}: {tokens[0]} is not on a TP and TN pair of one tap")
        if node["CODE"] in codes:
            raise ValueError(f"{path}: code {node['CODE']} drives two groups")
        codes[node["CODE"]] = (int(positive.group(1)), units(model))
    return ports, codes


def bank_from_netlist(path=BANK_NETLIST, **unit):
    """Bank taps and counts as the netlist wires them, checked against the code ports."""
    ports, codes = read_bank(path)

    def field(prefix):
        found = {int(name[len(prefix):]): value for name, value in codes.items()
                 if re.fullmatch(rf"{prefix}\d+", name)}
        if sorted(found) != list(range(len(found))) or not found:
            raise ValueError(f"{path}: {prefix} bits are missing or out of order")
        taps = {tap for tap, _ in found.values()}
        if len(taps) != 1:
            raise ValueError(f"{path}: {prefix} units sit on taps {sorted(taps)}")
        return taps.pop(), [found[k][1] for k in range(len(found))]

    lsb_tap, lsb = field("FINE_LSB")
    msb_tap, msb = field("FINE_MSB")
    coarse_tap, coarse = field("COARSE")
    if set(lsb) != {1} or set(msb) != {1}:
        raise ValueError(f"{path}: a fine code line must switch exactly one unit")
    if coarse != [2 ** k for k in range(len(coarse))]:
        raise ValueError(f"{path}: coarse groups hold {coarse} units, not binary")
    unused = set(codes) - {f"FINE_LSB{k}" for k in range(len(lsb))} \
        - {f"FINE_MSB{k}" for k in range(len(msb))} - {f"COARSE{k}" for k in range(len(coarse))}
    if unused or any(name not in ports for name in codes):
        raise ValueError(f"{path}: code lines {sorted(unused) or 'outside the port list'}")
    idle = [port for port in ports if port not in codes and port not in ("VDD", "VSS")
            and not re.fullmatch(r"T[PN]\d+", port)]
    if idle:
        raise ValueError(f"{path}: ports {idle} drive no group")
    return Bank(lsb_tap, msb_tap, coarse_tap, len(lsb), len(msb), len(coarse), **unit)


# ----------------------------------------------------------------------------
# Bank plan
# ----------------------------------------------------------------------------
# Unit capacitance per side, fitted to the fine range of the dco bench at
# typical with the 2.05u unit, its off plates held at VDD (201.2 MHz at
# 7.502 GHz). The off share is the fine unit's own at 7.5 GHz (AC, typical),
# 0.477 of the switched value. Both follow cap_cmim over corners. The same
# unit gives a mean coarse step of 10.1 MHz where the bench reads 12.0 MHz,
# so the coarse range planned here is about 16% short.

UNIT_SWITCHED = 4.06 * FEMTO
UNIT_OFF = 1.94 * FEMTO

TARGET = 7.5 * GIGA
COUNT_RESOLUTION = 0.46 * MEGA
LOCK_MARGIN_CODES = 4
RATIO_LIMITS = (3.6, 4.4)
STEP_LIMITS = (0.5 * MEGA, 3.0 * MEGA)

# line_scale and cap_cmim scale of the corners
CORNERS = {"typical": (1.0, 1.0), "slow": (1.05, 1.1), "fast": (0.95, 0.9)}


@dataclass(frozen=True)
class Bank:
    lsb_tap: int
    msb_tap: int
    coarse_tap: int
    lsb_units: int = 3
    msb_units: int = 31
    coarse_bits: int = 6
    switched: float = UNIT_SWITCHED
    off: float = UNIT_OFF

    @property
    def fine_codes(self):
        return (self.lsb_units + 1) * (self.msb_units + 1)

    @property
    def coarse_codes(self):
        return 2 ** self.coarse_bits

    @property
    def mid_code(self):
        return self.coarse_codes // 2, self.fine_codes // 2

    def scaled(self, cmim):
        return replace(self, switched=self.switched * cmim, off=self.off * cmim)

    def loads(self, line, end_load, coarse, fine):
        """Capacitance at each tap for a code, the open-end load included.

        A larger code removes capacitance. The LSB units are thermometer coded
        below the MSB units, so fine code c removes c mod (LSB units + 1) of
        them and c div (LSB units + 1) MSB units.
        """
        if not 0 <= coarse < self.coarse_codes or not 0 <= fine < self.fine_codes:
            raise ValueError(f"code out of range: coarse {coarse}, fine {fine}")
        groups = ((self.lsb_tap, self.lsb_units, fine % (self.lsb_units + 1)),
                  (self.msb_tap, self.msb_units, fine // (self.lsb_units + 1)),
                  (self.coarse_tap, self.coarse_codes - 1, coarse))
        loads = {line.sections: end_load}
        for tap, count, removed in groups:
            loads[tap] = loads.get(tap, 0.0) + count * self.off + (count - removed) * self.switched
        return check_loads(line, loads)


def bank_frequency(line, bank, end_load, coarse, fine, model="line", lossy=False):
    return _resonance(line, bank.loads(line, end_load, coarse, fine), model, lossy)


def centre_load(line, bank, frequency=TARGET, model="line", lossy=False):
    """Open-end load that puts the bank's mid code on FREQUENCY."""
    coarse, fine = bank.mid_code

    def excess(load):
        return bank_frequency(line, bank, load, coarse, fine, model, lossy) - frequency

    if excess(0.0) <= 0:
        raise ValueError(f"the bank alone pulls mid code below {frequency / GIGA:.4g} GHz")
    high = FEMTO
    while excess(high) > 0:
        high *= 2
    return _bisect(excess, 0.0, high, tolerance=1e-12)


def fine_figures(frequency, lsb_units=3):
    """Steps, MSB-to-LSB ratio and range of a fine sweep in Hz, code 0 upwards.

    The ratio of each MSB group is the shift of one MSB unit, f(4m + 4) -
    f(4m), over the mean LSB step of the group, (f(4m + 3) - f(4m)) / 3, for
    three LSB units.
    """
    frequency = [float(f) for f in frequency]
    period = lsb_units + 1
    if len(frequency) < 2 * period or len(frequency) % period or not all(map(math.isfinite, frequency)):
        raise ValueError(f"a fine sweep of {len(frequency)} codes is not whole MSB groups")
    steps = [b - a for a, b in zip(frequency, frequency[1:])]
    ratios = []
    for first in range(0, len(frequency) - period, period):
        lsb = (frequency[first + lsb_units] - frequency[first]) / lsb_units
        if lsb <= 0:
            raise ValueError(f"LSB units of fine code {first} do not raise the frequency")
        ratios.append((frequency[first + period] - frequency[first]) / lsb)
    mid = len(frequency) // 2
    return {"step_min": min(steps),
            "step_max": max(steps),
            "reversals": sum(step <= 0 for step in steps),
            "ratio_min": min(ratios),
            "ratio_max": max(ratios),
            "range": frequency[-1] - frequency[0],
            "below_mid": frequency[mid] - frequency[0],
            "above_mid": frequency[-1] - frequency[mid]}


def drift_room(side, coarse_step_max, fine_step_max):
    """Drift the fine range can track from mid code after the band search and lock margin."""
    band_error = 0.5 * coarse_step_max + COUNT_RESOLUTION
    return side - band_error - LOCK_MARGIN_CODES * fine_step_max


def bank_plan(line, bank, end_load=None, model="line", lossy=False):
    """Fine sweep at mid coarse code and both fine ends of every coarse code."""
    if end_load is None:
        end_load = centre_load(line, bank, model=model, lossy=lossy)
    coarse_mid, fine_mid = bank.mid_code
    fine = [bank_frequency(line, bank, end_load, coarse_mid, code, model, lossy)
            for code in range(bank.fine_codes)]
    result = fine_figures(fine, bank.lsb_units)

    low = [bank_frequency(line, bank, end_load, code, 0, model, lossy)
           for code in range(bank.coarse_codes)]
    high = [bank_frequency(line, bank, end_load, code, bank.fine_codes - 1, model, lossy)
            for code in range(bank.coarse_codes)]
    coarse_steps = [b - a for a, b in zip(low, low[1:])]
    overlap = min((high[k] - low[k + 1]) / coarse_steps[k] for k in range(len(coarse_steps)))
    result.update({"end_load": end_load,
                   "mid": fine[fine_mid],
                   "theta": line.theta(fine[fine_mid]),
                   "fine": fine,
                   "f_low": min(low + high),
                   "f_high": max(low + high),
                   "coarse_step_min": min(coarse_steps),
                   "coarse_step_max": max(coarse_steps),
                   "overlap_min": overlap,
                   "drift_room": drift_room(min(result["below_mid"], result["above_mid"]),
                                            max(coarse_steps), result["step_max"])})
    return result


def corner_plans(line, bank, frequency=TARGET, model="line", lossy=False, corners=None):
    """Bank plan at each corner, mid code retuned to FREQUENCY as the band search would."""
    corners = CORNERS if corners is None else corners
    plans = {}
    for name, (line_scale, cmim) in corners.items():
        scaled, unit = line.scaled(line_scale), bank.scaled(cmim)
        plans[name] = bank_plan(scaled, unit, centre_load(scaled, unit, frequency, model, lossy),
                                model, lossy)
    return plans


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Tap weights and bank plan of the resonator line")
    load = parser.add_mutually_exclusive_group(required=True)
    load.add_argument("--load-ff", type=float, help="open-end load per side, fF")
    load.add_argument("--target-ghz", type=float, help="solve the load for this resonance")
    parser.add_argument("--line-scale", type=float, default=1.0)
    parser.add_argument("--model", choices=MODELS, default="line")
    parser.add_argument("--lossy", action="store_true", help="keep the line's series R")
    parser.add_argument("--bank", action="store_true",
                        help="plan the bank at the typical, slow and fast corners")
    parser.add_argument("--lsb-tap", type=int, help="override the netlist's LSB tap")
    parser.add_argument("--msb-tap", type=int, help="override the netlist's MSB tap")
    parser.add_argument("--coarse-tap", type=int, help="override the netlist's coarse tap")
    parser.add_argument("--drift-mhz", type=float, default=0.0,
                        help="mid-code drift over temperature and supply that the range must track")
    args = parser.parse_args(argv)

    line = read_line().scaled(args.line_scale)
    if args.load_ff is not None:
        load = args.load_ff * FEMTO
        check_loads(line, {line.sections: load})
    else:
        load = load_for_frequency(line, args.target_ghz * GIGA, args.model, args.lossy)
    frequency = resonance(line, {line.sections: load}, args.model, args.lossy)
    theta = line.theta(frequency)

    print(f"line          {line.impedance:.2f} ohm, quarter wave {line.quarter_wave / GIGA:.4f} GHz, "
          f"line_scale {line.line_scale:g}, model {args.model}{' lossy' if args.lossy else ''}")
    print(f"load          {load / FEMTO:.2f} fF per side")
    print(f"resonance     {frequency / GIGA:.5f} GHz, theta {math.degrees(theta):.2f} deg")
    print()
    print("tap  weight    MHz/fF   sin^2 rule")
    slope = sensitivity(line, {line.sections: load}, line.sections, args.model, args.lossy)
    for tap, weight in enumerate(weights(line, {line.sections: load}, args.model, args.lossy)):
        rule = (math.sin(tap * theta / line.sections) / math.sin(theta)) ** 2
        print(f"{tap:3d}  {weight:8.5f}  {weight * slope * FEMTO / MEGA:7.3f}  {rule:8.5f}")
    if not args.bank:
        return 0

    bank = bank_from_netlist()
    bank = replace(bank, **{field: getattr(args, field) for field in ("lsb_tap", "msb_tap", "coarse_tap")
                            if getattr(args, field) is not None})
    check_loads(line, {bank.lsb_tap: 0, bank.msb_tap: 0, bank.coarse_tap: 0})
    plans = corner_plans(line.scaled(1.0), bank, TARGET, args.model, args.lossy)

    print()
    print(f"bank          LSB {bank.lsb_units} units on tap {bank.lsb_tap}, MSB {bank.msb_units} on tap "
          f"{bank.msb_tap}, coarse {bank.coarse_codes - 1} on tap {bank.coarse_tap}, "
          f"unit {bank.switched / FEMTO:.2f} fF switched and {bank.off / FEMTO:.2f} fF off at typical")
    print(f"mid code      coarse {bank.mid_code[0]}, fine {bank.mid_code[1]}, retuned to "
          f"{TARGET / GIGA:g} GHz at each corner; drift to track {args.drift_mhz:g} MHz")
    print()
    print("corner    line  cmim  end fF  theta  step min  step max  ratio       range  below   above"
          "   coarse max  f_low   f_high  overlap  drift room  margin")
    failed = False
    for name, result in plans.items():
        line_scale, cmim = CORNERS[name]
        margin = result["drift_room"] / MEGA - args.drift_mhz
        inside = (RATIO_LIMITS[0] <= result["ratio_min"] and result["ratio_max"] <= RATIO_LIMITS[1]
                  and STEP_LIMITS[0] <= result["step_min"] and result["step_max"] <= STEP_LIMITS[1]
                  and margin >= 0)
        failed |= not inside
        print(f"{name:8s}  {line_scale:4.2f}  {cmim:4.2f}  {result['end_load'] / FEMTO:6.1f}  "
              f"{math.degrees(result['theta']):5.2f}  {result['step_min'] / MEGA:8.3f}  "
              f"{result['step_max'] / MEGA:8.3f}  {result['ratio_min']:4.2f}..{result['ratio_max']:4.2f}  "
              f"{result['range'] / MEGA:6.1f}  {result['below_mid'] / MEGA:5.1f}  "
              f"{result['above_mid'] / MEGA:5.1f}  {result['coarse_step_max'] / MEGA:11.2f}  "
              f"{result['f_low'] / GIGA:5.3f}  {result['f_high'] / GIGA:6.3f}  "
              f"{100 * result['overlap_min']:6.0f}%  {result['drift_room'] / MEGA:10.1f}  "
              f"{margin:6.1f}{'' if inside else '  outside'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
