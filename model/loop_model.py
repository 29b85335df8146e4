# ----------------------------------------------------------------------------
# loop_model.py    Verilog-A model build and loop reads
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice    # noqa: E402
import trim_targets  # noqa: E402

OSDI_DIR = ROOT / "build" / "model"
SOURCES  = {"dco": ROOT / "model" / "dco.va",
            "pfd_pump": ROOT / "model" / "pfd_pump.va"}

KI_TARGET = trim_targets.KI_TARGET_HZ   # Hz a sample
LIMIT     = 10e-12            # lock band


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
# Integral gain and phase reads
# ----------------------------------------------------------------------------

def integral_gain(lsb_step, target=KI_TARGET):
    """Ki with 14 fractional bits, so that one sample moves the DCO by TARGET."""
    if lsb_step <= 0:
        raise LoopError(f"fine LSB step {lsb_step} Hz must be positive")
    return int(round(target / lsb_step * (1 << 14)))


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
