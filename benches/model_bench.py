#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py    Behavioural loop cases with the logic
# ----------------------------------------------------------------------------
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import cosim    # noqa: E402
import dco      # noqa: E402
import logic    # noqa: E402
import loop     # noqa: E402
import measure  # noqa: E402
import spice    # noqa: E402
import trim_targets  # noqa: E402
import linear_loop   # noqa: E402
from loop_model import build as build_model  # noqa: E402

CELLS = characterise.CELLS

# ----------------------------------------------------------------------------
# Bench numbers
# ----------------------------------------------------------------------------
REF_PERIOD      = loop.REF_PERIOD
RATIO           = loop.RATIO
FIRST_REF       = loop.FIRST_REF
FRACTION_BITS   = loop.FRACTION_BITS
LIMIT           = 10e-12                    # lock band of the phase error
RIPPLE_CAP      = 0.5e-12
# Two varactor gates of 10 um2 at 15.4 fF/um2 (2.24 nm oxide), taken at
# half their full capacitance where VCTRL rests. An estimate for the linear
# model; the model deck's DCO loads VCTRL with nothing.
VARACTOR_CAP    = 0.15e-12
PROPORTIONAL_DELAY = REF_PERIOD / 2         # pump charge once a reference cycle
INTEGRAL_DELAY  = 16e-9                     # sample, retiming flop and accumulator
PUMP_UNITS      = 7.5                       # Icp = (PUMP_UNITS + ICP) x IREF
KI_TARGET       = trim_targets.KI_TARGET_HZ # Hz a sample
STEP            = "250p"                    # the edges set most time points
STANDBY_EDGE    = 50e-12
SUPPLY_EDGE     = 1e-9

# jitter transfer
AMPLITUDES      = (5e-12, 2e-12)
# The integral zero puts the peak near 1 MHz (0.85 to 1.0 MHz in the linear
# model), so one tone sits there and three about the -3 dB point.
TONES           = (1e6, 4e6, 6e6, 8e6)
TONE_LEAD       = 0.0                       # the runs start at the rest point
TONE_SKIP       = 100e-9                    # transient after each tone change
# Least read of each tone, in whole half periods. The 2 ps tones at 4 and
# 6 MHz set the bandwidth and are read over 2 us, because the jitter drawn
# against them moved it by 0.15 MHz over 250 ns and 0.10 MHz over 1 us.
TONE_WINDOWS    = {5e-12: (250e-9, 250e-9, 250e-9, 250e-9),
                   2e-12: (900e-9, 2e-6, 2e-6, 1e-6)}
BANDWIDTH_RANGE = (3e6, 7e6)                # specified, for the worse of two tones

# The reference's edges carry a seeded random phase of the loop's own
# jitter, so that the bang-bang path works at its own gain and no single
# trajectory of a noiseless limit cycle sets a figure. 0.8 ps rms is the
# noise bench's closed-loop random jitter at typical in the CI run of
# 1838b61, before the loop gains were retargeted.
JITTER_RMS      = 0.8e-12
SEEDS           = (1, 2, 3)
RELOCK_SEED     = SEEDS[0]

# steady run
INTEGRAL_ROOM   = 1.25
STEADY_SETTLE   = 200e-9                    # first compare to the residual window
RESIDUAL_WINDOW = 400e-9
SUPPLY_STEP     = 0.03                      # V on VDD in lock
SUPPLY_HOLD     = 200e-9                    # inside LIMIT this long at the end

# relock from standby
EXIT_AT         = 20e-9                     # STBY falls
RELOCK_HOLD     = 200e-9                    # inside LIMIT this long at the end
RELOCK_CAP      = 7e-6                      # relock run ends at the lock pin or here
DRIFT           = 20.0                      # K during standby, both signs
DRIFT_RUN       = 2.0e-6 + 2 * RELOCK_HOLD
START_ERROR     = 0.3e-9                    # least first-edge offset, both signs

# temperature tracking from either end of the range
TRACK_ENDS      = (-40.0, 125.0)
TRACK_RAMP_US   = 200.0                     # integral path slews 5 times faster

PROBES = loop.SETTLE_PROBES + ["v(LOCK)", "v(LOL)", "v(DIV_RST)", "v(STBY)"]
NAMES  = loop.SETTLE_NAMES + ["lock", "lol", "div_rst", "stby"]


class ModelError(spice.SimulationError):
    pass


class Clock(loop.Clock):
    """The loop bench's CPU laps, with the stage lines under this bench's name."""

    def stage(self, name, stream=sys.stderr):
        own = resource.getrusage(resource.RUSAGE_SELF)
        total = self.now() - self.start + own.ru_utime + own.ru_stime
        print(f"model: {name}, {total / 60:.1f} CPU-minutes so far", file=stream, flush=True)


# ----------------------------------------------------------------------------
# Phase error and its figures
# ----------------------------------------------------------------------------

def phase_errors(columns, vdd, after):
    """Divided edge less reference edge at each reference edge after AFTER."""
    time = columns["time"]
    ref_rise = measure.crossings(time, columns["ref"], vdd / 2, "rise")
    div_rise = measure.crossings(time, columns["div"], vdd / 2, "rise")
    ref_rise = ref_rise[ref_rise > after]
    if ref_rise.size < 2 or div_rise.size < 2:
        raise ModelError(f"fewer than two reference or divided edges after {after * 1e9:.1f} ns")
    return measure.phase_error(ref_rise, div_rise)


