#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    Closed loop on transistors with the logic
# ----------------------------------------------------------------------------
# The whole transistor deck costs about 20 ms a time step, so a settling run
# of 400 ns would take over 45 minutes. The bench therefore uses the two-run
# form: a settling run with the behavioural DCO and divider fitted at this
# corner, and ten reference cycles with every block on transistors.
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
from loop_model import build as build_model  # noqa: E402

CELLS = ["dco_core", "cap_bank", "div2_cml", "cml2cmos", "div15_tspc",
         "pfd", "charge_pump", "sampler", "outbuf", "bias"]

# ----------------------------------------------------------------------------
# Bench numbers
# ----------------------------------------------------------------------------
TARGET         = 7.5e9       # Hz
RATIO          = 30
REF_PERIOD     = 4e-9
REF_EDGE       = 30e-12      # 0 to 100 % ramp
REF_OHM        = 50
FIRST_REF      = 2e-9        # first reference rising edge (mid crossing)
ENABLE_AT      = 1e-9
LOGIC_OHM      = 500         # output resistance of the logic's drivers
CLOCK_LOAD     = "20f"       # each side of the output clock
KI_TARGET      = 8e3         # Hz a sample
ICP_PRESET     = 8
TAIL_PRESET    = 1
RELEASE_CYCLES = 5           # 40 ns of DCO start (36 ns at slow) before the divider runs
VMID_NOMINAL   = 0.6

# settling run
PHASE_STEP     = 50e-12      # divided edge late by this much at the start
SETTLE_STEP    = "5p"        # no tank in this deck, so no trap slowing to match
SETTLE_AFTER   = 250e-9
LIMIT          = 10e-12
LOCK_CYCLES    = 25
TAIL_WINDOW    = 100e-9
MODEL_EDGE_AT  = 0.5e-9      # middle of the behavioural DCO's enable ramp

# transistor run
NEAR_LOCK      = 20e-12      # divided edge late by this much at the start
CYCLES         = 10

# characterisation on the DCO deck
STARTUP_NS     = 30.0
COARSE_SWEEP   = list(range(8, 57, 4))
SWEEP_SETTLE   = 1.0
SWEEP_WINDOW   = 1.5
PROBE_SETTLE   = 1.5
PROBE_WINDOW   = 3.0
KV_DELTA       = 0.15

CONTROL_NETS = ([f"ICP{bit}" for bit in range(4)] + ["FORCE0", "FORCE1", "TAIL0", "TAIL1",
                "DCO_EN", "DIV_RST", "PUMP_EN", "BIAS_EN"])
IP_PORTS = (["VDD", "0", "REF", "CLKP", "CLKN", "DIV", "DIVB", "CLK125", "EARLY0", "EARLY1"]
            + dco.BANK_PORTS + CONTROL_NETS)
LOOP_PORTS = (["VDD", "0", "REF", "DIV", "DIVB", "CLK125", "EARLY0", "EARLY1"]
              + [f"ICP{bit}" for bit in range(4)]
              + ["FORCE0", "FORCE1", "PUMP_EN", "BIAS_EN", "VCTRL", "VB", "IBIAS_DIV"])


class LoopError(spice.SimulationError):
    pass


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def continued(name, nodes, model, width=10):
    rows = [nodes[start:start + width] for start in range(0, len(nodes), width)]
    lines = [f"{name} {' '.join(rows[0])}"] + [f"+ {' '.join(row)}" for row in rows[1:]]
    return lines + [f"+ {model}"]


def reference_source(vdd, stop, shift_at=None, shift=0.0):
    """Reference PWL through REF_OHM. Edges after SHIFT_AT move by SHIFT."""
    edges = FIRST_REF + REF_PERIOD * np.arange(int(stop / REF_PERIOD) + 2)
    if shift_at is not None:
        edges = np.where(edges > shift_at, edges + shift, edges)
    points = ["0 0"]
    for rise in edges:
        fall = rise + REF_PERIOD / 2
        points.append(f"{rise - REF_EDGE / 2:.6e} 0 {rise + REF_EDGE / 2:.6e} {vdd:g}")
        points.append(f"{fall - REF_EDGE / 2:.6e} {vdd:g} {fall + REF_EDGE / 2:.6e} 0")
    return [f"VREF REFS 0 PWL({' '.join(points)})", f"RREF REFS REF {REF_OHM}"]


