#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py    Random jitter estimate from ISF and device noise
# ----------------------------------------------------------------------------
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import dco      # noqa: E402
import measure  # noqa: E402
import pfd      # noqa: E402
import spice    # noqa: E402
import trim_targets  # noqa: E402

CELLS = ["dco_core", "cap_bank", "div2_cml", "outbuf", "bias", "charge_pump", "pfd"]

BOLTZMANN = 1.380649e-23
F0        = 7.5e9         # Hz
F_REF     = 250e6         # Hz
DIVIDE    = 30
BAND      = (1e4, 1e8)    # Hz, integration band of the jitter row
COARSE    = 32
FINE      = 64

# ----------------------------------------------------------------------------
# Bench conditions that are not simulated
# ----------------------------------------------------------------------------
# The analog supply (VDD and the core supply) is taken as a low-noise on-chip
# regulator's output, white at 20 nV/rtHz over the band. The specification
# states no supply noise, so this is a requirement on the supply, not a
# simulated figure.
SUPPLY_NOISE_V = 20e-9
# The code lines leave the logic's flip-flops at the logic supply, which
# also carries the 125 MHz logic's switching. Its random part is taken as
# 100 nV/rtHz white, five times the analog supply, because the logic supply
# has no regulator of its own in this IP.
LOGIC_NOISE_V = 100e-9
# The off plates of a fine unit are fed through rhigh from the code line,
# about 50 kohm a plate in the bank schematic. Its own thermal noise moves
# the plate's junction capacitance as the code line does.
PLATE_OHM = 50e3

# ----------------------------------------------------------------------------
# Kick transient
# ----------------------------------------------------------------------------
# The kicked and unkicked decks share one time grid, and each kick's phase
# shift is read from their difference, so trap's own phase error cancels.
# Both run at the frequency decks' 50 steps a cycle, not the 200 used for
# edge jitter, to keep the pair inside the bench's CPU. A kick is a Gaussian
# of 4 ps (1.5 steps), whose smear of the ISF's harmonics is divided out.
KICK_STEP     = dco.TIME_STEP
KICK_SETTLE   = 3.5       # ns from the preset kick to the first charge kick
KICK_SIGMA    = 4e-12     # s
TANK_CHARGE   = 10e-15    # C into TP12
TAIL_CHARGE   = 20e-15    # C into the core's tail node
PERIOD_NS     = 1e9 / F0
# The kick spacing is set from the period of a probe deck, the kicked deck's
# first KICK_SETTLE ns, read over its last PROBE_WINDOW_NS. Spaced by the
# nominal period, the kicks of a DCO near 7.3 GHz land four whole cycles
# apart, all at one phase, and the Fourier fit of the ISF is then made up.
PROBE_WINDOW_NS = 1.5
PROBE_RANGE   = (0.5, 1.5)   # of F0, else the probe saw no oscillation
# The kicks of one group must leave no gap in phase wider than this many
# even spacings, or the fit of two harmonics is not determined.
COVERAGE_GAPS = 2.0
# The amplitude recovers from a kick with about 0.4 ns, and its conversion
# to phase goes on for a few ns, far longer than the CPU allows a kick. The
# kicks are therefore four cycles apart, an eighth of a cycle further on
# each time. What is left of one kick's response when the next lands is
# read with the next, whose phase is close, so the sum over a cycle (the
# ISF's DC part) is kept and the fundamental is smeared by a few percent.
# The groups are 1 ns apart so that their leaks stay apart. The half-charge
# group repeats the tank group, so that both see the same leak.
TANK_KICKS    = 8
HALF_KICKS    = 8
TAIL_KICKS    = 6
GROUP_GAP_NS  = 1.0
QUIET_NS      = 0.8       # after the last kick
# Kv on the unkicked deck: VCTRL's return source steps by 20 mV after the
# kick train with a charge pulse that lands the step at once, and Kv is
# fitted to the phase against the integral of VCTRL's move.
KV_STEP_V     = 0.02
KV_RUN_NS     = 1.2
# VCTRL's capacitance for those charge pulses: the filter's 0.5 pF, its wire
# and about 0.2 pF of varactor channel. What it misses decays through the
# filter, and every reading uses VCTRL's measured mean.
VCTRL_LOAD_F  = 0.7e-12

KICK_PROBES = {"p": "v(TP12)", "n": "v(TN12)", "tail": "v(XCORE.TAIL)", "vctrl": "v(VCTRL)",
               "gp": "v(XCORE.GP)", "gn": "v(XCORE.GN)", "gvp": "v(XCORE.GVP)",
               "gvn": "v(XCORE.GVN)"}

# ----------------------------------------------------------------------------
# Frequency deck (50 steps a cycle, as every frequency deck of the project)
# ----------------------------------------------------------------------------
# kind, fine code, VCTRL offset from VMID, supply offset, code line offset,
# settle and window (ns). The VCTRL steps come last, because VCTRL sits
# behind the loop filter and would still be moving in later windows.
LINE_STEP_V   = -0.1
SUPPLY_STEP_V = 0.02
TRIM_DELTA_V  = 0.15
# The DCO still creeps after its start, so the code line and fine step are
# read against a line through the two mid windows that bracket them.
FREQUENCY_PLAN = [
    ("mid",    FINE,     0.0,           0.0,           0.0,         5.0, 1.0),
    ("line",   FINE,     0.0,           0.0,           LINE_STEP_V, 1.5, 1.0),
    ("fine",   FINE + 4, 0.0,           0.0,           0.0,         1.5, 1.0),
    ("mid2",   FINE,     0.0,           0.0,           0.0,         1.0, 1.0),
    ("supply", FINE,     0.0,           SUPPLY_STEP_V, 0.0,         2.5, 1.0),
    ("low",    FINE,     -TRIM_DELTA_V, 0.0,           0.0,         2.5, 1.2),
    ("high",   FINE,     TRIM_DELTA_V,  0.0,           0.0,         2.5, 1.2),
]

# ----------------------------------------------------------------------------
# Noise decks
# ----------------------------------------------------------------------------
NOISE_PHASES  = 6
# Sanity bound on the free-running DCO at 1 MHz. A DCO whose own noise
# moved every period by 1% of it is far from the linear, small-kick model
# that the ISF and bias points come from, so a figure above this is a
# failed measurement. With S_phi = c / f^2 the period's phase spreads by
# 2 pi^2 c / F0 rad^2.
PERIOD_JITTER_BOUND = 0.01
HOLD_HENRY    = 1e6       # DC holds that are open at every analysed frequency
FLICKER_LOW   = 1e3       # Hz, and the white reference FLICKER_HIGH
FLICKER_HIGH  = 1e6
PUMP_POINTS   = 10        # a decade, 1 kHz to 1 GHz

# ----------------------------------------------------------------------------
# Loop and trims
# ----------------------------------------------------------------------------
PUMP_UNITS    = 7.5       # Icp = (PUMP_UNITS + ICP) IREF
LOOP_UNITS    = 4         # rppd units of the loop resistor
RREF_UNITS    = 15        # and of the bias's RREF
GAIN_TARGET   = trim_targets.GAIN_TARGET    # dN (15 + 2 ICP)
KI_TARGET     = trim_targets.KI_TARGET      # register reset value, 125 Hz a unit
KI_SCALE      = trim_targets.KI_SCALE
FRACTION_BITS = 14
WINDOW_CYCLES = 16384
SAMPLE_RATE   = 2 * 125e6  # two bang-bang samples a 125 MHz cycle
# Sample, retiming flop and accumulator register, about two 125 MHz cycles
INTEGRAL_DELAY = 16e-9
BANG_BANG_ITERATIONS = 40

GRID = np.logspace(3, 9, 121)

