#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    Closed loop on transistors with the logic
# ----------------------------------------------------------------------------
# The whole transistor deck costs 20 to 40 ms a time step, so a settling run
# of 400 ns on it would take over 45 minutes. The bench therefore uses the
# two-run form: a settling run with the behavioural DCO and divider fitted at
# this corner, and ten reference cycles with every block on transistors,
# started from the settling run's end.
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import cosim    # noqa: E402
import dco      # noqa: E402
import measure  # noqa: E402
import spice    # noqa: E402
import trim_targets  # noqa: E402
from characterise import (ICP_PRESET, KI_TARGET, LOOP_PORTS, TARGET,  # noqa: E402
                          choose_codes, continued, dco_table, fine_slope, includes,
                          loop_point, model_frequency, model_parameters, preset,
                          probe_frequency, pump_parameters, window_means)
from loop_model import build as build_model  # noqa: E402

# ----------------------------------------------------------------------------
# Bench numbers
# ----------------------------------------------------------------------------
RATIO          = 30
REF_PERIOD     = 4e-9
REF_EDGE       = 30e-12      # 0 to 100 % ramp
REF_OHM        = 50
LOGIC_OHM      = 500         # output resistance of the logic's drivers
CLOCK_LOAD     = "20f"       # each side of the output clock
OUTPUT_HOLD    = 0.35e-9     # logic outputs held at their running levels until here
OUTPUT_FADE    = 0.1e-9
OUTPUT_SIEMENS = 1.0
TAIL_PRESET    = 1
KICK_AT        = 0.4         # ns; the tank's kick follows the core's enable
RELEASE_CYCLES = 5
FIRST_REF      = 2e-9        # first reference rising edge (mid crossing) of the settling run
LIMIT          = 10e-12
LOCK_CYCLES    = 25
TAIL_WINDOW    = 100e-9
DITHER_WINDOW  = 200e-9      # the accumulator must reverse in here, 190 ns limit cycle at slow

# settling run
PHASE_STEP     = 50e-12      # divided edge late by this much at the first compare
SETTLE_CYCLES  = 145         # the 50 ps step drives the integral path 0.25 codes off, 430 ns back at slow
ZERO_CYCLES    = 75          # a walk of about two codes and two turns at the geared gain
SETTLE_STEP    = "25p"       # no tank in this deck, so no trap slowing to match

# integral path, behavioural detector and pump
FINE_OFFSET    = 3           # codes off the settled code, both signs
HOLD_BAND      = 1           # codes either side of the settled code
HOLD_TIME      = 200e-9      # the code must stay in its band this long before the end
INTEGRAL_ROOM  = 1.25
MODEL_STEP     = "50p"       # same settling times as at 25 ps, two thirds of the CPU (slow, development run)
RESPONSE_STEP_MAX = "2p"     # the model's divided edges are read to 0.1 ps, as on the transistor deck
MODEL_AIM      = 0.5e-12     # the model's first error must match the transistors' this closely
MODEL_EDGE_AT  = 0.5e-9      # middle of the behavioural DCO's enable ramp
RIPPLE_CAP     = 0.5e-12

# transistor run
RESPONSE_STEP  = 20e-12      # phase step on top of the static offset at the first compare
CYCLES         = 10
HALT           = 12e-9       # the run stops here to place the reference
COUNT_FROM     = 6e-9        # the DCO is counted from here, or over COUNT_SPAN, to
COUNT_SPAN     = 4e-9        # COUNT_MARGIN before the first compare
PLACE_SLACK    = 100e-12     # the first compare must land this close to the wanted error
COUNT_MARGIN   = 0.3e-9
PLACE_MARGIN   = 0.2e-9      # the reference starts at least this long after the halt
FINISH_MARGIN  = 0.5e-9      # the run ends this long after the last compared reference edge
HOLD_SIEMENS   = 1e-3        # VCTRL held at its settled value until just before the first compare
RELEASE_LEAD   = 0.3e-9      # the hold ends this long before the first compare
XTRTOL         = 7           # ngspice's own trtol, as on the DCO decks

CONTROL_NETS = ([f"ICP{bit}" for bit in range(4)] + ["FORCE0", "FORCE1", "TAIL0", "TAIL1",
                "DCO_EN", "DIV_RST", "PUMP_EN", "BIAS_EN"])
IP_PORTS = (["VDD", "0", "REF", "CLKP", "CLKN", "DIV", "DIVB", "CLK125", "EARLY0", "EARLY1"]
            + dco.BANK_PORTS + CONTROL_NETS)


class LoopError(spice.SimulationError):
    pass


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def reference_source(vdd, stop, first=FIRST_REF):
    """Reference PWL through REF_OHM, rising edges (mid crossing) from FIRST."""
    edges = first + REF_PERIOD * np.arange(int((stop - first) / REF_PERIOD) + 2)
    points = ["0 0"]
    for rise in edges:
        fall = rise + REF_PERIOD / 2
        points.append(f"{rise - REF_EDGE / 2:.6e} 0 {rise + REF_EDGE / 2:.6e} {vdd:g}")
        points.append(f"{fall - REF_EDGE / 2:.6e} {vdd:g} {fall + REF_EDGE / 2:.6e} 0")
    return [f"VREF REFS 0 PWL({' '.join(points)})", f"RREF REFS REF {REF_OHM}"]


def pulse_values(vdd, start):
    """PULSE values of a reference whose first rising edge starts at START."""
    return [0.0, vdd, start, REF_EDGE, REF_EDGE, REF_PERIOD / 2 - REF_EDGE, REF_PERIOD]