def integral_gain(lsb):
    """Ki in 2^-14 of a fine code, so that one sample moves the DCO by KI_TARGET."""
    if lsb <= 0:
        raise LoopError(f"fine LSB step {lsb / 1e6:.3f} MHz is not positive")
    return int(round(KI_TARGET / lsb * (1 << 14)))


def logic(folder, vdd, codes):
    """The logic in Icarus, with its outputs through LOGIC_OHM."""
    vvp = cosim.build(Path(folder) / "logic", coarse_preset=int(codes["coarse"]),
                      fine_preset=int(codes["fine"]), ki=int(codes["ki"]),
                      icp_preset=ICP_PRESET, tail_preset=TAIL_PRESET,
                      release_cycles=RELEASE_CYCLES)
    outputs = [net for net, _ in cosim.OUTPUTS]
    nets = {net: f"L_{net}" for net in outputs}
    nets["DIVCLK"] = "DIV"
    lines = cosim.instance(vvp, vdd, nets=nets)
    lines += [f"RL_{net} L_{net} {net} {LOGIC_OHM}" for net in outputs]
    lines += [f"VEN EN 0 PWL(0 0 {ENABLE_AT:.4g} 0 {ENABLE_AT + 50e-12:.4g} {vdd:g})",
              "VSTBY STBY 0 0"]
    return lines


def fine_code_probe(vdd):
    lsb = " + ".join(f"u(v(FINE_LSB{bit})-{vdd / 2:g})" for bit in range(3))
    msb = " + ".join(f"u(v(FINE_MSB{bit})-{vdd / 2:g})" for bit in range(31))
    return [f"BFINE FINECODE 0 V = {lsb}", f"+ + 4 * ({msb})"]


def deck(folder, title, body, stop, step, probes, ics, osdi=None, halt=None):
    header = spice.header(folder)
    cells = spice.netlist(folder, CELLS)
    lines = [f"ocotap {title}"]
    if osdi:
        lines += [".control", f"pre_osdi {osdi}", ".endc"]
    lines += [
        f".include {header}",
        f".include {spice.STDCELL}",
        f".include {cells}",
        f".include {ROOT / 'ip' / 'line.spice'}",
        f".include {ROOT / 'ip' / 'ocotap.spice'}",
        "",
        "VDD VDD 0 {vdd}",
        *body,
        "",
        ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(ics.items())),
        f".options method={dco.METHOD}",
        f".tran {step} {stop * 1e9:.4f}n 0 {step}",
        ".control",
        "set wr_singlescale",
        "set numdgt=10",
        *([f"stop when time > {halt:.6e}"] if halt else []),
        "run",
        f"wrdata {title}.dat " + " ".join(probes),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, text, title, names, halted=False):
    log = spice.run(text, folder, title, halted=halted)
    cosim.check_log(log)
    columns = spice.read_wrdata(Path(folder) / f"{title}.dat", names)
    keep = np.append(np.diff(columns["time"]) > 0, True)
    return {key: value[keep] for key, value in columns.items()}, log


# ----------------------------------------------------------------------------
# Characterisation on the DCO deck
# ----------------------------------------------------------------------------

