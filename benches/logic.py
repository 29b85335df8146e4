#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    Self-checking logic bench around the event-level loop
# ----------------------------------------------------------------------------
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import trim_targets  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "benches" / "logic_model.sv"
TESTBENCH = ROOT / "benches" / "logic_tb.sv"
RESET_TB = ROOT / "tests" / "rtl" / "reset_tb.sv"
FITS = ROOT / "tests" / "cases"
CORNERS = ("typical", "slow", "fast")

FIT_KEYS = (
    "fit_temp_c", "fit_vdd_v", "fit_f_base_ghz", "fit_coarse_step_mhz", "fit_lsb_step_mhz",
    "fit_msb_step_mhz", "fit_kv_ghz_per_v", "fit_vmid_v", "fit_tc_ppm_per_k", "fit_startup_mhz",
    "fit_startup_ns", "fit_release_ns", "fit_iref_ua", "fit_loop_resistor_kohm",
    "fit_sampler_offset_ps", "fit_push_mhz_per_v")

# ----------------------------------------------------------------------------
# Loop constants
# ----------------------------------------------------------------------------
REF_NS             = 4.0
CLK125_NS          = 8.0
TARGET_GHZ         = 7.5
FINE_MIDDLE        = 64
LONG_WINDOW        = 16384                # reference cycles
COUNT_MHZ          = 1e3 * TARGET_GHZ / LONG_WINDOW
BAND_LIMIT         = 64                   # counts of a long window
BAND_SLACK         = 1.5                  # counts, truncation of two windows
GAIN_GHZ           = trim_targets.GAIN_GHZ
GAIN_TOLERANCE     = 0.10
KI_TOLERANCE       = 0.02
KI_UNIT_HZ         = 125.0
KI_TARGET          = trim_targets.KI_TARGET
FRACTION_BITS      = 14
LOCK_WINDOW        = 9                    # log2 of samples, reset value
EXIT_MASK_NS       = 125 * CLK125_NS
RELEASE_LIMIT      = 0.3                  # ns from a reference edge
PHASE_LIMIT_PS     = 50.0                 # a locked loop's largest compare error
WRONG_BAND_MHZ     = 120.0
NO_BAND_MARGIN_MHZ = 40.0
FLAG_SLACK_NS      = 32 * CLK125_NS       # window alignment and the flag's own flops
FINE_MARGIN        = 4
SKIP_KI_SCALE      = trim_targets.KI_SKIP_SCALE
BOUNDARY_CODES     = 3                    # fine codes the target crosses
BOUNDARY_RAMP_US   = 40.0
HOLD_WINDOWS       = 3
HOLD_MIN_NS        = 20000.0
LOCK_WINDOWS_MAX   = 3.5                  # settled loop, windows of 2^12
DRIFT_K            = 20.0
RELOCK_NS          = 1000.0                # standby exit to relock
RELOCK_DRIFT_NS    = 2000.0                # the same after a 20 C drift
DRIFT_RAMP_US      = 10.0
RESTART_SEARCH_NS  = 12000.0
STANDBY_POINTS     = ("search", "neighbour", "gain", "integral")