def logic(folder, vdd, codes, accumulator, name="logic"):
    """The logic in Icarus, started after the divider's release with the pump
    off and its accumulator at ACCUMULATOR, and its outputs through
    LOGIC_OHM. The pump starts on the second reference edge: the first
    rising edge raises the loop request, the next falling edge enables the
    pump, and the next rising edge is compared."""
    fine, fraction = split(accumulator)
    vvp = cosim.build(Path(folder) / name, running=True, coarse_preset=int(codes["coarse"]),
                      fine_preset=fine, fraction_preset=fraction, ki=int(codes["ki"]),
                      icp_preset=ICP_PRESET, tail_preset=TAIL_PRESET,
                      release_cycles=RELEASE_CYCLES)
    outputs = [net for net, _ in cosim.OUTPUTS]
    nets = {net: f"L_{net}" for net in outputs}
    nets["DIVCLK"] = "DIV"
    lines = cosim.instance(vvp, vdd, nets=nets)
    lines += [f"RL_{net} L_{net} {net} {LOGIC_OHM}" for net in outputs]
    lines += held_outputs(start_levels(codes["coarse"], fine))
    lines += [f"VEN EN 0 {vdd:g}", "VSTBY STBY 0 0"]
    return lines


def running_outputs(coarse, fine):
    """Levels (0 or 1) of every logic output just after a running start."""
    levels = {net: 0 for net, _ in cosim.OUTPUTS}
    levels.update(dco.code_levels(coarse, fine))
    levels.update({f"ICP{bit}": (ICP_PRESET >> bit) & 1 for bit in range(4)})
    levels.update({f"TAIL{bit}": (TAIL_PRESET >> bit) & 1 for bit in range(2)})
    levels.update({"DCO_EN": 1, "BIAS_EN": 1})
    if set(levels) != {net for net, _ in cosim.OUTPUTS}:
        raise LoopError("the held levels do not match the logic's outputs")
    return levels


def start_levels(coarse, fine):
    """Running levels with the DCO off and the divider in reset, as held
    through the operating point. With the core and the dividers running
    there, Newton, gmin and source stepping all failed (fast and typical),
    and with the core alone running there they failed at typical."""
    return running_outputs(coarse, fine) | {"DCO_EN": 0, "DIV_RST": 1}


def held_outputs(levels):
    """Hold each logic output at its running level, on the rails so that
    source stepping scales it, through the operating point and the first
    OUTPUT_HOLD. d_cosim delivers the logic's first outputs
    only after its delay, so without the hold the operating point and the
    first 150 ps see every code line low, every bank unit on, and the off
    units' plates then creep back to VDD for tens of nanoseconds."""
    fade = f"max(0, min(1, ({OUTPUT_HOLD:.4g} - time) / {OUTPUT_FADE:.4g}))"
    rail = {0: "0", 1: "V(VDD)"}
    return [f"BHOLD_{net} {net} 0 I = (V({net}) - {rail[level]}) * {OUTPUT_SIEMENS:g} * {fade}"
            for net, level in sorted(levels.items())]


def fine_code_probe(vdd):
    lsb = " + ".join(f"u(v(FINE_LSB{bit})-{vdd / 2:g})" for bit in range(3))
    msb = " + ".join(f"u(v(FINE_MSB{bit})-{vdd / 2:g})" for bit in range(31))
    return [f"BFINE FINECODE 0 V = {lsb}", f"+ + 4 * ({msb})"]


def initial(ics):
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(ics.items()))


def final_prints(nodes):
    """Control lines that print each node's value at the last time point."""
    return ["let last = length(time) - 1"] + [f"print v({node})[last]" for node in nodes]