# ----------------------------------------------------------------------------
# Source groups
# ----------------------------------------------------------------------------
# Instance paths of the DCO deck by source. The loads (divider and buffer)
# are left out of the noise deck, the bench's own code-line resistors and
# the loop filter copy are not IP noise, and the bias block's noise into
# VCTRL is counted once, by the pump deck.
DCO_GROUPS = [("pair",     r"^xcore\.(xmn|xrb|xrp|xcc|xcpb)"),
              ("varactor", r"^xcore\.(xmv|xrg|xcg|xcv)"),
              ("tail",     r"^xcore\."),
              ("bank",     r"^xbank\."),
              ("line",     r"^xline\."),
              ("bias",     r"^xbias\.")]
PUMP_GROUPS = [("rppd", r"^xpump\.xr[1-4]\b"),
               ("pump", r"^xpump\."),
               ("vmid", r"^xbias\.")]
ISF_SOURCES   = ["line", "pair", "tail", "varactor", "bank", "bias"]
LOOP_SOURCES  = ["pump", "rppd", "vmid"]
FM_SOURCES    = ["supply", "code_lines"]
SOURCES       = ISF_SOURCES + LOOP_SOURCES + FM_SOURCES
DCO_SIDE      = ISF_SOURCES + FM_SOURCES

# ----------------------------------------------------------------------------
# Solver
# ----------------------------------------------------------------------------
# KLU in the transient decks, because the extracted bank's coupling
# capacitors raise the default solver's fill-in several times. The .noise
# deck keeps the default solver, since KLU breaks .noise.
TRANSIENT_OPTIONS = ".options klu"


class NoiseError(measure.MeasurementError):
    pass


def subfolder(folder, name):
    """A run folder of its own for each deck, because outside signoff every
    deck writes its own cells.spice and two decks run at once."""
    path = Path(folder) / name
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text((Path(folder) / ".spiceinit").read_text())
    return path


def stage(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Checks on numbers read back
# ----------------------------------------------------------------------------

def finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{what} holds no value or a value that is not finite")
    return values


def density(values, what):
    """A noise density: finite and not negative."""
    values = finite(values, what)
    if np.any(values < 0):
        raise NoiseError(f"{what} holds a negative noise density")
    return values


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def kick_schedule(start_ns=KICK_SETTLE, period_ns=PERIOD_NS):
    """Kick times (ns), target node and charge (C), in three groups: the
    tank at full charge, the tank at half charge and the tail. PERIOD_NS
    must be the DCO's own period."""
    if not np.isfinite(period_ns) or period_ns <= 0:
        raise NoiseError(f"kick schedule period {period_ns} ns is not usable")
    kicks = []
    time = start_ns
    groups = [("tank", TANK_CHARGE, TANK_KICKS, TANK_KICKS),
              ("tank", TANK_CHARGE / 2, HALF_KICKS, TANK_KICKS),
              ("tail", TAIL_CHARGE, TAIL_KICKS, TAIL_KICKS)]
    for node, charge, count, steps in groups:
        spacing = 4 * period_ns + period_ns / steps
        for _ in range(count):
            kicks.append((time, node, charge))
            time += spacing
        time += GROUP_GAP_NS - spacing
    return kicks


def kick_source(kicks, node, name):
    """Gaussian current pulses into NODE, one behavioural source, so the
    kicks add no breakpoint and both decks keep one time grid."""
    chosen = [(time, charge) for time, where, charge in kicks if where == node]
    if not chosen:
        return []
    peak = 1 / (KICK_SIGMA * np.sqrt(2 * np.pi))
    terms = [f"{charge * peak:.6g}*exp(-0.5*((time-{time:.5f}e-9)/{KICK_SIGMA:g})^2)"
             for time, charge in chosen]
    target = "TP12" if node == "tank" else "XCORE.TAIL"
    return [f"{name} 0 {target} I=" + terms[0]] + [f"+ +{term}" for term in terms[1:]]


def kick_phases(rising, times):
    """Phase (rad, 0 at the rising zero crossing of TP12 - TN12) of each
    time, from the rising crossings of the unkicked deck."""
    rising = finite(rising, "rising crossings")
    times = finite(times, "kick times")
    index = np.searchsorted(rising, times) - 1
    if np.any(index < 0) or np.any(index + 1 >= rising.size):
        raise NoiseError("a kick lies outside the crossings")
    start, stop = rising[index], rising[index + 1]
    return 2 * np.pi * (times - start) / (stop - start)


def probe_period(rising, stop, window=PROBE_WINDOW_NS * 1e-9, nominal=1 / F0):
    """Mean period (s) of the rising crossings in the last WINDOW before
    STOP (s)."""
    rising = finite(rising, "probe crossings")
    inside = rising[(rising > stop - window) & (rising <= stop)]
    if inside.size < 4:
        raise NoiseError(f"the probe deck crossed {inside.size} times in its last "
                         f"{window * 1e9:g} ns")
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    low, high = PROBE_RANGE
    if not low * nominal <= period <= high * nominal:
        raise NoiseError(f"the probe deck's period {period * 1e12:.1f} ps is no DCO period")
    return float(period)


def kick_coverage(phases, what, gaps=COVERAGE_GAPS):
    """Fails when the kicks of one group leave a gap in phase (rad) wider
    than GAPS even spacings of the cycle."""
    phases = np.sort(np.mod(finite(phases, what), 2 * np.pi))
    widest = np.max(np.diff(np.concatenate([phases, [phases[0] + 2 * np.pi]])))
    if widest > gaps * 2 * np.pi / phases.size:
        raise NoiseError(f"the {what} kicks leave {np.degrees(widest):.0f} deg of the cycle "
                         f"unkicked; their spacing does not match the DCO's period")
    return float(widest)


def phase_shifts(reference, kicked, times, lead=3 * KICK_SIGMA):
    """Phase shift (rad) of each kick, from the crossing times of the unkicked
    and kicked decks (both edges, one to one). The lag of the kicked deck is
    read just before each kick and just before the next, or at the end."""
    reference = finite(reference, "reference crossings")
    kicked = finite(kicked, "kicked crossings")
    if reference.shape != kicked.shape or reference.size < 8:
        raise NoiseError("the two decks' crossings do not pair up")
    lag = kicked - reference
    period = 2 * float(np.median(np.diff(reference)))
    times = np.sort(finite(times, "kick times"))

    def lag_before(time):
        before = np.nonzero(reference < time - lead)[0]
        if before.size == 0:
            raise NoiseError("no crossing before a kick")
        return lag[before[-1]]

    ends = [lag_before(time) for time in times] + [lag[-1]]
    return -2 * np.pi * np.diff(ends) / period


def fourier_fit(phases, values, harmonics):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a0 + sum(an cos + bn sin)."""
    phases = finite(phases, "phases")
    values = finite(values, "ISF values")
    if phases.shape != values.shape or phases.size < 2 * harmonics + 1:
        raise NoiseError(f"{phases.size} points are too few for {harmonics} harmonics")
    return np.linalg.lstsq(fourier_basis(phases, harmonics), values, rcond=None)[0]


def unsmeared(coefficients, width):
    """Fourier coefficients with the smear of a Gaussian kick of WIDTH
    (rad, one sigma) divided out."""
    found = np.array(coefficients, dtype=float)
    for order in range(1, (found.size - 1) // 2 + 1):
        found[2 * order - 1:2 * order + 1] /= np.exp(-0.5 * (order * width) ** 2)
    return found


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


def fourier_eval(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(phases, harmonics) @ np.asarray(coefficients)


def isf_rms(values):
    """RMS of an ISF sampled evenly over one cycle."""
    values = finite(values, "ISF values")
    return float(np.sqrt(np.mean(values ** 2)))


def linearity(full_phases, full_shifts, half_phases, half_shifts, harmonics=2):
    """Fundamental of the half-charge shifts over half that of the full-charge
    shifts: 1 when the kicks are in the linear range."""
    full = fourier_fit(full_phases, full_shifts, harmonics)
    half = fourier_fit(half_phases, half_shifts, harmonics)
    size = np.hypot(full[1], full[2])
    if size == 0:
        raise NoiseError("the full-charge kicks moved no phase")
    return float(2 * np.hypot(half[1], half[2]) / size)


# ----------------------------------------------------------------------------
# Device noise with the ISF
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ASCII rawfile as name -> array (real)."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"noise file {path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise NoiseError(f"noise file {path} is garbled") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        names.append(fields[2] if len(fields) > 3 else line.split()[1])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    if len(numbers) != count * points:
        raise NoiseError(f"noise file {path} holds {len(numbers)} values, "
                         f"{count * points} expected")
    table = np.array(numbers).reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    return vectors


def device_spectra(vectors):
    """Per-device output noise power (V^2/Hz) from a noise plot, as instance
    path -> array. Component vectors (NAME_flicker and so on) are dropped."""
    prefix = "onoise_"
    names = [name for name in vectors if name.startswith(prefix) and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        cuts = [index for index, character in enumerate(name) if character == "_"]
        if any(name[:index] in known for index in cuts if index > len(prefix)):
            continue
        path = name[len(prefix):].lower()
        path = re.sub(r"^[a-z]\.", "", path)
        path = re.sub(r"\.[a-z]+[0-9a-z_]*$", "", path) if path.count(".") >= 2 else path
        totals[path] = totals.get(path, 0.0) + density(vectors[name], name) ** 2
    if not totals:
        raise NoiseError("the noise plot holds no device contributions")
    return totals


def require_groups(found, names, what):
    missing = sorted(set(names) - set(found))
    if missing:
        raise NoiseError(f"{what} holds no {', '.join(missing)}")
    return found


def group_of(path, groups):
    for name, pattern in groups:
        if re.search(pattern, path):
            return name
    return None


def grouped(spectra, groups):
    """Device spectra summed by source group (uncorrelated devices add)."""
    found = {}
    for path, power in spectra.items():
        name = group_of(path, groups)
        if name is not None:
            found[name] = found.get(name, 0.0) + power
    return found


def flicker_part(low, high, f_low=FLICKER_LOW, f_high=FLICKER_HIGH):
    """Coefficient F of a density W + F / f from its values at two frequencies."""
    low, high = density(low, "low-frequency noise"), density(high, "white noise")
    return np.maximum(low - high, 0.0) / (1 / f_low - 1 / f_high)


def flicker_dc(isf_by_node, amplitude_by_node):
    """DC part of the ISF weighted by the noise's own modulation, for one
    device: mean over phases of sum over nodes of h(node) a(node). The
    amplitude a is the signed root of the device's flicker coefficient into
    that node (rad/C times A gives rad/s)."""
    total = 0.0
    for node, amplitude in amplitude_by_node.items():
        total = total + np.asarray(isf_by_node[node]) * np.asarray(amplitude)
    return float(np.mean(total))


# ----------------------------------------------------------------------------
# Phase noise and jitter
# ----------------------------------------------------------------------------

def white_fm(rate, frequency):
    """S_phi (rad^2/Hz, one-sided) of a phase whose rate of change has the
    one-sided density RATE (rad^2/s^2/Hz)."""
    frequency = finite(frequency, "frequencies")
    return np.asarray(rate) / (2 * np.pi * frequency) ** 2


def coherence_bound(carrier=F0, offset=1e6, share=PERIOD_JITTER_BOUND):
    """L(OFFSET) in dBc/Hz of a white-FM oscillator whose period jitter is
    SHARE of its period."""
    spread = (2 * np.pi * share) ** 2
    coefficient = spread * carrier / (2 * np.pi ** 2)
    return float(10 * np.log10(coefficient / offset ** 2 / 2))


def check_free_running(level, bound=None):
    """Fails when the free-running L at 1 MHz (dBc/Hz) is not finite or
    lies above the coherence bound."""
    bound = coherence_bound() if bound is None else bound
    if not np.isfinite(level) or level > bound:
        raise NoiseError(f"free-running phase noise {level:.1f} dBc/Hz at 1 MHz is above "
                         f"{bound:.1f} dBc/Hz, where the DCO's period jitter would reach "
                         f"{100 * PERIOD_JITTER_BOUND:g}% of its period")
    return level


def dbc(s_phi):
    """L(f) in dBc/Hz from the one-sided S_phi."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


def jitter(frequency, s_phi, band=BAND, carrier=F0):
    """RMS jitter (s) of S_phi integrated over BAND, trapezoidal in log f."""
    frequency = finite(frequency, "frequencies")
    s_phi = density(s_phi, "phase noise")
    if frequency.shape != s_phi.shape or np.any(np.diff(frequency) <= 0):
        raise NoiseError("phase noise and frequencies do not match")
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise NoiseError("the phase noise does not cover the band")
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 2001)
    positive = s_phi > 0
    values = np.zeros_like(grid)
    if np.any(positive):
        values = np.exp(np.interp(np.log(grid), np.log(frequency[positive]),
                                  np.log(s_phi[positive])))
    return float(np.sqrt(np.trapezoid(values, grid)) / (2 * np.pi * carrier))