class LogicError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def load_fit(path):
    """Fit keys of a model_fit TOML file, as floats."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"fit file {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LogicError(f"fit file {path} is garbled: {error}") from error
    fit = {}
    for key in FIT_KEYS:
        if key not in table:
            raise LogicError(f"fit file {path} has no {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LogicError(f"fit file {path}: {key} = {value!r} is not a number")
        fit[key] = float(value)
    if fit["fit_startup_ns"] <= 0 or fit["fit_f_base_ghz"] <= 0 or fit["fit_release_ns"] < 0:
        raise LogicError(f"fit file {path} holds an impossible value")
    return fit


def corner_fit(corner):
    return load_fit(FITS / f"model_fit_{corner}.toml")


def dco_ghz(fit, coarse, fine, vctrl_offset=0.0):
    """Frequency of the fitted DCO at its fit temperature and supply."""
    return (fit["fit_f_base_ghz"]
            + 1e-3 * (fit["fit_coarse_step_mhz"] * coarse + fit["fit_lsb_step_mhz"] * (fine % 4)
                      + fit["fit_msb_step_mhz"] * (fine // 4))
            + fit["fit_kv_ghz_per_v"] * vctrl_offset)


def shifted(fit, mhz):
    """The same fit with every code MHZ higher."""
    return fit | {"fit_f_base_ghz": fit["fit_f_base_ghz"] + 1e-3 * mhz}


def band_misses(fit):
    """Distance of each coarse code from the target at fine code 64, MHz."""
    return [abs(dco_ghz(fit, band, FINE_MIDDLE) - TARGET_GHZ) * 1e3 for band in range(64)]


def best_bands(fit):
    """Bands that the band search may rightly keep: the nearest, and any
    other within the count resolution of it."""
    misses = band_misses(fit)
    best = min(misses)
    if best > BAND_LIMIT * COUNT_MHZ:
        return []
    return [band for band, miss in enumerate(misses) if miss <= best + BAND_SLACK * COUNT_MHZ]


def gain_ghz(fit, icp):
    """Kv Icp R of the fitted pump and varactor at an ICP code."""
    return fit["fit_kv_ghz_per_v"] * (7.5 + icp) * fit["fit_iref_ua"] * fit["fit_loop_resistor_kohm"] * 1e-3


def ideal_ki(fit, ki_target=KI_TARGET):
    """Ki that moves the DCO by ki_target 125 Hz a sample, at the mean
    step of a fine code between codes 32 and 96."""
    code_mhz = fit["fit_msb_step_mhz"] / 4
    return ki_target * KI_UNIT_HZ * 1e-6 * (1 << FRACTION_BITS) / code_mhz


def skipped_ki(ki_target):
    """Ki of skipped trims, ki_target 146 / 64 rounded as the logic rounds."""
    return (ki_target * SKIP_KI_SCALE + 32) >> 6


def relative_error(value, target):
    if target == 0:
        raise LogicError("relative error against a zero target")
    return value / target - 1.0


# ----------------------------------------------------------------------------
# Trace
# ----------------------------------------------------------------------------

_EVENT = re.compile(r"^@ (-?[0-9.]+) (\w+)(?: (.*))?$")


@dataclass
class Trace:
    """Events of a testbench run, by signal, in time order."""
    events: dict = field(default_factory=dict)
    snapshots: dict = field(default_factory=dict)
    violations: list = field(default_factory=list)
    end: float = None

    def changes(self, signal):
        return self.events.get(signal, [])

    def value_at(self, signal, time, default=None):
        value = default
        for moment, level in self.changes(signal):
            if moment > time:
                break
            value = level
        return value

    def times(self, signal, value, start=-math.inf, stop=math.inf):
        return [moment for moment, level in self.changes(signal)
                if level == value and start <= moment <= stop]

    def first(self, signal, value, start=-math.inf, stop=math.inf):
        found = self.times(signal, value, start, stop)
        return found[0] if found else None

    def held(self, signal, value, start, stop):
        """True when SIGNAL equals VALUE over the whole of [start, stop]."""
        if self.value_at(signal, start) != value:
            return False
        return all(level == value for moment, level in self.changes(signal) if start < moment <= stop)

    def values(self, signal, start=-math.inf, stop=math.inf):
        """Every value SIGNAL takes over [start, stop], its value at start included."""
        found = [self.value_at(signal, start)]
        found += [level for moment, level in self.changes(signal) if start < moment <= stop]
        return [value for value in found if value is not None]

    def snapshot(self, label):
        if label not in self.snapshots:
            raise LogicError(f"the run printed no {label} snapshot")
        return self.snapshots[label]


def _number(text):
    try:
        return int(text)
    except ValueError:
        return float(text)


def parse_trace(text):
    """Trace of a testbench's output. Lines other than events are ignored,
    but an event line that cannot be read is an error."""
    trace = Trace()
    for line in text.splitlines():
        match = _EVENT.match(line.strip())
        if not match:
            continue
        time, name, rest = float(match.group(1)), match.group(2), match.group(3) or ""
        if name == "violation":
            trace.violations.append((time, rest))
        elif name == "end":
            trace.end = time
        elif name == "snapshot":
            words = rest.split()
            if not words or len(words) % 2 != 1:
                raise LogicError(f"snapshot line unreadable: {line}")
            try:
                values = {key: _number(value) for key, value in zip(words[1::2], words[2::2])}
            except ValueError as error:
                raise LogicError(f"snapshot line unreadable: {line}") from error
            trace.snapshots[words[0]] = values | {"time": time}
        else:
            try:
                value = _number(rest)
            except ValueError:
                value = rest
            trace.events.setdefault(name, []).append((time, value))
    for name, changes in trace.events.items():
        if any(later[0] < earlier[0] for earlier, later in zip(changes, changes[1:])):
            raise LogicError(f"events of {name} are out of time order")
    return trace


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

@dataclass
class Verdict:
    name: str
    figures: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)

    def check(self, condition, miss):
        if not condition:
            self.misses.append(miss)
        return condition

    @property
    def passed(self):
        return not self.misses

    def line(self):
        shown = ", ".join(f"{key} {_shown(value)}" for key, value in self.figures.items())
        result = "pass" if self.passed else "FAIL"
        text = f"case {self.name}: {result}"
        if shown:
            text += f" ({shown})"
        if self.misses:
            text += " -- " + "; ".join(self.misses)
        return text


def _shown(value):
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def common_checks(verdict, trace):
    """Checks that every run must pass: a finished run and no model violation."""
    verdict.check(trace.end is not None, "the run did not reach its end")
    verdict.figures["violations"] = len(trace.violations)
    verdict.check(not trace.violations,
                  "model saw " + "; ".join(f"{text} at {time:.1f} ns"
                                           for time, text in trace.violations[:3]))


def judge_calibration(verdict, trace, fit, label="held"):
    """Band, trims, lock reached and held, from the run's snapshots."""
    held = trace.snapshot(label)
    bands = best_bands(fit)
    verdict.figures["band"] = held["coarse"]
    verdict.figures["best_band"] = "/".join(str(band) for band in bands) or "none"
    verdict.check(held["coarse"] in bands, f"band {held['coarse']} is not the fit's best {bands}")

    gain = gain_ghz(fit, held["icp"])
    verdict.figures["icp"] = held["icp"]
    verdict.figures["kv_icp_r_ghz"] = gain
    verdict.check(abs(relative_error(gain, GAIN_GHZ)) <= GAIN_TOLERANCE,
                  f"Kv Icp R {gain:.3f} GHz is more than 10% from {GAIN_GHZ}")

    ideal = ideal_ki(fit)
    verdict.figures["ki"] = held["ki"]
    verdict.figures["ki_ideal"] = ideal
    verdict.check(abs(relative_error(held["ki"], ideal)) <= KI_TOLERANCE,
                  f"Ki {held['ki']} is more than 2% from {ideal:.1f}")
    locked = judge_lock_held(verdict, trace, label)

    # a start-up that ends in lock never asserts loss of lock on its way
    if locked is not None:
        early = trace.times("loss_of_lock", 1, stop=locked)
        verdict.figures["loss_before_lock"] = len(early)
        verdict.check(not early, f"loss of lock asserted at {early[0] / 1e3:.2f} us, before the first lock"
                      if early else "")