def read_prints(log, nodes):
    found = {}
    for node, value in re.findall(r"^v\(([\w.#]+)\)\[last\]\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        found[node.lower()] = float(value)
    missing = [node for node in nodes if node.lower() not in found]
    if missing:
        raise LoopError(f"the run printed no final value for {missing[:3]}")
    return {node.lower(): found[node.lower()] for node in nodes}


def simulate(folder, text, title, names, halted=False):
    log = spice.run(text, folder, title, halted=halted)
    cosim.check_log(log)
    columns = spice.read_wrdata(Path(folder) / f"{title}.dat", names)
    keep = np.append(np.diff(columns["time"]) > 0, True)
    return {key: value[keep] for key, value in columns.items()}, log


class Clock:
    """CPU time of the child processes, one lap a step of the bench."""

    def __init__(self):
        self.laps = {}
        self.start = self.last = self.now()

    @staticmethod
    def now():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def lap(self, name):
        now = self.now()
        self.laps[name] = self.laps.get(name, 0.0) + now - self.last
        self.last = now

    def minutes(self):
        return (self.now() - self.start) / 60

    def stage(self, name, stream=sys.stderr):
        """Say on STREAM which step starts, with the CPU so far. A loop run
        takes many minutes, so the line is flushed at once."""
        own = resource.getrusage(resource.RUSAGE_SELF)
        total = self.now() - self.start + own.ru_utime + own.ru_stime
        print(f"loop: {name}, {total / 60:.1f} CPU-minutes so far", file=stream, flush=True)
# ----------------------------------------------------------------------------
# Phase error and its figures
# ----------------------------------------------------------------------------

def compared(columns, vdd):
    """Divided-edge error at each reference edge after the pump starts."""
    time = columns["time"]
    enabled = single(measure.crossings(time, columns["pump_en"], vdd / 2, "rise"),
                     "the pump enable")
    ref_rise = measure.crossings(time, columns["ref"], vdd / 2, "rise")
    div_rise = measure.crossings(time, columns["div"], vdd / 2, "rise")
    at, errors = measure.phase_error(ref_rise[ref_rise > enabled], div_rise)
    return time, div_rise, at, errors


def single(edges, what):
    if edges.size != 1:
        raise LoopError(f"{what} switched {edges.size} times, once expected")
    return edges[0]


def offset_and_cycle(errors):
    """Mean (static phase offset) and standard deviation (deterministic
    limit cycle) of a run of errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise LoopError("the tail window holds fewer than two finite errors")
    return float(np.mean(errors)), float(np.std(errors))


def hold_time(times, codes, settled, band=HOLD_BAND, hold=HOLD_TIME):
    """Time from the first sample to the start of the final stretch in which
    the code stays within BAND of SETTLED. Nan if that stretch is shorter
    than HOLD."""
    times = np.asarray(times, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if times.size < 2 or times.shape != codes.shape or not np.all(np.isfinite(codes)):
        raise LoopError("fine code samples are missing or garbled")
    outside = np.nonzero(np.abs(codes - settled) > band)[0]
    start = 0 if outside.size == 0 else outside[-1] + 1
    if start >= times.size or times[-1] - times[start] < hold:
        return float("nan")
    return float(times[start] - times[0])


def fine_changes(codes):
    """Number of times a run of line codes changes value."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 2 or not np.all(np.isfinite(codes)):
        raise LoopError("the window holds fewer than two finite fine codes")
    return int(np.count_nonzero(np.diff(codes)))


def reversals(trace):
    """Number of times an accumulator trace turns from rising to falling or
    back. Held steps are skipped."""
    return int(turn_steps(trace).size)


def turn_steps(trace):
    """Indices of the steps (into np.diff of TRACE) on which an accumulator
    trace turns from rising to falling or back. Held steps are skipped."""
    trace = np.asarray(trace, dtype=float)
    if trace.size < 2 or not np.all(np.isfinite(trace)):
        raise LoopError("the window holds fewer than two finite accumulator values")
    signs = np.sign(np.diff(trace))
    moving = np.nonzero(signs)[0]
    return moving[1:][signs[moving[1:]] != signs[moving[:-1]]]


def turns_in_both_halves(trace):
    """True when the accumulator TRACE, taken on evenly spaced edges,
    turns in the first half of its steps and again in the second half. A
    run still slewing can turn once near the start of a window; a steady
    state turns all through it."""
    steps = turn_steps(trace)
    half = (np.asarray(trace).size - 1) / 2
    return bool(np.any(steps < half) and np.any(steps >= half))


def settling_figures(columns, vdd, edges, trace, lines):
    """Figures of the settling run, with the replayed accumulator TRACE and
    LINES at its CLK125 EDGES. The fine lines dither on every edge, so the
    steady state is judged on the accumulator: the residual, static offset
    and limit cycle are given only when it turns in each half of the last
    DITHER_WINDOW."""
    time, _, at, errors = compared(columns, vdd)
    tail = at >= time[-1] - TAIL_WINDOW
    outside = np.nonzero(np.abs(errors) > LIMIT)[0]
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] + 1 < at.size:
        settle = at[outside[-1] + 1] - at[0]
    else:
        settle = float("nan")
    fine = np.round(np.interp(at, time, columns["fine"]))
    vctrl = period_means(time, columns["vctrl"], at, REF_PERIOD)
    mean, cycle = offset_and_cycle(errors[tail])
    window = np.asarray(edges) >= time[-1] - DITHER_WINDOW
    turns = reversals(np.asarray(trace)[window])
    dithered = int(turns_in_both_halves(np.asarray(trace)[window]))
    figures = {
        "settled": measure.settled(errors, LIMIT, LOCK_CYCLES),
        "fine_changes": fine_changes(np.asarray(lines)[window]),
        "fine_dither": dithered,
        "accumulator_reversals": turns,
        "tail_error_mean_ps": mean * 1e12,
        "start_error_ps": errors[0] * 1e12,
        "settle_ns": settle * 1e9,
        "fine_low": float(np.min(fine[tail])),
        "fine_high": float(np.max(fine[tail])),
        "fine_end": float(fine[-1]),
        "vctrl_end_v": float(vctrl[-1]),
    }
    if dithered:
        figures.update({
            "residual_ps": float(np.max(np.abs(errors[tail]))) * 1e12,
            "static_offset_ps": mean * 1e12,
            "limit_cycle_std_ps": cycle * 1e12,
        })
    return figures, np.column_stack([at * 1e9, errors * 1e12, fine, vctrl])


