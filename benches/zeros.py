#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# zeros.py    Sampler and detector zeros on the divider chain
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import detector_start  # noqa: E402
import divider         # noqa: E402
import measure         # noqa: E402
import sampler         # noqa: E402
import spice           # noqa: E402

CELLS = ["bias", "pfd", "charge_pump", "sampler", "div2_cml", "cml2cmos", "div15_tspc"]

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
# Every offset is DIV's mid-supply crossing less REF's, both at the pins, so
# a positive offset is a late DIV (the reference leads). A zero is the offset
# at which the block's answer changes sign.
PERIOD       = 4e-9        # REF, 250 MHz
REF_EDGE     = 30e-12      # 0 to 100 %, as the loop bench's source
REF_OHM      = 50
LOGIC_OHM    = 500         # logic drivers of PUMP_EN and CLK125
LOGIC_DELAY  = 0.1e-9      # logic clock to output
LOGIC_EDGE   = 50e-12
ICP_CODE     = 8
STEP         = divider.STEP
ENABLE_AT    = 0.5e-9      # dividers enabled, as the logic's dco_enable
PROBE_AFTER  = 9e-9        # two divided periods after the reset release
PERIOD_SLACK = 5e-12       # the first divided period is 2.8 ps short at slow
FIRST_REF    = 1.5e-9      # no REF edge before this

# The warm-up compare follows the enable and carries its start charge, so it
# is left out. It repeats the first swept offset, and the flush repeats the
# last, because a compare's charge depends a little on the one before (about
# -0.04 fC a fC at typical). The flush also carries the last swept decision
# through the retiming pair, whose bits come two and three REF rises late.
WARMUP       = 1
FLUSH        = 3
COARSE       = [-15e-12, -9e-12, -3e-12, 3e-12, 9e-12, 15e-12]
FINE         = [-2e-12, 2e-12, -1e-12, 1e-12, 0.0]    # about the coarse flip, alternating sides
STOP_AFTER   = 0.5e-9      # the run ends this long after the last REF rise

# The short sweep of the sign-off run steps 1 ps across the limits of the
# nominal zeros, so its flip is known to 0.5 ps. It reads the latch at each
# REF fall, as the retiming flop takes it, so it needs one flushed compare,
# for the last compare's charge. A flip outside the sweep moves it by its
# span, a set number of times.
SHORT        = [-3e-12, -2e-12, -1e-12, 0.0, 1e-12, 2e-12, 3e-12]
SHORT_FLUSH  = 1
SHORT_MOVES  = 2
UNRESOLVED   = (0.2, 0.8)  # latch levels, as shares of the supply, read as undecided

PROBES = ["v(REF)", "v(DIV)", "v(DIVB)", "v(CLK125)", "v(EARLY0)", "v(EARLY1)",
          "v(XLOOP.xsampler.DECIDE)", "v(XLOOP.UP)", "v(XLOOP.DN)", "v(PUMP_EN)", "i(VHOLD)",
          "v(XLOOP.VMID)"]
NAMES = ["ref", "div", "divb", "clk125", "early0", "early1", "decide", "up", "dn",
         "pump_en", "hold", "vmid"]


class ZeroError(spice.SimulationError):
    pass


def pwl(points):
    return " ".join(f"{t * 1e12:.4f}p {v:.6g}" for t, v in points)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def reference_points(vdd, rises):
    """REF source with mid crossings at RISES, 50% duty."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd),
                   (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
    return points


def clock_points(vdd, rises):
    """CLK125: toggles a logic delay after every REF rise, as the logic's divider."""
    points, level = [(0.0, 0.0)], 0.0
    for rise in rises:
        at = rise + LOGIC_DELAY
        points += [(at, level), (at + LOGIC_EDGE, vdd - level)]
        level = vdd - level
    return points


