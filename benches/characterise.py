#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# characterise.py    Loop blocks and DCO measured at one corner
# ----------------------------------------------------------------------------
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import dco        # noqa: E402
import dco_start  # noqa: E402
import divider    # noqa: E402
import spice      # noqa: E402
import trim_targets  # noqa: E402

CELLS = ["dco_core", "cap_bank", "div2_cml", "cml2cmos", "div15_tspc",
         "pfd", "charge_pump", "sampler", "outbuf", "bias"]

# ----------------------------------------------------------------------------
# Bench numbers
# ----------------------------------------------------------------------------
TARGET         = 7.5e9       # Hz
KI_TARGET      = trim_targets.KI_TARGET_HZ   # Hz a sample
ICP_PRESET     = trim_targets.ICP_DEFAULT

# DCO deck
COARSE_SWEEP   = list(range(8, 57, 16))   # picks the coarse code only; the probe deck measures it
SWEEP_START    = 6.0         # the sweep only picks a coarse code, so 1 MHz will do
SWEEP_SETTLE   = 0.5
SWEEP_WINDOW   = 0.8
PROBE_START    = 9.0         # ns; the DCO is within 0.3 MHz of its settled frequency by then
PROBE_SETTLE   = 1.5
PROBE_WINDOW   = 2.0
KV_SETTLE      = 6.0         # Kv read 3% low at 6 ns and 1% at 10 ns, typical (development run)
KV_WINDOW      = 1.2
KV_DELTA       = 0.15

# pump of the behavioural model (charge_pump and bias)
PUMP_UNITS     = 7.5         # Icp = (PUMP_UNITS + ICP) x IREF
LOOP_UNITS     = 4           # rppd units of the loop resistor
RREF_UNITS     = 15          # rppd units of the bias's RREF

# corner fit
STARTUP_SPAN   = 24.0        # ns from rest at the chosen codes, read in STARTUP_WINDOW steps
STARTUP_WINDOW = 1.0
STARTUP_GUARD  = 5.0         # ns after the swing reaches 90 %, past the lift of VCTRL
STARTUP_WINDOWS_MIN = 6
START_PROBE    = 1.2         # ns, probe windows of the deck that starts from rest
TAU_RANGE      = (0.3e-9, 300e-9)
PUSH_DELTA     = 0.03        # V on VDD and the core supply
PUSH_SETTLE    = 8.0
PUSH_WINDOW    = 1.2
DRIFT_STEP     = 20.0        # K
DRIFT_HOT      = 100.0       # C; from here the second run is DRIFT_STEP colder
CHAIN_STOP     = 10e-9       # s; the chain deck releases its reset at about 6 ns

LOOP_PORTS = (["VDD", "0", "REF", "DIV", "DIVB", "CLK125", "EARLY0", "EARLY1"]
              + [f"ICP{bit}" for bit in range(4)]
              + ["FORCE0", "FORCE1", "PUMP_EN", "BIAS_EN", "VCTRL", "VB", "VVAR", "IBIAS_DIV"])

FIT_KEYS = ["fit_temp_c", "fit_vdd_v", "fit_f_base_ghz", "fit_coarse_step_mhz", "fit_lsb_step_mhz",
            "fit_msb_step_mhz", "fit_kv_ghz_per_v", "fit_vmid_v", "fit_tc_ppm_per_k",
            "fit_startup_mhz", "fit_startup_ns", "fit_release_ns", "fit_iref_ua",
            "fit_loop_resistor_kohm", "fit_sampler_offset_ps", "fit_push_mhz_per_v"]


class CharacteriseError(spice.SimulationError):
    pass


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def continued(name, nodes, model, width=10):
    rows = [nodes[start:start + width] for start in range(0, len(nodes), width)]
    lines = [f"{name} {' '.join(rows[0])}"] + [f"+ {' '.join(row)}" for row in rows[1:]]
    return lines + [f"+ {model}"]


def includes(folder, osdi=()):
    header = spice.header(folder)
    cells = spice.netlist(folder, CELLS)
    lines = []
    if osdi:
        lines += [".control"] + [f"pre_osdi {path}" for path in osdi] + [".endc"]
    return lines + [
        f".include {header}",
        f".include {spice.STDCELL}",
        f".include {cells}",
        f".include {ROOT / 'ip' / 'line.spice'}",
        f".include {ROOT / 'ip' / 'ocotap.spice'}",
    ]