def lock_verdict(settled, dithered, counts, corrected):
    """Lock at a corner: the settling run holds the lock band with its
    accumulator reversing, every transistor cycle holds RATIO DCO cycles,
    and the transistors correct the step with the right sign."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise LoopError("no DCO cycle counts from the transistor cycles")
    return int(bool(settled) and bool(dithered) and bool(np.all(counts == RATIO))
               and bool(corrected))


# ----------------------------------------------------------------------------
# Accumulator of the integral path
# ----------------------------------------------------------------------------
ACCUMULATOR_BITS = 21
FRACTION_BITS    = 14
DITHER_BITS      = 10
SAMPLE_LEAD      = 0.5e-9      # samples read this long before the logic's CLK125 edge
CODE_SETTLE      = 2e-9        # the fine lines are read this long after it


def accumulate(accumulator, samples, ki):
    """The logic's accumulator after each pair of samples (EARLY1, EARLY0),
    from ACCUMULATOR: two late samples add 2 KI, two early ones take 2 KI
    away, mixed ones hold, and it saturates at both ends."""
    top = (1 << ACCUMULATOR_BITS) - 1
    trace = []
    for early1, early0 in samples:
        if not early1 and not early0:
            accumulator = min(accumulator + 2 * ki, top)
        elif early1 and early0:
            accumulator = max(accumulator - 2 * ki, 0)
        trace.append(accumulator)
    return np.array(trace, dtype=np.int64)


def line_codes(preset, trace, before):
    """Codes on the fine lines after BEFORE edges at PRESET and then after
    each value of TRACE, from the fine modulator with its residue cleared at
    the start."""
    residue = 0
    codes = []
    for value in [int(preset)] * before + [int(value) for value in trace]:
        code, residue = cosim.modulated(value, residue, DITHER_BITS, FRACTION_BITS)
        codes.append(code)
    return np.array(codes, dtype=np.int64)


def accumulator_trace(columns, vdd, preset, ki):
    """Accumulator and line code after every CLK125 edge on which the logic
    integrates, replayed from the sampler's outputs, with the time of each
    edge."""
    edges, trace, lines, _ = replay(columns, vdd, preset, ki)
    return edges, trace, lines


def replay(columns, vdd, preset, ki):
    """Accumulator and line code after every CLK125 edge on which the logic
    integrates, replayed from the sampler's outputs, with the time of each
    edge and the sample pair read for it. The modulator's residue is
    cleared at the forced start and moves on every edge, so the edges
    before the pump enable are replayed at PRESET. Every replayed line code
    is checked against the code lines, so a sample read on the wrong side
    of its edge fails the run."""
    time = columns["time"]
    enabled = single(measure.crossings(time, columns["pump_en"], vdd / 2, "rise"),
                     "the pump enable")
    every = measure.crossings(time, columns["clk125"], vdd / 2, "rise")
    every = every[every + CODE_SETTLE < time[-1]]
    before = int(np.count_nonzero(every <= enabled))
    edges = every[before:]
    if edges.size < 2:
        raise LoopError("fewer than two CLK125 edges with the pump running")
    samples = [(np.interp(edge - SAMPLE_LEAD, time, columns["early1"]) > vdd / 2,
                np.interp(edge - SAMPLE_LEAD, time, columns["early0"]) > vdd / 2)
               for edge in edges]
    trace = accumulate(int(preset), samples, ki)
    replayed = line_codes(preset, trace, before)
    lines = np.round(np.interp(every + CODE_SETTLE, time, columns["fine"]))
    wrong = np.nonzero(lines != replayed)[0]
    if wrong.size:
        first = wrong[0]
        raise LoopError(f"the replayed fine code {replayed[first]} differs from the code lines' "
                        f"{lines[first]:.0f} after {every[first] * 1e9:.3f} ns")
    return edges, trace, replayed[before:], np.array(samples, dtype=bool).reshape(-1, 2)


def dither_point(edges, trace, span=DITHER_WINDOW):
    """Mean accumulator over the last SPAN of a run whose accumulator
    reverses there, as a whole accumulator value."""
    edges = np.asarray(edges, dtype=float)
    trace = np.asarray(trace)
    if edges.size == 0 or edges.shape != trace.shape:
        raise LoopError("the dither read needs one accumulator value an edge")
    tail = edges >= edges[-1] - span
    if np.count_nonzero(tail) < 2:
        raise LoopError("the dither window holds fewer than two CLK125 edges")
    if reversals(trace[tail]) == 0:
        raise LoopError(f"the accumulator does not reverse over the last {span * 1e9:g} ns of the "
                        f"dither run (code {int(trace[-1]) >> FRACTION_BITS} at the end)")
    return int(round(float(np.mean(trace[tail]))))


def accumulator_at(edges, trace, preset, times):
    """Accumulator in force at each of TIMES: PRESET before the first edge,
    and otherwise the value after the last edge strictly before it, so a
    reference edge that shares a CLK125 edge reads the value before it."""
    index = np.searchsorted(np.asarray(edges, dtype=float), np.asarray(times, dtype=float),
                            side="left") - 1
    values = np.concatenate([[int(preset)], np.asarray(trace, dtype=np.int64)])
    return values[index + 1]


def split(accumulator):
    """Fine code and fraction of an accumulator value."""
    return int(accumulator) >> FRACTION_BITS, int(accumulator) & ((1 << FRACTION_BITS) - 1)


# ----------------------------------------------------------------------------
# Settling run, behavioural DCO and divider
# ----------------------------------------------------------------------------

# Nodes of the settling run's end that preset the transistor run: VCTRL and
# the bias lines of the core and the divider.
SETTLED_NODES = ("vctrl", "vb", "ibias_div")

SETTLE_PROBES = ["v(REF)", "v(DIV)", "v(PUMP_EN)", "v(VCTRL)", "v(FINECODE)", "v(CLK125)",
                 "v(EARLY0)", "v(EARLY1)"]
SETTLE_NAMES = ["ref", "div", "pump_en", "vctrl", "fine", "clk125", "early0", "early1"]

# The model's divider reset is tied low: the runs start with the divider
# released and place the divided phase through phase0.
DCO_PORTS = (["VCTRL", "DCO_ON"] + dco.BANK_PORTS + ["PHASE", "DIV", "DIVB", "0", "VDD"])


def first_compare(first=FIRST_REF):
    """The first compared reference edge of a deck whose logic starts
    running: one rising edge for the loop request, a falling edge for the
    pump enable, and the next rising edge."""
    return first + REF_PERIOD


def start_phase(frequency, edge_at, error):
    """Divided phase at time zero so that a divided edge lands ERROR after EDGE_AT."""
    return (-(edge_at + error) * frequency / RATIO) % 1.0


def behavioural_dco(parameters, vdd, frequency, edge_at, error):
    """Behavioural DCO whose divided edge lands ERROR after EDGE_AT. It starts
    at MODEL_EDGE_AT, because d_cosim holds the code lines at 0 V until the
    logic's first event and the DCO would run at its base frequency before."""
    phase0 = start_phase(frequency, edge_at - MODEL_EDGE_AT, error)
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    lines = [f".model dco dco_model {values}",
             f"+ phase0={phase0:.9f} ratio={RATIO} vdd={vdd:g}"]
    lines += continued("NDCO", DCO_PORTS, "dco")
    return lines + [f"VON DCO_ON 0 PWL(0 0 {MODEL_EDGE_AT - 10e-12:.4g} 0 "
                    f"{MODEL_EDGE_AT + 10e-12:.4g} {vdd:g})"]