def deck(folder, vdd, hold, rises, enable, stop, gmin=False):
    """Divider chain from the tank source into the loop's detector, pump,
    sampler, bias and balancing loads, with VCTRL held by VHOLD. RISES are the
    REF mid crossings at the source and ENABLE the PUMP_EN rise (None keeps
    the pump off)."""
    codes = "\n".join(f"VICP{bit} ICP{bit} 0 {vdd if (ICP_CODE >> bit) & 1 else 0:g}"
                      for bit in range(4))
    if enable is None:
        pump = "0"
    else:
        pump = f"PWL({pwl([(0.0, 0.0), (enable, 0.0), (enable + LOGIC_EDGE, vdd)])})"
    return f"""zeros
.include {spice.header(folder)}
.include {spice.STDCELL}
.include {spice.netlist(folder, CELLS)}
.include {ROOT / "ip" / "ocotap.spice"}

* ----------------------------------------------------------------------------
* Supply, tank and controls
* ----------------------------------------------------------------------------
VDD   VDD   0 {{vdd}}
{divider.tank_source(divider.F_TANK)}
VEN   EN    0 PWL(0 0 {ENABLE_AT:.4g} 0 {ENABLE_AT + LOGIC_EDGE:.4g} {vdd:g})
{codes}

* ----------------------------------------------------------------------------
* Divider chain, reset from the logic
* ----------------------------------------------------------------------------
VRS   RSS   0 pwl(0 {vdd} {divider.RESET_FALL} {vdd} {divider.RESET_FALL + 40e-12:.4g} 0)
RRS   RSS   RST 200
X2    VDD   0 CKP CKN QP QN IBIAS_DIV EN div2_cml
XC    VDD   0 QP QN CK CKX EN cml2cmos
X15   VDD   0 CK RST DIV DIVB div15_tspc
CWQP  QP    0 {divider.WIRE}
CWQN  QN    0 {divider.WIRE}
CWCK  CK    0 {divider.WIRE}
CWCX  CKX   0 {divider.OUTB_LOAD}

* ----------------------------------------------------------------------------
* Loop blocks, the logic's div_clk flip-flop and the sources
* ----------------------------------------------------------------------------
* The operating point holds the dividers off, because it fails with them
* running, and the bias then feeds div2_cml as in the IP.
XLOOP VDD 0 REF DIV DIVB CLK125 EARLY0 EARLY1 ICP0 ICP1
+ ICP2 ICP3 0 0 PUMP_EN VDD VCTRL VB VVAR IBIAS_DIV ocotap_loop
XLOG  LQ    LQN DIV LQN VDD VDD 0 sg13g2_dfrbp_1
VHOLD VCTRL 0 {hold:.6g}

VREF  REFS  0 PWL({pwl(reference_points(vdd, rises))})
RREF  REFS  REF {REF_OHM}
VC125 C125S 0 PWL({pwl(clock_points(vdd, rises))})
RC125 C125S CLK125 {LOGIC_OHM}
VPEN  PENS  0 {pump}
RPEN  PENS  PUMP_EN {LOGIC_OHM}

.options method=trap {"" if gmin else "gminsteps=0"}
.control
set wr_singlescale
tran {STEP} {stop * 1e9:.4f}n 0 {STEP}
wrdata waves.txt {' '.join(PROBES)}
.endc
.end
"""


# Source stepping alone finds the operating point at the three corners, so
# gmin stepping, which fails there, is skipped. At slow and -40 C source
# stepping fails, and every deck of the run then tries gmin stepping first.
stepping = {"gmin": False}


def simulate(folder, name, vdd, hold, rises, enable, stop):
    try:
        log = spice.run(deck(folder, vdd, hold, rises, enable, stop, stepping["gmin"]),
                        folder, name)
    except spice.SimulationError:
        failed = (folder / f"{name}.log").read_text()
        if stepping["gmin"] or "source stepping failed" not in failed:
            raise
        stepping["gmin"] = True
        log = spice.run(deck(folder, vdd, hold, rises, enable, stop, True), folder, name)
    (folder / "waves.txt").replace(folder / f"{name}.txt")
    waves = sampler.distinct(spice.read_wrdata(folder / f"{name}.txt", NAMES))
    return waves, log


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def first_divided(time, div, vdd, after):
    """First DIV rise after AFTER that the next follows a period later. The
    ring can still be flushing at the release (slow corner), and its last
    flushed edge then lands just after it."""
    rises = measure.crossings(time, div, vdd / 2, "rise")
    rises = rises[rises > after]
    for first, second in zip(rises[:-1], rises[1:]):
        if abs(second - first - PERIOD) < PERIOD_SLACK:
            return first
    raise ZeroError("no divided period after the reset release")