def shares(jitters):
    """Each source's share (%) of the total jitter power."""
    powers = {name: finite([value], name)[0] ** 2 for name, value in jitters.items()}
    total = sum(powers.values())
    if total <= 0:
        raise NoiseError("the sources hold no noise")
    return {name: 100 * power / total for name, power in powers.items()}


def largest(jitters):
    if not jitters:
        raise NoiseError("no sources")
    for name, value in jitters.items():
        finite([value], name)
    return max(jitters, key=lambda name: jitters[name])


# ----------------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------------

def loop_parameters(kv, icp, resistor, capacitor, ki_hz, bang_bang, divide=DIVIDE,
                    delay=INTEGRAL_DELAY):
    """Kv (Hz/V), Icp (A), R (ohm), C (F), the frequency step of one sample
    (Hz) and the bang-bang gain (1/s of timing error)."""
    for name, value in (("kv", kv), ("icp", icp), ("resistor", resistor),
                        ("capacitor", capacitor), ("ki_hz", ki_hz), ("bang_bang", bang_bang)):
        if not np.isfinite(value) or value < 0 or (value == 0 and name not in
                                                   ("ki_hz", "bang_bang", "capacitor")):
            raise NoiseError(f"loop parameter {name} = {value} is not usable")
    return {"kv": kv, "icp": icp, "resistor": resistor, "capacitor": capacitor,
            "ki_hz": ki_hz, "bang_bang": bang_bang, "divide": divide, "delay": delay}


def filter_impedance(frequency, loop):
    s = 2j * np.pi * np.asarray(frequency, float)
    return loop["resistor"] / (1 + s * loop["resistor"] * loop["capacitor"])


def open_loop(frequency, loop):
    """Loop gain L(s) at the DCO's phase: the proportional path through the
    pump and its filter and the integral path through the linearised
    bang-bang sampler, each over N s."""
    s = 2j * np.pi * np.asarray(frequency, float)
    proportional = loop["kv"] * loop["icp"] * filter_impedance(frequency, loop)
    rate = loop["ki_hz"] * SAMPLE_RATE * loop["bang_bang"] / (2 * np.pi * F_REF)
    integral = 2 * np.pi * rate * np.exp(-s * loop["delay"]) / s
    return (proportional + integral) / (loop["divide"] * s)