def characterise(folder, vdd):
    """Coarse sweep, fine steps and Kv on the DCO deck."""
    sweep = [(coarse, 64, VMID_NOMINAL) for coarse in COARSE_SWEEP]
    probes = [(32, 60, VMID_NOMINAL), (32, 63, VMID_NOMINAL), (32, 64, VMID_NOMINAL),
              (32, 64, VMID_NOMINAL - KV_DELTA), (32, 64, VMID_NOMINAL + KV_DELTA)]
    settle = [SWEEP_SETTLE] * len(sweep) + [PROBE_SETTLE] * len(probes)
    window = [SWEEP_WINDOW] * len(sweep) + [PROBE_WINDOW] * len(probes)
    sources, windows = dco.code_steps(sweep + probes, settle, window, start=STARTUP_NS, vdd=vdd)
    text = dco.deck(folder, sources, windows[-1][1] * 1e9 + 0.1, probes=False)
    log = spice.run(text, folder, "dco")
    columns = spice.read_wrdata(Path(folder) / "dco.dat", ["p", "n"])
    measured = dco.frequencies(columns, windows)

    coarse = np.array(COARSE_SWEEP, float)
    swept = measured[:len(sweep)]
    f60, f63, f64, low, high = measured[len(sweep):]
    lsb = (f63 - f60) / 3
    return {
        "coarse": coarse, "swept": swept,
        "lsb_step": lsb,
        "msb_step": f64 - f63 + 3 * lsb,
        "kv": (high - low) / (2 * KV_DELTA),
        "step_ms": dco.step_ms(log),
    }


def loop_point(folder, vdd):
    """Operating point of bias, pump, detector and sampler with the IP
    enabled and the detector held off, as before the loop closes. Its node
    voltages preset the later runs, so that they need not wait for the bias
    and the pump's replica loop."""
    controls = {"BIAS_EN": vdd, "PUMP_EN": 0.0, "REF": 0.0, "DIV": 0.0, "DIVB": vdd,
                "CLK125": 0.0, "FORCE0": 0.0, "FORCE1": 0.0}
    controls.update({f"ICP{bit}": vdd * ((ICP_PRESET >> bit) & 1) for bit in range(4)})
    body = continued("XLOOP", LOOP_PORTS, "ocotap_loop")
    body += [f"V{net} {net} 0 {value:g}" for net, value in controls.items()]
    body += ["XMDIV IBIAS_DIV IBIAS_DIV 0 0 sg13_lv_nmos w=2u l=0.5u"]
    header = spice.header(folder)
    cells = spice.netlist(folder, CELLS)
    text = "\n".join([
        "ocotap loop blocks at their operating point",
        f".include {header}", f".include {spice.STDCELL}", f".include {cells}",
        f".include {ROOT / 'ip' / 'line.spice'}", f".include {ROOT / 'ip' / 'ocotap.spice'}",
        "VDD VDD 0 {vdd}", *body,
        ".control", "op", "print all", ".endc", ".end", ""])
    log = spice.run(text, folder, "point")
    found = {}
    for node, value in re.findall(r"^([\w.]+)\s+=\s+([-+0-9.eE]+)\s*$", log, re.M):
        node = node.lower()
        if node.startswith("xloop.") or node in ("vctrl", "vb", "ibias_div"):
            found[node] = float(value)
    if "xloop.vmid" not in found or "vctrl" not in found:
        raise LoopError("the operating point run printed no loop nodes")
    return found


def preset(point, prefix=""):
    """Loop operating point as .ic values, under PREFIX in the hierarchy."""
    return {f"{prefix}{node}": value for node, value in point.items()}


def fine_slope(table):
    """Mean frequency step of one fine code: four codes add one MSB unit."""
    return table["msb_step"] / 4


def choose_codes(table):
    """Coarse and fine code nearest TARGET, from the sweep and the fine steps."""
    coarse, swept = table["coarse"], table["swept"]
    if np.any(np.diff(swept) <= 0):
        raise LoopError("the coarse sweep is not monotonic")
    if not swept[0] <= TARGET <= swept[-1]:
        raise LoopError(f"the coarse sweep ({swept[0] / 1e9:.4f} to {swept[-1] / 1e9:.4f} GHz) "
                        f"does not reach {TARGET / 1e9} GHz")
    chosen = int(round(np.interp(TARGET, swept, coarse)))
    fine = int(round(64 + (TARGET - np.interp(chosen, coarse, swept)) / fine_slope(table)))
    if not 8 <= fine <= 119:
        raise LoopError(f"fine code {fine} lies too near a rail")
    index = min(np.searchsorted(coarse, chosen), coarse.size - 1)
    index = max(index, 1)
    step = (swept[index] - swept[index - 1]) / (coarse[index] - coarse[index - 1])
    return {"coarse": chosen, "fine": fine, "coarse_step": step,
            "ki": integral_gain(table["lsb_step"])}


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