def shifted_header(folder, temperature, name="header_drift.spice"):
    """A copy of the corner header at TEMPERATURE (C)."""
    text = Path(spice.header(folder)).read_text()
    text, found = re.subn(r"^\s*\.temp\s+\S+\s*$", f".temp {temperature:g}", text,
                          flags=re.M | re.I)
    if found != 1:
        raise CharacteriseError(f"the corner header holds {found} .temp lines, one expected")
    path = Path(folder) / name
    path.write_text(text)
    return path


def with_header(text, folder, header):
    """TEXT with its corner header swapped for HEADER."""
    if header is None:
        return text
    line = f".include {spice.header(folder)}\n"
    if text.count(line) != 1:
        raise CharacteriseError("the deck does not include the corner header exactly once")
    return text.replace(line, f".include {header}\n")


# ----------------------------------------------------------------------------
# DCO deck
# ----------------------------------------------------------------------------

# Instances of the DCO deck whose inner nodes preset the transistor run, and
# their names there
PRESET_INSTANCES = {"XCORE": ("dco_core", "xip.xosc.xcore"),
                    "XDIV": ("div2_cml", "xip.xosc.xdiv2"),
                    "XOUT": ("outbuf", "xip.xosc.xout")}


def inner_nodes(text, subckt):
    """Nodes of SUBCKT's own devices that are not its ports."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{subckt}\s+(.*?)$(.*?)^\s*\.ends", text,
                      re.M | re.I | re.S)
    if not match:
        raise CharacteriseError(f"the cell netlist defines no subcircuit {subckt}")
    ports = {port.lower() for port in match.group(1).split() if "=" not in port}
    nodes = []
    for line in match.group(2).splitlines():
        tokens = line.split("$")[0].split()
        if not tokens or tokens[0][0] in "*.":
            continue
        kind = tokens[0][0].lower()
        if kind in "rcl":
            found = tokens[1:3]
        elif kind == "x":
            found = [token for token in tokens[1:] if "=" not in token][:-1]
        else:
            continue
        for node in found:
            node = node.lower()
            if node not in ports and node != "0" and node not in nodes:
                nodes.append(node)
    return nodes


def dco_deck(folder, vdd, title, codes, settle, window, inner=(), start=dco.PRESET_SETTLE_NS,
             preset=True, supply=None, header=None):
    """Frequencies and mean VCTRL of CODES on the DCO deck, started from its
    preset at START ns, and the waveform of the tank and of the INNER nodes.
    Without PRESET the core starts from rest at dco.ENABLE_NS with the
    start-up bench's imbalance. SUPPLY gives each code's offset of VDD and
    the core supply, and HEADER a corner header in place of the corner's own."""
    sources, windows = dco.code_steps(codes, settle, window, start=start, vdd=vdd)
    supplies = None
    if supply is not None:
        settles = np.broadcast_to(np.asarray(settle, float), (len(windows),))
        starts = [1e9 * opened - hold for (opened, _), hold in zip(windows, settles)]
        supplies = dco.trim_sources([{"supply": offset} for offset in supply], starts, vdd)
    extra = () if preset else dco_start.IMBALANCE
    text = dco.deck(folder, sources, windows[-1][1] * 1e9 + 0.1, probes=False, preset=preset,
                    extra=extra, supplies=supplies)
    text = with_header(text, folder, header)
    saved = "wrdata dco.dat v(TP12) v(TN12)"
    if saved not in text:
        raise CharacteriseError("the DCO deck no longer writes the tank as expected")
    text = text.replace(saved, f"wrdata {title}.dat v(TP12) v(TN12) v(VCTRL)"
                        + "".join(f" v({instance}.{node})" for instance, node in inner))
    log = spice.run(text, folder, title)
    names = ["p", "n", "vctrl"] + [f"{instance}.{node}" for instance, node in inner]
    columns = dco.distinct_times(spice.read_wrdata(Path(folder) / f"{title}.dat", names))
    found = dco.frequencies(columns, windows)
    vctrl = window_means(columns["time"], columns["vctrl"], windows)
    return found, vctrl, windows, columns, dco.step_ms(log)