def steady_anchor(time, div, vdd, first_div):
    """Time a period before the DIV rise that follows FIRST_DIV. The first
    divided period after the release is up to 2.8 ps short (slow), so the
    compares are placed from the second rise on."""
    rises = measure.crossings(time, div, vdd / 2, "rise")
    later = rises[rises > first_div + PERIOD / 2]
    if later.size == 0 or abs(later[0] - first_div - PERIOD) > PERIOD_SLACK:
        raise ZeroError("no whole divided period after the first divided rise")
    return later[0] - PERIOD


def schedule(first_div, offsets, shift=0.0):
    """REF source rises that put compare k OFFSETS[k] before DIV rise k, the
    source running SHIFT ahead of the pin, and the earlier REF rises every
    period back to FIRST_REF. Returns the rises, the index of the first
    compare and the PUMP_EN rise, a logic delay after the REF fall before it."""
    compares = [first_div + k * PERIOD - offset + shift for k, offset in enumerate(offsets)]
    before = []
    at = compares[0] - PERIOD
    while at - REF_EDGE >= FIRST_REF:
        before.insert(0, at)
        at -= PERIOD
    if not before:
        raise ZeroError("no REF rise before the first compare")
    enable = before[-1] + PERIOD / 2 + LOGIC_DELAY
    return before + compares, len(before), enable


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def pin_offsets(refs, divs):
    """DIV rise less REF rise for each REF rise, from the nearest DIV rise."""
    refs, divs = np.asarray(refs, dtype=float), np.asarray(divs, dtype=float)
    if divs.size == 0:
        raise ZeroError("no DIV rise")
    nearest = divs[np.argmin(np.abs(divs[None, :] - refs[:, None]), axis=1)]
    offsets = nearest - refs
    if np.any(np.abs(offsets) > PERIOD / 4):
        raise ZeroError("a compared REF rise has no DIV rise within a quarter period")
    return offsets


def line_zero(offsets, values):
    """Offset at which a straight line fitted to VALUES crosses zero, the
    slope, and the largest residual."""
    offsets, values = np.asarray(offsets, dtype=float), np.asarray(values, dtype=float)
    if offsets.shape != values.shape or offsets.size < 3:
        raise ZeroError("a line needs three or more points of equal count")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(offsets)):
        raise ZeroError("a point of the line is not finite")
    if np.ptp(offsets) == 0:
        raise ZeroError("the points of the line share one offset")
    slope, intercept = np.polyfit(offsets, values, 1)
    if slope <= 0:
        raise ZeroError("the line falls with the offset, so an edge is swapped")
    residual = values - (slope * offsets + intercept)
    return -intercept / slope, slope, float(np.max(np.abs(residual)))


def pulse_difference(time, up, dn, vdd, compares):
    """UP less DN width at mid supply for the pulse that each compare starts.

    The detector's drivers are skewed so that each steering pair makes
    before it breaks, and DN falls slowly, so these widths do not give the
    detector's zero. The held charge does, and the width zero is printed
    only to show how far apart the two lie.
    """
    differences = []
    for at in compares:
        widths = []
        for wave in (up, dn):
            found = measure.pulse_widths(time, wave, vdd / 2, at - PERIOD / 4, at + PERIOD / 4)
            if found.size != 1:
                raise ZeroError(f"{found.size} pulses near the compare at {at * 1e9:.3f} ns")
            widths.append(found[0])
        differences.append(widths[0] - widths[1])
    return np.array(differences)