TRANSISTOR_PROBES = ["v(REF)", "v(DIV)", "v(DIV_RST)", "v(PUMP_EN)", "v(xip.vctrl)",
                     "v(FINECODE)", "i(VDD)", "v(xip.xosc.tp12)", "v(xip.xosc.tn12)"]
TRANSISTOR_NAMES = ["ref", "div", "div_rst", "pump_en", "vctrl", "fine", "idd", "p", "n"]


def transistor_deck(folder, title, vdd, codes, ics, shift_at=None, shift=0.0, halt=None):
    """Whole transistor deck. The open count and the transistor run share its
    stop time and, up to the reference shift, its sources, so that ngspice
    takes the same time steps in both and the DCO, which starts from
    numerical noise, reaches the shift in the same phase."""
    stop = transistor_stop()
    body = continued("XIP", IP_PORTS, "ocotap")
    body += [f"CCLKP CLKP 0 {CLOCK_LOAD}", f"CCLKN CLKN 0 {CLOCK_LOAD}"]
    body += reference_source(vdd, stop, shift_at, shift)
    body += logic(folder, vdd, codes) + fine_code_probe(vdd)
    return deck(folder, title, body, stop, dco.TIME_STEP, TRANSISTOR_PROBES, ics, halt=halt)


def transistor_stop():
    return release_time() + (CYCLES + 3.5) * REF_PERIOD


def release_time():
    """Expected divider release: the enable takes two reference edges to pass
    its synchroniser, then the logic counts RELEASE_CYCLES + 1 of its clock.
    The pump follows 2.5 reference periods later."""
    return FIRST_REF + 2 * (RELEASE_CYCLES + 1) * REF_PERIOD


def single(edges, what):
    if edges.size != 1:
        raise LoopError(f"{what} switched {edges.size} times, once expected")
    return edges[0]


def open_count(folder, vdd, codes, ics):
    """Transistor deck until just before the pump starts: the DCO frequency at
    the start codes and the first divided edges after the divider reset."""
    text = transistor_deck(folder, "open", vdd, codes, ics,
                           halt=release_time() + 2.4 * REF_PERIOD)
    columns, log = simulate(folder, text, "open", TRANSISTOR_NAMES, halted=True)
    time = columns["time"]
    released = single(measure.crossings(time, columns["div_rst"], vdd / 2, "fall"),
                      "the divider reset")
    if measure.crossings(time, columns["pump_en"], vdd / 2, "rise").size:
        raise LoopError("the pump started inside the open count")
    divided = measure.crossings(time, columns["div"], vdd / 2, "rise")
    divided = divided[divided > released]
    if divided.size < 2:
        raise LoopError("fewer than two divided edges after the divider reset")
    frequency = dco.frequencies(columns, [(released - 10e-9, time[-1])])[0]
    return {"frequency": frequency, "released": released, "divided": divided,
            "step_ms": dco.step_ms(log)}


def transistor_run(folder, vdd, codes, ics, opened):
    """Every block on transistors for CYCLES reference cycles, with the
    reference moved so that the first compared divided edge is NEAR_LOCK late."""
    released, divided = opened["released"], opened["divided"]
    period = divided[1] - divided[0]

    # Move the reference just after a falling edge, so that no pulse is cut.
    # The pump starts on the second falling edge after that, and the next
    # rising edge is the first one compared.
    falls = FIRST_REF + REF_PERIOD / 2 + REF_PERIOD * np.arange(200)
    shift_at = falls[falls > released][0] + 0.1e-9
    compared = shift_at - 0.1e-9 + 2.5 * REF_PERIOD
    shifts = divided[0] + period * np.arange(-3, 8) - NEAR_LOCK - compared
    shift = shifts[(shifts > -0.45 * REF_PERIOD) & (shifts <= 0.55 * REF_PERIOD)][0]
    text = transistor_deck(folder, "closed", vdd, codes, ics, shift_at, shift)
    columns, log = simulate(folder, text, "closed", TRANSISTOR_NAMES)
    return columns, shift, dco.step_ms(log)