def control(title, probes, prints=()):
    return [".control", "set wr_singlescale", "set numdgt=10", "run",
            f"wrdata {title}.dat " + " ".join(probes), *final_prints(prints),
            "rusage all", ".endc", ".end"]


def settling_run(folder, vdd, codes, accumulator, ics, parameters, nodes, cycles=SETTLE_CYCLES,
                 error=PHASE_STEP, title="settle"):
    """Transistor detector, pump, sampler and bias around the behavioural
    DCO and divider over CYCLES compared cycles, from a divided edge ERROR
    late at the first compare and the logic's accumulator at ACCUMULATOR.
    Returns the waveform and the final values of NODES."""
    fine = split(accumulator)[0]
    osdi = build_model(["dco"], Path(folder) / "model")["dco"]
    edge_at = first_compare()
    frequency = model_frequency(parameters, codes["coarse"], fine, ics.get("vctrl"))
    stop = edge_at + (cycles - 1) * REF_PERIOD + 0.75 * REF_PERIOD

    body = continued("XLOOP", LOOP_PORTS, "ocotap_loop")
    body += ["* the divider's bias diode, left by the behavioural divider",
             "XMDIV IBIAS_DIV IBIAS_DIV 0 0 sg13_lv_nmos w=2u l=0.5u"]
    body += behavioural_dco(parameters, vdd, frequency, edge_at, error)
    body += reference_source(vdd, stop)
    body += logic(folder, vdd, codes, accumulator, name=f"logic_{title}") + fine_code_probe(vdd)
    text = "\n".join([f"ocotap {title}", *includes(folder, [osdi]), "VDD VDD 0 {vdd}", *body, "",
                      initial(ics), f".options method={dco.METHOD}",
                      f".tran {SETTLE_STEP} {stop * 1e9:.4f}n 0 {SETTLE_STEP}",
                      *control(title, SETTLE_PROBES, nodes), ""])
    columns, log = simulate(folder, text, title, SETTLE_NAMES)
    return columns, read_prints(log, nodes)


# ----------------------------------------------------------------------------
# Behavioural loop: integral path and the model of the transistor cycles
# ----------------------------------------------------------------------------

def model_run(folder, title, vdd, codes, accumulator, parameters, pump, vctrl, error, cycles,
              step=MODEL_STEP):
    """The behavioural loop (model DCO, detector, pump and sampler) with the
    logic, started with VCTRL, the accumulator at ACCUMULATOR and a divided
    edge ERROR late at the first compare."""
    fine = split(accumulator)[0]
    osdi = build_model(["dco", "pfd_pump"], Path(folder) / "model")
    edge_at = first_compare()
    frequency = model_frequency(parameters, codes["coarse"], fine, vctrl)
    stop = edge_at + (cycles - 1) * REF_PERIOD + 0.75 * REF_PERIOD

    body = behavioural_dco(parameters, vdd, frequency, edge_at, error)
    body += [f"VDD VDD 0 {vdd:g}", f"VMID VMID 0 {parameters['vmid']:.6g}",
             f".model pump pfd_pump icp={pump['icp']:.6g} vdd={vdd:g}",
             f".model bang bb_sampler vdd={vdd:g}",
             "NPFD REF DIV PUMP_EN VCTRL pump",
             "NBB REF DIV EARLY1 EARLY0 bang",
             f"RLOOP VCTRL VMID {pump['resistor']:.6g}",
             f"CRIP VCTRL 0 {RIPPLE_CAP:.4g}"]
    body += reference_source(vdd, stop)
    body += logic(folder, vdd, codes, accumulator, name=f"logic_{title}") + fine_code_probe(vdd)
    text = "\n".join([f"ocotap {title}",
                      ".control", f"pre_osdi {osdi['dco']}", f"pre_osdi {osdi['pfd_pump']}",
                      ".endc", "", *body, "",
                      initial({"vctrl": vctrl}), f".temp {spice.corner_value('temp'):g}",
                      ".options method=trap",
                      f".tran {step} {stop * 1e9:.4f}n 0 {step}",
                      *control(title, SETTLE_PROBES), ""])
    columns, _ = simulate(folder, text, title, SETTLE_NAMES)
    return columns


def model_response(folder, vdd, codes, accumulator, parameters, pump, vctrl, error):
    """Errors of the behavioural loop over CYCLES from a first error ERROR.
    The start is corrected once by the first error found, so that the model
    and the transistors start from the same error to within MODEL_AIM."""
    aim = error
    for attempt in range(3):
        columns = model_run(folder, "response", vdd, codes, accumulator, parameters, pump, vctrl,
                            aim, CYCLES, RESPONSE_STEP_MAX)
        _, _, _, found = compared(columns, vdd)
        if found.size < CYCLES:
            raise LoopError(f"only {found.size} compared cycles in the model")
        if abs(found[0] - error) <= MODEL_AIM:
            return found[:CYCLES]
        aim += error - found[0]
    raise LoopError(f"the model's first error is {found[0] * 1e12:.2f} ps, "
                    f"{error * 1e12:.2f} ps wanted")


def integral_cycles(table):
    """Compared cycles for a FINE_OFFSET start to settle, with room to hold:
    INTEGRAL_ROOM times the time to slew FINE_OFFSET codes at one sample a
    step, plus HOLD_TIME. The bang-bang path settles in about 0.35 to 0.7 of
    that slew time (CI run of 403945a)."""
    moved = FINE_OFFSET * fine_slope(table)
    per_cycle = 2 * KI_TARGET / 2        # two samples a 125 MHz cycle, two reference cycles
    return int(np.ceil(INTEGRAL_ROOM * moved / per_cycle + HOLD_TIME / REF_PERIOD))


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------