def dco_transfer(frequency, loop):
    """Output phase over a phase disturbance of the DCO (high-pass)."""
    return 1 / (1 + open_loop(frequency, loop))


def reference_transfer(frequency, loop):
    """Output phase over the reference phase (low-pass, N in band)."""
    gain = open_loop(frequency, loop)
    return loop["divide"] * gain / (1 + gain)


def drive_transfer(frequency, loop):
    """Output phase (rad) over a voltage at the varactor (V)."""
    s = 2j * np.pi * np.asarray(frequency, float)
    return 2 * np.pi * loop["kv"] / s * dco_transfer(frequency, loop)


def bang_bang_gain(sigma):
    """Sampler gain (1/s) linearised for a Gaussian timing error of SIGMA (s)."""
    if not np.isfinite(sigma) or sigma <= 0:
        raise NoiseError(f"timing error rms {sigma} is not usable")
    return float(np.sqrt(2 / np.pi) / sigma)


# ----------------------------------------------------------------------------
# Trims by the logic's rules
# ----------------------------------------------------------------------------

def window_count(delta_hz):
    """Divided-edge count difference over one trim window."""
    return int(round(delta_hz * WINDOW_CYCLES / F_REF / DIVIDE))


def pump_trim(count):
    """ICP with the least |dN (15 + 2 ICP) - GAIN_TARGET|, a tie to the smaller."""
    if count <= 0:
        raise NoiseError(f"the gain trim count {count} is not positive")
    misses = [abs(count * (15 + 2 * code) - GAIN_TARGET) for code in range(16)]
    return int(np.argmin(misses))


def integral_trim(count, target=KI_TARGET):
    """Ki (2^-14 of a fine code a sample) from the count difference of fine
    codes 32 and 96, rounded as the logic's divider rounds."""
    if count <= 0:
        raise NoiseError(f"the integral trim count {count} is not positive")
    quotient = (2 * target * KI_SCALE) // (16 * count)
    return (quotient + 1) >> 1


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def dco_lines(folder, sources, extra=(), supplies=None, loads=True):
    """The DCO of the dco bench, enabled, with VCTRL behind the loop's filter
    from VMID through the series source VRET. Without LOADS the divider and
    buffer are left out: the noise deck holds the tank, so they load nothing
    there, and their own noise is not a source of this budget."""
    lines = dco.circuit(folder, sources, "high",
                        ["", "* loop filter from VMID", "VRET VRETS VMID 0",
                         *dco.loop_filter("VRETS", "VCTRL"), *extra], supplies)
    if not loads:
        lines = [line for line in lines
                 if not re.match(r"^(XDIV|XOUT|CDIVQ|CCLK)", line)]
    return lines


def kick_deck(folder, kicks, stop_ns, name, kv_step_at=None):
    sources, _ = dco.code_steps([(COARSE, FINE)], [0.0], [stop_ns])
    extra = ["", "* start-up kick", dco.kick_source("TN12", "TP12")]
    extra += kick_source(kicks, "tank", "BKICKT") + kick_source(kicks, "tail", "BKICKS")
    text = "\n".join([f"noise bench {name} deck"] + dco_lines(folder, sources, extra) + [
        f".options method={dco.METHOD}", TRANSIENT_OPTIONS,
        f".tran {KICK_STEP} {stop_ns:.4f}n 0 {KICK_STEP}",
        ".control", "set num_threads=1", "set wr_singlescale", "run",
        f"wrdata {name}.dat {' '.join(KICK_PROBES.values())}", ".endc", ".end", ""])
    if kv_step_at is not None:
        text = text.replace("VRET VRETS VMID 0",
                            f"VRET VRETS VMID PWL(0 0 {kv_step_at:.4f}n 0 "
                            f"{kv_step_at + dco.EDGE_NS:.4f}n {KV_STEP_V:g})")
    return text


def frequency_sources(plan, vdd):
    """Code, VCTRL-offset and supply sources of the frequency plan, and the
    windows (s)."""
    starts, windows, time = [], [], 0.0
    for *_, settle, window in plan:
        starts.append(time)
        windows.append(((time + settle) * 1e-9, (time + settle + window) * 1e-9))
        time += settle + window
    lines = []
    for port in dco.BANK_PORTS:
        points = []
        for at, (kind, fine, _, _, line, *_) in zip(starts, plan):
            level = dco.code_levels(COARSE, fine)[port]
            shift = line if level and port.startswith("FINE") else 0.0
            points.append((at, f"{vdd * level + shift:g}"))
        lines += [f"V{port} {port}_SRC 0 PWL({dco.pwl(points)})",
                  f"R{port} {port}_SRC {port} {dco.CODE_RESISTANCE}"]
    offsets = [(at, f"{vctrl:g}") for at, (_, _, vctrl, *_) in zip(starts, plan)]
    supplies = dco.trim_sources([{"supply": entry[3]} for entry in plan], starts, vdd)
    return lines, windows, dco.pwl(offsets), supplies


def frequency_deck(folder, vdd):
    sources, windows, offsets, supplies = frequency_sources(FREQUENCY_PLAN, vdd)
    extra = ["", "* start-up kick", dco.kick_source("TN12", "TP12")]
    stop = windows[-1][1] * 1e9 + 0.01
    starts = [window[0] * 1e9 - entry[5] for window, entry in zip(windows, FREQUENCY_PLAN)]
    moves = [(at, after[2] - before[2]) for at, before, after in
             zip(starts[1:], FREQUENCY_PLAN[:-1], FREQUENCY_PLAN[1:]) if after[2] != before[2]]
    extra += vctrl_pulses(moves, "BTRIM")
    text = "\n".join(["noise bench frequency deck"]
                     + dco_lines(folder, sources, extra, supplies) + [
        f".options method={dco.METHOD}", TRANSIENT_OPTIONS,
        f".tran {dco.TIME_STEP} {stop:.4f}n 0 {dco.TIME_STEP}",
        ".control", "set num_threads=1", "set wr_singlescale", "run",
        "wrdata frequency.dat v(TP12) v(TN12) v(VCTRL) v(VMID)", ".endc", ".end", ""])
    return text.replace("VRET VRETS VMID 0", f"VRET VRETS VMID PWL({offsets})"), windows


HOLDS = {"P": "TP12", "N": "TN12", "T": "XCORE.TAIL", "V": "VCTRL"}
OPEN_HOLDS = {"gp": "XCORE.GP", "gn": "XCORE.GN", "gvp": "XCORE.GVP", "gvn": "XCORE.GVN"}


def noise_deck(folder, points, weights):
    """The DCO held at each bias point: tank, tail and VCTRL through zero-volt
    meters, whose currents are the noise outputs, and the AC-coupled gates
    through inductors that are open at every analysed frequency. POINTS
    holds each phase's node values, WEIGHTS each phase's ISF (rad/C) of P,
    N and T, which weight the meters into the white-noise output."""
    sources, _ = dco.code_steps([(COARSE, FINE)], [0.0], [1.0])
    extra = ["", "* holds and meters"]
    for key, node in HOLDS.items():
        extra += [f"VH{key} HS{key} 0 0", f"VA{key} {node} HS{key} 0",
                  f"HA{key} I{key} 0 VA{key} 1"]
    for key, node in OPEN_HOLDS.items():
        extra += [f"VL{key} LS{key} 0 0", f"LL{key} {node} LS{key} {HOLD_HENRY:g}"]
    extra += ["EWP W WN IP 0 0", "EWN WN WT IN 0 0", "EWT WT 0 IT 0 0",
              "VNIN NIN 0 0 ac 1", "RNIN NIN 0 1k"]
    control = ["set num_threads=1", "set filetype=ascii"]
    plot = 0
    for index, (point, weight) in enumerate(zip(points, weights)):
        control += [f"alter VH{key} dc={point[key]:.6f}" for key in HOLDS]
        control += [f"alter VL{key} dc={point[key]:.6f}" for key in OPEN_HOLDS]
        control += [f"alter EW{key} gain={weight[key]:.6e}" for key in ("P", "N", "T")]
        analyses = [("w", "v(W)", f"lin 2 {F0:g} {1.01 * F0:g} 1")]
        analyses += [(key.lower(), f"v(I{key})", f"dec 1 {FLICKER_LOW:g} {FLICKER_HIGH:g} 1")
                     for key in ("P", "N", "T")]
        analyses += [("v", "v(IV)", f"dec 1 {FLICKER_LOW:g} {1e8:g} 1")]
        for label, output, sweep in analyses:
            plot += 2
            control += [f"noise {output} VNIN {sweep}", f"setplot noise{plot - 1}",
                        f"write noise_{index}_{label}.raw all"]
    return "\n".join(["noise bench device noise deck"]
                     + dco_lines(folder, sources, extra, loads=False)
                     + [".control", *control, ".endc", ".end", ""])


