#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    Behavioural ocotap loop in ngspice with the logic
# ----------------------------------------------------------------------------
import argparse
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cosim    # noqa: E402
import measure  # noqa: E402
import spice    # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import fit      # noqa: E402

OSDI_DIR = ROOT / "build" / "model"
SOURCES  = {"dco": ROOT / "model" / "dco.va",
            "pfd_pump": ROOT / "model" / "pfd_pump.va"}

# ----------------------------------------------------------------------------
# Loop numbers (architecture, section 4)
# ----------------------------------------------------------------------------
DCO = {
    "f_base":      6.804e9,     # 7.5 GHz at coarse 32, fine 64, VCTRL 0.6 V
    "coarse_step": 20e6,
    "lsb_step":    0.9e6,
    "msb_step":    3.5e6,
    "kv":          0.39e9,
    "kv2":         0.0,
}

REF_PERIOD  = 4e-9
REF_EDGE    = 30e-12          # 0 to 100 % ramp
FIRST_EDGE  = 2e-9            # first REF mid crossing
DCO_START   = 0.5e-9          # middle of the DCO enable ramp
REF_OHM     = 100
RATIO       = 30
ICP         = 300e-6
R_LOOP      = 8e3
C_RIPPLE    = 0.5e-12
VMID        = 0.6
KI_TARGET   = 8e3             # Hz a sample
LIMIT       = 10e-12          # lock band
LOCK_CYCLES = 25
TAIL_WINDOW = 100e-9

PROBES = ["PHASE", "VCTRL", "FINECODE", "REF", "DIVP"]


class LoopError(spice.SimulationError):
    pass


# ----------------------------------------------------------------------------
# Model build
# ----------------------------------------------------------------------------

