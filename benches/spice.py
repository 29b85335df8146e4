# ----------------------------------------------------------------------------
# spice.py    ngspice runs for the command benches
# ----------------------------------------------------------------------------
"""Run folders, headers and batch runs of ngspice for the ocotap benches.

Under signoff the header and the cell netlist come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it (make targets, development) a header is written
from the corner table of signoff/ocotap.limits.toml and the netlist is the
concatenation of the cells in ip/.
"""
import os
import re
import resource
import sys
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Run folder and inputs
# ----------------------------------------------------------------------------

def corner():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("OCOTAP_CORNER", "typical")


def workdir(name):
    """SIGNOFF_DIR under signoff, else build/work/NAME/CORNER."""
    if os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"])
    else:
        path = ROOT / "build" / "work" / name / corner()
    path.mkdir(parents=True, exist_ok=True)
    lines = ["set ngbehavior=hsa", "set num_threads=1"]
    lines += [f"osdi '{KIT}/libs.tech/ngspice/osdi/{f}'" for f in OSDI]
    (path / ".spiceinit").write_text("\n".join(lines) + "\n")
    return path


def _corner_table(name):
    limits = tomllib.loads((ROOT / "signoff/ocotap.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SimulationError(f"no corner named {name!r} in signoff/ocotap.limits.toml")


def header(folder):
    """Path of the corner header: signoff's, or one written here."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        if not Path(given).is_file():
            raise SimulationError(f"SIGNOFF_HEADER {given} is missing")
        return Path(given)
    entry = _corner_table(corner())
    process = entry["process"]
    res = entry.get("res", "typ")
    cap = entry.get("cap", "typ")
    hbt = entry.get("hbt", "typ")
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}.get(process, "dio_tt")
    text = [f"* {entry['name']} (written outside signoff)",
            f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
            f".lib {MODELS}/cornerMOShv.lib mos_{process}",
            f".lib {MODELS}/cornerRES.lib res_{res}",
            f".lib {MODELS}/cornerCAP.lib cap_{cap}",
            f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
            f".lib {MODELS}/cornerDIO.lib {dio}",
            f".temp {entry['temp']}",
            f".param vdd={entry['vdd']}"]
    text += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def netlist(folder, cells=None):
    """Path of the cell netlist: signoff's, or ip/CELL.spice concatenated."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        if not Path(given).is_file():
            raise SimulationError(f"SIGNOFF_NETLIST {given} is missing")
        return Path(given)
    if cells is None:
        cells = sorted(p.stem for p in (ROOT / "ip").glob("*.spice")
                       if p.stem not in ("line", "ocotap"))
    parts = []
    for cell in cells:
        source = ROOT / "ip" / f"{cell}.spice"
        if not source.is_file():
            raise SimulationError(f"cell {cell} has no schematic {source}")
        parts.append(source.read_text())
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def corner_value(name):
    """A corner figure (vdd, temp, line_scale) as the header gives it."""
    env = {"vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP", "line_scale": "SIGNOFF_LINE_SCALE"}
    if os.environ.get(env.get(name, "")):
        return float(os.environ[env[name]])
    entry = _corner_table(corner())
    if name in entry:
        return float(entry[name])
    return float(entry["params"][name])


# ----------------------------------------------------------------------------
# Batch run
# ----------------------------------------------------------------------------

_ERROR = re.compile(r"^(Error.*|ERROR.*|.*fatal error.*|.*Simulation interrupted.*|"
                    r".*simulation\(s\) aborted.*|.*Timestep too small.*|.*doAnalyses: .*|"
                    r".*mismatched XSPICE/co-simulator.*|.*Cannot open shared library.*)$", re.M)
_MEASURE_ERROR = re.compile(r"measure\s+(\w+)", re.I)
_MEASURE_FAILED = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\s.*failed", re.M | re.I)
_COUNTS = {"time_points": re.compile(r"^Accepted timepoints\s*=\s*([0-9]+)", re.M),
           "newton_iterations": re.compile(r"^Total iterations\s*=\s*([0-9]+)", re.M)}

# time points and Newton iterations of every deck run so far
counts = {"decks": 0, "time_points": 0, "newton_iterations": 0}


def with_usage(deck):
    """DECK with 'rusage all' as the last command of its last control block."""
    if re.search(r"^\s*rusage\s+all\s*$", deck, re.M | re.I):
        return deck
    ends = list(re.finditer(r"^\s*\.endc\s*$", deck, re.M | re.I))
    if not ends:
        raise SimulationError("the deck has no control block to print its usage from")
    at = ends[-1].start()
    return deck[:at] + "rusage all\n" + deck[at:]


def tally(log):
    """Add a log's time points and Newton iterations to counts. The figures
    are the last that the log prints, which cover the whole deck."""
    found = {}
    for name, pattern in _COUNTS.items():
        values = pattern.findall(log)
        if not values:
            raise SimulationError(f"the ngspice log prints no {name.replace('_', ' ')}")
        found[name] = int(values[-1])
    counts["decks"] += 1
    for name, value in found.items():
        counts[name] += value
    return found


def run(deck, folder, name="deck", may_fail=(), halted=False):
    """Write NAME.sp in FOLDER, run ngspice in batch and return its log.

    Raises SimulationError on a non-zero exit, an error line, or a failed
    measure whose name is not in may_fail. HALTED accepts the interruption
    that a met 'stop when' condition reports, and requires that it was met
    (a number asks for that many met conditions).
    """
    folder = Path(folder)
    source = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    source.write_text(with_usage(deck))
    result = subprocess.run(["ngspice", "-b", source.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {source} (see {log})")
    allowed = {m.lower() for m in may_fail}
    text = result.stdout
    if halted:
        stops = list(re.finditer(r"condition met: stop.*\n(doAnalyses: .*\n)?", text))
        if len(stops) != int(halted):
            raise SimulationError(f"{source}: {len(stops)} stop conditions met, {int(halted)} "
                                  f"expected (see {log})")
        for stop in reversed(stops):
            text = text[:stop.start()] + text[stop.end():]
    for match in _ERROR.finditer(text):
        measure = _MEASURE_ERROR.search(match.group(0))
        if measure and measure.group(1).lower() in allowed:
            continue
        raise SimulationError(f"{source}: {match.group(0).strip()} (see {log})")
    for match in _MEASURE_FAILED.finditer(text):
        if match.group(1).lower() not in allowed:
            raise SimulationError(f"{source}: measure {match.group(1)} failed (see {log})")
    tally(result.stdout)
    return result.stdout


def measures(log):
    """Measure results of a log, as name -> float."""
    found = {}
    for match in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", log, re.M):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale, as name -> array.

    The first column is the scale (time), then one column for each name.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"waveform file {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"waveform file {path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise SimulationError(f"waveform file {path} has {data.shape[1]} columns, "
                              f"expected {len(names) + 1}")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, index + 1]
    return columns


def print_counts():
    """The bench's cost in counts that do not vary with the machine, summed
    over its decks, and the CPU of its child processes."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"decks = {counts['decks']}")
    print(f"time_points = {counts['time_points']}")
    print(f"newton_iterations = {counts['newton_iterations']}")
    print(f"child_cpu_s = {used.ru_utime + used.ru_stime:.1f}")


def bench_main(main, name, errors=()):
    """Run a bench's main and print its counts; a failed simulation or
    measurement exits 1."""
    try:
        status = main()
    except (SimulationError, ValueError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    if status:
        sys.exit(status)
    print_counts()