TRANSISTOR_PROBES = ["v(REF)", "v(DIV)", "v(PUMP_EN)", "v(xip.vctrl)",
                     "v(FINECODE)", "i(VDD)", "v(xip.xosc.tp12)", "v(xip.xosc.tn12)",
                     "v(DIVB)", "v(EARLY0)", "v(EARLY1)"]
TRANSISTOR_NAMES = ["ref", "div", "pump_en", "vctrl", "fine", "idd", "p", "n",
                    "divb", "early0", "early1"]


def placement(vdd, wanted):
    """Control lines that place the reference after the halt: the divided
    edges before HALT are taken to come every REF_PERIOD, and the first
    compared reference edge is set WANTED before one of them."""
    low, high, _, rise, fall, width, period = pulse_values(vdd, 0.0)
    fixed = f"{rise:.6g} {fall:.6g} {width:.6g} {period:.6g}"
    return [
        f"meas tran divlast when v(DIV)={vdd / 2:g} rise=last",
        f"let place = divlast + {2 * REF_PERIOD:.6g} - {REF_PERIOD:.6g} - {wanted:.6e}"
        f" - {REF_EDGE / 2:.6g}",
        f"if place < {HALT + PLACE_MARGIN:.6g}",
        f"  let place = place + {REF_PERIOD:.6g}",
        "end",
        f"let finish = place + {REF_EDGE / 2 + REF_PERIOD * CYCLES + FINISH_MARGIN:.6g}",
        f"let release = place + {REF_PERIOD - RELEASE_LEAD:.6g}",
        "delete all",
        f"alter @vref[pulse] = [ {low:g} {high:g} $&place {fixed} ]",
        f"alter @vrelease[pulse] = [ 1 0 $&release {RELEASE_EDGE} ]",
        "stop when time > $&finish",
        "resume",
    ]


RELEASE_EDGE = "1e-10 1e-10 1 2"


def vctrl_hold(settled):
    """VCTRL held at SETTLED through HOLD_SIEMENS until the release, which
    the placement sets just before the first compare. As the tank's swing
    builds after the kick, the varactors' mean charge lifts VCTRL by about
    10 mV within 4 ns, and it returns through the loop resistor in about
    5 ns. Unheld, VCTRL was still 1.5 mV (typical) and 3.2 mV (slow) above
    its settled value at the first compare, and the transistor cycles
    started 0.6 and 1.3 MHz fast."""
    return [f"VRELEASE HOLD 0 PULSE(1 0 1e-06 {RELEASE_EDGE})",
            f"BVHOLD xip.vctrl 0 I = (V(xip.vctrl) - {settled:.6g}) * {HOLD_SIEMENS:g} * V(HOLD)"]


def transistor_run(folder, vdd, codes, accumulator, ics, wanted):
    """Every block on transistors, started from the settling run's VCTRL
    and accumulator and the DCO deck's inner nodes. The run halts before the
    reference starts, counts its own DCO and divided edges, places the
    reference and runs CYCLES compared cycles."""
    body = continued("XIP", IP_PORTS, "ocotap")
    body += [f"CCLKP CLKP 0 {CLOCK_LOAD}", f"CCLKN CLKN 0 {CLOCK_LOAD}"]

    # The line's short sits on VDD, so a differential .ic on the tank would
    # hold tens of mA in the line during the operating point. The tank is
    # preset level and started by the DCO deck's current kick instead.
    body += [dco.kick_source("xip.xosc.tn12", "xip.xosc.tp12", KICK_AT)]
    parked = " ".join(f"{value:.6g}" for value in pulse_values(vdd, 1e-6))
    body += [f"VREF REFS 0 PULSE({parked})", f"RREF REFS REF {REF_OHM}"]
    body += logic(folder, vdd, codes, accumulator) + fine_code_probe(vdd)
    body += vctrl_hold(ics["xip.vctrl"])
    stop = HALT + PLACE_MARGIN + REF_PERIOD * (CYCLES + 3)

    # The operating point fails Newton and both gmin stepping passes and is
    # found by source stepping, so the gmin passes are skipped. They cost
    # about 180 s of CPU (typical, loaded machine). Only SETTLED_NODES and
    # the oscillator's inner nodes are preset: with the detector, pump and
    # sampler held at the settling run's values too, source stepping took
    # 99 s in place of 45 s at slow and 13 s at typical (development runs),
    # and the pump is off until the placed reference, so those nodes reach
    # their idle values before it anyway. VCTRL alone is held (vctrl_hold).
    # ngspice lowers the truncation tolerance trtol from 7 to 1 in a deck
    # with XSPICE devices. The DCO decks, which hold none, run at 7, and so
    # does this deck: at 1 it took 71% more time points at fast, counted the
    # DCO 1.0 MHz higher and read errors up to 3 ps smaller over the ten
    # cycles (development runs).
    text = "\n".join([
        "ocotap transistors", *includes(folder), "VDD VDD 0 {vdd}", *body, "",
        initial(ics), f".options method={dco.METHOD} gminsteps=0 klu",
        f".tran {dco.TIME_STEP} {stop * 1e9:.4f}n 0 {dco.TIME_STEP}",
        ".control", "set wr_singlescale", "set numdgt=10", f"set xtrtol={XTRTOL}",
        f"stop when time > {HALT:.6g}", "run", *placement(vdd, wanted),
        "wrdata transistors.dat " + " ".join(TRANSISTOR_PROBES),
        "rusage all", ".endc", ".end", ""])
    columns, log = simulate(folder, text, "transistors", TRANSISTOR_NAMES, halted=2)
    return columns, dco.step_ms(log)