def compared(columns, vdd):
    """Divided-edge error at each reference edge after the pump starts."""
    time = columns["time"]
    enabled = single(measure.crossings(time, columns["pump_en"], vdd / 2, "rise"),
                     "the pump enable")
    ref_rise = measure.crossings(time, columns["ref"], vdd / 2, "rise")
    div_rise = measure.crossings(time, columns["div"], vdd / 2, "rise")
    at, errors = measure.phase_error(ref_rise[ref_rise > enabled], div_rise)
    return time, div_rise, at, errors


def transistor_figures(columns, vdd):
    time, div_rise, at, errors = compared(columns, vdd)
    if at.size < CYCLES:
        raise LoopError(f"only {at.size} compared cycles on transistors")
    at, errors = at[:CYCLES], errors[:CYCLES]

    # DCO cycles in each divided period
    tank = measure.crossings(time, columns["p"] - columns["n"], 0.0, "rise")
    periods = div_rise[(div_rise >= at[0] - REF_PERIOD) & (div_rise <= at[-1])]
    counts = np.array([np.count_nonzero((tank >= first) & (tank < second))
                       for first, second in zip(periods[:-1], periods[1:])])

    vctrl = np.interp(at, time, columns["vctrl"])
    window = (time >= at[0]) & (time <= at[-1])
    power = measure.supply_power(time, columns["idd"], vdd, window)
    corrected = int(np.sign(vctrl[-1] - vctrl[0]) == np.sign(errors[0]))
    shrank = int(abs(errors[-1]) < abs(errors[0]))
    figures = {
        "cycle_count_min": int(counts.min()),
        "cycle_count_max": int(counts.max()),
        "correction_right": corrected,
        "error_shrank": shrank,
        "transistor_error_first_ps": errors[0] * 1e12,
        "transistor_error_last_ps": errors[-1] * 1e12,
        "vctrl_change_mv": (vctrl[-1] - vctrl[0]) * 1e3,
        "power_mw": power * 1e3,
    }
    return figures, np.column_stack([at * 1e9, errors * 1e12, vctrl])


# ----------------------------------------------------------------------------
# Settling run, behavioural DCO and divider
# ----------------------------------------------------------------------------

SETTLE_PROBES = ["v(REF)", "v(DIV)", "v(PUMP_EN)", "v(VCTRL)", "v(FINECODE)", "v(PHASE)"]
SETTLE_NAMES = ["ref", "div", "pump_en", "vctrl", "fine", "phase"]
DCO_PORTS = (["VCTRL", "DCO_ON"] + dco.BANK_PORTS + ["PHASE", "DIV", "DIVB"])