def tone_response(at, errors, frequency, amplitude, origin, start, stop):
    """Transfer of a reference phase A sin(2 pi f (t - ORIGIN)) to the
    divided phase, from the errors (divided less reference) at the nominal
    edge times AT inside START to STOP. The output phase is the input plus
    the error, and the error's sine and cosine are fitted together with an
    offset, and with a slope over a window of a period or more, where it
    takes up a drifting limit cycle. Over a shorter window the slope would
    stand in for the cosine."""
    at = np.asarray(at, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if at.ndim != 1 or at.shape != errors.shape:
        raise ModelError("edge times and errors must be one-dimensional and of equal length")
    if not np.all(np.isfinite(at)) or not np.all(np.isfinite(errors)):
        raise ModelError("an edge time or error is not finite")
    if frequency <= 0 or amplitude <= 0 or stop <= start:
        raise ModelError("the tone needs a positive frequency, amplitude and window")
    inside = (at >= start) & (at <= stop)
    if np.count_nonzero(inside) < 8:
        raise ModelError(f"only {np.count_nonzero(inside)} errors in the "
                         f"{frequency / 1e6:g} MHz tone's window")
    time = at[inside]
    angle = 2 * np.pi * frequency * (time - origin)
    middle = 0.5 * (start + stop)
    columns = [np.sin(angle), np.cos(angle), np.ones_like(time)]
    if (stop - start) * frequency >= 1:
        columns.append((time - middle) / (stop - start))
    fitted, *_ = np.linalg.lstsq(np.column_stack(columns), errors[inside], rcond=None)
    sine, cosine = fitted[:2]
    return complex(amplitude + sine, cosine) / amplitude


def gain_db(response):
    return 20 * np.log10(np.abs(np.asarray(response)))


def _tone_table(frequencies, gains):
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or frequencies.size < 3:
        raise ModelError("the transfer needs three or more tones with one gain each")
    if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(gains)):
        raise ModelError("a tone or gain is not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ModelError("the tones must be positive and rising")
    return frequencies, gains


def bandwidth(frequencies, gains):
    """First -3 dB crossing on the way up, interpolated in dB over log f."""
    frequencies, gains = _tone_table(frequencies, gains)
    if gains[0] < -3:
        raise ModelError(f"the lowest tone already lies {gains[0]:.2f} dB down")
    below = np.nonzero(gains < -3)[0]
    if below.size == 0:
        raise ModelError(f"no tone up to {frequencies[-1] / 1e6:g} MHz lies 3 dB down")
    high = below[0]
    low = high - 1
    share = (-3 - gains[low]) / (gains[high] - gains[low])
    span = np.log(frequencies[high] / frequencies[low])
    return float(frequencies[low] * np.exp(share * span))


def peaking(frequencies, gains):
    """Largest gain above 0 dB over the tones."""
    frequencies, gains = _tone_table(frequencies, gains)
    return max(0.0, float(np.max(gains)))


def settle_time(at, errors, origin, limit=LIMIT, hold=RELOCK_HOLD):
    """Time from ORIGIN to the first compared edge after which every error
    stays inside LIMIT to the end of the run. Nan when that stretch lasts
    less than HOLD, or when the last error lies outside."""
    at = np.asarray(at, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if at.ndim != 1 or at.shape != errors.shape or at.size < 2:
        raise ModelError("the settling read needs two or more errors with one time each")
    if not np.all(np.isfinite(at)) or not np.all(np.isfinite(errors)):
        raise ModelError("an edge time or error is not finite")
    if np.any(np.diff(at) <= 0):
        raise ModelError("the edge times must rise")
    outside = np.nonzero(np.abs(errors) > limit)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= at.size or at[-1] - at[first] < hold:
        return float("nan")
    return float(at[first] - origin)


def worst(values):
    """Largest of several times, nan when any is nan (a run that did not
    settle)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ModelError("no times to take the worst of")
    if np.any(np.isnan(values)):
        return float("nan")
    return float(np.max(values))


def dither_figures(errors, lines, trace):
    """Line-code changes and accumulator reversals over a window and, when
    the accumulator turns in each half of it, the largest error, the mean
    (static offset) and the standard deviation (deterministic limit cycle of
    a noiseless run). The lines dither on every edge, so only the
    accumulator tells a steady state from a walk."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ModelError("the residual window needs two or more finite errors")
    try:
        changes = loop.fine_changes(lines)
        turns = loop.reversals(trace)
        steady = loop.turns_in_both_halves(trace)
    except loop.LoopError as error:
        raise ModelError(f"residual window: {error}") from error
    figures = {"changes": changes, "reversals": turns, "dither": int(steady)}
    if figures["dither"]:
        figures.update({"residual": float(np.max(np.abs(errors))),
                        "offset": float(np.mean(errors)),
                        "cycle": float(np.std(errors))})
    return figures


def first_edge(columns, vdd, after):
    """Offset of the first divided edge after the divider's release that
    follows AFTER from the nearest reference edge."""
    time = columns["time"]
    releases = measure.crossings(time, columns["div_rst"], vdd / 2, "fall")
    releases = releases[releases > after]
    if releases.size == 0:
        raise ModelError(f"the divider is not released after {after * 1e9:.1f} ns")
    div_rise = measure.crossings(time, columns["div"], vdd / 2, "rise")
    div_rise = div_rise[div_rise > releases[0]]
    if div_rise.size == 0:
        raise ModelError("no divided edge after the divider's release")
    ref_rise = measure.crossings(time, columns["ref"], vdd / 2, "rise")
    nearest = ref_rise[np.argmin(np.abs(ref_rise - div_rise[0]))]
    return float(div_rise[0] - nearest), float(releases[0])


# ----------------------------------------------------------------------------
# Model parameters from the fit
# ----------------------------------------------------------------------------

def dco_parameters(fit, started=False):
    """Parameters of model/dco.va from the fit keys. STARTED adds the
    start-up offset, which only a DCO that starts in the run shows."""
    return {
        "f_base":        fit["fit_f_base_ghz"] * 1e9,
        "coarse_step":   fit["fit_coarse_step_mhz"] * 1e6,
        "lsb_step":      fit["fit_lsb_step_mhz"] * 1e6,
        "msb_step":      fit["fit_msb_step_mhz"] * 1e6,
        "kv":            fit["fit_kv_ghz_per_v"] * 1e9,
        "kv2":           0.0,
        "vmid":          fit["fit_vmid_v"],
        "tc":            fit["fit_tc_ppm_per_k"] * 1e-6,
        "tref":          fit["fit_temp_c"] + 273.15,
        "release_delay": fit["fit_release_ns"] * 1e-9,
        "startup_mhz":   fit["fit_startup_mhz"] if started else 0.0,
        "startup_ns":    fit["fit_startup_ns"],
        "push":          fit["fit_push_mhz_per_v"] * 1e6,
    }


def pump_current(fit, icp):
    return (PUMP_UNITS + icp) * fit["fit_iref_ua"] * 1e-6


def frequency_at(fit, coarse, fine, temperature):
    """DCO frequency of the fit at the codes, VCTRL at VMID and TEMPERATURE (C)."""
    parameters = dco_parameters(fit)
    base = (parameters["f_base"] + parameters["coarse_step"] * coarse
            + parameters["lsb_step"] * (fine % 4) + parameters["msb_step"] * (fine // 4))
    return base * (1 + parameters["tc"] * (temperature - fit["fit_temp_c"]))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def reference_lines(vdd, rises):
    """Reference through the bench's source resistance, with rising edges
    (mid crossings) at RISES and falling edges half a period later."""
    points = ["0 0"]
    edge = loop.REF_EDGE
    for rise in rises:
        fall = rise + REF_PERIOD / 2
        points.append(f"{rise - edge / 2:.6e} 0 {rise + edge / 2:.6e} {vdd:g}")
        points.append(f"{fall - edge / 2:.6e} {vdd:g} {fall + edge / 2:.6e} 0")
    return [f"VREF REFS 0 PWL({' '.join(points)})", f"RREF REFS REF {loop.REF_OHM}"]


def nominal_rises(stop):
    return FIRST_REF + REF_PERIOD * np.arange(int((stop - FIRST_REF) / REF_PERIOD) + 2)


def logic_lines(folder, vdd, presets, name, standby=None):
    """The logic in Icarus, driving the model's nets directly. It starts in
    TRACKING from PRESETS, or in STANDBY with them held when STANDBY gives
    the time at which STBY falls."""
    start = {"running": True} if standby is None else {"start": "standby"}
    vvp = cosim.build(Path(folder) / name, **start,
                      coarse_preset=int(presets["coarse"]),
                      fine_preset=int(presets["accumulator"]) >> FRACTION_BITS,
                      fraction_preset=int(presets["accumulator"]) & ((1 << FRACTION_BITS) - 1),
                      ki=int(presets["ki"]), icp_preset=int(presets["icp"]),
                      tail_preset=loop.TAIL_PRESET, release_cycles=loop.RELEASE_CYCLES)
    lines = cosim.instance(vvp, vdd, nets={"DIVCLK": "DIV"}) + [f"VEN EN 0 {vdd:g}"]
    if standby is None:
        return lines + ["VSTBY STBY 0 0"]
    return lines + [f"VSTBY STBY 0 PWL(0 {vdd:g} {standby:.6e} {vdd:g} "
                    f"{standby + STANDBY_EDGE:.6e} 0)"]


def dco_lines(fit, vdd, frequency=None, standby=False, release=None):
    """The fitted DCO. Started running, it is enabled at MODEL_EDGE_AT
    with its divided edge on the first compared reference edge and no
    start-up offset. From standby it follows the logic's DCO enable and
    divider reset, and RELEASE replaces the fitted release delay."""
    parameters = dco_parameters(fit, started=standby)
    if release is not None:
        parameters["release_delay"] = release
    if standby:
        phase0, enable, reset, extra = 0.0, "DCO_EN", "DIV_RST", []
    else:
        edge_at = loop.first_compare() - loop.MODEL_EDGE_AT
        phase0 = loop.start_phase(frequency, edge_at, 0.0)
        enable, reset = "DCO_ON", "0"
        extra = [f"VON DCO_ON 0 PWL(0 0 {loop.MODEL_EDGE_AT - 10e-12:.4g} 0 "
                 f"{loop.MODEL_EDGE_AT + 10e-12:.4g} {vdd:g})"]
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    ports = ["VCTRL", enable] + dco.BANK_PORTS + ["PHASE", "DIV", "DIVB", reset, "VDD"]
    return ([f".model dco dco_model {values}",
             f"+ phase0={phase0:.9f} ratio={RATIO} vdd={vdd:g}"]
            + loop.continued("NDCO", ports, "dco") + extra)


def supply_source(vdd, step_at=None, step=0.0):
    if step_at is None:
        return [f"VDD VDD 0 {vdd:g}"]
    return [f"VDD VDD 0 PWL(0 {vdd:g} {step_at:.6e} {vdd:g} "
            f"{step_at + SUPPLY_EDGE:.6e} {vdd + step:g})"]


def deck(folder, title, fit, presets, vdd, stop, rises=None, temperature=None, standby=None,
         supply=(), release=None, until_lock=False, step=STEP):
    """The behavioural loop with the logic at TEMPERATURE (C). Started in
    TRACKING, the divided edge lands on the first compared reference edge.
    STANDBY starts it in STANDBY instead, with STBY falling then. SUPPLY
    gives (time, step) of a step on VDD. UNTIL_LOCK ends the run when the
    lock pin rises."""
    temperature = spice.corner_value("temp") if temperature is None else temperature
    rises = nominal_rises(stop) if rises is None else rises
    fine = int(presets["accumulator"]) >> FRACTION_BITS
    frequency = frequency_at(fit, presets["coarse"], fine, temperature)
    osdi = build_model(["dco", "pfd_pump"], Path(folder) / "model")

    body = dco_lines(fit, vdd, frequency, standby is not None, release)
    body += supply_source(vdd, *supply)
    body += [f"VMID VMID 0 {fit['fit_vmid_v']:.6g}",
             f".model pump pfd_pump icp={pump_current(fit, presets['icp']):.6g} vdd={vdd:g}",
             f".model bang bb_sampler vdd={vdd:g}",
             *detector_gate(vdd),
             "NPFD REF_PFD DIV_PFD PUMP_EN VCTRL pump",
             "NBB REF DIV EARLY1 EARLY0 bang",
             f"RLOOP VCTRL VMID {fit['fit_loop_resistor_kohm'] * 1e3:.6g}",
             f"CRIP VCTRL 0 {RIPPLE_CAP:.4g}"]
    body += reference_lines(vdd, rises)
    body += logic_lines(folder, vdd, presets, f"logic_{title}", standby)
    body += fine_code_probe(vdd)
    # Two stop conditions, so that exactly one of them halts the run.
    stops = ([f"stop when v(LOCK) > {vdd / 2:g}", f"stop when time > {stop - REF_PERIOD:.6e}"]
             if until_lock else [])
    return "\n".join([
        f"ocotap model {title}",
        ".control", f"pre_osdi {osdi['dco']}", f"pre_osdi {osdi['pfd_pump']}", ".endc", "",
        *body, "",
        loop.initial({"vctrl": fit["fit_vmid_v"]}), f".temp {temperature:g}",
        ".options method=trap",
        f".tran {step} {stop * 1e9:.4f}n 0 {step}",
        ".control", "set wr_singlescale", "set numdgt=10", *stops, "run",
        f"wrdata {title}.dat " + " ".join(PROBES), ".endc", ".end", ""])


def detector_gate(vdd):
    """REF and DIV into the behavioural detector only while the pump is
    enabled. The transistor PFD holds its flip-flops in reset while its
    EN is low, and the behavioural one only gates its current, so after
    standby it would start with the up flip-flop set by the reference
    edges that came while the divider was held."""
    gate = f"0.5 * (1 + tanh((V(PUMP_EN) - {vdd / 2:g}) / 0.02))"
    return [f"BREF_PFD REF_PFD 0 V = V(REF) * {gate}",
            f"BDIV_PFD DIV_PFD 0 V = V(DIV) * {gate}"]


def fine_code_probe(vdd):
    lsb = " + ".join(f"u(v(FINE_LSB{bit})-{vdd / 2:g})" for bit in range(3))
    msb = " + ".join(f"u(v(FINE_MSB{bit})-{vdd / 2:g})" for bit in range(31))
    return [f"BFINE FINECODE 0 V = {lsb}", f"+ + 4 * ({msb})"]


def simulate(folder, text, title, halted=False):
    columns, _ = loop.simulate(folder, text, title, NAMES, halted=1 if halted else False)
    return columns


# ----------------------------------------------------------------------------
# Jitter transfer
# ----------------------------------------------------------------------------

def tone_plan(tones=TONES, lead=TONE_LEAD, skip=TONE_SKIP, windows=TONE_WINDOWS[5e-12]):
    """(frequency, origin, read start, end) of each tone in turn, read
    over at least its entry of WINDOWS. A tone lasts whole half periods, so
    the reference phase is continuous, and a tone whose period exceeds SKIP
    and its window lasts one period, read after SKIP."""
    if len(windows) != len(tones):
        raise ModelError("the tone plan needs one window a tone")
    plan = []
    origin = loop.first_compare() + lead
    for frequency, window in zip(tones, windows):
        halves = max(2, int(np.ceil(2 * frequency * (skip + window))))
        end = origin + halves / (2 * frequency)
        plan.append((frequency, origin, origin + skip, end))
        origin = end
    return plan


def modulated_rises(plan, amplitude, stop):
    nominal = nominal_rises(stop)
    shift = np.zeros_like(nominal)
    for frequency, origin, _, end in plan:
        inside = (nominal >= origin) & (nominal < end)
        shift[inside] = amplitude * np.sin(2 * np.pi * frequency * (nominal[inside] - origin))
    return nominal, nominal + shift


def jittered(rises, seed, rms=JITTER_RMS):
    """RISES with a seeded Gaussian phase of RMS on every edge."""
    if seed is None:
        return np.asarray(rises, dtype=float)
    generator = np.random.default_rng(seed)
    return np.asarray(rises, dtype=float) + generator.normal(0.0, rms, len(rises))


def tone_errors(folder, fit, presets, vdd, plan, amplitude, name, seed):
    """Errors at the nominal reference edges of a run whose reference phase
    follows PLAN at AMPLITUDE on top of the jitter of SEED, as a dict from
    edge index to error."""
    stop = plan[-1][3] + REF_PERIOD
    nominal, rises = modulated_rises(plan, amplitude, stop)
    rises = jittered(rises, seed)
    columns = simulate(folder, deck(folder, name, fit, presets, vdd, stop, rises), name)
    at, errors = running_errors(columns, vdd)
    index = np.round((at - FIRST_REF) / REF_PERIOD).astype(int)
    return nominal, dict(zip(index.tolist(), errors))


def odd_part(first, second):
    """Half the difference of two error runs at the edges that both hold:
    the part of the response that follows the sign of the tone. The limit
    cycle of the bang-bang path, which does not, cancels."""
    shared = sorted(set(first) & set(second))
    if len(shared) < 2:
        raise ModelError("the two tone runs share fewer than two compared edges")
    return np.array(shared), np.array([(first[k] - second[k]) / 2 for k in shared])


def transfer(folder, fit, presets, vdd, amplitude, name, seed, tones=TONES, lead=TONE_LEAD):
    """Responses of the jitter transfer at TONES, with the reference phase
    modulated by AMPLITUDE at each tone in turn over the jitter of SEED.
    The tones run twice, the second time inverted, and the transfer is read
    from the odd part of the errors. Both runs carry the same jitter, so its
    direct part cancels there exactly and its response nearly."""
    plan = tone_plan(tones, lead, windows=tone_windows(amplitude))
    nominal, plus = tone_errors(folder, fit, presets, vdd, plan, amplitude, f"{name}_plus", seed)
    _, minus = tone_errors(folder, fit, presets, vdd, plan, -amplitude, f"{name}_minus", seed)
    index, errors = odd_part(plus, minus)
    at = nominal[index]
    return np.array([tone_response(at, errors, frequency, amplitude, origin, start, end)
                     for frequency, origin, start, end in plan])


def tone_windows(amplitude):
    try:
        return TONE_WINDOWS[abs(amplitude)]
    except KeyError:
        raise ModelError(f"no tone window for {amplitude * 1e12:g} ps") from None


def seeded_transfer(folder, fit, presets, vdd, amplitude, label, seeds=SEEDS, tones=TONES,
                    lead=TONE_LEAD):
    """Transfer figures at AMPLITUDE over SEEDS, with the gains of every
    seed and of their mean written to transfer_LABEL.csv."""
    responses = [transfer(folder, fit, presets, vdd, amplitude, f"transfer_{label}_seed{seed}",
                          seed, tones, lead) for seed in seeds]
    found = seed_figures(responses, tones)
    gains = gain_db(np.array(responses))
    np.savetxt(Path(folder) / f"transfer_{label}.csv",
               np.column_stack([np.array(tones) / 1e6, gains.T, gain_db(np.mean(responses, axis=0))]),
               delimiter=",", fmt="%.6f", comments="",
               header=",".join(["tone_mhz"] + [f"gain_db_seed{seed}" for seed in seeds]
                               + ["gain_db_mean"]))
    return found


def seed_figures(responses, tones):
    """Bandwidth, peaking and the tone of the highest gain of the mean of
    the seeds' complex responses, and the spread (largest less least) of
    each seed's own bandwidth and peaking. Averaging the responses before
    the figures keeps the largest of several noisy gains from reading as
    peaking."""
    try:
        responses = np.asarray(responses, dtype=complex)
    except ValueError:
        raise ModelError("the seeds' responses differ in length") from None
    if responses.ndim != 2 or responses.shape[0] < 2 or responses.shape[1] != len(tones):
        raise ModelError("the seed figures need two or more seeds with one response a tone")
    if not np.all(np.isfinite(responses)) or np.any(responses == 0):
        raise ModelError("a seed's response is not finite or is zero")
    gains = gain_db(np.mean(responses, axis=0))
    widths = [read_or_nan(bandwidth, tones, gain_db(response), "seed") for response in responses]
    peaks = [peaking(tones, gain_db(response)) for response in responses]
    return {"bandwidth": read_or_nan(bandwidth, tones, gains, "mean transfer"),
            "bandwidth_spread": float(np.ptp(widths)),
            "peaking": peaking(tones, gains),
            "peaking_spread": float(np.ptp(peaks)),
            "peaking_tone": float(tones[int(np.argmax(gains))])}


def worse_bandwidth(widths, limits=BANDWIDTH_RANGE):
    """The bandwidth of WIDTHS nearest to either end of LIMITS, nan when
    any is nan."""
    widths = np.asarray(widths, dtype=float)
    if widths.size == 0:
        raise ModelError("no bandwidths to take the worse of")
    if np.any(np.isnan(widths)):
        return float("nan")
    margins = np.minimum(widths - limits[0], limits[1] - widths)
    return float(widths[int(np.argmin(margins))])


def linear_figures(fit, presets):
    """Bandwidth and peaking of the linearised loop from the fitted gains at
    each tone amplitude over the reference jitter, and its proportional
    crossover Kv Icp R / (2 pi N)."""
    icp = pump_current(fit, presets["icp"])
    kv = fit["fit_kv_ghz_per_v"] * 1e9
    resistor = fit["fit_loop_resistor_kohm"] * 1e3
    step = int(presets["ki"]) / (1 << FRACTION_BITS) * fit["fit_msb_step_mhz"] * 1e6 / 4
    model = linear_loop.parameters(kv, icp, resistor, RIPPLE_CAP + VARACTOR_CAP, step,
                                   PROPORTIONAL_DELAY, INTEGRAL_DELAY, RATIO)
    figures = {"linear_crossover_mhz": kv * icp * resistor / (2 * np.pi * RATIO) / 1e6}
    widths, peaks = [], []
    for amplitude in AMPLITUDES:
        label = f"{amplitude * 1e12:.0f}ps"
        try:
            width = linear_loop.bandwidth(model, amplitude, JITTER_RMS)
        except linear_loop.LinearLoopError as error:
            print(f"model: linear model at {label}: {error}", file=sys.stderr)
            width = float("nan")
        peak = linear_loop.peaking(model, amplitude, JITTER_RMS)
        figures[f"linear_bandwidth_{label}_mhz"] = width / 1e6
        figures[f"linear_peaking_{label}_db"] = peak
        widths.append(width)
        peaks.append(peak)
    figures["linear_bandwidth_mhz"] = worse_bandwidth(widths) / 1e6
    figures["linear_peaking_db"] = max(peaks)
    return figures


def read_or_nan(read, frequencies, gains, name):
    """READ of the tone table, or nan with the reason on stderr, so that one
    unreadable figure does not take the bench's other figures with it."""
    try:
        return read(frequencies, gains)
    except ModelError as error:
        print(f"model: {name}: {error}", file=sys.stderr)
        return float("nan")


# ----------------------------------------------------------------------------
# Integral path, lock residual and supply step
# ----------------------------------------------------------------------------

def running_errors(columns, vdd):
    enabled = loop.single(measure.crossings(columns["time"], columns["pump_en"], vdd / 2, "rise"),
                          "the pump enable")
    return phase_errors(columns, vdd, enabled)


def codes_at(columns, at):
    """Codes on the fine lines at AT."""
    return np.round(np.interp(at, columns["time"], columns["fine"]))


def lock_accumulator(fit, coarse, temperature, target=characterise.TARGET):
    """Accumulator at which the fine modulator's mean line code puts the
    fitted DCO at TARGET with VCTRL at VMID. The behavioural sampler and
    pump have no offset, so the integral path rests there."""
    codes = np.arange(128)
    frequencies = np.array([frequency_at(fit, coarse, code, temperature) for code in codes])
    if np.any(np.diff(frequencies) <= 0):
        raise ModelError("the fitted fine code is not monotonic")
    if not frequencies[0] <= target < frequencies[-1]:
        raise ModelError(f"{target / 1e9:g} GHz lies outside the fine range of coarse code "
                         f"{coarse} ({frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz)")
    low = int(np.searchsorted(frequencies, target, side="right")) - 1
    share = (target - frequencies[low]) / (frequencies[low + 1] - frequencies[low])
    return int(round((low + share) * (1 << FRACTION_BITS)))


def supply_cycles(fit, presets):
    """Compared cycles after the supply step for the integral path to take
    up the pushing, with room, and hold. Inside LIMIT the proportional path
    holds a frequency error of Kv Icp R LIMIT / REF_PERIOD, of which only
    half is counted, because it is a linearised estimate."""
    pushed = abs(fit["fit_push_mhz_per_v"]) * 1e6 * SUPPLY_STEP
    proportional = (fit["fit_kv_ghz_per_v"] * 1e9 * pump_current(fit, presets["icp"])
                    * fit["fit_loop_resistor_kohm"] * 1e3)
    left = max(pushed - proportional * LIMIT / REF_PERIOD / 2, 0.0)
    return int(np.ceil(INTEGRAL_ROOM * left / KI_TARGET + SUPPLY_HOLD / REF_PERIOD)) + 1


def steady_run(folder, fit, presets, vdd):
    """From the dither point: the lock residual over RESIDUAL_WINDOW, then
    a SUPPLY_STEP on VDD and the error that it leaves."""
    window = loop.first_compare() + STEADY_SETTLE
    step_at = window + RESIDUAL_WINDOW
    stop = step_at + supply_cycles(fit, presets) * REF_PERIOD
    columns = simulate(folder, deck(folder, "steady", fit, presets, vdd, stop,
                                    supply=(step_at, SUPPLY_STEP)), "steady")
    at, errors = running_errors(columns, vdd)
    edges, trace, lines = loop.accumulator_trace(columns, vdd, int(presets["accumulator"]),
                                                 int(presets["ki"]))
    inside = (at >= window) & (at < step_at)
    judged = (edges >= window) & (edges < step_at)
    dither = dither_figures(errors[inside], lines[judged], trace[judged])
    figures = {"lock_code_changes": dither["changes"], "lock_reversals": dither["reversals"],
               "lock_dither": dither["dither"]}
    if dither["dither"]:
        figures.update({"lock_residual_ps": dither["residual"] * 1e12,
                        "static_offset_ps": dither["offset"] * 1e12,
                        "limit_cycle_std_ps": dither["cycle"] * 1e12})
    after = at >= step_at
    figures["supply_error_max_ps"] = float(np.max(np.abs(errors[after]))) * 1e12
    figures["supply_recover_ns"] = settle_time(at[after], errors[after], step_at,
                                               hold=SUPPLY_HOLD) * 1e9
    return figures


# ----------------------------------------------------------------------------
# Relock from standby
# ----------------------------------------------------------------------------

def relock_run(folder, fit, presets, vdd, title, stop, temperature=None, release=None,
               until_lock=False):
    """The loop started in STANDBY with the codes held, STBY falling at
    EXIT_AT, and the reference jitter of RELOCK_SEED. Returns the relock
    time, the first divided edge's offset and the waveform."""
    rises = jittered(nominal_rises(stop), RELOCK_SEED)
    text = deck(folder, title, fit, presets, vdd, stop, rises, temperature=temperature,
                standby=EXIT_AT, release=release, until_lock=until_lock)
    columns = simulate(folder, text, title, halted=until_lock)
    offset, released = first_edge(columns, vdd, EXIT_AT)
    at, errors = phase_errors(columns, vdd, released)
    np.savetxt(Path(folder) / f"{title}.csv",
               np.column_stack([at * 1e9, errors * 1e12, codes_at(columns, at)]),
               delimiter=",", fmt="%.6f", header="time_ns,error_ps,line_code", comments="")
    return settle_time(at, errors, EXIT_AT), offset, columns


def lock_rise(columns, vdd):
    rises = measure.crossings(columns["time"], columns["lock"], vdd / 2, "rise")
    return float(rises[0] - EXIT_AT) if rises.size else float("nan")


def relock_cases(folder, fit, presets, vdd, clock):
    """Relock at the corner's temperature, then after DRIFT either way
    with the first divided edge early and late by the larger of its own
    offset and START_ERROR. The edge is placed through the model's release
    delay, never by moving the reference."""
    clock.stage("relock from standby")
    relock, offset, columns = relock_run(folder, fit, presets, vdd, "relock",
                                         EXIT_AT + RELOCK_CAP, until_lock=True)
    figures = {"relock_us": relock * 1e6, "relock_first_edge_ps": offset * 1e12,
               "relock_lock_pin_us": lock_rise(columns, vdd) * 1e6,
               "relock_loss_of_lock": int(np.max(columns["lol"][columns["time"] > EXIT_AT])
                                          > vdd / 2)}
    clock.lap("relock")

    clock.stage("relock after drift")
    temperature = spice.corner_value("temp")
    size = max(abs(offset), START_ERROR)
    times = []
    for drift in (DRIFT, -DRIFT):
        for sign, edge in ((1, "late"), (-1, "early")):
            release = fit["fit_release_ns"] * 1e-9 + sign * size - offset
            name = f"{'warmer' if drift > 0 else 'colder'}_{edge}"
            found, first, _ = relock_run(folder, fit, presets, vdd, f"drift_{name}",
                                         EXIT_AT + DRIFT_RUN, temperature + drift, release)
            figures[f"relock_drift_{name}_us"] = found * 1e6
            figures[f"relock_drift_{name}_edge_ps"] = first * 1e12
            times.append(found)
    figures["relock_drift_us"] = worst(times) * 1e6
    clock.lap("drift")
    return figures


# ----------------------------------------------------------------------------
# Temperature tracking
# ----------------------------------------------------------------------------

def tracking(folder, fit, logic):
    """Calibration at each end of the temperature range and tracking to
    the other end, in the event-level loop."""
    figures = {}
    margins, held = [], []
    for start, stop in (TRACK_ENDS, TRACK_ENDS[::-1]):
        name = "warming" if stop > start else "cooling"
        found = logic.track_temperature(fit, Path(folder) / f"track_{name}", start, stop,
                                        TRACK_RAMP_US)
        low, high = found["codes_to_low_rail_min"], found["codes_to_high_rail_min"]
        figures.update({f"track_{name}_low_rail_codes": low,
                        f"track_{name}_high_rail_codes": high,
                        f"track_{name}_lock_held": found["lock_held"],
                        f"track_{name}_fine_end": found["fine_end"]})
        margins += [low, high]
        held.append(found["lock_held"])
    figures["tracking_margin_codes"] = min(margins)
    figures["tracking_lock_held"] = int(all(held))
    return figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def characterised(folder, vdd):
    """The corner fit, measured on the blocks' transistors."""
    fit = characterise.corner_fit(folder, vdd)
    characterise.print_fit(fit)
    return fit


def main():
    folder = spice.workdir("model")
    vdd = spice.corner_value("vdd")
    clock = Clock()

    clock.stage("characterisation")
    fit = characterised(folder, vdd)
    if fit["fit_sampler_offset_ps"] != 0:
        raise ModelError("the model's sampler has no offset, and the fit gives it "
                         f"{fit['fit_sampler_offset_ps']:g} ps")
    clock.lap("characterise")

    clock.stage("calibration, logic around the event-level model")
    (folder / "calibrate").mkdir(exist_ok=True)
    calibrated = logic.calibrate(fit, folder / "calibrate")
    if calibrated["state"] == "FAIL":
        raise ModelError("the logic's calibration failed around the event-level model")
    presets = {"coarse": calibrated["coarse"], "icp": calibrated["icp"],
               "ki": calibrated["ki"], "accumulator": calibrated["accumulator"]}
    figures = {"calibrated_locked": int(calibrated["state"] == "LOCKED"),
               "calibrated_coarse": presets["coarse"], "calibrated_icp": presets["icp"],
               "calibrated_ki": presets["ki"], "calibrate_us": calibrated["time_us"]}
    clock.lap("calibrate")

    # The runs start where the integral path rests, which the steady run's
    # dither confirms, and not where the event-level calibration left it.
    rest = lock_accumulator(fit, presets["coarse"], spice.corner_value("temp"))
    figures["rest_codes"] = rest / (1 << FRACTION_BITS)
    figures["calibrated_off_rest_codes"] = (presets["accumulator"] - rest) / (1 << FRACTION_BITS)
    presets["accumulator"] = rest

    clock.stage("lock residual and supply step")
    figures.update(steady_run(folder, fit, presets, vdd))
    clock.lap("steady")

    widths, peaks = [], []
    for amplitude in AMPLITUDES:
        label = f"{amplitude * 1e12:.0f}ps"
        clock.stage(f"jitter transfer, {label}, seeds {', '.join(map(str, SEEDS))}")
        found = seeded_transfer(folder, fit, presets, vdd, amplitude, label)
        figures.update({f"bandwidth_{label}_mhz": found["bandwidth"] / 1e6,
                        f"bandwidth_{label}_spread_mhz": found["bandwidth_spread"] / 1e6,
                        f"peaking_{label}_db": found["peaking"],
                        f"peaking_{label}_spread_db": found["peaking_spread"],
                        f"peaking_{label}_tone_mhz": found["peaking_tone"] / 1e6})
        widths.append(found["bandwidth"])
        peaks.append(found["peaking"])
        clock.lap(f"transfer_{label}")
    figures["bandwidth_mhz"] = worse_bandwidth(widths) / 1e6
    figures["peaking_db"] = max(peaks)
    figures.update(linear_figures(fit, presets))

    figures.update(relock_cases(folder, fit, presets, vdd, clock))

    clock.stage("temperature tracking, event-level loop")
    figures.update(tracking(folder, fit, logic))
    clock.lap("tracking")

    figures.update({f"cpu_{name}_s": value for name, value in clock.laps.items()})
    figures["cpu_min"] = clock.minutes()
    print("# model figures: behavioural loop in ngspice (fitted DCO, behavioural detector, pump")
    print("# and sampler) with the logic in Icarus; track_* and tracking_*: the logic around the")
    print("# event-level loop model; limit_cycle_std_ps is the deterministic limit cycle of a")
    print("# noiseless run, not random jitter; the sampler's offset is not measured, and the")
    print("# model's sampler has none")
    print("# rest_codes: accumulator where the fitted DCO meets the target at VMID, where every")
    print("# run starts; lock_dither: 1 when the accumulator turns in each half of the residual")
    print("# window, lock_reversals counts its turns and lock_code_changes the changes of the")
    print("# dithered line code there; lock_residual_ps, static_offset_ps and limit_cycle_std_ps")
    print("# only when lock_dither is 1")
    print("# bandwidth and peaking: odd part of two runs with the reference tone inverted, over a")
    print(f"# seeded reference jitter of {JITTER_RMS * 1e12:g} ps rms; mean and spread (largest less")
    print(f"# least) over seeds {', '.join(map(str, SEEDS))}; bandwidth_mhz and peaking_db: the worse")
    print("# of the two tones; linear_*: the linearised loop from the fitted gains, the sampler's")
    print("# describing function at the tone over the jitter, an estimated varactor load and the")
    print("# loop's delays, not a simulation")
    print(f"# relock runs carry the jitter of seed {RELOCK_SEED}; relock_first_edge_ps: first divided")
    print("# edge after the release less its reference edge; the drift runs place it early and")
    print("# late through the model's release delay")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "model")
