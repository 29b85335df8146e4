#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# detector_start.py    VCTRL and pump charge as the detector starts
# ----------------------------------------------------------------------------
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure         # noqa: E402
import spice           # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus and loads
# ----------------------------------------------------------------------------
PERIOD      = 4e-9        # REF, 250 MHz
FIRST_REF   = 2e-9        # first REF rising edge (mid crossing)
REF_EDGE    = 30e-12      # 0 to 100% ramp
DIV_EDGE    = 40e-12
REF_OHM     = 50          # as in the loop bench
DIV_OHM     = 200         # divider output estimate
LOGIC_OHM   = 500         # logic drivers of PUMP_EN and CLK125
LOGIC_DELAY = 0.2e-9      # logic clock to output
IDLE_CYCLES = 2           # REF cycles before the enable
COMPARES    = 9
MOVE_AFTER  = 5           # VCTRL move over this many compares
STEADY      = 3           # last compares taken as the steady pulse
VARACTOR_FF = 100         # varactor and wire estimate on VCTRL
CODE        = 8
STEP        = "5p"        # no tank in this deck

# DIV edge minus REF edge, so a positive offset is a late DIV
OFFSETS_PS  = [20, -20]

# The zero-error copy has VCTRL held by a source at the idle copy's operating
# point, so that the source's current is the pump's own charge. A free
# zero-error copy read its charge from the VCTRL step, which at slow still
# held the end of the pulse (-4.2 fC read against +0.4 fC held).

# calibration kick into an idle copy, for its R and total C on VCTRL
KICK_AT     = 1.0e-9
KICK_UA     = 200.0
KICK_PS     = 100.0
KICK_CENTRE = KICK_AT + 2e-12 + KICK_PS * 0.5e-12
PULSE_DELAY = 0.15e-9     # REF mid crossing to the middle of the pump pulse

LOOP_PORTS = ["VDD", "0", "REF{t}", "DIV{t}", "DIVB{t}", "CLK125{t}", "E0{t}", "E1{t}",
              "ICP0", "ICP1", "ICP2", "ICP3", "0", "0", "PEN{t}", "VDD", "VC{t}", "VB{t}",
              "VV{t}", "IBD{t}"]


def pwl(points):
    return " ".join(f"{t * 1e12:.4f}p {v:.6g}" for t, v in points)


def clock(vdd, first, edge, count, offset=0.0, invert=False):
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for index in range(count):
        rise = first + index * PERIOD + offset - edge / 2
        fall = rise + PERIOD / 2
        points += [(rise, low), (rise + edge, high), (fall, high), (fall + edge, low)]
    return pwl(points)


def half_rate(vdd, count):
    """CLK125: toggles a logic delay after every REF rising edge."""
    points, level = [(0.0, 0.0)], 0.0
    for index in range(count):
        at = FIRST_REF + index * PERIOD + LOGIC_DELAY
        points += [(at, level), (at + 50e-12, vdd - level)]
        level = vdd - level
    return pwl(points)


def enable_time():
    """PUMP_EN rises a logic delay after the last idle REF falling edge."""
    return FIRST_REF + (IDLE_CYCLES - 0.5) * PERIOD + LOGIC_DELAY


def compare_times():
    return FIRST_REF + (IDLE_CYCLES + np.arange(COMPARES)) * PERIOD


def stop_time():
    return compare_times()[-1] + PERIOD - 0.2e-9


# ----------------------------------------------------------------------------
# Deck: one copy of the loop blocks for each offset, a held and an idle copy
# ----------------------------------------------------------------------------

def copy(tag, vdd, offset, count, idle=False, held=False):
    ports = [port.format(t=tag) for port in LOOP_PORTS]
    enable = "0" if idle else (f"PWL({pwl([(0, 0), (enable_time(), 0), (enable_time() + 50e-12, vdd)])})")
    lines = [f"XLOOP{tag} {' '.join(ports[:10])}", f"+ {' '.join(ports[10:])} ocotap_loop",
             f"XMDIV{tag} IBD{tag} IBD{tag} 0 0 sg13_lv_nmos w=2u l=0.5u ng=1",
             f"CVAR{tag} VC{tag} 0 {VARACTOR_FF}f",
             f"VPEN{tag} PENS{tag} 0 {enable}",
             f"RPEN{tag} PENS{tag} PEN{tag} {LOGIC_OHM}",
             f"VCLK{tag} CLKS{tag} 0 PWL({half_rate(vdd, count)})",
             f"RCLK{tag} CLKS{tag} CLK125{tag} {LOGIC_OHM}"]
    if held:
        lines += [f"VHOLD{tag} VC{tag} 0 {vdd / 2:g}"]
    if idle:
        lines += [f"RREF{tag} REF{tag} 0 {REF_OHM}", f"RDIV{tag} DIV{tag} 0 {DIV_OHM}",
                  f"RDIVB{tag} DIVB{tag} VDD {DIV_OHM}"]
        return lines
    lines += [f"VREF{tag} REFS{tag} 0 PWL({clock(vdd, FIRST_REF, REF_EDGE, count)})",
              f"RREF{tag} REFS{tag} REF{tag} {REF_OHM}",
              f"VDIV{tag} DIVS{tag} 0 PWL({clock(vdd, FIRST_REF, DIV_EDGE, count, offset)})",
              f"RDIV{tag} DIVS{tag} DIV{tag} {DIV_OHM}",
              f"VDIVB{tag} DIVBS{tag} 0 PWL({clock(vdd, FIRST_REF, DIV_EDGE, count, offset, True)})",
              f"RDIVB{tag} DIVBS{tag} DIVB{tag} {DIV_OHM}"]
    return lines