def window_means(time, values, windows):
    """Time-weighted mean of VALUES over each (start, stop) window, with
    the values at both ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    means = []
    for start, stop in windows:
        if not time[0] <= start < stop <= time[-1]:
            raise CharacteriseError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies "
                                    f"outside the waveform")
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        samples = np.concatenate([[np.interp(start, time, values)], values[inside],
                                  [np.interp(stop, time, values)]])
        if not np.all(np.isfinite(samples)):
            raise CharacteriseError(f"a value from {start * 1e9:.3f} to {stop * 1e9:.3f} ns is "
                                    f"not finite")
        means.append(np.trapezoid(samples, points) / (stop - start))
    return np.array(means)


def referred(frequencies, vctrl, low, high, level):
    """Kv from the windows LOW and HIGH, and every frequency moved along it
    to VCTRL = LEVEL. The DCO deck's VCTRL sits behind the loop filter, so
    it is still moving after a step and each window reads its own mean."""
    frequencies = np.asarray(frequencies, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if frequencies.shape != vctrl.shape or not np.all(np.isfinite(vctrl)):
        raise CharacteriseError("the DCO deck's frequencies and VCTRL means do not match")
    span = vctrl[high] - vctrl[low]
    if abs(span) < 1e-3:
        raise CharacteriseError(f"the Kv windows differ by only {span * 1e3:.2f} mV of VCTRL")
    kv = (frequencies[high] - frequencies[low]) / span
    return kv, frequencies - kv * (vctrl - level)


def coarse_sweep(folder, vdd, vmid, title="sweep", header=None, codes=COARSE_SWEEP):
    """Frequencies and mean VCTRL of the coarse sweep at fine 64 and VMID."""
    sweep = [(coarse, 64, vmid) for coarse in codes]
    swept, vctrl, _, _, sweep_ms = dco_deck(folder, vdd, title, sweep, SWEEP_SETTLE,
                                            SWEEP_WINDOW, start=SWEEP_START, header=header)
    return swept, vctrl, sweep_ms


def dco_table(folder, vdd, vmid):
    """Coarse sweep, then fine steps and Kv at the coarse code nearest
    TARGET, on the DCO deck, which holds the tank, the divider's first stage
    and the output buffer at the loop's time step, and the mean of every
    inner node of the core, divider stage and buffer at fine code 64 there.
    Every probe is referred to VCTRL at the corner's VMID, where the model's
    DCO is anchored. The coarse bank is binary, so its codes are probed
    where the loop runs rather than read off a line through the sweep."""
    swept, _, sweep_ms = coarse_sweep(folder, vdd, vmid)
    chosen = choose_coarse(np.array(COARSE_SWEEP, float), swept)

    probes = [(chosen, 60, vmid), (chosen, 63, vmid), (chosen, 64, vmid),
              (chosen, 64, vmid - KV_DELTA), (chosen, 64, vmid + KV_DELTA)]
    cells = Path(spice.netlist(folder, CELLS)).read_text()
    inner = [(instance, node) for instance, (subckt, _) in PRESET_INSTANCES.items()
             for node in inner_nodes(cells, subckt)]
    measured, vctrl, windows, columns, probe_ms = dco_deck(
        folder, vdd, "dco", probes, [PROBE_SETTLE] * 3 + [KV_SETTLE] * 2,
        [PROBE_WINDOW] * 3 + [KV_WINDOW] * 2, inner, start=PROBE_START)
    kv, at_vmid = referred(measured, vctrl, 3, 4, vmid)

    # means over the fine 64 probe
    start, stop = windows[2]
    inside = (columns["time"] >= start) & (columns["time"] <= stop)
    means = {f"{PRESET_INSTANCES[instance][1]}.{node}":
             float(np.mean(columns[f"{instance}.{node}"][inside])) for instance, node in inner}
    common = float(np.mean(columns["p"][inside] + columns["n"][inside]) / 2)

    f60, f63, f64 = at_vmid[:3]
    lsb = (f63 - f60) / 3
    return {
        "coarse": np.array(COARSE_SWEEP, float), "swept": swept,
        "chosen": chosen, "f64": f64,
        "lsb_step": lsb,
        "msb_step": f64 - f63 + 3 * lsb,
        "kv": kv,
        "vmid": vmid,
        "probe_vctrl": vctrl,
        "tank_common": common,
        "inner": means,
        "step_ms": probe_ms,
        "sweep_step_ms": sweep_ms,
    }


# ----------------------------------------------------------------------------
# Codes and the behavioural DCO
# ----------------------------------------------------------------------------

def integral_gain(lsb):
    """Ki in 2^-14 of a fine code, so that one sample moves the DCO by KI_TARGET."""
    if lsb <= 0:
        raise CharacteriseError(f"fine LSB step {lsb / 1e6:.3f} MHz is not positive")
    return int(round(KI_TARGET / lsb * (1 << 14)))


def fine_slope(table):
    """Mean frequency step of one fine code: four codes add one MSB unit."""
    return table["msb_step"] / 4


def choose_coarse(coarse, swept):
    """Coarse code nearest TARGET on a line through the sweep."""
    if np.any(np.diff(swept) <= 0):
        raise CharacteriseError("the coarse sweep is not monotonic")
    if not swept[0] <= TARGET <= swept[-1]:
        raise CharacteriseError(f"the coarse sweep ({swept[0] / 1e9:.4f} to "
                                f"{swept[-1] / 1e9:.4f} GHz) does not reach {TARGET / 1e9} GHz")
    return int(round(np.interp(TARGET, swept, coarse)))


def probe_frequency(table, fine):
    """Frequency of FINE at the chosen coarse code, from the fine 64 probe."""
    return (table["f64"] + table["lsb_step"] * (fine % 4)
            + table["msb_step"] * (fine // 4 - 16))


def choose_codes(table):
    """Fine code nearest TARGET at the chosen coarse code, and the coarse
    step there from the sweep."""
    coarse, swept, chosen = table["coarse"], table["swept"], table["chosen"]
    fine = int(round(64 + (TARGET - table["f64"]) / fine_slope(table)))
    if not 8 <= fine <= 119:
        raise CharacteriseError(f"fine code {fine} lies too near a rail")
    index = min(np.searchsorted(coarse, chosen), coarse.size - 1)
    index = max(index, 1)
    step = (swept[index] - swept[index - 1]) / (coarse[index] - coarse[index - 1])
    return {"coarse": chosen, "fine": fine, "coarse_step": step,
            "ki": integral_gain(table["lsb_step"])}


def model_parameters(table, codes, frequency, vmid, fine=None):
    """Behavioural DCO through FREQUENCY at the coarse code and FINE."""
    fine = codes["fine"] if fine is None else fine
    base = (frequency - codes["coarse_step"] * codes["coarse"]
            - table["lsb_step"] * (fine % 4) - table["msb_step"] * (fine // 4))
    return {"f_base": base, "coarse_step": codes["coarse_step"],
            "lsb_step": table["lsb_step"], "msb_step": table["msb_step"],
            "kv": table["kv"], "kv2": 0.0, "vmid": vmid}


def model_frequency(parameters, coarse, fine, vctrl=None):
    dv = 0.0 if vctrl is None else vctrl - parameters["vmid"]
    return (parameters["f_base"] + parameters["coarse_step"] * coarse
            + parameters["lsb_step"] * (fine % 4) + parameters["msb_step"] * (fine // 4)
            + parameters["kv"] * dv)


# ----------------------------------------------------------------------------
# Operating point of the loop blocks
# ----------------------------------------------------------------------------

def loop_point(folder, vdd, header=None, supply=None, title="point"):
    """Operating point of bias, pump, detector and sampler with the IP
    enabled and the detector held off, as before the loop closes, and the
    loop resistor's value at this corner from a copy of its four rppd units.
    SUPPLY (V) replaces the corner's VDD."""
    controls = {"BIAS_EN": vdd, "PUMP_EN": 0.0, "REF": 0.0, "DIV": 0.0, "DIVB": vdd,
                "CLK125": 0.0, "FORCE0": 0.0, "FORCE1": 0.0}
    controls.update({f"ICP{bit}": vdd * ((ICP_PRESET >> bit) & 1) for bit in range(4)})
    body = continued("XLOOP", LOOP_PORTS, "ocotap_loop")
    body += [f"V{net} {net} 0 {value:g}" for net, value in controls.items()]
    body += ["XMDIV IBIAS_DIV IBIAS_DIV 0 0 sg13_lv_nmos w=2u l=0.5u"]
    body += ["VRTEST RT0 0 0.1"]
    body += [f"XRT{unit} RT{unit} RT{unit + 1} 0 rppd w=1u l=7.5u" for unit in range(LOOP_UNITS)]
    body += [f"VRRET RT{LOOP_UNITS} 0 0"]
    source = "VDD VDD 0 {vdd}" if supply is None else f"VDD VDD 0 {supply:.6g}"
    text = "\n".join([
        "ocotap loop blocks at their operating point",
        *includes(folder), source, *body,
        ".control", "op", "print all", "print i(vrtest)", ".endc", ".end", ""])
    log = spice.run(with_header(text, folder, header), folder, title)
    found = {}
    for node, value in re.findall(r"^([\w.]+)\s+=\s+([-+0-9.eE]+)\s*$", log, re.M):
        node = node.lower()
        if node.startswith("xloop.") or node in ("vctrl", "vb", "ibias_div"):
            found[node] = float(value)
    if "xloop.vmid" not in found or "vctrl" not in found:
        raise CharacteriseError("the operating point run printed no loop nodes")
    current = re.search(r"^i\(vrtest\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not current or float(current.group(1)) >= 0:
        raise CharacteriseError("the operating point run printed no loop resistor current")
    return found, 0.1 / -float(current.group(1))


def preset(point, prefix=""):
    """Loop operating point as .ic values, under PREFIX in the hierarchy."""
    return {f"{prefix}{node}": value for node, value in point.items()}


def reference_current(vmid, resistor):
    """IREF is VMID over RREF, which is made of the loop resistor's units."""
    return vmid / (resistor * RREF_UNITS / LOOP_UNITS)


def pump_parameters(vmid, resistor):
    """Icp and R of the behavioural pump, so Icp R is a ratio times VMID."""
    return {"icp": (PUMP_UNITS + ICP_PRESET) * reference_current(vmid, resistor),
            "resistor": resistor}


# ----------------------------------------------------------------------------
# Start-up, pushing and drift
# ----------------------------------------------------------------------------

def start_schedule(chosen, vmid):
    """Codes, settle and window times (ns) and supply offsets of the deck
    that starts from rest: the start-up windows at fine 64, the fine probes
    at 60, 63 and 64, the supply step, and the Kv pair, in that order."""
    count = int(round(STARTUP_SPAN / STARTUP_WINDOW))
    rows = [("start", (chosen, 64, vmid), 0.0, STARTUP_WINDOW, 0.0)] * count
    rows += [("f60", (chosen, 60, vmid), PROBE_SETTLE, START_PROBE, 0.0),
             ("f63", (chosen, 63, vmid), PROBE_SETTLE, START_PROBE, 0.0),
             ("f64", (chosen, 64, vmid), PROBE_SETTLE, START_PROBE, 0.0),
             ("push", (chosen, 64, vmid), PUSH_SETTLE, PUSH_WINDOW, PUSH_DELTA),
             ("kv_low", (chosen, 64, vmid - KV_DELTA), PUSH_SETTLE, KV_WINDOW, 0.0),
             ("kv_high", (chosen, 64, vmid + KV_DELTA), KV_SETTLE, KV_WINDOW, 0.0)]
    kinds, codes, settle, window, supply = (list(column) for column in zip(*rows))
    return kinds, codes, settle, window, supply


def settled_from(time, p, n, span):
    """Time at which the swing of P - N first reaches 90 % of its mean over
    the last SPAN of the waveform."""
    peak_times, peaks = dco.envelope(np.asarray(time, float), np.asarray(p) - np.asarray(n))
    last = peaks[peak_times >= time[-1] - span]
    if last.size < 4 or not np.all(np.isfinite(last)) or np.mean(last) <= 0:
        raise CharacteriseError("no oscillation at the end of the start-up windows")
    reached = np.nonzero(peaks >= 0.9 * np.mean(last))[0]
    return float(peak_times[reached[0]])


def creep_fit(times, frequencies, groups, slopes, on):
    """Least-squares fit of window frequencies to
    F[group] + Kv * slope + A * exp(-(t - ON) / tau),
    linear for each tau and scanned over TAU_RANGE. SLOPES is VCTRL less
    VMID, or 0 for a window that is not referred along Kv. Returns the
    group frequencies, Kv, A, tau and the rms residual."""
    times = np.asarray(times, float)
    frequencies = np.asarray(frequencies, float)
    slopes = np.asarray(slopes, float)
    names = sorted(set(groups))
    if not (times.shape == frequencies.shape == slopes.shape == (len(groups),)):
        raise CharacteriseError("the start-up windows and their frequencies do not match")
    if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(slopes)):
        raise CharacteriseError("a start-up window frequency is not finite")
    if times.size < len(names) + 4:
        raise CharacteriseError(f"{times.size} windows are too few for the start-up fit")
    indicators = np.column_stack([[group == name for group in groups] for name in names])
    scale = float(np.mean(frequencies))

    def solve(tau):
        design = np.column_stack([indicators, slopes, np.exp(-(times - on) / tau)])
        solution = np.linalg.lstsq(design, frequencies - scale, rcond=None)[0]
        return solution, float(np.sqrt(np.mean((design @ solution - frequencies + scale) ** 2)))

    grid = np.geomspace(*TAU_RANGE, 241)
    residuals = [solve(tau)[1] for tau in grid]
    best = int(np.argmin(residuals))
    if best in (0, grid.size - 1):
        raise CharacteriseError(f"the start-up creep fits no time constant within "
                                f"{TAU_RANGE[0] * 1e9:g} to {TAU_RANGE[1] * 1e9:g} ns")
    low, high = np.log(grid[best - 1]), np.log(grid[best + 1])
    for _ in range(60):
        first, second = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if solve(np.exp(first))[1] < solve(np.exp(second))[1]:
            high = second
        else:
            low = first
    tau = float(np.exp((low + high) / 2))
    solution, rms = solve(tau)
    found = {name: scale + solution[index] for index, name in enumerate(names)}
    return found, float(solution[len(names)]), float(solution[-1]), tau, rms