def model_parameters(table, codes, frequency, vmid):
    """Behavioural DCO through the open count at the start codes."""
    fine = codes["fine"]
    base = (frequency - codes["coarse_step"] * codes["coarse"]
            - table["lsb_step"] * (fine % 4) - table["msb_step"] * (fine // 4))
    return {"f_base": base, "coarse_step": codes["coarse_step"],
            "lsb_step": table["lsb_step"], "msb_step": table["msb_step"],
            "kv": table["kv"], "kv2": 0.0, "vmid": vmid}


def settling_run(folder, vdd, codes, ics, parameters):
    osdi = build_model(["dco"], Path(folder) / "model")["dco"]
    frequency = (parameters["f_base"] + parameters["coarse_step"] * codes["coarse"]
                 + parameters["lsb_step"] * (codes["fine"] % 4)
                 + parameters["msb_step"] * (codes["fine"] // 4))
    phase0 = (-(FIRST_REF + PHASE_STEP - MODEL_EDGE_AT) * frequency / RATIO) % 1.0
    stop = release_time() + 3 * REF_PERIOD + SETTLE_AFTER + TAIL_WINDOW

    body = continued("XLOOP", LOOP_PORTS, "ocotap_loop")
    body += ["* the divider's bias diode, left by the behavioural divider",
             "XMDIV IBIAS_DIV IBIAS_DIV 0 0 sg13_lv_nmos w=2u l=0.5u"]
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    body += [f".model dco dco_model {values}",
             f"+ phase0={phase0:.9f} ratio={RATIO} vdd={vdd:g}"]
    body += continued("NDCO", DCO_PORTS, "dco")
    body += [f"VON DCO_ON 0 PWL(0 0 {MODEL_EDGE_AT - 10e-12:.4g} 0 "
             f"{MODEL_EDGE_AT + 10e-12:.4g} {vdd:g})"]
    body += reference_source(vdd, stop)
    body += logic(folder, vdd, codes) + fine_code_probe(vdd)
    text = deck(folder, "settle", body, stop, SETTLE_STEP, SETTLE_PROBES, ics, osdi)
    columns, log = simulate(folder, text, "settle", SETTLE_NAMES)
    return columns


def settling_figures(columns, vdd):
    time, _, at, errors = compared(columns, vdd)
    tail = at >= time[-1] - TAIL_WINDOW
    outside = np.nonzero(np.abs(errors) > LIMIT)[0]
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] + 1 < at.size:
        settle = at[outside[-1] + 1] - at[0]
    else:
        settle = float("nan")
    fine = np.interp(at, time, columns["fine"])
    vctrl = np.interp(at, time, columns["vctrl"])
    figures = {
        "locked": measure.settled(errors, LIMIT, LOCK_CYCLES),
        "residual_ps": float(np.max(np.abs(errors[tail]))) * 1e12,
        "start_error_ps": errors[0] * 1e12,
        "settle_ns": settle * 1e9,
        "limit_cycle_rms_ps": float(np.sqrt(np.mean(errors[tail] ** 2))) * 1e12,
        "fine_end": float(np.round(fine[-1])),
        "vctrl_end_v": float(vctrl[-1]),
    }
    return figures, np.column_stack([at * 1e9, errors * 1e12, fine, vctrl])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder = spice.workdir("loop")
    vdd = spice.corner_value("vdd")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    table = characterise(folder, vdd)
    codes = choose_codes(table)
    point = loop_point(folder, vdd)

    # start codes from a count on the transistor deck itself
    transistor_ics = preset(point, "xip.")
    opened = open_count(folder, vdd, codes, transistor_ics)
    counted = opened["frequency"]
    parameters = model_parameters(table, codes, counted, point["xloop.vmid"])
    counted_fine = codes["fine"]
    codes["fine"] += int(round((TARGET - counted) / fine_slope(table)))

    settled = settling_run(folder, vdd, codes, preset(point), parameters)
    figures, cycles = settling_figures(settled, vdd)
    np.savetxt(folder / "settle_cycles.csv", cycles, delimiter=",", fmt="%.6f",
               header="time_ns,error_ps,fine_code,vctrl_v", comments="")

    columns, shift, step = transistor_run(folder, vdd, codes, transistor_ics, opened)
    transistor, rows = transistor_figures(columns, vdd)
    np.savetxt(folder / "transistor_cycles.csv", rows, delimiter=",", fmt="%.6f",
               header="time_ns,error_ps,vctrl_v", comments="")
    figures.update(transistor)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.update({
        "coarse_start": codes["coarse"],
        "fine_counted": counted_fine,
        "fine_start": codes["fine"],
        "f_counted_ghz": counted / 1e9,
        "lsb_step_mhz": table["lsb_step"] / 1e6,
        "msb_step_mhz": table["msb_step"] / 1e6,
        "kv_ghz_per_v": table["kv"] / 1e9,
        "ki": codes["ki"],
        "reference_shift_ps": shift * 1e12,
        "dco_step_ms": table["step_ms"],
        "step_ms": step,
        "cpu_min": ((after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)) / 60,
    })
    print("# locked, residual_ps, start_error_ps, settle_ns, limit_cycle_rms_ps, fine_end and")
    print("# vctrl_end_v: settling run, behavioural DCO and divider fitted at this corner")
    print("# cycle counts, correction, transistor errors, power_mw and step_ms: ten reference")
    print("# cycles with every block on transistors")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