def tag_of(offset):
    return f"{'m' if offset < 0 else 'p'}{abs(offset)}ps"


def deck(folder, vdd):
    count = IDLE_CYCLES + COMPARES + 1
    body = []
    for offset in OFFSETS_PS:
        body += copy(tag_of(offset), vdd, offset * 1e-12, count)
    body += copy("H", vdd, 0.0, count, held=True)
    body += copy("K", vdd, 0.0, count, idle=True)
    body += [f"IKICK 0 VCK PWL({pwl(kick())})"]
    codes = [f"VICP{bit} ICP{bit} 0 {vdd if (CODE >> bit) & 1 else 0}" for bit in range(4)]
    tags = [tag_of(offset) for offset in OFFSETS_PS] + ["K"]
    probes = " ".join(f"v(VC{tag}) v(XLOOP{tag}.VMID)" for tag in tags) + " i(VHOLDH)"
    stop = stop_time()
    return f"""* detector start bench
.include {spice.header(folder)}
.include {spice.STDCELL}
.include {spice.netlist(folder, cells=["bias", "pfd", "charge_pump", "sampler"])}
.include {ROOT / "ip" / "ocotap.spice"}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
VDD   VDD   0  {vdd}
{chr(10).join(codes)}

* ----------------------------------------------------------------------------
* Loop blocks, started from their operating point with the detector off
* ----------------------------------------------------------------------------
{chr(10).join(body)}

.options method=trap
.control
set wr_singlescale
op
let hold = v(VCK)
alter @VHOLDH[dc] = $&hold
tran {STEP} {stop * 1e9:.3f}n 0 {STEP}
wrdata waves.txt {probes}
rusage all
.endc
.end
"""


def kick():
    ramp = 2e-12
    width = KICK_PS * 1e-12
    return [(0.0, 0.0), (KICK_AT, 0.0), (KICK_AT + ramp, KICK_UA * 1e-6),
            (KICK_AT + width + ramp, KICK_UA * 1e-6), (KICK_AT + width + 2 * ramp, 0.0)]


# ----------------------------------------------------------------------------
# Charge from the VCTRL waveform
# ----------------------------------------------------------------------------
# VCTRL sees R to VMID and also VMID's own buffer, so one R C pair does not
# describe it over several cycles. Each charge is read instead from the step
# that its pulse leaves on VCTRL, with lines fitted just before and just
# after the pulse, and the step of a known kick into an idle copy gives the
# coulombs per volt.

BEFORE = (-0.9e-9, -0.1e-9)
AFTER  = (0.8e-9, 1.6e-9)


def step_at(time, wave, at):
    """Step of WAVE across AT, from lines fitted in BEFORE and AFTER."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise ValueError("time and VCTRL must be equal-length records")
    if not np.all(np.isfinite(wave)):
        raise ValueError("waveform holds a value that is not finite")
    levels = []
    for begin, end in (BEFORE, AFTER):
        keep = (time >= at + begin) & (time <= at + end)
        if np.count_nonzero(keep) < 4:
            raise ValueError(f"too little record around {at * 1e9:.2f} ns")
        slope, offset = np.polyfit(time[keep] - at, wave[keep], 1)
        levels.append(offset)
    return levels[1] - levels[0]


def pulse_charges(time, vctrl, pulses, kick_step, kick_charge):
    """Charge of each pulse, scaled from the idle copy's kick."""
    if kick_charge <= 0 or kick_step <= 0:
        raise ValueError("the kick must raise VCTRL")
    steps = np.array([step_at(time, vctrl, at) for at in pulses])
    return steps * kick_charge / kick_step