def pump_deck(folder, vdd, icp):
    """Bias and pump with VCTRL loaded as in the loop. With the pump off the
    output is VCTRL less VVAR, the voltage that the varactor sees, which
    holds the loop resistor's and the bias block's noise. With the pump both
    on (as in the reset overlap) the output is its current into VCTRL, held
    at VMID by a meter: left free, VCTRL would close the replica amplifier's
    loop through its follower for the whole analysis, where in lock it
    closes for the overlap alone. A copy of the loop resistor's units gives R."""
    cells = spice.netlist(folder, CELLS)
    codes = {f"ICP{bit}": vdd * ((icp >> bit) & 1) for bit in range(4)}
    fixed = ["VDD VDD 0 {vdd}", "VEN EN 0 {vdd}", "VF0 FORCE0 0 0", "VF1 FORCE1 0 0"]
    fixed += [f"V{pin} {pin} 0 {value:g}" for pin, value in codes.items()]
    fixed += [f"V{pin} {pin} 0 0" for pin in ("UP", "UPB", "DN", "DNB")]
    states = {"off": ({"UP": 0.0, "UPB": vdd, "DN": 0.0, "DNB": vdd}, "1e12", "v(VCTRL,VVAR)"),
              "on": ({"UP": vdd, "UPB": 0.0, "DN": vdd, "DNB": 0.0}, "1e-3", "v(IAM)")}
    control = ["set num_threads=1", "set filetype=ascii"]
    plot = 0
    for state, (levels, meter, output) in states.items():
        control += [f"alter V{pin} dc={value:g}" for pin, value in levels.items()]
        control += [f"alter RAM resistance={meter}", "op",
                    "print v(VCTRL) v(VMID) v(VVAR) i(VRTEST)"]
        plot += 2
        control += [f"noise {output} VNIN dec {PUMP_POINTS} 1e3 1e9 1",
                    f"setplot noise{plot - 1}", f"write pump_{state}.raw all"]
    return "\n".join([
        "noise bench pump deck",
        f".include {spice.header(folder)}",
        f".include {cells}",
        *fixed,
        "XBIAS VDD 0 EN IBIAS_DIV IREF VMID VB VVAR bias",
        "XLD IBIAS_DIV IBIAS_DIV 0 0 sg13_lv_nmos w=2u l=0.5u ng=1",
        "XPUMP VDD 0 UP UPB DN DNB VCTRL VMID IREF ICP0 ICP1 ICP2 ICP3 FORCE0 FORCE1 EN "
        "charge_pump",
        "* varactor and wire estimate on VCTRL, and the varactor gate bias load",
        "CVAR VCTRL 0 100f",
        "XCG VVAR 0 cap_cmim w=6u l=6u",
        "* VCTRL's meter to VMID, open while the pump is off",
        "RAM VCTRL AM 1e12",
        "VAM AM VMID 0",
        "HAM IAM 0 VAM 1",
        "VRTEST RT0 0 0.1",
        *[f"XRT{unit} RT{unit} RT{unit + 1} 0 rppd w=1u l=7.5u" for unit in range(LOOP_UNITS)],
        f"VRRET RT{LOOP_UNITS} 0 0",
        "VNIN NIN 0 0 ac 1",
        "RNIN NIN 0 1k",
        ".control", *control, ".endc", ".end", ""])


def vctrl_pulses(moves, name):
    """Charge pulses into VCTRL that move it by each (time ns, volts) at once,
    so that a step of VRET lands without the filter's 4 ns rise."""
    sigma = 20e-12
    terms = [f"{VCTRL_LOAD_F * volts / (sigma * np.sqrt(2 * np.pi)):.6g}"
             f"*exp(-0.5*((time-{at + dco.EDGE_NS / 2:.5f}e-9)/{sigma:g})^2)"
             for at, volts in moves]
    if not terms:
        return []
    return [f"{name} 0 VCTRL I=" + terms[0]] + [f"+ +{term}" for term in terms[1:]]


# ----------------------------------------------------------------------------
# Runs and their readings
# ----------------------------------------------------------------------------

def period_probe(folder):
    """The DCO's period (ns) at the first kick, from the kicked deck run up
    to it without kicks."""
    spice.run(kick_deck(folder, [], KICK_SETTLE, "probe"), folder, "probe")
    columns = dco.distinct_times(spice.read_wrdata(Path(folder) / "probe.dat", list(KICK_PROBES)))
    edges, rising = crossings_of(columns)
    return probe_period(edges[rising], KICK_SETTLE * 1e-9) * 1e9


def kick_runs(folder, pool, period_ns):
    """Kicked and unkicked decks in parallel; the unkicked one goes on with
    the Kv step after the kick train."""
    kicks = kick_schedule(period_ns=period_ns)
    stop = kicks[-1][0] + QUIET_NS
    reference = kick_deck(folder, [], stop + KV_RUN_NS, "unkicked", kv_step_at=stop)
    reference = reference.replace("* loop filter from VMID", "\n".join(
        ["* loop filter from VMID"] + vctrl_pulses([(stop, KV_STEP_V)], "BKV")))
    kicked = kick_deck(folder, kicks, stop, "kicked")
    jobs = [pool.submit(spice.run, reference, folder, "unkicked"),
            pool.submit(spice.run, kicked, subfolder(folder, "kicked"), "kicked")]
    for job in jobs:
        job.result()
    names = list(KICK_PROBES)
    columns = {"unkicked": dco.distinct_times(spice.read_wrdata(Path(folder) / "unkicked.dat",
                                                                names)),
               "kicked": dco.distinct_times(spice.read_wrdata(Path(folder) / "kicked" / "kicked.dat",
                                                              names))}
    return kicks, stop, columns


def crossings_of(columns, stop=None):
    time = np.asarray(columns["time"])
    edges, rising = dco._crossings(time, np.asarray(columns["p"]) - np.asarray(columns["n"]))
    if stop is not None:
        keep = edges < stop
        edges, rising = edges[keep], rising[keep]
    return edges, rising