def count_before(columns, first):
    """DCO frequency over the COUNT_SPAN (or from COUNT_FROM) up to
    COUNT_MARGIN before the first compared reference edge FIRST, and the
    mean VCTRL there. The pump is enabled on the falling reference edge
    before FIRST but compares nothing until it, so VCTRL moves only with
    the filter until then."""
    stop = first - COUNT_MARGIN
    start = max(COUNT_FROM, stop - COUNT_SPAN)
    if stop - start < 2e-9:
        raise LoopError(f"the DCO count window ends at {stop * 1e9:.2f} ns, too early")
    frequency = dco.frequencies(columns, [(start, stop)])[0]
    vctrl = window_means(columns["time"], columns["vctrl"], [(start, stop)])[0]
    return frequency, float(vctrl)


def check_placement(columns, vdd, first, wanted):
    """The reference is placed from the last divided edge before HALT, which
    must not be the divider's first after its release, because that first
    period is short (2.4 ns at slow). A misplaced reference shows as a first
    error far from the wanted one."""
    time = columns["time"]
    rises = measure.crossings(time, columns["div"], vdd / 2, "rise")
    if np.count_nonzero(rises < HALT) < 2:
        raise LoopError(f"fewer than two divided edges before the halt at {HALT * 1e9:g} ns")
    if abs(first - wanted) > PLACE_SLACK:
        raise LoopError(f"the first compare reads {first * 1e12:.1f} ps, "
                        f"{wanted * 1e12:.1f} ps wanted")


def period_means(time, values, ends, span):
    """Mean of VALUES over the SPAN before each of ENDS. VCTRL carries a
    ripple of several mV at twice the DCO's frequency through the core's
    varactors, so a single sample of it can be that far off its mean."""
    return window_means(time, values, [(end - span, end) for end in np.atleast_1d(ends)])


def transistor_figures(columns, vdd, offset):
    """Figures of the transistor cycles, whose first error lies a step above
    the settling run's mean error OFFSET, and their DCO cycle counts."""
    time, div_rise, at, errors = compared(columns, vdd)
    if at.size < CYCLES:
        raise LoopError(f"only {at.size} compared cycles on transistors")
    at, errors = at[:CYCLES], errors[:CYCLES]

    # DCO cycles in each divided period
    tank = measure.crossings(time, columns["p"] - columns["n"], 0.0, "rise")
    periods = div_rise[(div_rise >= at[0] - REF_PERIOD) & (div_rise <= at[-1])]
    counts = np.array([np.count_nonzero((tank >= first) & (tank < second))
                       for first, second in zip(periods[:-1], periods[1:])])

    vctrl = period_means(time, columns["vctrl"], at, REF_PERIOD)
    window = (time >= at[0]) & (time <= at[-1])
    power = measure.supply_power(time, columns["idd"], vdd, window)
    corrected = int(np.sign(vctrl[-1] - vctrl[0]) == np.sign(errors[0] - offset))
    shrank = int(abs(errors[-1] - offset) < abs(errors[0] - offset))
    figures = {
        "cycle_count_min": int(counts.min()),
        "cycle_count_max": int(counts.max()),
        "correction_right": corrected,
        "error_shrank": shrank,
        "transistor_error_first_ps": errors[0] * 1e12,
        "transistor_error_last_ps": errors[-1] * 1e12,
        "transistor_error_max_ps": float(np.max(np.abs(errors))) * 1e12,
        "vctrl_change_mv": (vctrl[-1] - vctrl[0]) * 1e3,
        "power_mw": power * 1e3,
    }
    return figures, at, errors, vctrl, counts


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def relock_gain(ki, shift=trim_targets.GEAR_SHIFT):
    """Ki of the relock gear after a standby exit, KI shifted up by the
    logic package's GEAR_SHIFT."""
    return int(ki) << shift


def zero_point(trace):
    """Midpoint of the last two turns of an accumulator TRACE that walks to
    its zero and turns about it, as a whole accumulator value."""
    steps = turn_steps(trace)
    if steps.size < 2:
        raise LoopError(f"the zero run's accumulator turns {steps.size} times, twice needed")
    return int(round(float(np.mean(np.asarray(trace)[steps[-2:]]))))


def sample_pairs(samples):
    """Sample pairs (EARLY1, EARLY0) read late and read early."""
    samples = np.asarray(samples, dtype=bool)
    if samples.ndim != 2 or samples.shape[1] != 2:
        raise LoopError("sample pairs must come two a step")
    return ~samples[:, 0] & ~samples[:, 1], samples[:, 0] & samples[:, 1]