def latch_unresolved(levels, vdd):
    """True where the sampler's latch sits between 20 and 80% of the supply
    when the retiming takes it. Near the zero at slow the latch once
    settled only 2 ns after the REF rise, as the retiming took it."""
    levels = np.asarray(levels, dtype=float)
    if not np.all(np.isfinite(levels)):
        raise ZeroError("a latch level is not finite")
    return (levels > UNRESOLVED[0] * vdd) & (levels < UNRESOLVED[1] * vdd)


def charges(time, hold, compares, enable):
    """Net charge into the held VCTRL for each compare, less the idle current."""
    return detector_start.held_charges(time, hold, compares, enable - 0.1e-9)


def sweep_run(folder, name, vdd, hold, first_div, offsets, shift, flush=FLUSH, latch=False):
    """One transient of OFFSETS between the warm-up and FLUSH compares.
    Returns the pin offsets, bits, charges and UP less DN widths of the swept
    and flushed compares (bits of the flush are -1). The bits are those the
    retiming pair delivered, or with LATCH the latch's level at each REF
    fall."""
    planned = [offsets[0]] * WARMUP + list(offsets) + [offsets[-1]] * flush
    rises, first, enable = schedule(first_div, planned, shift)
    stop = rises[-1] + STOP_AFTER
    waves, _ = simulate(folder, name, vdd, hold, rises, enable, stop)
    time = waves["time"]

    refs = measure.crossings(time, waves["ref"], vdd / 2, "rise")
    if refs.size != len(rises):
        raise ZeroError(f"{refs.size} REF rises, {len(rises)} placed")
    divs = measure.crossings(time, waves["div"], vdd / 2, "rise")
    periods = np.diff(divs[divs > first_div - PERIOD / 4])
    if periods.size < len(planned) - 1 or np.any(np.abs(periods - PERIOD) > PERIOD_SLACK):
        raise ZeroError("DIV does not rise once every period after the release")

    # decisions after the retiming
    _, _, bits, _ = sampler.decisions([0.0] * refs.size, waves)
    latched = np.array([np.interp(edge + PERIOD / 2, time, waves["decide"]) for edge in refs])
    unresolved = latch_unresolved(latched, vdd)
    checked = (bits >= 0) & ~unresolved
    if np.any(bits[checked] != (latched[checked] > vdd / 2)):
        raise ZeroError("a delivered bit differs from the latch at its REF rise")
    if latch:
        bits = (latched > vdd / 2).astype(int)

    kept = slice(first + WARMUP, first + len(planned) - 1)
    pins = pin_offsets(refs[first:], divs)
    compares = refs[first:]
    charge = charges(time, waves["hold"], compares[:-1], enable)
    width = pulse_difference(time, waves["up"], waves["dn"], vdd, compares[:-1])
    shifted = np.mean(pins[WARMUP:WARMUP + len(offsets)] - np.array(offsets))

    bits = bits.copy()
    bits[first + WARMUP + len(offsets):] = -1
    count = len(planned) - 1
    return {"offset": pins[WARMUP:count], "bit": bits[kept],
            "charge": charge[WARMUP:count], "width": width[WARMUP:count],
            "swept": len(offsets), "shift": shifted,
            "unresolved": int(np.sum(unresolved[first + WARMUP:first + WARMUP + len(offsets)]))}


def source_shift(time, ref, vdd, rises):
    """Pin less source offset that the REF pin's delay adds, from the REF
    rises of a run: the negated median delay from each source mid crossing
    to the pin's."""
    pins = measure.crossings(time, ref, vdd / 2, "rise")
    rises = np.asarray(rises, dtype=float)
    if pins.size != rises.size:
        raise ZeroError(f"{pins.size} REF rises at the pin, {rises.size} placed")
    delays = pins - rises
    if np.any(delays < 0) or np.any(delays > REF_EDGE):
        raise ZeroError("a REF pin rise lies outside its source edge")
    return -float(np.median(delays))