def isf_figures(kicks, stop, columns):
    """ISF of the tank node and the tail node (rad/C, Fourier fits), the
    linearity of the half-charge kicks and the kicks' phases and shifts."""
    end = (stop - 0.05) * 1e-9
    reference, rising = crossings_of(columns["unkicked"], end)
    kicked, _ = crossings_of(columns["kicked"], end)
    if reference.size != kicked.size:
        raise NoiseError(f"the decks cross {reference.size} and {kicked.size} times; "
                         f"a kick slipped a cycle or the kicked deck stopped early")
    times = np.array([time for time, _, _ in kicks]) * 1e-9
    phases = kick_phases(reference[rising], times)
    shifts = phase_shifts(reference, kicked, times)
    nodes = np.array([node for _, node, _ in kicks])
    charges = np.array([charge for _, _, charge in kicks])
    full = (nodes == "tank") & (charges == TANK_CHARGE)
    half = (nodes == "tank") & (charges < TANK_CHARGE)
    tail = nodes == "tail"
    width = 2 * np.pi * KICK_SIGMA / (2 * float(np.median(np.diff(reference))))
    tank_fit = unsmeared(fourier_fit(phases[full], shifts[full] / charges[full], 2), width)
    tail_fit = unsmeared(fourier_fit(phases[tail], shifts[tail] / charges[tail], 2), width)
    for group, what in ((full, "tank"), (half, "half-charge tank"), (tail, "tail")):
        kick_coverage(phases[group], what)
    ratios = linearity(phases[full], shifts[full], phases[half], shifts[half])
    return {"tank": tank_fit, "tail": tail_fit, "linearity": ratios,
            "phases": phases, "shifts": shifts, "nodes": nodes, "charges": charges}


def kv_from_step(columns, step_at):
    """Kv (Hz/V) from the phase of the unkicked deck against the integral of
    VCTRL's move after the step at STEP_AT (s), with a quadratic drift."""
    time = np.asarray(columns["time"])
    vctrl = np.asarray(columns["vctrl"])
    edges, rising = crossings_of(columns)
    before = (time > step_at - 0.8e-9) & (time < step_at)
    if np.count_nonzero(before) < 10:
        raise NoiseError("no VCTRL before the Kv step")
    moved = vctrl - np.mean(vctrl[before])
    moved[time < step_at] = 0.0
    area = np.concatenate([[0.0], np.cumsum(0.5 * (moved[1:] + moved[:-1]) * np.diff(time))])
    keep = edges > step_at - 0.8e-9
    t = edges[keep]
    if t.size < 20:
        raise NoiseError("too few crossings around the Kv step")
    cycles = np.arange(t.size) / 2.0
    x = (t - step_at) * 1e9
    design = np.column_stack([np.ones_like(x), x, x ** 2, rising[keep].astype(float),
                              np.interp(t, time, area)])
    solution = np.linalg.lstsq(design, cycles, rcond=None)[0]
    after = time > step_at + 0.3e-9
    return float(solution[-1]), float(np.mean(moved[after]))


def bias_points(columns, before, count=NOISE_PHASES):
    """Node values at COUNT phases of the last whole cycle before BEFORE (s),
    with their phases (rad, as the kicks')."""
    edges, rising = crossings_of(columns)
    rises = edges[rising & (edges < before)]
    if rises.size < 2:
        raise NoiseError("no whole cycle for the bias points")
    start, stop = rises[-2], rises[-1]
    phases = 2 * np.pi * np.arange(count) / count
    times = start + (stop - start) * phases / (2 * np.pi)
    time = np.asarray(columns["time"])
    names = {"P": "p", "N": "n", "T": "tail", "V": "vctrl", "gp": "gp", "gn": "gn",
             "gvp": "gvp", "gvn": "gvn"}
    points = [{key: float(np.interp(at, time, columns[name])) for key, name in names.items()}
              for at in times]
    return phases, points


def window_means(time, values, windows):
    time = np.asarray(time)
    found = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 8:
            raise NoiseError("a frequency window holds too few points")
        found.append(float(np.mean(np.asarray(values)[inside])))
    return np.array(found)


def frequency_figures(folder, vdd):
    """Fine step, Kv over VMID +/- 0.15 V, supply pushing and the code
    lines' sensitivity, every window referred along Kv to the first one's
    VCTRL less VMID."""
    text, windows = frequency_deck(folder, vdd)
    spice.run(text, folder, "frequency")
    columns = dco.distinct_times(spice.read_wrdata(Path(folder) / "frequency.dat",
                                                   ["p", "n", "vctrl", "vmid"]))
    found = dco.frequencies(columns, windows)
    offset = window_means(columns["time"], columns["vctrl"] - columns["vmid"], windows)
    kinds = [entry[0] for entry in FREQUENCY_PLAN]
    at = {kind: index for index, kind in enumerate(kinds)}
    span = offset[at["high"]] - offset[at["low"]]
    if abs(span) < TRIM_DELTA_V:  # a pulse that missed leaves the step to the filter
        raise NoiseError(f"VCTRL moved only {span * 1e3:.1f} mV between the trim windows")
    kv_trim = (found[at["high"]] - found[at["low"]]) / span
    referred = found - kv_trim * (offset - offset[at["mid"]])
    centres = np.array([(start + stop) / 2 for start, stop in windows])
    creep = (referred[at["mid2"]] - referred[at["mid"]]) / (centres[at["mid2"]] - centres[at["mid"]])
    referred = referred - creep * (centres - centres[at["mid"]])
    mid = referred[at["mid"]]
    off_lines = sum(level for port, level in dco.code_levels(COARSE, FINE).items()
                    if port.startswith("FINE"))
    return {"f_mid": float(found[at["mid"]]),
            "creep": float(creep),
            "kv_trim": float(kv_trim),
            "fine_step": float((referred[at["fine"]] - mid) / 4),
            "pushing": float((referred[at["supply"]] - mid) / SUPPLY_STEP_V),
            "line_gain": float((referred[at["line"]] - mid) / LINE_STEP_V),
            "off_lines": int(off_lines)}


def on_time(folder, vdd):
    """Up and down overlap (s) of the detector at zero phase error, with the
    pump as its load."""
    # one compare from reset: the pulse is set by the reset path alone, and
    # the detector bench's 1 ps step makes each further cycle cost 4000 steps
    offsets = [0.0]
    spice.run(pfd.deck(folder, vdd, offsets), folder, "pfd")
    waves = spice.read_wrdata(Path(folder) / "waves.txt",
                              ["ref", "div", "up", "upb", "dn", "dnb", "ivc", "idd"])
    starts = [pfd.FIRST_EDGE - 0.4e-9]
    up = pfd.widths(waves["time"], waves["up"], vdd / 2, starts)
    down = pfd.widths(waves["time"], waves["dn"], vdd / 2, starts)
    return float((up[0] + down[0]) / 2)


def device_noise(folder, points, weights):
    """Per-device spectra of every phase: the weighted white output at F0
    and the meters' low-frequency outputs."""
    spice.run(noise_deck(folder, points, weights), folder, "devices")
    found = []
    for index in range(len(points)):
        found.append({label: (read_raw(Path(folder) / f"noise_{index}_{label}.raw"))
                      for label in ("w", "p", "n", "t", "v")})
    return found


def pump_noise(folder, vdd, icp):
    """Spectra of VCTRL less VVAR by device, both states, with the loop
    resistor's value and VMID."""
    log = spice.run(pump_deck(folder, vdd, icp), folder, "pump")
    printed = re.findall(r"^i\(vrtest\)\s*=\s*([-+0-9.eE]+)", log, re.M)
    vmid = re.findall(r"^v\(vmid\)\s*=\s*([-+0-9.eE]+)", log, re.M)
    if len(printed) != 2 or len(vmid) != 2 or float(printed[0]) >= 0:
        raise NoiseError("the pump deck printed no loop resistor current or VMID")
    states = {state: read_raw(Path(folder) / f"pump_{state}.raw") for state in ("on", "off")}
    return states, 0.1 / -float(printed[0]), float(vmid[0])


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

def loglog(frequency, values, grid):
    """VALUES at GRID, log-log between the given points and held flat
    outside them."""
    frequency = finite(frequency, "frequencies")
    values = density(values, "noise density")
    floor = np.maximum(values, 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(floor)))