def main():
    folder = spice.workdir("loop")
    vdd = spice.corner_value("vdd")
    clock = Clock()

    clock.stage("operating point")
    point, resistor = loop_point(folder, vdd)
    vmid = point["xloop.vmid"]
    pump = pump_parameters(vmid, resistor)
    clock.lap("point")

    clock.stage("DCO deck")
    table = dco_table(folder, vdd, vmid)
    codes = choose_codes(table)
    clock.lap("dco_deck")

    # The transistor sampler's zero lies one or two fine codes from the
    # behavioural loop's, and one code takes 0.5 to 1 us at the integral
    # gain. The zero run measures it on the settling run's own deck: from the
    # middle of the chosen code, with no start error, the integral path at
    # its relock gear's gain walks to the zero and turns about it, and the
    # settling run starts at the midpoint of its last two turns.
    clock.stage("zero run")
    parameters = model_parameters(table, codes, probe_frequency(table, codes["fine"]), vmid)
    held = (codes["fine"] << FRACTION_BITS) + (1 << (FRACTION_BITS - 1))
    geared = codes | {"ki": relock_gain(codes["ki"])}
    walked, _ = settling_run(folder, vdd, geared, held, preset(point), parameters, [],
                             ZERO_CYCLES, error=0.0, title="zero")
    zero_edges, zero_trace, _ = accumulator_trace(walked, vdd, held, geared["ki"])
    start = zero_point(zero_trace)
    clock.lap("zero")

    # settling run, behavioural DCO fitted to the DCO deck
    clock.stage("settling run")
    settled, state = settling_run(folder, vdd, codes, start, preset(point), parameters,
                                  list(SETTLED_NODES))
    edges, trace, lines, samples = replay(settled, vdd, start, codes["ki"])
    figures, rows = settling_figures(settled, vdd, edges, trace, lines)
    np.savetxt(folder / "settle_cycles.csv", rows, delimiter=",", fmt="%.6f",
               header="time_ns,error_ps,line_code,vctrl_v", comments="")
    figures["zero_run_turns"] = reversals(zero_trace)
    late, early = sample_pairs(samples)
    tail = edges >= settled["time"][-1] - TAIL_WINDOW
    figures["tail_pairs_late"] = int(np.count_nonzero(late[tail]))
    figures["tail_pairs_early"] = int(np.count_nonzero(early[tail]))
    end = int(trace[-1])
    fine = split(end)[0]
    offset = figures["tail_error_mean_ps"] * 1e-12
    clock.lap("settle")

    # transistor cycles from the settling run's end
    clock.stage("transistor deck")
    ics = {f"xip.{node}": state[node] for node in SETTLED_NODES}
    ics.update(table["inner"])
    ics["xip.xosc.tp12"] = table["tank_common"]
    ics["xip.xosc.tn12"] = table["tank_common"]
    columns, step = transistor_run(folder, vdd, codes, end, ics, offset + RESPONSE_STEP)
    transistor, at, errors, vctrl, counts = transistor_figures(columns, vdd, offset)
    check_placement(columns, vdd, errors[0], offset + RESPONSE_STEP)
    counted, counted_vctrl = count_before(columns, at[0])
    figures.update(transistor)
    clock.lap("transistors")

    # The DCO deck's probes at the transistor deck's codes and VCTRL. Rerun
    # at those codes, with its VCTRL source at the counted mean and over the
    # same window, the DCO deck read 3 kHz from this (typical, development
    # run), because the fine units of a group are alike.
    dco_deck_frequency = model_frequency(parameters, codes["coarse"], fine, counted_vctrl)

    # the model from the same state and step
    # The model's filter returns to the level at which the transistor VCTRL
    # rests with the pump idle, which was 2 to 3 mV above the bias's VMID at
    # slow (development run), and its DCO runs at the count there.
    clock.stage("model comparison")
    through = model_parameters(table, codes, counted, counted_vctrl, fine)
    model_errors = model_response(folder, vdd, codes, end, through, pump, counted_vctrl,
                                  errors[0] - offset)
    figures["model_error_pct"] = measure.response_error_pct(model_errors, errors - offset)
    np.savetxt(folder / "transistor_cycles.csv",
               np.column_stack([at * 1e9, errors * 1e12, model_errors * 1e12, vctrl]),
               delimiter=",", fmt="%.6f", header="time_ns,error_ps,model_error_ps,vctrl_v",
               comments="")
    clock.lap("model")

    figures = {"locked": lock_verdict(figures["settled"], figures["fine_dither"], counts,
                                      figures["correction_right"])} | figures
    figures.update({
        "coarse_start": codes["coarse"],
        "fine_chosen": codes["fine"],
        "held_start_codes": held / (1 << FRACTION_BITS),
        "zero_start_codes": start / (1 << FRACTION_BITS),
        "settled_end_codes": end / (1 << FRACTION_BITS),
        "fine_start": fine,
        "f_counted_ghz": counted / 1e9,
        "f_dco_deck_ghz": dco_deck_frequency / 1e9,
        "deck_offset_mhz": (counted - dco_deck_frequency) / 1e6,
        "start_offset_mhz": (counted - TARGET) / 1e6,
        "vctrl_start_v": counted_vctrl,
        "lsb_step_mhz": table["lsb_step"] / 1e6,
        "msb_step_mhz": table["msb_step"] / 1e6,
        "kv_ghz_per_v": table["kv"] / 1e9,
        "icp_ua": pump["icp"] * 1e6,
        "loop_resistor_kohm": resistor / 1e3,
        "ki": codes["ki"],
        "dco_step_ms": table["step_ms"],
        "dco_chosen_mhz": (probe_frequency(table, codes["fine"]) - TARGET) / 1e6,
        "step_ms": step,
        **{f"cpu_{name}_s": value for name, value in clock.laps.items()},
        "cpu_min": clock.minutes(),
    })
    print("# locked: settling run settled with its accumulator reversing, 30 DCO cycles in every")
    print("# transistor cycle and a correction of the right sign")
    print("# residual_ps, static_offset_ps, limit_cycle_std_ps (deterministic limit cycle of a")
    print("# noiseless run, not random jitter), tail_*, start_error_ps, settle_ns, fine_*,")
    print("# accumulator_reversals and vctrl_end_v: settling run, behavioural DCO and divider")
    print("# fitted at this corner; the first three only when fine_dither is 1")
    print("# fine_dither: 1 when the accumulator turns in each half of the last 200 ns (a run")
    print("# still slewing turns once at most); accumulator_reversals counts its turns there;")
    print("# fine_changes: changes of the dithered line code there;")
    print("# fine_low, fine_high and fine_end: line codes at the compared edges")
    print("# zero_start_codes: the settling run's start, the midpoint of the last two turns")
    print("# of the zero run (same deck, relock gear's gain, from held_start_codes);")
    print("# zero_run_turns: its turns")
    print("# cycle counts, correction, transistor errors, power_mw, f_counted_ghz and step_ms:")
    print("# ten reference cycles with every block on transistors, started from the")
    print("# settling run's end; model_error_pct compares them with the behavioural loop")
    print("# f_dco_deck_ghz: DCO deck's probes at the transistor deck's codes and VCTRL")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "loop")