def edge_time(time, wave, vdd, after, kind="rise"):
    """Median 20 to 80% time of the KIND edges after AFTER, each from a 20%
    crossing to the next 80% crossing (the reverse for a fall)."""
    low = measure.crossings(time, wave, 0.2 * vdd, kind)
    high = measure.crossings(time, wave, 0.8 * vdd, kind)
    first, last = (low, high) if kind == "rise" else (high, low)
    first = first[first > after]
    times = []
    for start in first:
        later = last[last > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise ZeroError(f"no whole {kind} edge after {after * 1e9:.3f} ns")
    return float(np.median(times))


def pair_skew(time, div, divb, vdd, after):
    """DIVB's mid-supply fall less DIV's rise, of largest size over the DIV
    rises after AFTER. Each rise needs one fall within a quarter period."""
    rises = measure.crossings(time, div, vdd / 2, "rise")
    falls = measure.crossings(time, divb, vdd / 2, "fall")
    rises = rises[rises > after]
    if rises.size == 0:
        raise ZeroError("no DIV rise for the skew")
    skews = []
    for rise in rises:
        near = falls[np.abs(falls - rise) < PERIOD / 4]
        if near.size != 1:
            raise ZeroError(f"{near.size} DIVB falls near the DIV rise at {rise * 1e9:.3f} ns")
        skews.append(near[0] - rise)
    return measure.worst(skews)


def worst_zero(sampler_zero, detector_zero):
    """The zero of larger size, with its sign."""
    if not (np.isfinite(sampler_zero) and np.isfinite(detector_zero)):
        raise ZeroError("a zero is not finite")
    return sampler_zero if abs(sampler_zero) >= abs(detector_zero) else detector_zero


def flip(offsets, bits):
    """Offset at which the decisions change, and the bracket around it.

    Decisions that change once give the mid-point between the last early
    (1) and the first late (0), and a positive bracket. Where they are mixed
    over a band, the zero is the band's middle and the bracket is the band's
    width, negated. The lowest offset must read early and the highest late.
    """
    offsets, bits = np.asarray(offsets, dtype=float), np.asarray(bits)
    if offsets.shape != bits.shape or offsets.size < 2:
        raise ZeroError("decisions and offsets must be two or more of equal count")
    if np.any((bits != 0) & (bits != 1)):
        raise ZeroError("a swept compare delivered no bit")
    order = np.argsort(offsets)
    if bits[order[0]] != 1 or bits[order[-1]] != 0:
        raise ZeroError("the sweep does not run from early to late decisions")
    last_one = offsets[bits == 1].max()
    first_zero = offsets[bits == 0].min()
    return 0.5 * (last_one + first_zero), first_zero - last_one


def figures(runs):
    """Zeros from the swept decisions and the charges of every run."""
    offset = np.concatenate([run["offset"][:run["swept"]] for run in runs])
    bit = np.concatenate([run["bit"][:run["swept"]] for run in runs])
    sampler_zero, bracket = flip(offset, bit)

    every = np.concatenate([run["offset"] for run in runs])
    detector_zero, slope, residual = line_zero(every, np.concatenate([run["charge"] for run in runs]))
    width_zero, _, _ = line_zero(every, np.concatenate([run["width"] for run in runs]))
    return {"worst_zero_ps": worst_zero(sampler_zero, detector_zero) * 1e12,
            "sampler_zero_ps": sampler_zero * 1e12,
            "sampler_unresolved": sum(run["unresolved"] for run in runs),
            "sampler_bracket_ps": bracket * 1e12,
            "detector_zero_ps": detector_zero * 1e12,
            "zero_offset_ps": (sampler_zero - detector_zero) * 1e12,
            "detector_width_zero_ps": width_zero * 1e12,
            "detector_slope_fc_per_ps": slope * 1e15 * 1e-12,
            "detector_fit_residual_fc": residual * 1e15}


def probe(folder, vdd, stop):
    """Schedule anchor (steady_anchor), VMID, the REF pin's shift and the
    edges at the pins from a run with the pump off."""
    rises = list(np.arange(FIRST_REF + REF_EDGE, stop, PERIOD))
    waves, _ = simulate(folder, "probe", vdd, vdd / 2, rises, None, stop)
    time = waves["time"]
    first_div = first_divided(time, waves["div"], vdd, divider.RESET_FALL)
    anchor = steady_anchor(time, waves["div"], vdd, first_div)
    hold = float(np.mean(waves["vmid"][time > time[-1] - 1e-9]))
    after = first_div - PERIOD / 4
    edges = {"ref_edge_ps": edge_time(time, waves["ref"], vdd, after),
             "div_edge_ps": edge_time(time, waves["div"], vdd, after),
             "divb_edge_ps": edge_time(time, waves["divb"], vdd, after, "fall"),
             "div_skew_ps": pair_skew(time, waves["div"], waves["divb"], vdd, after)}
    edges["first_period_short_ps"] = first_div - anchor
    return anchor, hold, source_shift(time, waves["ref"], vdd, rises), edges


def full_sweep(folder, vdd, hold, first_div):
    """Coarse sweep, moved along once if the flip lies outside it, then a
    fine sweep about the flip."""
    runs = [sweep_run(folder, "coarse", vdd, hold, first_div, COARSE, 0.0)]
    bits = runs[0]["bit"][:runs[0]["swept"]]
    if np.all(bits == bits[0]) and bits[0] >= 0:
        span = COARSE[-1] - COARSE[0] + COARSE[1] - COARSE[0]
        moved = [offset + (span if bits[0] == 1 else -span) for offset in COARSE]
        runs.append(sweep_run(folder, "coarse_moved", vdd, hold, first_div, moved, runs[0]["shift"]))
    offset = np.concatenate([run["offset"][:run["swept"]] for run in runs])
    bit = np.concatenate([run["bit"][:run["swept"]] for run in runs])
    rough, _ = flip(offset, bit)

    fine_offsets = [rough + step for step in FINE]
    runs.append(sweep_run(folder, "fine", vdd, hold, first_div, fine_offsets, runs[0]["shift"]))
    return runs, ["coarse"] * (len(runs) - 1) + ["fine"]


def short_sweep(folder, vdd, hold, first_div, shift):
    """SHORT about the REF edge, moved by its span toward the flip up to
    SHORT_MOVES times."""
    span = SHORT[-1] - SHORT[0] + SHORT[1] - SHORT[0]
    runs, names, moved = [], [], 0.0
    for count in range(SHORT_MOVES + 1):
        offsets = [offset + moved for offset in SHORT]
        name = f"short{count}"
        runs.append(sweep_run(folder, name, vdd, hold, first_div, offsets, shift,
                              SHORT_FLUSH, latch=True))
        names.append(name)
        bits = runs[-1]["bit"][:runs[-1]["swept"]]
        if not np.all(bits == bits[0]):
            break
        moved += span if bits[0] == 1 else -span
    return runs, names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--short", action="store_true",
                        help="the sign-off sweep, about the REF edge")
    short = parser.parse_args().short
    folder = spice.workdir("zeros")
    vdd = spice.corner_value("vdd")

    stop = divider.RESET_FALL + PROBE_AFTER
    anchor, hold, shift, edges = probe(folder, vdd, stop)
    if short:
        runs, names = short_sweep(folder, vdd, hold, anchor, shift)
    else:
        runs, names = full_sweep(folder, vdd, hold, anchor)

    print(f"vmid_v = {hold:.4f}")
    print(f"gmin_stepping = {int(stepping['gmin'])}")
    print(f"anchor_ns = {anchor * 1e9:.4f}")
    print(f"ref_pin_delay_ps = {-shift * 1e12:.3f}")
    for name, value in edges.items():
        print(f"{name} = {value * 1e12:.2f}")
    for run, name in zip(runs, names):
        print(f"# {name} offsets (ps): " + " ".join(f"{v * 1e12:.2f}" for v in run["offset"]))
        print(f"# {name} bits: " + " ".join(str(b) for b in run["bit"]))
        print(f"# {name} charges (fC): " + " ".join(f"{q * 1e15:.3f}" for q in run["charge"]))
        print(f"# {name} UP less DN (ps): " + " ".join(f"{w * 1e12:.2f}" for w in run["width"]))
    for name, value in figures(runs).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    spice.bench_main(main, "zeros", (measure.MeasurementError,))