def start_run(folder, vdd, chosen, vmid):
    """The deck that starts from rest (see start_schedule) and its figures:
    the fine probes and Kv referred to VMID with the start-up creep taken
    out, the creep itself, and the pushing at a held VCTRL."""
    kinds, codes, settle, window, supply = start_schedule(chosen, vmid)
    measured, vctrl, windows, columns, step_ms = dco_deck(
        folder, vdd, "start", codes, settle, window, start=0.0, preset=False, supply=supply)
    middles = np.array([(start + stop) / 2 for start, stop in windows])
    on = (dco.ENABLE_NS + dco.EDGE_NS / 2) * 1e-9

    # start-up windows once the swing has settled
    early = columns["time"] <= STARTUP_SPAN * 1e-9
    opened = settled_from(columns["time"][early], columns["p"][early], columns["n"][early],
                          STARTUP_WINDOW * 1e-9)
    used = [index for index, kind in enumerate(kinds)
            if kind != "push" and (kind != "start" or windows[index][0] >= opened
                                   + STARTUP_GUARD * 1e-9)]
    if sum(kinds[index] == "start" for index in used) < STARTUP_WINDOWS_MIN:
        raise CharacteriseError(f"the swing settles at {opened * 1e9:.1f} ns, too late for the "
                                f"start-up windows")

    # The DCO creeps for tens of nanoseconds after a start, by about
    # 0.2 MHz/ns at 20 ns (typical), so the probes are read against the
    # fitted creep. Every window is referred along Kv, and the Kv pair gets
    # its own centre, so that the curvature of the tuning curve does not
    # pass for creep.
    centres = {"start": "f64", "kv_low": "kv", "kv_high": "kv"}
    groups = [centres.get(kinds[index], kinds[index]) for index in used]
    slopes = [vctrl[index] - vmid for index in used]
    found, kv, amplitude, tau, rms = creep_fit(middles[used], measured[used], groups, slopes, on)

    push = kinds.index("push")
    expected = found["f64"] + kv * (vctrl[push] - vmid) + amplitude * np.exp(
        -(middles[push] - on) / tau)
    return {"f60": found["f60"], "f63": found["f63"], "f64": found["f64"], "kv": kv,
            "startup": amplitude, "startup_tau": tau, "creep_rms": rms,
            "push_held": (measured[push] - expected) / PUSH_DELTA,
            "swing_at": opened - on, "step_ms": step_ms}