def judge_lock_held(verdict, trace, label="held"):
    """Lock asserted, then never dropped and no loss of lock until LABEL,
    with the loop's own phase error small over the hold."""
    locked = trace.first("lock", 1)
    if not verdict.check(locked is not None, "lock never asserted"):
        return None
    held = trace.snapshot(label)
    verdict.figures["lock_us"] = locked / 1e3
    verdict.figures["held_us"] = (held["time"] - locked) / 1e3
    verdict.check(trace.held("lock", 1, locked, held["time"]), "lock dropped after it was asserted")
    verdict.check(not trace.times("loss_of_lock", 1, locked, held["time"]),
                  "loss of lock asserted after lock")
    verdict.figures["phase_peak_ps"] = held["peak_ps"]
    verdict.check(held["compares"] > 0 and held["peak_ps"] <= PHASE_LIMIT_PS,
                  f"the loop's phase error reached {held['peak_ps']:.1f} ps while locked")
    return locked


def settle_time(trace, start, stop, tolerance=1):
    """Time (ns) after START from which the fine code stays within TOLERANCE
    codes of its value at STOP."""
    final = trace.value_at("fine", stop)
    if final is None:
        raise LogicError("no fine code in the trace")
    settled = start
    outside = abs(trace.value_at("fine", start, final) - final) > tolerance
    for time, code in trace.changes("fine"):
        if start < time <= stop:
            if abs(code - final) > tolerance:
                outside = True
            elif outside:
                outside = False
                settled = time
    return settled - start


def release_errors(trace, start=-math.inf, stop=math.inf):
    return [error for time, error in trace.changes("release_edge") if start <= time <= stop]


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

def _tool(name):
    from shutil import which
    path = which(name)
    if path is None:
        raise LogicError(f"{name} is not on the PATH")
    return path


def sources():
    files = list(cosim.RTL) + [MODEL]
    for source in files:
        if not Path(source).is_file():
            raise LogicError(f"source {source} is missing")
    return files