def isf_rates(phases, weights, devices):
    """For each ISF source: the white rate W (rad^2/s^2/Hz), the flicker
    rate C (rad^2/s^2, density C / f) and the current into VCTRL (A^2/Hz at
    the meter's frequencies).

    A device's flicker reaches the tank and tail meters through its own
    channel, so its current leaves one node as it enters the other: the
    tank meters take its amplitude negative and the tail meter positive."""
    count = len(devices)
    white, flicker, vctrl = {}, {}, {}
    amplitudes = {}
    for index, plots in enumerate(devices):
        spectra = {label: device_spectra(vectors) for label, vectors in plots.items()}
        for path, power in spectra["w"].items():
            group = group_of(path, DCO_GROUPS)
            if group in ISF_SOURCES:
                white[group] = white.get(group, 0.0) + power[0] / count
        for label, sign in (("p", -1.0), ("n", -1.0), ("t", 1.0)):
            for path, power in spectra[label].items():
                if group_of(path, DCO_GROUPS) not in ISF_SOURCES:
                    continue
                amplitude = sign * np.sqrt(flicker_part(power[0], power[-1]))
                amplitudes.setdefault(path, {}).setdefault(label, np.zeros(count))[index] = amplitude
        frequency = finite(plots["v"]["frequency"], "VCTRL meter frequencies")
        for path, power in spectra["v"].items():
            group = group_of(path, DCO_GROUPS)
            if group in ISF_SOURCES and group != "bias":
                vctrl[group] = vctrl.get(group, 0.0) + power / count
    require_groups(white, ISF_SOURCES, "the white-noise output")
    for group, power in white.items():
        if not np.isfinite(power) or power <= 0:
            raise NoiseError(f"the ISF-weighted white noise of {group} is {power}")
    isf = {"p": np.array([w["P"] for w in weights]), "n": np.array([w["N"] for w in weights]),
           "t": np.array([w["T"] for w in weights])}
    for path, by_node in amplitudes.items():
        group = group_of(path, DCO_GROUPS)
        flicker[group] = flicker.get(group, 0.0) + flicker_dc(isf, by_node) ** 2
    return white, flicker, vctrl, frequency


def free_running(grid, rates, loop, fm):
    """Free-running S_phi of each DCO-side source on GRID."""
    white, flicker, vctrl, meter = rates
    omega = 2 * np.pi * grid
    found = {}
    for name in ISF_SOURCES:
        s_phi = white.get(name, 0.0) / omega ** 2 + flicker.get(name, 0.0) / (grid * omega ** 2)
        if name in vctrl:
            current = loglog(meter, vctrl[name], grid)
            s_phi = s_phi + (loop["kv"] * np.abs(filter_impedance(grid, loop))) ** 2 * current / grid ** 2
        found[name] = density(s_phi, f"{name} phase noise")
    for name, frequency_density in fm.items():
        found[name] = frequency_density / grid ** 2
    return found


def closed_loop(grid, free, drive, loop):
    """Closed-loop S_phi of every source: the DCO side through the loop's
    high-pass and the loop side (varactor drive voltage) through Kv and the
    loop."""
    high = np.abs(dco_transfer(grid, loop)) ** 2
    found = {name: values * high for name, values in free.items()}
    through = np.abs(drive_transfer(grid, loop)) ** 2
    found.update({name: values * through for name, values in drive.items()})
    return found


def jitters_of(grid, spectra):
    return {name: jitter(grid, values) for name, values in spectra.items()}


def settle_bang_bang(grid, free, drive, base):
    """Closed loop with the sampler linearised at the loop's own rms timing
    error, which equals the output's jitter when the reference is clean.
    Iterated to self-consistency."""
    sigma = 1e-12
    for iteration in range(1, BANG_BANG_ITERATIONS + 1):
        loop = dict(base, bang_bang=bang_bang_gain(sigma))
        total = float(np.sqrt(sum(value ** 2 for value in
                                  jitters_of(grid, closed_loop(grid, free, drive, loop)).values())))
        if abs(total - sigma) <= 1e-3 * sigma:
            return loop, total, iteration
        sigma = np.sqrt(sigma * total)
    raise NoiseError(f"the bang-bang gain did not settle in {BANG_BANG_ITERATIONS} iterations")


def filter_pole(frequency, values):
    """Frequency where a flat density falls to half its value at 1 MHz."""
    frequency = finite(frequency, "frequencies")
    values = density(values, "loop resistor noise")
    plateau = np.interp(np.log(1e6), np.log(frequency), values)
    below = np.nonzero((frequency > 1e6) & (values < plateau / 2))[0]
    if plateau <= 0 or below.size == 0:
        raise NoiseError("the loop resistor's noise shows no filter pole")
    k = below[0]
    share = (plateau / 2 - values[k - 1]) / (values[k] - values[k - 1])
    return float(np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1])))