def drift_temperature(temperature):
    """Temperature of the second run: DRIFT_STEP above the corner's, or
    below it from DRIFT_HOT up."""
    return temperature - DRIFT_STEP if temperature >= DRIFT_HOT else temperature + DRIFT_STEP


def drift_codes(chosen):
    """Sweep codes of the second run: the sweep up to the code nearest CHOSEN."""
    nearest = int(np.argmin(np.abs(np.array(COARSE_SWEEP) - chosen)))
    return COARSE_SWEEP[:nearest + 1]


def drift(swept, vctrl, vmid, warm, warm_vctrl, warm_vmid, kv, step):
    """Relative frequency change a kelvin at the last code of the second
    sweep, from two coarse sweeps STEP kelvin apart with the same timing,
    each referred along Kv to VCTRL at its own VMID, where the loop holds it."""
    swept, vctrl, warm, warm_vctrl = (np.asarray(values, float)
                                      for values in (swept, vctrl, warm, warm_vctrl))
    count = warm.size
    if not 0 < count == warm_vctrl.size <= min(swept.size, vctrl.size) or step == 0:
        raise CharacteriseError("the two coarse sweeps do not match")
    base = swept[:count] - kv * (vctrl[:count] - vmid)
    other = warm - kv * (warm_vctrl - warm_vmid)
    if not np.all(np.isfinite(other)) or not np.all(np.isfinite(base)):
        raise CharacteriseError("a coarse sweep frequency is not finite")
    return float((other[-1] - base[-1]) / base[-1] / step)


