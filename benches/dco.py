#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dco.py    DCO code-to-frequency testbench
# ----------------------------------------------------------------------------
import csv
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

CELLS = ["dco_core", "cap_bank", "div2_cml", "outbuf", "bias"]

# Every deck holding the DCO uses trap at this one maximum step, because trap
# slows the tank by (omega h)^2 / 12 and a different step moves the codes.
TIME_STEP = "2.6667p"
METHOD = "trap"

EDGE_NS = 0.05
CODE_RESISTANCE = "1k"
ENABLE_NS = 0.5

# ----------------------------------------------------------------------------
# Schedule timing, ns
# ----------------------------------------------------------------------------
# The code sweep starts from the operating point with the core enabled and
# a differential kick on the tank, so that it need not wait for the start-up.
# The amplitude and the varactor's gate bias settle from the kick to about
# 0.1 MHz in 14 ns. The start-up from rest is the dco_start bench's.
KICK_MA = 4.0
KICK_NS = 0.06
PRESET_SETTLE_NS = 14.0
AMPLITUDE_NS = 2.0

# A full-range fine jump moves the varactor's charge, which returns through
# its gate bias network, so that read waits 5 ns. The coarse sweep starts
# after the same settle.
FINE_JUMP_SETTLE_NS = 5.0

# VCTRL sits behind the loop filter (about 4.4 ns), which would need some
# 20 ns a read to settle within 1%. The Kv reads keep their 5 ns, and Kv
# divides by the difference of the mean VCTRL measured in the two windows.
# They come last, so that no read follows a VCTRL step.
KV_SETTLE_NS = 5.0
KV_WINDOW_NS = 1.2

# A fine code settles to within about 0.3 MHz in 0.6 ns (settle row,
# typical, bank with one switch a group). The two largest coarse groups get
# the jump settle. The settle row reads the wrap 63 to 64 a window later,
# and the coarse sweep's read of fine 0 at the fine sweep's coarse code
# repeats the fine sweep's first read, which follows a jump.
JUMP_SETTLE_NS = 1.5
FINE_SETTLE_NS = 0.6
FINE_WINDOW_NS = 0.5
COARSE_SETTLE_NS = 0.4
COARSE_WINDOW_NS = 0.4
KV_DELTA_V = 0.15

# Amplitude and supply steps at mid code, against one reference window. The
# tail step drops TAIL0 (0.6 mA of 4.0), and the varactors' charge returns
# through their feeds with about 2.7 ns, so the read waits 8 ns. The supply
# step raises VDD and the core supply together, with VCTRL's source held.
# VMID overshoots and settles over some 80 ns (bias alone, typical), far
# longer than the deck can afford. At the read, 8 ns in, VMID has moved 0.52
# to 0.64 of the step in place of 0.5, so the pushing is that at the VMID
# measured, and the pushing that the loop sees uses that same VMID.
AM_SETTLE_NS = 8.0
PUSH_SETTLE_NS = 8.0
STEP_WINDOW_NS = 1.2
PUSH_DELTA_V = 0.03
SUPPLY_EDGE_NS = 0.5
AMPLITUDE_STEP_MIN_V = 0.01

COUNT_RESOLUTION_MHZ = 0.46
LOCK_MARGIN_CODES = 4
SETTLED_ENVELOPE = 0.03

BANK_PORTS = ([f"COARSE{k}" for k in range(6)] + [f"FINE_LSB{k}" for k in range(3)]
              + [f"FINE_MSB{k}" for k in range(31)])


# ----------------------------------------------------------------------------
# Code sources
# ----------------------------------------------------------------------------