def build(names=("dco", "pfd_pump"), folder=OSDI_DIR):
    """Compile model/NAME.va to FOLDER/NAME.osdi where stale; return the paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    built = {}
    for name in names:
        source = SOURCES[name]
        if not source.is_file():
            raise LoopError(f"Verilog-A source {source} is missing")
        target = folder / f"{name}.osdi"
        if not target.is_file() or target.stat().st_mtime < source.stat().st_mtime:
            result = subprocess.run(["openvaf", str(source), "-o", str(target)],
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            if result.returncode != 0 or not target.is_file():
                raise LoopError(f"openvaf failed on {source}:\n{result.stdout}")
        built[name] = target
    return built


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def integral_gain(lsb_step, target=KI_TARGET):
    """Ki with 14 fractional bits, so that one sample moves the DCO by TARGET."""
    if lsb_step <= 0:
        raise LoopError(f"fine LSB step {lsb_step} Hz must be positive")
    return int(round(target / lsb_step * (1 << 14)))


def code_lines(prefix, count):
    return [f"{prefix}{bit}" for bit in range(count)]


def fine_code_source(vdd):
    lsb = " + ".join(f"u(v({line})-{vdd / 2:g})" for line in code_lines("FINE_LSB", 3))
    msb = " + ".join(f"u(v({line})-{vdd / 2:g})" for line in code_lines("FINE_MSB", 31))
    return [f"BFINE FINECODE 0 V = {lsb}", f"+ + 4 * ({msb})"]


def deck(osdi, vvp, vdd, temperature, dco, phase_step, stop, step):
    """Deck text of the loop. PHASE_STEP > 0 makes the divided edge start late."""
    # The DCO starts once the logic has driven its preset codes, and its phase
    # counts from the middle of the enable ramp.
    phase0 = (1 - (FIRST_EDGE + phase_step - DCO_START) / REF_PERIOD) % 1.0
    ports = (["VCTRL", "DCO_ON"] + code_lines("COARSE", 6) + code_lines("FINE_LSB", 3)
             + code_lines("FINE_MSB", 31) + ["PHASE", "DIVP", "DIVN"])
    dco_line = [f"NDCO {' '.join(ports[:8])}"]
    dco_line += [f"+ {' '.join(ports[start:start + 8])}" for start in range(8, len(ports), 8)]
    dco_line += ["+ dco"]
    parameters = " ".join(f"{key}={value:.6g}" for key, value in dco.items())

    lines = [
        "ocotap behavioural loop", "",
        ".control",
        f"pre_osdi {osdi['dco']}",
        f"pre_osdi {osdi['pfd_pump']}",
        ".endc", "",
        "* ---------------------------------------------------------------------------",
        "* Reference and supplies",
        "* ---------------------------------------------------------------------------",
        f"VREF  REFS   0 PULSE(0 {vdd} {FIRST_EDGE - REF_EDGE / 2:.6g} {REF_EDGE:.4g} "
        f"{REF_EDGE:.4g} {REF_PERIOD / 2 - REF_EDGE:.6g} {REF_PERIOD:.6g})",
        f"RREF  REFS   REF {REF_OHM}",
        f"VEN   EN     0 PWL(0 0 1n 0 1.05n {vdd})",
        "VSTBY STBY   0 0",
        f"VON   DCO_ON 0 PWL(0 0 {DCO_START - 10e-12:.6g} 0 {DCO_START + 10e-12:.6g} {vdd})",
        f"VMID  VMID   0 {VMID}", "",
        "* ---------------------------------------------------------------------------",
        "* DCO and divider",
        "* ---------------------------------------------------------------------------",
        f".model dco dco_model {parameters}",
        f"+ phase0={phase0:.9f} ratio={RATIO} vdd={vdd} vmid={VMID}",
    ] + dco_line + [
        "RDIV  DIVP   DIVCLK 100", "",
        "* ---------------------------------------------------------------------------",
        "* Detector, pump and loop filter",
        "* ---------------------------------------------------------------------------",
        f".model pump pfd_pump icp={ICP:.4g} vdd={vdd}",
        f".model bang bb_sampler vdd={vdd}",
        "NPFD  REF DIVP PUMP_EN VCTRL pump",
        "NBB   REF DIVP EARLY1 EARLY0 bang",
        f"RLOOP VCTRL  VMID {R_LOOP:.6g}",
        f"CRIP  VCTRL  0 {C_RIPPLE:.4g}", "",
        "* ---------------------------------------------------------------------------",
        "* Logic",
        "* ---------------------------------------------------------------------------",
    ]
    lines += cosim.instance(vvp, vdd)
    lines += ["", "* fine code probe"] + fine_code_source(vdd)
    lines += [
        "",
        f".temp {temperature:g}",
        f".tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        ".options method=trap",
        "",
        ".control",
        "set wr_singlescale",
        "set numdgt=12",
        "run",
        "wrdata loop.txt " + " ".join(f"v({probe})" for probe in PROBES),
        ".endc",
        ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------------

def reference_edges(stop):
    count = int(np.floor((stop - FIRST_EDGE) / REF_PERIOD)) + 1
    return FIRST_EDGE + REF_PERIOD * np.arange(count)


def phase_error(time, phase, edges):
    """Divided edge minus reference edge from the phase node, positive when late.

    The phase (in divided cycles) is read at each reference edge, and its
    distance to the nearest whole cycle is turned into time with the local
    divided frequency.
    """
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.shape != phase.shape or time.size < 3:
        raise LoopError("phase waveform is missing or garbled")
    if not np.all(np.isfinite(phase)) or np.any(np.diff(time) <= 0):
        raise LoopError("phase waveform is not finite or its time does not rise")
    if edges.size == 0 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise LoopError("reference edges lie outside the waveform")
    at_edge = np.interp(edges, time, phase)
    index = np.clip(np.searchsorted(time, edges), 1, time.size - 1)
    span = np.maximum(index - 1, 0), np.minimum(index + 1, time.size - 1)
    rate = (phase[span[1]] - phase[span[0]]) / (time[span[1]] - time[span[0]])
    if np.any(rate <= 0):
        raise LoopError("the divided phase does not advance at a reference edge")
    return (np.round(at_edge) - at_edge) / rate


def distinct_times(columns):
    """Columns with repeated time points dropped, keeping the last of each.

    XSPICE event iterations can write one time point several times.
    """
    time = np.asarray(columns["time"], dtype=float)
    if np.any(np.diff(time) < 0):
        raise LoopError("waveform time runs backwards")
    keep = np.append(np.diff(time) > 0, True)
    return {name: np.asarray(values)[keep] for name, values in columns.items()}


def settle_time(edges, errors, limit=LIMIT):
    """First edge after which every error stays within the limit, else nan."""
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if outside.size == 0:
        return float(edges[0])
    if outside[-1] == errors.size - 1:
        return float("nan")
    return float(edges[outside[-1] + 1])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(folder=None, dco=None, phase_step=50e-12, offset=0.0, stop=600e-9, step=2e-12, ki=None):
    """Build, run and measure the loop. Returns the figures and the per-cycle table.

    OFFSET (Hz) moves the DCO away from 7.5 GHz at the preset codes, as a
    band or fine preset that is off would.
    """
    folder = Path(folder) if folder else spice.workdir("model_loop")
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").is_file():
        raise LoopError(f"run folder {folder} has no .spiceinit")
    dco = dict(DCO if dco is None else dco)
    missing = set(DCO) - set(dco)
    if missing:
        raise LoopError(f"DCO parameters missing: {sorted(missing)}")
    dco = {name: float(dco[name]) for name in DCO}
    dco["f_base"] += offset
    vdd = spice.corner_value("vdd")
    ki = integral_gain(dco["lsb_step"]) if ki is None else ki

    osdi = build()
    vvp = cosim.build(folder / "logic", ki=ki)
    (folder / "loop.txt").unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = deck(osdi, vvp, vdd, spice.corner_value("temp"), dco, phase_step, stop, step)
    log = spice.run(text, folder, "loop")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cosim.check_log(log)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    columns = distinct_times(spice.read_wrdata(folder / "loop.txt", PROBES))
    time = columns["time"]
    edges = reference_edges(time[-1])
    errors = phase_error(time, columns["PHASE"], edges)

    # cross-check on the waveforms
    ref_rise = measure.crossings(time, columns["REF"], vdd / 2, "rise")
    div_rise = measure.crossings(time, columns["DIVP"], vdd / 2, "rise")
    checked_at, checked = measure.phase_error(ref_rise, div_rise)
    matched = np.interp(checked_at, edges, errors)

    fine = np.interp(edges, time, columns["FINECODE"])
    vctrl = np.interp(edges, time, columns["VCTRL"])
    tail = edges >= edges[-1] - TAIL_WINDOW
    table = np.column_stack([edges, errors, fine, vctrl])
    np.savetxt(folder / "phase_error.csv", np.column_stack(
        [edges * 1e9, errors * 1e12, fine, vctrl]), delimiter=",",
        header="time_ns,error_ps,fine_code,vctrl_v", comments="", fmt="%.6f")

    # Settling counts from the first reference edge, which already sees the
    # phase step. The pump is enabled by the logic about 15 ns later.
    figures = {
        "locked":          measure.settled(errors, LIMIT, LOCK_CYCLES),
        "residual_ps":     float(np.max(np.abs(errors[tail]))) * 1e12,
        "settle_ns":       (settle_time(edges, errors) - FIRST_EDGE) * 1e9,
        "limit_cycle_rms_ps": float(np.sqrt(np.mean(errors[tail] ** 2))) * 1e12,
        "mean_error_ps":   float(np.mean(errors[tail])) * 1e12,
        "edge_check_ps":   float(np.max(np.abs(checked - matched))) * 1e12,
        "fine_code_end":   float(fine[-1]),
        "vctrl_end":       float(vctrl[-1]),
        "ki":              ki,
        "cpu_seconds":     cpu,
    }
    return figures, table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the behavioural ocotap loop.")
    parser.add_argument("--stop-ns", type=float, default=600)
    parser.add_argument("--step-ps", type=float, default=2)
    parser.add_argument("--phase-step-ps", type=float, default=50)
    parser.add_argument("--offset-mhz", type=float, default=0)
    parser.add_argument("--name", default="model_loop")
    parser.add_argument("--table", help="DCO code table (CSV) to fit the model to")
    parser.add_argument("--build-only", action="store_true")
    args = parser.parse_args(argv)
    if args.build_only:
        for name, path in build().items():
            print(f"{name} = {path}")
        return 0
    dco = fit.fit(fit.read_table(args.table)) if args.table else None
    figures, _ = run(spice.workdir(args.name), dco=dco, phase_step=args.phase_step_ps * 1e-12,
                     offset=args.offset_mhz * 1e6, stop=args.stop_ns * 1e-9,
                     step=args.step_ps * 1e-12)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if figures["locked"] else 1


if __name__ == "__main__":
    sys.exit(main())