# ----------------------------------------------------------------------------
# Divider release
# ----------------------------------------------------------------------------

def release_time(folder, vdd):
    """Divider reset release to the first divided rising edge on the divider
    bench's chain deck, read from the columns that its wrdata line names.
    The deck is cut at CHAIN_STOP, because its full length costs some
    minutes and only the first edge is read."""
    text, cut = re.subn(r"^(\.tran\s+\S+\s+)\S+", rf"\g<1>{CHAIN_STOP:.6g}",
                        divider.chain_deck(folder, vdd), count=1, flags=re.M)
    if cut != 1:
        raise CharacteriseError("the divider chain deck holds no .tran line")
    saved = re.search(r"^wrdata\s+(\S+)\s+(.+)$", text, re.M)
    if not saved:
        raise CharacteriseError("the divider chain deck writes no waveform")
    names = [name.lower() for name in saved.group(2).split()]
    wanted = {"reset": "v(rst)", "clock": "v(ck)", "divided": "v(div)"}
    if any(name not in names for name in wanted.values()):
        raise CharacteriseError(f"the divider chain deck writes none of {sorted(wanted.values())}")
    spice.run(text, folder, "chain")
    columns = spice.read_wrdata(Path(folder) / saved.group(1), names)
    release, _, first = divider.first_edges(columns["time"], *(columns[wanted[key]] for key in
                                                               ("reset", "clock", "divided")),
                                            vdd / 2)
    return first - release