def build(folder, rtl=None):
    """Compile the logic, the model and the testbench into FOLDER."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "logic_tb.vvp"
    output.unlink(missing_ok=True)
    files = list(rtl) + [MODEL] if rtl else sources()
    if not TESTBENCH.is_file():
        raise LogicError(f"testbench {TESTBENCH} is missing")
    command = [_tool("iverilog"), "-g2012", "-s", "logic_tb", "-o", str(output)]
    command += [str(source) for source in files] + [str(TESTBENCH)]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(result.stdout)
    if result.returncode != 0 or not output.is_file():
        raise LogicError(f"iverilog failed:\n{result.stdout[-3000:]}")
    return output


def plusargs(fit, **values):
    missing = [key for key in FIT_KEYS if key not in fit]
    if missing:
        raise LogicError(f"the fit has no {', '.join(missing)}")
    arguments = [f"+{key}={fit[key]:.9g}" for key in FIT_KEYS]
    arguments += [f"+{key}={value}" for key, value in values.items()]
    return arguments


def simulate(vvp, folder, name, fit, **values):
    """Run one case and return its trace; a crash or a fatal model error raises."""
    folder = Path(folder)
    log = folder / f"{name}.log"
    command = [_tool("vvp"), "-n", str(vvp)] + plusargs(fit, case=values.pop("case", name), **values)
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise LogicError(f"vvp exited {result.returncode} on {name}: {result.stdout[-500:]}")
    if "model error" in result.stdout:
        raise LogicError(f"{name}: " + re.search(r"model error.*", result.stdout).group(0))
    return parse_trace(result.stdout)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# A run is one testbench sequence, and some runs carry on from a calibrated
# loop to judge further cases, because a calibration takes some 460 us of
# simulated time. Each case returns its verdicts.

# simulated time of each run, ns, the bench's cost in a count that does not
# depend on the machine
SIMULATED = {}


def run(vvp, folder, name, fit, names, **values):
    """Simulate NAME and return its trace and one fresh verdict a case name."""
    verdicts = [Verdict(case) for case in names]
    trace = simulate(vvp, folder, name, fit, **values)
    SIMULATED[name] = trace.end or 0.0
    for verdict in verdicts:
        common_checks(verdict, trace)
    return trace, verdicts


def judge_sequence(verdict, trace):
    """Bias settle, DCO start and the aligned release of a start from enable."""
    enabled = trace.first("enable", 1)
    started = trace.first("dco_enable", 1)
    released = trace.first("divider_reset", 0, started) if started is not None else None
    if not verdict.check(None not in (enabled, started, released), "the DCO never started"):
        return
    verdict.figures["dco_start_us"] = (started - enabled) / 1e3
    verdict.check(started - enabled >= 2000.0, "DCO enabled before the 2 us bias settle")
    verdict.check(190.0 <= released - started <= 260.0,
                  f"divider released {released - started:.0f} ns after the DCO start, not 200 ns")
    errors = release_errors(trace, released)
    if verdict.check(bool(errors), "no divided edge after the release"):
        verdict.figures["release_error_ns"] = errors[0]
        verdict.check(abs(errors[0]) <= RELEASE_LIMIT,
                      f"first divided edge {errors[0]:.3f} ns from a reference edge")


def case_calibration(vvp, folder, corner):
    fit = corner_fit(corner)
    trace, (verdict,) = run(vvp, folder, f"calibration_{corner}", fit, [f"calibration_{corner}"],
                            case="calibration")
    judge_calibration(verdict, trace, fit)
    judge_sequence(verdict, trace)
    return [verdict]


def case_typical(vvp, folder):
    """Calibration at typical, then the target moved across fine codes
    (code_boundary), then standby and exit (standby_exit)."""
    fit = corner_fit("typical")
    code_mhz = fit["fit_msb_step_mhz"] / 4
    kelvin = BOUNDARY_CODES * code_mhz / abs(fit["fit_tc_ppm_per_k"] * 1e-6 * TARGET_GHZ * 1e3)
    trace, (calibration, boundary, standby) = run(
        vvp, folder, "typical", fit, ["calibration_typical", "code_boundary", "standby_exit"],
        case="typical", a=f"{fit['fit_temp_c'] + kelvin:.4f}", b=f"{BOUNDARY_RAMP_US:.1f}")
    judge_calibration(calibration, trace, fit)
    judge_sequence(calibration, trace)
    judge_boundary(boundary, trace)
    judge_standby_exit(standby, trace)
    return [calibration, boundary, standby]


def judge_boundary(verdict, trace):
    start, ramped, held = (trace.snapshot(label) for label in ("held", "ramped", "boundary_held"))
    codes = trace.values("fine", start["time"], held["time"])
    verdict.figures["fine_codes"] = f"{min(codes)}..{max(codes)}" if codes else "none"
    verdict.check(bool(codes) and max(codes) - min(codes) >= BOUNDARY_CODES,
                  f"the target crossed fewer than {BOUNDARY_CODES} code boundaries")
    verdict.check(start["lock"] == 1 and trace.held("lock", 1, start["time"], held["time"]),
                  "lock dropped while the target moved")
    verdict.check(not trace.times("loss_of_lock", 1, start["time"], held["time"]),
                  "loss of lock while the target moved")
    peak = max(ramped["peak_ps"], held["peak_ps"])
    verdict.figures["phase_peak_ps"] = peak
    verdict.check(peak <= PHASE_LIMIT_PS, f"phase error {peak:.1f} ps while the target moved")


def judge_standby_exit(verdict, trace):
    before, inside = trace.snapshot("boundary_held"), trace.snapshot("inside")
    resumed, after = trace.snapshot("resumed"), trace.snapshot("after")
    entered = trace.first("standby", 1)
    left = trace.first("standby", 0, start=entered) if entered is not None else None
    if not verdict.check(left is not None, "standby never ran"):
        return

    # blocks off and flags low in standby
    verdict.check(inside["dco"] == 0 and inside["pump"] == 0 and inside["lock"] == 0
                  and inside["loss"] == 0, "standby left a block on or a flag high")
    verdict.check(trace.value_at("divider_reset", inside["time"]) == 1, "divider not reset in standby")

    # Codes held through standby and back at the pump's restart. The fine
    # lines dither one code above the accumulator's code outside standby, so
    # the code is taken from the accumulator and the lines are checked
    # against it.
    codes = [snapshot["accumulator"] >> FRACTION_BITS for snapshot in (before, inside, resumed)]
    for key in ("coarse", "icp", "ki"):
        verdict.check(before[key] == inside[key] == resumed[key],
                      f"{key} {before[key]} before standby, {inside[key]} inside, {resumed[key]} after")
    verdict.check(codes[0] == codes[1] == codes[2],
                  f"fine {codes[0]} before standby, {codes[1]} inside, {codes[2]} after")
    for code, snapshot in zip(codes, (before, inside, resumed)):
        verdict.check(code <= snapshot["fine"] <= code + 1,
                      f"fine lines {snapshot['fine']} with the accumulator at code {code}")
    verdict.check(after["ki"] == before["ki"], f"Ki {after['ki']} after relock, {before['ki']} before")

    # aligned release
    errors = release_errors(trace, left)
    if verdict.check(bool(errors), "no divided edge after the exit"):
        verdict.figures["release_error_ns"] = errors[0]
        verdict.check(abs(errors[0]) <= RELEASE_LIMIT,
                      f"first divided edge {errors[0]:.3f} ns from a reference edge")

    # flags masked for 1 us, then lock again and held
    early = [time for time in trace.times("lock", 1, left) + trace.times("loss_of_lock", 1, left)
             if time < left + EXIT_MASK_NS]
    verdict.check(not early, "a flag rose within 1 us of the exit")
    relocked = trace.first("lock", 1, left)
    if verdict.check(relocked is not None, "no lock after the exit"):
        verdict.figures["relock_flag_us"] = (relocked - left) / 1e3
        verdict.check(trace.held("lock", 1, relocked, after["time"]), "lock dropped after the relock")
    verdict.check(not trace.times("loss_of_lock", 1, left), "loss of lock after the exit")
    verdict.figures["phase_peak_ps"] = after["peak_ps"]
    verdict.check(after["peak_ps"] <= PHASE_LIMIT_PS,
                  f"phase error {after['peak_ps']:.1f} ps after the relock")
    settle = settle_time(trace, resumed["time"], after["time"])
    verdict.figures["fine_settle_us"] = settle / 1e3
    verdict.check(settle <= RELOCK_NS, f"fine code settled {settle / 1e3:.2f} us after the exit")


def case_no_band(vvp, folder):
    fit = corner_fit("typical")
    bands = best_bands(fit)
    if not bands:
        raise LogicError("the typical fit reaches no band, so it cannot restore one")
    top = dco_ghz(fit, 63, FINE_MIDDLE)
    below = (TARGET_GHZ - top) * 1e3 - NO_BAND_MARGIN_MHZ
    trace, (verdict,) = run(vvp, folder, "no_band", fit, ["no_band"], band=bands[0], a=f"{below:.4f}")
    failed, standby, before = (trace.snapshot(label) for label in ("fail", "standby", "before_restart"))
    off = trace.snapshot("off")
    verdict.figures["fail_us"] = failed["time"] / 1e3
    verdict.check(failed["loss"] == 1 and failed["lock"] == 0, "no fail state after the band search")
    verdict.check(trace.first("lock", 1, stop=off["time"]) is None, "lock asserted with no band")
    # enable falls at the last snapshot's time
    last = before["time"] - REF_NS
    verdict.check(trace.held("loss_of_lock", 1, failed["time"], last), "loss of lock dropped in the fail state")
    verdict.check(trace.held("pump_enable", 0, failed["time"], last), "pump on in the fail state")
    verdict.check(trace.held("dco_enable", 1, failed["time"], last),
                  "the DCO stopped in the fail state, or standby was obeyed there")
    verdict.check(standby["coarse"] == failed["coarse"] == before["coarse"], "codes moved in the fail state")
    verdict.check(off["loss"] == 0 and off["lock"] == 0, "flags high with enable low")
    restarted = trace.first("lock", 1, off["time"])
    if verdict.check(restarted is not None, "no lock after enable restarted the logic"):
        verdict.figures["restart_lock_us"] = (restarted - off["time"]) / 1e3
    return [verdict]


def case_wrong_band(vvp, folder, sign):
    """A manual band about 120 MHz above (SIGN 1) or below (-1) the best."""
    fit = corner_fit("typical")
    band = best_bands(fit)[0] + sign * math.ceil(WRONG_BAND_MHZ / fit["fit_coarse_step_mhz"])
    if not 0 <= band <= 63:
        raise LogicError(f"band {band} lies outside the coarse code")
    name = f"wrong_band_{'high' if sign > 0 else 'low'}"
    trace, (verdict,) = run(vvp, folder, name, fit, [name], case="wrong_band", band=band)
    pump, end = trace.snapshot("pump"), trace.snapshot("end")
    verdict.figures["band"] = band
    verdict.figures["offset_mhz"] = (dco_ghz(fit, band, FINE_MIDDLE) - TARGET_GHZ) * 1e3
    verdict.check(end["coarse"] == band, "the manual band was not used")
    window = window_ns(LOCK_WINDOW)
    flagged = trace.first("loss_of_lock", 1, pump["time"])
    if verdict.check(flagged is not None, "loss of lock never asserted"):
        verdict.figures["flag_us"] = (flagged - pump["time"]) / 1e3
        verdict.check(flagged - pump["time"] <= window + FLAG_SLACK_NS, "loss of lock later than one lock window")
        verdict.check(trace.held("loss_of_lock", 1, flagged, end["time"]), "loss of lock dropped at the wrong band")
    verdict.check(not trace.times("lock", 1), "lock asserted at the wrong band")
    return [verdict]


def case_standby_calibration(vvp, folder):
    fit = corner_fit("typical")
    trace, (verdict,) = run(vvp, folder, "standby_calibration", fit, ["standby_calibration"])
    entries, exits = trace.times("standby", 1), trace.times("standby", 0)
    verdict.figures["standbys"] = len(entries)
    verdict.check(len(entries) == len(exits) == len(STANDBY_POINTS), "not every standby ran")
    for point, left in zip(STANDBY_POINTS, exits):
        before, inside = trace.snapshot(f"{point}_before"), trace.snapshot(f"{point}_inside")
        verdict.check(before["dco"] == 1 and before["pump"] == 0,
                      f"{point}: standby did not fall inside the calibration")
        verdict.check(inside["dco"] == 0 and inside["pump"] == 0
                      and trace.value_at("divider_reset", inside["time"]) == 1,
                      f"{point}: blocks not off in standby")
        restarted = trace.first("dco_enable", 1, left)
        searched = trace.changes("coarse")
        searched = restarted is not None and any(restarted < time <= restarted + RESTART_SEARCH_NS
                                                  for time, _ in searched)
        verdict.check(searched, f"{point}: the band search did not restart after standby")
    judge_calibration(verdict, trace, fit)
    return [verdict]


def window_ns(window):
    """Lock window of 2^WINDOW samples, two a clk125 cycle."""
    return (1 << window) / 2 * CLK125_NS


def centred(fit):
    """Shift (MHz) that puts the target midway between fine codes 64 and 65
    of the best band, so that the loop needs no pull-in."""
    band = best_bands(fit)[0]
    middle = 0.5 * (dco_ghz(fit, band, 64) + dco_ghz(fit, band, 65))
    return (TARGET_GHZ - middle) * 1e3


def centred_fit():
    fit = corner_fit("typical")
    return shifted(fit, centred(fit))


def case_lock_window(vvp, folder, window):
    """Lock needs two whole windows, so it comes no earlier than two windows
    of the written size after the pump starts, and with a settled loop,
    before two windows of the next size checked."""
    fit = centred_fit()
    name = f"lock_window_{window}"
    length = window_ns(window)
    hold = max(HOLD_WINDOWS * length, HOLD_MIN_NS)
    trace, (verdict,) = run(vvp, folder, name, fit, [name], case="lock_window", band=best_bands(fit)[0],
                            a=window, b=int(4 * length / REF_NS) + 5000, c=int(hold / REF_NS))
    pump = trace.snapshot("pump")
    locked = judge_lock_held(verdict, trace)
    if locked is not None:
        judge_window(verdict, locked - pump["time"], window)
    return [verdict]


def judge_window(verdict, delay, window):
    """Lock DELAY after the pump start against windows of 2^WINDOW samples.
    The reset window (9) would give at least two of its own windows."""
    length = window_ns(window)
    verdict.figures["lock_after_windows"] = delay / length
    latest = 2 * window_ns(LOCK_WINDOW) if window < LOCK_WINDOW else LOCK_WINDOWS_MAX * length
    verdict.check(2 * length <= delay < latest,
                  f"lock {delay / 1e3:.2f} us after the pump start, outside {2 * length / 1e3:.2f} to "
                  f"{latest / 1e3:.2f} us")


def case_clamp_codes(vvp, folder):
    fit = corner_fit("typical")
    trace, (verdict,) = run(vvp, folder, "clamp_codes", fit, ["clamp_codes"])
    end = trace.snapshot("end")
    verdict.figures["coarse"] = end["coarse"]
    verdict.figures["fine"] = end["fine"]
    verdict.check(end["coarse"] == 63, f"band 255 gave coarse {end['coarse']}, not 63")
    verdict.check(end["fine"] == 127, f"fine 255 gave fine {end['fine']}, not 127")
    verdict.check(end["pump"] == 1, "a write to address 8 or to control bits 7:6 turned the pump off")
    return [verdict]


def case_clamp_gain(vvp, folder):
    """ki_target 0, lock_window 255 then 3, with writes to addresses 11 and 12
    that must be ignored."""
    fit = corner_fit("typical")
    trace, (verdict,) = run(vvp, folder, "clamp_gain", fit, ["clamp_gain"], band=best_bands(fit)[0])
    high, low = trace.snapshot("high"), trace.snapshot("low")
    verdict.figures["ki"] = high["ki"]
    verdict.figures["windows"] = f"{high['window']}/{low['window']}"
    verdict.check(high["ki"] == skipped_ki(1),
                  f"ki_target 0 gave Ki {high['ki']}, not that of ki_target 1")
    verdict.check(high["window"] == 12, f"lock_window 255 gave {high['window']}, not 12")
    verdict.check(low["window"] == 6, f"lock_window 3 gave {low['window']}, not 6")
    return [verdict]


def case_divider_knock(vvp, folder):
    fit = centred_fit()
    trace, (verdict,) = run(vvp, folder, "divider_knock", fit, ["divider_knock"], band=best_bands(fit)[0])
    knocked = trace.first("knock", 1)
    if not verdict.check(knocked is not None, "the divider was never knocked"):
        return [verdict]
    flagged = trace.first("loss_of_lock", 1, knocked)
    if not verdict.check(flagged is not None, "loss of lock never asserted"):
        return [verdict]
    verdict.figures["flag_us"] = (flagged - knocked) / 1e3
    verdict.check(flagged - knocked <= window_ns(LOCK_WINDOW) + FLAG_SLACK_NS,
                  "loss of lock later than one lock window")
    reset = trace.first("divider_reset", 1, knocked)
    if verdict.check(reset is not None, "the divider was not reset"):
        verdict.check(reset - flagged <= 8 * CLK125_NS, "divider reset not with the flag")
        verdict.check(trace.value_at("pump_enable", reset + 1.0) == 0, "pump on while the divider restarts")
        errors = release_errors(trace, reset)
        if verdict.check(bool(errors), "no divided edge after the restart"):
            verdict.figures["release_error_ns"] = errors[0]
            verdict.check(abs(errors[0]) <= RELEASE_LIMIT, "first divided edge off the reference edge")
    relocked = trace.first("lock", 1, flagged)
    if verdict.check(relocked is not None, "no lock after the restart"):
        verdict.figures["relock_us"] = (relocked - flagged) / 1e3
    return [verdict]


def case_drift(vvp, folder):
    """Worst band error, then 20 C of drift in standby in the direction
    that adds to it, at the corner with the largest temperature slope."""
    corner = max(CORNERS, key=lambda name: abs(corner_fit(name)["fit_tc_ppm_per_k"]))
    fit = corner_fit(corner)
    band = best_bands(fit)[0]
    # the band just below the target by half a coarse step
    above = dco_ghz(fit, band, FINE_MIDDLE) * 1e3 - (TARGET_GHZ * 1e3 - fit["fit_coarse_step_mhz"] / 2 + 0.1)
    fit = shifted(fit, -above)
    kelvin = DRIFT_K if fit["fit_tc_ppm_per_k"] < 0 else -DRIFT_K
    trace, (verdict,) = run(vvp, folder, "drift_band_error", fit, ["drift_band_error"], case="drift",
                            a=f"{fit['fit_temp_c'] + kelvin:.3f}", b=f"{DRIFT_RAMP_US:.1f}")
    before, held = trace.snapshot("before"), trace.snapshot("held")
    verdict.figures["corner"] = corner
    verdict.figures["band_error_mhz"] = (TARGET_GHZ - dco_ghz(fit, before["coarse"], FINE_MIDDLE)) * 1e3
    verdict.figures["drift_mhz"] = -kelvin * fit["fit_tc_ppm_per_k"] * 1e-6 * TARGET_GHZ * 1e3
    verdict.check(before["lock"] == 1, "no lock before the drift")
    verdict.check(before["coarse"] in best_bands(fit), "the band search missed the best band")
    left = trace.first("standby", 0)
    relocked = trace.first("lock", 1, left) if left is not None else None
    if verdict.check(relocked is not None, "no lock after the drift"):
        verdict.figures["relock_flag_us"] = (relocked - left) / 1e3
        verdict.check(not trace.times("loss_of_lock", 1, left), "loss of lock after the drift")
    verdict.figures["fine_end"] = held["fine"]
    verdict.check(FINE_MARGIN <= held["fine"] <= 127 - FINE_MARGIN, f"fine code {held['fine']} near a rail")
    resumed = trace.snapshot("resumed")
    settle = settle_time(trace, resumed["time"], held["time"])
    verdict.figures["fine_settle_us"] = settle / 1e3
    verdict.check(settle <= RELOCK_DRIFT_NS,
                  f"fine code settled {settle / 1e3:.2f} us after the exit, the gear did not carry it")
    verdict.check(held["peak_ps"] <= PHASE_LIMIT_PS, f"phase error {held['peak_ps']:.1f} ps after relock")
    return [verdict]


# ----------------------------------------------------------------------------
# Reset testbench
# ----------------------------------------------------------------------------

def unknown_outputs(folder, rtl=None):
    """Largest number of unknown output bits in any check of the logic's
    own reset testbench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not RESET_TB.is_file():
        raise LogicError(f"reset testbench {RESET_TB} is missing")
    output = folder / "reset_tb.vvp"
    output.unlink(missing_ok=True)
    files = list(rtl) if rtl else list(cosim.RTL)
    command = [_tool("iverilog"), "-g2012", "-s", "reset_tb", "-o", str(output)]
    command += [str(source) for source in files] + [str(RESET_TB)]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not output.is_file():
        raise LogicError(f"iverilog failed on the reset testbench:\n{result.stdout[-2000:]}")
    run = subprocess.run([_tool("vvp"), "-n", str(output)], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    (folder / "reset_tb.log").write_text(run.stdout)
    return count_unknown(run.stdout)


def count_unknown(text):
    if not re.search(r"^reset_tb: \d+ checks", text, re.M):
        raise LogicError("the reset testbench did not finish")
    worst = 0
    for line in text.splitlines():
        if "unknown output" in line:
            bits = re.search(r"unknown output [^:]*: ([01xXzZ]+)\b", line)
            if not bits:
                raise LogicError(f"unreadable unknown-output line: {line}")
            worst = max(worst, sum(bit in "xXzZ" for bit in bits.group(1)))
    return worst


# ----------------------------------------------------------------------------
# API for the model bench
# ----------------------------------------------------------------------------

def _api_build(folder):
    folder = Path(folder)
    print(f"logic: compiling the logic and the event-level model in {folder}", file=sys.stderr)
    return build(folder)


def _state(snapshot):
    if snapshot["lock"]:
        return "LOCKED"
    if snapshot["loss"] and not snapshot["pump"]:
        return "FAIL"
    return "TRACKING"


def calibrate(fit, folder, limit_us=1000.0):
    """Run the logic from enable around the model at FIT until lock or
    LIMIT_US, and return its final registers."""
    folder = Path(folder)
    vvp = _api_build(folder)
    print(f"logic: calibrating at {fit['fit_temp_c']} C for at most {limit_us} us", file=sys.stderr)
    trace = simulate(vvp, folder, "calibrate", fit, case="api_calibrate", a=int(limit_us * 1e3 / REF_NS))
    if trace.violations:
        raise LogicError(f"model violations: {trace.violations[:3]}")
    end = trace.snapshot("end")
    return {"state": _state(end), "coarse": end["coarse"], "icp": end["icp"], "ki": end["ki"],
            "fine": end["fine"], "accumulator": end["accumulator"], "lock": end["lock"],
            "loss_of_lock": end["loss"], "time_us": end["time"] / 1e3}


def track_temperature(fit, folder, start_c, stop_c, ramp_us):
    """Calibrate at START_C, then ramp to STOP_C over RAMP_US while tracking."""
    folder = Path(folder)
    vvp = _api_build(folder)
    print(f"logic: calibrating at {start_c} C, then ramping to {stop_c} C over {ramp_us} us",
          file=sys.stderr)
    trace = simulate(vvp, folder, "track", fit, case="api_track", a=start_c, b=stop_c, c=ramp_us,
                     model_temp_c=start_c)
    if trace.violations:
        raise LogicError(f"model violations: {trace.violations[:3]}")
    locked, end = trace.snapshot("locked"), trace.snapshot("end")
    if not locked["lock"]:
        raise LogicError(f"no lock at {start_c} C")
    codes = trace.values("fine", locked["time"], end["time"])
    held = (trace.held("lock", 1, locked["time"], end["time"])
            and not trace.times("loss_of_lock", 1, locked["time"], end["time"]))
    return {"codes_to_low_rail_min": min(codes), "codes_to_high_rail_min": 127 - max(codes),
            "lock_held": int(held), "fine_end": end["fine"]}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def cases():
    """Every run as (name, function of vvp and folder returning verdicts)."""
    found = [("typical", case_typical)]
    found += [(f"calibration_{corner}", lambda vvp, folder, corner=corner:
               case_calibration(vvp, folder, corner)) for corner in ("slow", "fast")]
    found += [
        ("standby_calibration", case_standby_calibration),
        ("drift_band_error", case_drift),
        ("no_band", case_no_band),
        ("wrong_band_high", lambda vvp, folder: case_wrong_band(vvp, folder, 1)),
        ("wrong_band_low", lambda vvp, folder: case_wrong_band(vvp, folder, -1)),
        ("lock_window_6", lambda vvp, folder: case_lock_window(vvp, folder, 6)),
        ("lock_window_12", lambda vvp, folder: case_lock_window(vvp, folder, 12)),
        ("clamp_codes", case_clamp_codes),
        ("clamp_gain", case_clamp_gain),
        ("divider_knock", case_divider_knock),
    ]
    return found


RUN_CASES = {"typical": ["calibration_typical", "code_boundary", "standby_exit"]}


def run_case(name, function, vvp, folder):
    """Verdicts of one run; a run that cannot finish fails every case it holds."""
    try:
        return function(vvp, folder)
    except LogicError as error:
        return [Verdict(case, misses=[f"could not run: {error}"]) for case in RUN_CASES.get(name, [name])]


def folder_for_run():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "work" / "logic"


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Logic bench around the event-level loop model.")
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LOGIC_JOBS", "2")))
    arguments = parser.parse_args(argv)

    folder = folder_for_run()
    folder.mkdir(parents=True, exist_ok=True)
    chosen = [(name, function) for name, function in cases()
              if not arguments.case or name in arguments.case]
    if not chosen:
        print("logic: no case chosen", file=sys.stderr)
        return 1

    try:
        vvp = build(folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        verdicts = [Verdict(case, misses=["could not run: the testbench did not compile"])
                    for name, _ in chosen for case in RUN_CASES.get(name, [name])]
    else:
        print(f"logic: {len(chosen)} cases, {arguments.jobs} at a time", file=sys.stderr)
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            futures = [pool.submit(run_case, name, function, vvp, folder) for name, function in chosen]
            verdicts = [verdict for future in futures for verdict in future.result()]
    for verdict in verdicts:
        print(verdict.line())
    print(f"cases = {len(verdicts)}")
    print(f"failures = {sum(not verdict.passed for verdict in verdicts)}")

    status = 0
    if not arguments.case:
        try:
            print(f"unknown_outputs = {unknown_outputs(folder / 'reset')}")
        except LogicError as error:
            print(f"logic: reset testbench: {error}", file=sys.stderr)
            status = 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulated_us = {sum(SIMULATED.values()) / 1e3:.0f}")
    print(f"child_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