def held_charges(time, current, compares, idle_end):
    """Charge into the held VCTRL over each compare's cycle, from 1 ns
    before it, less the mean current of the half period before IDLE_END."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    compares = np.asarray(compares, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise ValueError("time and hold current must be equal-length records")
    if not np.all(np.isfinite(current)):
        raise ValueError("hold current holds a value that is not finite")
    edges = np.append(compares - 1e-9, compares[-1] + PERIOD - 1e-9)
    if idle_end - PERIOD / 2 < time[0] or edges[-1] > time[-1] or idle_end > edges[0]:
        raise ValueError("the idle stretch or a compare's cycle lies outside the record")

    def charge(begin, end):
        keep = (time > begin) & (time < end)
        t = np.concatenate([[begin], time[keep], [end]])
        return np.trapezoid(np.interp(t, time, current), t)

    idle = charge(idle_end - PERIOD / 2, idle_end) / (PERIOD / 2)
    return np.array([charge(begin, end) - idle * (end - begin)
                     for begin, end in zip(edges[:-1], edges[1:])])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def start_figures(time, vctrl, compares, kick_step, kick_charge):
    """First and steady pulse charge and VCTRL's move from the enable.

    The move is the mean of VCTRL over each cycle, from 1 ns before its
    compare, less its value 0.3 ns before the first compare, because the
    DCO's phase follows the mean.
    """
    time, vctrl = np.asarray(time, dtype=float), np.asarray(vctrl, dtype=float)
    compares = np.asarray(compares, dtype=float)
    if compares.size < MOVE_AFTER or compares.size <= STEADY + 1:
        raise ValueError(f"{compares.size} compares are too few")
    start = np.interp(compares[0] - 0.3e-9, time, vctrl)
    charges = pulse_charges(time, vctrl, compares + PULSE_DELAY, kick_step, kick_charge)
    edges = np.append(compares - 1e-9, compares[-1] + PERIOD - 1e-9)
    means = []
    for begin, end in zip(edges[:MOVE_AFTER], edges[1:MOVE_AFTER + 1]):
        keep = (time > begin) & (time < end)
        t = np.concatenate([[begin], time[keep], [end]])
        means.append(np.trapezoid(np.interp(t, time, vctrl), t) / (end - begin))
    moves = np.array(means) - start
    return {
        "first_pulse_charge_fc": charges[0] * 1e15,
        "second_pulse_charge_fc": charges[1] * 1e15,
        "steady_pulse_charge_fc": np.mean(charges[-STEADY:]) * 1e15,
        "vctrl_move_mv": moves[-1] * 1e3,
        "vctrl_worst_mv": measure.worst(moves) * 1e3,
    }, charges, moves


def main():
    folder = spice.workdir("detector_start")
    vdd = spice.corner_value("vdd")
    log = spice.run(deck(folder, vdd), folder, "start")
    tags = [tag_of(offset) for offset in OFFSETS_PS] + ["K"]
    names = []
    for tag in tags:
        names += [f"vc{tag}", f"vm{tag}"]
    names.append("hold")
    waves = spice.read_wrdata(folder / "waves.txt", names)
    keep = np.append(np.diff(waves["time"]) > 0, True)
    waves = {key: value[keep] for key, value in waves.items()}
    time = waves["time"]

    kick_charge = KICK_UA * 1e-6 * KICK_PS * 1e-12
    kick_step = step_at(time, waves["vcK"], KICK_CENTRE)
    print(f"c_fast_ff = {kick_charge / kick_step * 1e15:.4g}")
    for offset in OFFSETS_PS:
        tag = tag_of(offset)
        figures, charges, moves = start_figures(time, waves[f"vc{tag}"], compare_times(),
                                                kick_step, kick_charge)
        for name, value in figures.items():
            print(f"{name}_{tag} = {value:.4g}")
        print(f"# {tag} charge by compare (fC): " + " ".join(f"{q * 1e15:.2f}" for q in charges))
        print(f"# {tag} VCTRL mean move by compare (mV): " + " ".join(f"{m * 1e3:.2f}" for m in moves))
    # VHOLD's current runs from VCTRL into the source
    held = held_charges(time, waves["hold"], compare_times(), enable_time() - 0.1e-9)
    print(f"held_first_charge_fc = {held[0] * 1e15:.4g}")
    print(f"held_zero_charge_fc = {np.mean(held[-STEADY:]) * 1e15:.4g}")
    print("# held charge by compare (fC): " + " ".join(f"{q * 1e15:.2f}" for q in held))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.4g}")

if __name__ == "__main__":
    spice.bench_main(main, "detector_start")