# ----------------------------------------------------------------------------
# Corner fit
# ----------------------------------------------------------------------------

def corner_fit(folder, vdd=None, temperature=None):
    """Every fit of the behavioural loop at the corner, measured on its
    transistors: the loop blocks' operating point, a coarse sweep at the
    corner's temperature and at the drift temperature, the deck that starts
    from rest, and the divider's chain. Returns the FIT_KEYS values, the
    chosen codes and the cost in time points, Newton iterations and CPU."""
    vdd = spice.corner_value("vdd") if vdd is None else vdd
    temperature = spice.corner_value("temp") if temperature is None else temperature
    folder = Path(folder)
    before = dict(spice.counts)
    cpu = spice_cpu()

    point, resistor = loop_point(folder, vdd)
    vmid = point["xloop.vmid"]
    raised, _ = loop_point(folder, vdd, supply=vdd + PUSH_DELTA, title="point_push")
    follows = (raised["xloop.vmid"] - vmid) / PUSH_DELTA
    warm_c = drift_temperature(temperature)
    warm_header = shifted_header(folder, warm_c)
    warm_point, _ = loop_point(folder, vdd, header=warm_header, title="point_drift")
    warm_vmid = warm_point["xloop.vmid"]

    swept, sweep_vctrl, _ = coarse_sweep(folder, vdd, vmid)
    chosen = choose_coarse(np.array(COARSE_SWEEP, float), swept)
    warm, warm_vctrl, _ = coarse_sweep(folder, vdd, warm_vmid, "sweep_drift", warm_header,
                                       drift_codes(chosen))

    start = start_run(folder, vdd, chosen, vmid)
    lsb = (start["f63"] - start["f60"]) / 3
    table = {"coarse": np.array(COARSE_SWEEP, float), "swept": swept, "chosen": chosen,
             "f64": start["f64"], "lsb_step": lsb,
             "msb_step": start["f64"] - start["f63"] + 3 * lsb, "kv": start["kv"]}
    codes = choose_codes(table)
    parameters = model_parameters(table, codes, probe_frequency(table, codes["fine"]), vmid)
    tc = drift(swept, sweep_vctrl, vmid, warm, warm_vctrl, warm_vmid, start["kv"],
               warm_c - temperature)

    release = release_time(folder, vdd)

    fit = {
        "fit_temp_c": temperature,
        "fit_vdd_v": vdd,
        "fit_f_base_ghz": parameters["f_base"] / 1e9,
        "fit_coarse_step_mhz": parameters["coarse_step"] / 1e6,
        "fit_lsb_step_mhz": parameters["lsb_step"] / 1e6,
        "fit_msb_step_mhz": parameters["msb_step"] / 1e6,
        "fit_kv_ghz_per_v": parameters["kv"] / 1e9,
        "fit_vmid_v": vmid,
        "fit_tc_ppm_per_k": tc * 1e6,
        "fit_startup_mhz": start["startup"] / 1e6,
        "fit_startup_ns": start["startup_tau"] * 1e9,
        "fit_release_ns": release * 1e9,
        "fit_iref_ua": reference_current(vmid, resistor) * 1e6,
        "fit_loop_resistor_kohm": resistor / 1e3,
        "fit_sampler_offset_ps": 0.0,
        "fit_push_mhz_per_v": (start["push_held"] + start["kv"] * follows) / 1e6,
    }
    return fit | {
        "coarse_chosen": codes["coarse"],
        "fine_chosen": codes["fine"],
        "ki": codes["ki"],
        "push_held_mhz_per_v": start["push_held"] / 1e6,
        "vmid_per_vdd": follows,
        "drift_temp_c": warm_c,
        "drift_coarse": drift_codes(chosen)[-1],
        "creep_rms_mhz": start["creep_rms"] / 1e6,
        "swing_settled_ns": start["swing_at"] * 1e9,
        "dco_step_ms": start["step_ms"],
        "fit_decks": spice.counts["decks"] - before["decks"],
        "fit_time_points": spice.counts["time_points"] - before["time_points"],
        "fit_newton_iterations": spice.counts["newton_iterations"] - before["newton_iterations"],
        "fit_cpu_s": spice_cpu() - cpu,
    }


def spice_cpu():
    """CPU seconds of the finished child processes (ngspice)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def print_fit(fit, stream=None):
    """The fit as name = value lines, FIT_KEYS first, then the codes and cost."""
    stream = sys.stdout if stream is None else stream
    missing = [key for key in FIT_KEYS if key not in fit or not np.isfinite(fit[key])]
    if missing:
        raise CharacteriseError(f"the corner fit has no finite {missing[0]}")
    print("# fit_*: blocks on transistors at this corner; fit_sampler_offset_ps is not "
          "measured and printed as 0", file=stream)
    for key in FIT_KEYS + [key for key in fit if key not in FIT_KEYS]:
        print(f"{key} = {fit[key]:.6g}", file=stream)


def main():
    folder = spice.workdir("characterise")
    print_fit(corner_fit(folder))
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "characterise")