def write_table(path, grid, closed, total, free, free_total):
    """Phase noise by source (L, dBc/Hz), closed loop and free running."""
    names = list(closed)
    with open(path, "w", newline="") as handle:
        handle.write("# generated by benches/noise.py: L(f) in dBc/Hz by source, closed loop "
                     "and free-running DCO, an estimate from simulated sensitivities and "
                     "device noise\n")
        writer = csv.writer(handle)
        writer.writerow(["offset_hz"] + [f"{name}_closed_dbc" for name in names]
                        + ["total_closed_dbc"] + [f"{name}_free_dbc" for name in free]
                        + ["dco_free_dbc"])
        for index, frequency in enumerate(grid):
            row = [f"{frequency:.6g}"]
            row += [f"{dbc(max(closed[name][index], 1e-300)):.3f}" for name in names]
            row += [f"{dbc(total[index]):.3f}"]
            row += [f"{dbc(max(free[name][index], 1e-300)):.3f}" for name in free]
            row += [f"{dbc(free_total[index]):.3f}"]
            writer.writerow(row)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def measure_all(folder, vdd):
    """Every deck of the bench, two at a time, and their readings."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        stage("period probe and detector overlap")
        overlap_job = pool.submit(on_time, subfolder(folder, "detector"), vdd)
        period = pool.submit(period_probe, subfolder(folder, "probe")).result()
        stage(f"impulse sensitivity: kicked and unkicked DCO decks, period {period * 1e3:.2f} ps")
        kicks, stop, columns = kick_runs(folder, pool, period)
        stage("frequency deck (Kv, fine step, pushing, code lines)")
        frequency_job = pool.submit(frequency_figures, subfolder(folder, "frequency"), vdd)
        isf = isf_figures(kicks, stop, columns)
        kv, kv_move = kv_from_step(columns["unkicked"], stop * 1e-9)
        phases, points = bias_points(columns["unkicked"], stop * 1e-9)
        weights = [{"P": p, "N": n, "T": t} for p, n, t in
                   zip(fourier_eval(isf["tank"], phases), fourier_eval(isf["tank"], phases + np.pi),
                       fourier_eval(isf["tail"], phases))]
        stage(f"device noise at {len(points)} bias points of the cycle")
        device_job = pool.submit(device_noise, subfolder(folder, "devices"), points, weights)
        frequency = frequency_job.result()
        overlap = overlap_job.result()
        gain_count = window_count(frequency["kv_trim"] * 2 * TRIM_DELTA_V)
        integral_count = window_count(64 * frequency["fine_step"])
        icp = pump_trim(gain_count)
        ki = integral_trim(integral_count)
        stage(f"pump deck at ICP {icp}")
        pump_job = pool.submit(pump_noise, subfolder(folder, "pump"), vdd, icp)
        devices = device_job.result()
        pump_states, resistor, vmid = pump_job.result()
    return {"isf": isf, "kv": kv, "kv_move": kv_move, "phases": phases, "weights": weights,
            "period": period * 1e-9,
            "frequency": frequency, "overlap": overlap, "gain_count": gain_count,
            "integral_count": integral_count, "icp": icp, "ki": ki, "devices": devices,
            "pump_states": pump_states, "resistor": resistor, "vmid": vmid}


def budget(measured, temperature, folder):
    """Closed-loop phase noise and jitter by source from the readings."""
    isf, kv, phases, weights = (measured[key] for key in ("isf", "kv", "phases", "weights"))
    frequency, overlap, icp, ki = (measured[key] for key in ("frequency", "overlap", "icp", "ki"))
    devices, pump_states = measured["devices"], measured["pump_states"]
    resistor, vmid = measured["resistor"], measured["vmid"]
    duty = overlap * F_REF
    pump_frequency = finite(pump_states["off"]["frequency"], "pump deck frequencies")
    pump_groups = {state: grouped(device_spectra(vectors), PUMP_GROUPS)
                   for state, vectors in pump_states.items()}
    for state, found in pump_groups.items():
        require_groups(found, LOOP_SOURCES, f"the pump deck ({state})")
    pole = filter_pole(pump_frequency, pump_groups["off"]["rppd"])
    icp_r = (PUMP_UNITS + icp) * vmid * LOOP_UNITS / RREF_UNITS
    step_hz = ki / 2 ** FRACTION_BITS * frequency["fine_step"]
    base = loop_parameters(kv, icp_r / resistor, resistor, 1 / (2 * np.pi * resistor * pole),
                           step_hz, 0.0)

    rates = isf_rates(phases, weights, devices)
    plate = 2 * frequency["off_lines"] * (frequency["line_gain"] / (2 * frequency["off_lines"])) ** 2
    fm = {"supply": np.full(GRID.shape, (frequency["pushing"] * SUPPLY_NOISE_V) ** 2),
          "code_lines": np.full(GRID.shape, (frequency["line_gain"] * LOGIC_NOISE_V) ** 2
                                + plate * 4 * BOLTZMANN * temperature * PLATE_OHM)}
    free = free_running(GRID, rates, base, fm)

    # Loop side: the off state's drive is always there, the on state's
    # current only for the overlap, through the filter
    through = np.abs(filter_impedance(GRID, base)) ** 2
    on_frequency = finite(pump_states["on"]["frequency"], "pump deck frequencies")
    drive = {name: loglog(pump_frequency, pump_groups["off"][name], GRID) for name in LOOP_SOURCES}
    for name in ("pump", "vmid"):
        current = duty * through * loglog(on_frequency, pump_groups["on"][name], GRID)
        drive[name] = drive[name] * (1 - duty if name == "pump" else 1) + current

    loop, total, iterations = settle_bang_bang(GRID, free, drive, base)
    closed = closed_loop(GRID, free, drive, loop)
    closed = {name: closed[name] for name in SOURCES}
    parts = jitters_of(GRID, closed)
    share = shares(parts)
    proportional = closed_loop(GRID, free, drive, dict(loop, ki_hz=0.0))
    bound = float(np.sqrt(sum(value ** 2 for value in jitters_of(GRID, proportional).values())))
    free_dco = {name: free[name] for name in DCO_SIDE}
    free_total = sum(free_dco.values())
    free_1mhz = check_free_running(float(dbc(np.interp(np.log(1e6), np.log(GRID), free_total))))
    closed_total = sum(closed.values())
    write_table(Path(folder) / "phase_noise.csv", GRID, closed, closed_total, free_dco, free_total)
    cycle = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    values = {
        "jitter_rms_ps": total * 1e12,
        "jitter_proportional_only_ps": bound * 1e12,
    }
    values.update({f"jitter_{name}_ps": parts[name] * 1e12 for name in SOURCES})
    values.update({f"share_{name}_pct": share[name] for name in SOURCES})
    values.update({
        "free_running_dbc_1mhz": free_1mhz,
        "free_running_dbc_10mhz": float(dbc(np.interp(np.log(1e7), np.log(GRID), free_total))),
        "icp": icp,
        "ki": ki,
        "gain_count": measured["gain_count"],
        "integral_count": measured["integral_count"],
        "kv_ghz_per_v": kv / 1e9,
        "kv_trim_ghz_per_v": frequency["kv_trim"] / 1e9,
        "kv_step_mv": measured["kv_move"] * 1e3,
        "fine_step_mhz": frequency["fine_step"] / 1e6,
        "ki_step_khz": step_hz / 1e3,
        "icp_r_v": icp_r,
        "loop_resistor_kohm": resistor / 1e3,
        "filter_pole_mhz": pole / 1e6,
        "bandwidth_proportional_mhz": kv * icp_r / (2 * np.pi * DIVIDE) / 1e6,
        "bang_bang_gain_per_ps": loop["bang_bang"] * 1e-12,
        "bang_bang_iterations": iterations,
        "pump_on_ps": overlap * 1e12,
        "pushing_mhz_per_v": frequency["pushing"] / 1e6,
        "code_lines_mhz_per_v": frequency["line_gain"] / 1e6,
        "code_line_each_mhz_per_v": frequency["line_gain"] / frequency["off_lines"] / 1e6,
        "off_lines": frequency["off_lines"],
        "creep_mhz_per_ns": frequency["creep"] / 1e15,
        "f_mid_ghz": frequency["f_mid"] / 1e9,
        "kick_period_ps": measured["period"] * 1e12,
        "isf_tank_rms_per_fc": isf_rms(fourier_eval(isf["tank"], cycle)) * 1e-15,
        "isf_tank_dc_per_fc": isf["tank"][0] * 1e-15,
        "isf_tail_dc_per_fc": isf["tail"][0] * 1e-15,
        "isf_tail_rms_per_fc": isf_rms(fourier_eval(isf["tail"], cycle)) * 1e-15,
        "tail_fm_mhz_per_ma": isf["tail"][0] / (2 * np.pi) * 1e-9,
        "kick_linearity": isf["linearity"],
        "supply_noise_nv": SUPPLY_NOISE_V * 1e9,
        "logic_noise_nv": LOGIC_NOISE_V * 1e9,
    })
    return values, parts


def report(values, parts, isf):
    print("# random jitter: an estimate from simulated sensitivities (ISF kicks, Kv, pushing)")
    print("# and .noise device densities at the cycle's bias points; ngspice has no periodic")
    print("# noise analysis and its devices are silent in transient")
    print("# the bang-bang path's deterministic limit cycle is a separate figure")
    print("# (model.limit_cycle_std_ps) and is not included here")
    print(f"# condition: supply noise {SUPPLY_NOISE_V * 1e9:g} nV/rtHz white (not simulated)")
    print(f"# condition: logic supply noise on the code lines {LOGIC_NOISE_V * 1e9:g} nV/rtHz "
          f"white (not simulated)")
    print("# left out: divider, buffer, sampler and detector device noise, reference phase noise")
    print("# integral path linearised at the rms jitter, iterated to self-consistency")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"# largest source: {largest(parts)}")
    for phase, shift, node, charge in zip(isf["phases"], isf["shifts"], isf["nodes"], isf["charges"]):
        print(f"# kick {node:4} {charge * 1e15:4.1f} fC at {np.degrees(phase):6.1f} deg: "
              f"{shift * 1e3:8.4f} mrad")


def main():
    folder = spice.workdir("noise")
    measured = measure_all(folder, spice.corner_value("vdd"))
    stage("budget")
    values, parts = budget(measured, spice.corner_value("temp") + 273.15, folder)
    report(values, parts, measured["isf"])
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "noise", errors=(NoiseError,))