def code_levels(coarse, fine):
    """Control line levels (0 or 1) for a coarse and a fine code."""
    if not 0 <= coarse < 64 or not 0 <= fine < 128:
        raise ValueError(f"code out of range: coarse {coarse}, fine {fine}")
    levels = {f"COARSE{k}": (coarse >> k) & 1 for k in range(6)}
    levels.update({f"FINE_LSB{k}": int(k < fine % 4) for k in range(3)})
    levels.update({f"FINE_MSB{k}": int(k < fine // 4) for k in range(31)})
    return levels


def pwl(points, edge=EDGE_NS):
    """PWL text from (time ns, value) steps, with edges of EDGE ns."""
    text = [f"0 {points[0][1]}"]
    for (time, value), (_, before) in zip(points[1:], points[:-1]):
        if value != before:
            text.append(f"{time:.4f}n {before} {time + edge:.4f}n {value}")
    return " ".join(text)


def code_steps(codes, settle, window, start=0.0, vdd=None):
    """Code sources and measurement windows for a list of codes.

    codes holds (coarse, fine) or (coarse, fine, vctrl) tuples, applied one
    after the other from START ns. Each code is held for its settle time and
    then for its window (ns, a number or one value a code). The sources drive
    the bank's control ports through CODE_RESISTANCE from nodes named
    PORT_SRC, and VCTRL, when a code gives it, through the loop filter from
    VCTRL_SRC, which stands for VMID. Windows are (start, stop) in seconds.
    """
    codes = [tuple(code) for code in codes]
    if not codes:
        raise ValueError("no codes to step")
    count = len(codes)
    settle = np.broadcast_to(np.asarray(settle, float), (count,))
    window = np.broadcast_to(np.asarray(window, float), (count,))
    if np.any(settle < 0) or np.any(window <= 0):
        raise ValueError("settle times must be positive or zero and windows positive")
    vdd = spice.corner_value("vdd") if vdd is None else vdd

    starts, windows = [], []
    time = start
    for hold, length in zip(settle, window):
        starts.append(time)
        windows.append(((time + hold) * 1e-9, (time + hold + length) * 1e-9))
        time += hold + length

    sources = []
    levels = [code_levels(code[0], code[1]) for code in codes]
    for port in BANK_PORTS:
        points = [(at, f"{vdd * level[port]:g}") for at, level in zip(starts, levels)]
        sources.append(f"V{port} {port}_SRC 0 PWL({pwl(points)})")
        sources.append(f"R{port} {port}_SRC {port} {CODE_RESISTANCE}")
    if all(len(code) > 2 for code in codes):
        points = [(at, f"{code[2]:g}") for at, code in zip(starts, codes)]
        sources.append(f"VVCTRL VCTRL_SRC 0 PWL({pwl(points)})")
        sources += loop_filter("VCTRL_SRC", "VCTRL")
    return sources, windows


def loop_filter(vmid, vctrl):
    """VCTRL loaded as in the loop: the pump's loop resistor to VMID and its
    ripple capacitor. The varactors pump charge at twice the DCO frequency,
    and a bare source resistor left the ripple, and with it the varactors'
    mean capacitance, unlike the loop's. The pump's return switch (about 1%
    of R) is left out."""
    units = [vmid, "RLF1", "RLF2", "RLF3", vctrl]
    lines = [f"XRLF{k} {a} {b} 0 rppd w=1u l=7.5u" for k, (a, b) in
             enumerate(zip(units[:-1], units[1:]), 1)]
    return lines + [f"XCLF {vctrl} 0 cap_cmim w=18.3u l=18.3u",
                    f"CWLF {vctrl} 0 5f"]


def trim_sources(intervals, starts, vdd=None):
    """Supply and TAIL0 sources stepped with the intervals.

    Each interval may give tail0 (0 or 1, default 1) and supply (offset from
    VDD in volts, default 0), applied from its start (ns). VDD and the core
    supply VDDC step together. Returns lines that replace circuit()'s
    defaults.
    """
    if len(intervals) != len(starts) or not intervals:
        raise ValueError("one start time an interval is needed")
    vdd = spice.corner_value("vdd") if vdd is None else vdd
    tails = [interval.get("tail0", 1) for interval in intervals]
    offsets = [float(interval.get("supply", 0.0)) for interval in intervals]
    if any(tail not in (0, 1) for tail in tails):
        raise ValueError("tail0 must be 0 or 1")
    supply = pwl([(at, f"{vdd + offset:g}") for at, offset in zip(starts, offsets)],
                 SUPPLY_EDGE_NS)
    tail = pwl([(at, f"{vdd * level:g}") for at, level in zip(starts, tails)])
    return {"VDD": f"VDD VDD 0 PWL({supply})",
            "VDDC": f"VDDC VDDC 0 PWL({supply})",
            "VTAIL0": f"VTAIL0 TAIL0 0 PWL({tail})"}


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------

def _crossings(time, value):
    """Zero crossings of value (both edges) by cubic interpolation, and their edge."""
    sign = value >= 0
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    index = index[(index >= 1) & (index + 2 < value.size)]
    rising = sign[index + 1]
    found = np.empty(index.size)
    for k, i in enumerate(index):
        t = time[i - 1:i + 3]
        coefficients = np.polyfit(t - t[1], value[i - 1:i + 3], 3)
        roots = np.roots(coefficients)
        roots = roots[np.abs(roots.imag) < 1e-18].real
        roots = roots[(roots >= -1e-15) & (roots <= t[2] - t[1] + 1e-15)]
        if roots.size:
            found[k] = t[1] + roots[0]
        else:
            v0, v1 = value[i], value[i + 1]
            found[k] = time[i] - v0 / (v1 - v0) * (time[i + 1] - time[i])
    return found, rising


def distinct_times(columns):
    """Columns without the repeated time points that ngspice writes at some
    breakpoints. Time that runs backwards is left for the checks to reject."""
    time = np.asarray(columns["time"], float)
    keep = np.append(np.diff(time) != 0, True)
    return {key: np.asarray(value)[keep] for key, value in columns.items()}


def frequencies(columns, windows):
    """Frequency (Hz) of v(p) - v(n) in each (start, stop) window, seconds.

    Half periods are fitted by least squares to every crossing in the window,
    with separate offsets for rising and falling edges so that a duty error
    does not bias the result.
    """
    if "time" not in columns or "p" not in columns or "n" not in columns:
        raise measure.MeasurementError("columns must hold time, p and n")
    time = np.asarray(columns["time"], float)
    value = np.asarray(columns["p"], float) - np.asarray(columns["n"], float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 8:
        raise measure.MeasurementError("waveform is too short or its columns differ")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("waveform is garbled")
    edges, rising = _crossings(time, value)

    result = []
    for start, stop in windows:
        keep = (edges >= start) & (edges <= stop)
        t, up = edges[keep], rising[keep]
        if t.size < 5 or up.all() or not up.any():
            raise measure.MeasurementError(
                f"fewer than five crossings from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
        count = np.arange(t.size, dtype=float)
        design = np.column_stack([count, up.astype(float), (~up).astype(float)])
        half_period = np.linalg.lstsq(design, t, rcond=None)[0][0]
        if half_period <= 0:
            raise measure.MeasurementError("crossings do not advance")
        result.append(0.5 / half_period)
    return np.array(result)


def envelope(time, value):
    """Peak |value| of each half cycle, at the time of the peak."""
    sign = value >= 0
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    peaks, times = [], []
    for first, last in zip(index[:-1], index[1:]):
        segment = np.abs(value[first + 1:last + 1])
        if segment.size:
            peak = int(np.argmax(segment))
            peaks.append(segment[peak])
            times.append(time[first + 1 + peak])
    return np.array(times), np.array(peaks)


def window_means(columns, windows):
    """Amplitude (mean half-cycle peak of v(p) - v(n)) and the mean of VCTRL
    and VMID in each (start, stop) window, seconds."""
    for name in ("time", "p", "n", "vctrl", "vmid"):
        if name not in columns:
            raise measure.MeasurementError(f"columns must hold {name}")
    time = np.asarray(columns["time"], float)
    peak_times, peaks = envelope(time, np.asarray(columns["p"]) - np.asarray(columns["n"]))
    result = []
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        held = peaks[(peak_times >= start) & (peak_times <= stop)]
        if held.size < 4 or np.count_nonzero(inside) < 8:
            raise measure.MeasurementError(
                f"too few peaks from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
        result.append({"amplitude_v": float(np.mean(held)),
                       "vctrl_v": float(np.mean(columns["vctrl"][inside])),
                       "vmid_v": float(np.mean(columns["vmid"][inside]))})
    return result


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def schedule():
    """Intervals as dicts: kind, coarse, fine, vctrl, settle, window (ns)."""
    intervals = []

    def add(kind, coarse, fine, vctrl, settle, window, tail0=1, supply=0.0):
        intervals.append({"kind": kind, "coarse": coarse, "fine": fine, "vctrl": vctrl,
                          "settle": settle, "window": window, "tail0": tail0,
                          "supply": supply})

    add("startup", 32, 64, 0.6, PRESET_SETTLE_NS, AMPLITUDE_NS)

    # fine sweep, the wrap 63 to 64 read twice
    for fine in range(128):
        add("fine", 32, fine, 0.6, FINE_JUMP_SETTLE_NS if fine == 0 else FINE_SETTLE_NS,
            FINE_WINDOW_NS)
        if fine == 64:
            add("settle", 32, 64, 0.6, 0.0, FINE_WINDOW_NS)

    # Gray order, up the bands at fine 0 and back down at fine 127
    for end, order in ((0, range(64)), (127, range(63, -1, -1))):
        for index in order:
            coarse = index ^ (index >> 1)
            previous = intervals[-1]
            changed = coarse ^ previous["coarse"]
            if previous["kind"] != "coarse":
                settle = FINE_JUMP_SETTLE_NS
            elif previous["fine"] != end or changed >= 16:
                settle = JUMP_SETTLE_NS
            else:
                settle = COARSE_SETTLE_NS
            add("coarse", coarse, end, 0.6, settle, COARSE_WINDOW_NS)

    # tail and supply steps at mid code against one reference
    add("am_ref", 32, 64, 0.6, FINE_JUMP_SETTLE_NS, STEP_WINDOW_NS)
    add("am", 32, 64, 0.6, AM_SETTLE_NS, STEP_WINDOW_NS, tail0=0)
    add("push", 32, 64, 0.6, PUSH_SETTLE_NS, STEP_WINDOW_NS, supply=PUSH_DELTA_V)

    # the supply returns with the first Kv step
    add("kv", 32, 64, 0.6 - KV_DELTA_V, PUSH_SETTLE_NS, KV_WINDOW_NS)
    add("kv", 32, 64, 0.6 + KV_DELTA_V, KV_SETTLE_NS, KV_WINDOW_NS)
    return intervals


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def _subcircuit_ports(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\s*\.subckt\s+{name}\s+((?:.*\n\+.*)*.*)$", text, re.M | re.I)
    if not match:
        raise spice.SimulationError(f"{path} defines no subcircuit {name}")
    return match.group(1).replace("\n+", " ").split()


def bank_taps(cells):
    """Fine taps and the coarse tap, from the cap_bank port list.

    The coarse units sit nearest the open end, so the highest tap is theirs.
    """
    ports = _subcircuit_ports(cells, "cap_bank")
    taps = sorted(int(p[2:]) for p in ports if re.fullmatch(r"TP\d+", p))
    if len(taps) != 3 or any(f"TN{tap}" not in ports for tap in taps) \
            or not all(0 < tap <= 12 for tap in taps):
        raise spice.SimulationError(f"cap_bank taps {taps} are not two fine taps and a coarse tap")
    codes = [p for p in ports if p not in ("VDD", "VSS") and not re.fullmatch(r"T[PN]\d+", p)]
    if sorted(codes) != sorted(BANK_PORTS):
        raise spice.SimulationError("cap_bank code ports differ from the bench's")
    return taps[:2], taps[2]


def bank_nodes(cells):
    """cap_bank's ports in order, with its supplies on the core's."""
    bank_taps(cells)
    return " ".join({"VDD": "VDDC", "VSS": "0"}.get(p, p) for p in _subcircuit_ports(cells, "cap_bank"))


def circuit(folder, sources, enable="edge", extra=(), supplies=None):
    """Lines of the DCO with its real loads, bias and the given code sources.

    ENABLE is "edge" (low at the operating point, rising at ENABLE_NS),
    "high" or "low". The line's short and the core and bank supply share
    VDDC, so that i(VDDC) is the core's current. SUPPLIES may replace the
    VDD, VDDC and VTAIL0 sources (see trim_sources).
    """
    fixed = {"VDD": "VDD VDD 0 {vdd}", "VDDC": "VDDC VDDC 0 {vdd}",
             "VTAIL0": "VTAIL0 TAIL0 0 {vdd}"}
    if supplies:
        if set(supplies) - set(fixed):
            raise ValueError(f"no source to replace among {sorted(set(supplies) - set(fixed))}")
        fixed.update(supplies)
    folder = Path(folder)
    header = spice.header(folder)
    cells = spice.netlist(folder, CELLS)
    taps = " ".join(f"TP{k}" for k in range(1, 13)) + " " + " ".join(f"TN{k}" for k in range(1, 13))
    if enable == "edge":
        source = f"VEN EN_SRC 0 PWL(0 0 {ENABLE_NS}n 0 {ENABLE_NS + EDGE_NS}n {{vdd}})"
    elif enable in ("high", "low"):
        source = "VEN EN_SRC 0 " + ("{vdd}" if enable == "high" else "0")
    else:
        raise ValueError(f"enable must be edge, high or low, not {enable!r}")
    return [
        f".include {header}",
        f".include {cells}",
        f".include {spice.ROOT / 'ip' / 'line.spice'}",
        "",
        "* supplies and enables",
        fixed["VDD"],
        fixed["VDDC"],
        source,
        "REN EN_SRC EN 1k",
        fixed["VTAIL0"],
        "VTAIL1 TAIL1 0 0",
        "",
        "* bias, with the pump's reference diode as the IREF load",
        "XBIAS VDD 0 VDD IBIAS_DIV IREF VMID VB VVAR bias",
        "XMREF IREF IREF 0 0 sg13_lv_nmos w=2u l=1u",
        "",
        "* resonator, short on the core supply",
        f"XLINE {taps} 0 VDDC line",
        "XCORE VDDC 0 TP12 TN12 VCTRL VB VVAR EN TAIL0 TAIL1 dco_core",
        f"XBANK {bank_nodes(cells)} cap_bank",
        "",
        "* loads on the open end",
        "XDIV VDD 0 TP12 TN12 DIVQP DIVQN IBIAS_DIV EN div2_cml",
        "CDIVQP DIVQP 0 5f",
        "CDIVQN DIVQN 0 5f",
        "XOUT VDD 0 TP12 TN12 CLKP CLKN EN outbuf",
        "CCLKP CLKP 0 20f",
        "CCLKN CLKN 0 20f",
        *extra,
        "",
        "* codes",
        *sources,
        "",
    ]


def kick_source(into, out_of, at_ns=0.0):
    """Differential current kick of KICK_MA for KICK_NS from AT_NS, which
    starts a preset tank."""
    points = [(at_ns + EDGE_NS / 2, KICK_MA), (at_ns + KICK_NS, KICK_MA),
              (at_ns + KICK_NS + EDGE_NS / 2, 0)]
    if at_ns > 0:
        points.insert(0, (at_ns, 0))
    text = " ".join(f"{time:g}n {level:g}m" if level else f"{time:g}n 0" for time, level in points)
    return f"IKICK {into} {out_of} PWL(0 0 {text})"


PROBES = {"p": "v(TP12)", "n": "v(TN12)", "tail": "v(XCORE.TAIL)", "idd": "i(VDDC)",
          "vctrl": "v(VCTRL)", "vmid": "v(VMID)"}


def deck(folder, sources, stop_ns, probes=True, preset=False, extra=(), supplies=None):
    """Transient deck around the DCO with its real loads and the given code sources.

    Without PRESET the core is enabled at ENABLE_NS and starts from its own
    imbalance. With PRESET it is enabled at the operating point and the tank
    gets a differential current kick of KICK_MA for KICK_NS.
    """
    saved = " ".join(PROBES.values()) if probes else "v(TP12) v(TN12)"
    lines = ["dco code-to-frequency bench"]
    if preset:
        kick = [kick_source("TN12", "TP12")]
        lines += circuit(folder, sources, "high", list(extra) + ["", "* start-up kick"] + kick,
                         supplies)
    else:
        lines += circuit(folder, sources, "edge", extra, supplies)
    # KLU, because the extracted bank's coupling capacitors raise the
    # default solver's fill-in about 3.5 times
    lines += [
        f".options method={METHOD} klu",
        f".tran {TIME_STEP} {stop_ns:.4f}n 0 {TIME_STEP}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "run",
        f"wrdata dco.dat {saved}",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_ms(log):
    """CPU ms per accepted transient time step, from ngspice's own timing."""
    analysis = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    points = re.search(r"Accepted timepoints\s*=\s*([0-9]+)", log)
    if not analysis or not points or int(points.group(1)) == 0:
        raise spice.SimulationError("ngspice log holds no transient timing")
    return 1e3 * float(analysis.group(1)) / int(points.group(1))


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

def startup_figures(columns, window, enable_ns=ENABLE_NS + EDGE_NS / 2):
    """Amplitude, start-up time, tail voltage and core current over a settled window.

    The tail voltage is the mean of the NMOS tail node, across the tail
    transistors and their switches. The start-up time runs from ENABLE_NS to
    the first half-cycle peak at 90% of the settled amplitude.
    """
    time = columns["time"]
    diff = columns["p"] - columns["n"]
    start, stop = window
    peak_times, peaks = envelope(time, diff)
    settled = peaks[(peak_times >= start) & (peak_times <= stop)]
    if settled.size < 10:
        raise measure.MeasurementError("no oscillation in the amplitude window")
    amplitude = float(np.mean(settled))
    if np.ptp(settled) > 2 * SETTLED_ENVELOPE * amplitude:
        raise measure.MeasurementError(
            f"amplitude still moves by {np.ptp(settled) / amplitude:.1%} in its window")
    enable = enable_ns * 1e-9
    reached = np.nonzero((peak_times > enable) & (peaks >= 0.9 * amplitude))[0]
    if reached.size == 0:
        raise measure.MeasurementError("the oscillation never reached 90% of its amplitude")
    inside = (time >= start) & (time <= stop)
    return {"amplitude_v": amplitude,
            "startup_ns": (peak_times[reached[0]] - enable) * 1e9,
            "tail_vds_v": float(np.mean(columns["tail"][inside])),
            "core_ma": -1e3 * float(np.mean(columns["idd"][inside]))}


def child_cpu_s():
    """CPU seconds used so far by finished child processes (ngspice)."""
    times = os.times()
    return times.children_user + times.children_system


def characterise(folder, intervals=None):
    """Run the stepped-code transient in FOLDER and return (table, waveform figures).

    The table holds one row an interval: kind, coarse, fine, vctrl, f_ghz.
    The first interval is the preset start-up, whose window gives the
    amplitude, tail voltage and core current.
    """
    folder = Path(folder)
    intervals = schedule() if intervals is None else intervals
    codes = [(i["coarse"], i["fine"], i["vctrl"]) for i in intervals]
    settles = [i["settle"] for i in intervals]
    sources, windows = code_steps(codes, settles, [i["window"] for i in intervals])
    starts = [1e9 * window[0] - settle for window, settle in zip(windows, settles)]
    began = clock.process_time() + child_cpu_s()
    text = deck(folder, sources, windows[-1][1] * 1e9 + 0.01, preset=True,
                supplies=trim_sources(intervals, starts))
    log = spice.run(text, folder, "dco")
    columns = distinct_times(spice.read_wrdata(folder / "dco.dat", list(PROBES)))

    waveform = startup_figures(columns, windows[0], enable_ns=0.0)
    del waveform["startup_ns"]
    found = frequencies(columns, windows)
    means = window_means(columns, windows)
    table = [{key: interval[key] for key in ("kind", "coarse", "fine", "vctrl")}
             | {"tail0": interval.get("tail0", 1), "supply": interval.get("supply", 0.0)}
             | {"f_ghz": f / 1e9} | mean for interval, f, mean in zip(intervals, found, means)]
    with open(folder / "dco_codes.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["coarse", "fine", "vctrl", "f_ghz"])
        writer.writeheader()
        for row in table:
            if row["kind"] in ("fine", "coarse", "kv", "startup"):
                writer.writerow({key: row[key] for key in writer.fieldnames})
    waveform["step_ms"] = step_ms(log)
    waveform["cpu_s"] = clock.process_time() + child_cpu_s() - began
    return table, waveform


def fine_coarse(table):
    """The one coarse code of the fine sweep."""
    codes = {r["coarse"] for r in table if r["kind"] == "fine"}
    if len(codes) != 1:
        raise measure.MeasurementError(f"the fine sweep holds coarse codes {sorted(codes)}, one expected")
    return codes.pop()


def figures(table):
    """Range, overlap, fine steps, Kv and drift margin from a code table."""
    fine = sorted((r["fine"], r["f_ghz"]) for r in table if r["kind"] == "fine")
    if [code for code, _ in fine] != list(range(128)):
        raise measure.MeasurementError("the fine sweep does not hold all 128 codes")
    f_fine = np.array([f for _, f in fine]) * 1e3
    steps = np.diff(f_fine)
    swept = fine_coarse(table)

    bands = {}
    for row in table:
        if row["kind"] == "coarse":
            bands.setdefault(row["coarse"], {})[row["fine"]] = row["f_ghz"] * 1e3
    if sorted(bands) != list(range(64)) or any(sorted(b) != [0, 127] for b in bands.values()):
        raise measure.MeasurementError("the coarse sweep does not hold both ends of 64 bands")
    low = np.array([bands[k][0] for k in range(64)])
    high = np.array([bands[k][127] for k in range(64)])
    coarse_step = np.diff(low)
    overlap = (high[:-1] - low[1:]) / coarse_step

    kv = [r for r in table if r["kind"] == "kv"]
    if len(kv) != 2:
        raise measure.MeasurementError("the table needs two Kv rows")
    if any("vctrl_v" not in r for r in kv):
        raise measure.MeasurementError("the Kv rows need the measured VCTRL")
    swing = kv[1]["vctrl_v"] - kv[0]["vctrl_v"]
    if abs(swing) < 0.25 * KV_DELTA_V:
        raise measure.MeasurementError(f"VCTRL moved only {swing * 1e3:.1f} mV between the Kv reads")
    kv_gain = (kv[1]["f_ghz"] - kv[0]["f_ghz"]) / swing

    # room left for drift on the smaller side of mid code
    band_error = 0.5 * float(np.max(coarse_step)) + COUNT_RESOLUTION_MHZ
    lock_margin = LOCK_MARGIN_CODES * float(np.max(steps))
    above = f_fine[127] - f_fine[64]
    below = f_fine[64] - f_fine[0]
    drift = min(above, below) - band_error - lock_margin

    result = {
        "f_mid_ghz": f_fine[64] / 1e3,
        "f_low_ghz": float(min(low.min(), high.min())) / 1e3,
        "f_high_ghz": float(max(low.max(), high.max())) / 1e3,
        "coarse_step_mhz": float(np.mean(coarse_step)),
        "coarse_step_min_mhz": float(coarse_step.min()),
        "coarse_step_max_mhz": float(coarse_step.max()),
        "overlap_min_pct": 100 * float(overlap.min()),
        "fine_step_min_mhz": float(steps.min()),
        "fine_step_max_mhz": float(steps.max()),
        "fine_reversals": int(np.sum(steps <= 0)),
        "fine_range_mhz": float(f_fine[127] - f_fine[0]),
        "kv_ghz_per_v": kv_gain,
        "drift_margin_mhz": drift,
        "fine_above_mid_mhz": float(above),
        "fine_below_mid_mhz": float(below),
        "band_error_mhz": band_error,
        "lock_margin_mhz": lock_margin,
    }
    result["repeat_error_mhz"] = abs(bands[swept][0] - f_fine[0])
    start = [r for r in table if r["kind"] == "startup"]
    if start:
        if start[0]["coarse"] != 32 or start[0]["fine"] != 64:
            raise measure.MeasurementError("the start-up window must hold coarse 32, fine 64")
        result["creep_mhz"] = (start[0]["f_ghz"] * 1e3 - f_fine[64])
    result.update(step_figures(table, kv_gain))
    settle = [r for r in table if r["kind"] == "settle"]
    if settle:
        if len(settle) != 1 or settle[0]["coarse"] != swept:
            raise measure.MeasurementError("the settle check needs one read of a fine-sweep code")
        result["settle_error_mhz"] = f_fine[settle[0]["fine"]] - settle[0]["f_ghz"] * 1e3
    return result


def _one(table, kind):
    rows = [r for r in table if r["kind"] == kind]
    if len(rows) != 1:
        raise measure.MeasurementError(f"the table needs exactly one {kind} row, not {len(rows)}")
    for key in ("f_ghz", "amplitude_v", "vmid_v"):
        if key not in rows[0] or not np.isfinite(rows[0][key]):
            raise measure.MeasurementError(f"the {kind} row has no {key}")
    return rows[0]


def step_figures(table, kv_gain):
    """Amplitude-to-frequency slope and supply pushing from the am_ref, am
    and push rows; nothing when the table holds none of them.

    Pushing is read with VCTRL held. The loop's VCTRL rests at VMID, so the
    pushing that the loop sees adds Kv times VMID's own move.
    """
    if not any(r["kind"] in ("am_ref", "am", "push") for r in table):
        return {}
    reference, tail, supply = (_one(table, kind) for kind in ("am_ref", "am", "push"))
    for row in (reference, tail, supply):
        if (row["coarse"], row["fine"], row["vctrl"]) != \
                (reference["coarse"], reference["fine"], reference["vctrl"]):
            raise measure.MeasurementError("the step rows must hold one code and VCTRL")
    if tail.get("tail0", 1) == reference.get("tail0", 1) or tail.get("supply", 0.0) != 0.0:
        raise measure.MeasurementError("the am row must change the tail alone")
    step = supply.get("supply", 0.0) - reference.get("supply", 0.0)
    if step == 0.0 or supply.get("tail0", 1) != reference.get("tail0", 1):
        raise measure.MeasurementError("the push row must change the supply alone")

    swing = tail["amplitude_v"] - reference["amplitude_v"]
    if abs(swing) < AMPLITUDE_STEP_MIN_V:
        raise measure.MeasurementError(f"the tail step moved the amplitude by only {swing * 1e3:.1f} mV")
    shift = (supply["f_ghz"] - reference["f_ghz"]) * 1e3
    vmid = supply["vmid_v"] - reference["vmid_v"]
    return {"am_fm_mhz_per_v": (tail["f_ghz"] - reference["f_ghz"]) * 1e3 / swing,
            "am_step_v": swing,
            "pushing_mhz_per_v": shift / step,
            "pushing_vmid_mhz_per_v": (shift + 1e3 * kv_gain * vmid) / step,
            "vmid_per_vdd": vmid / step,
            "amplitude_per_vdd": (supply["amplitude_v"] - reference["amplitude_v"]) / step}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    folder = spice.workdir("dco")
    try:
        table, waveform = characterise(folder)
        results = figures(table) | waveform
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"dco: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "dco")
