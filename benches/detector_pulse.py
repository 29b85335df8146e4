#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# detector_pulse.py    Detector and pump charge per cycle against phase
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus and loads
# ----------------------------------------------------------------------------
PERIOD      = 4e-9        # REF, 250 MHz
FIRST_EDGE  = 0.6e-9
ENABLE_AT   = 0.2e-9      # detector reset released before the first edge
EDGE        = 40e-12      # 0 to 100% ramp
CYCLES      = 4           # 2 for a pre-charged start
SOURCE_OHM  = 200         # driver estimate for REF and DIV
WIRE_FF     = 5           # wire estimate on REF and DIV
OUTPUT_FF   = 2           # wire estimate on UP and DN, as in the loop
VARACTOR_FF = 100         # varactor and wire estimate on VCTRL
CODE        = 8
ICP_UA      = 150 + 20 * CODE
STEPS_PS    = [5.0, 2.6667]
STARTS      = {"mid": None, "low": 0.3, "high": 0.9}

# DIV edge minus REF edge, so a positive offset is a late DIV
OFFSETS_PS  = [-100, -50, -20, -5, 0, 5, 20, 50, 100]

# calibration kick into an idle pump, for its R and total C on VCTRL
KICK_AT     = 1.0e-9
KICK_UA     = 200.0
KICK_PS     = 100.0


def pwl(times, values):
    return " ".join(f"{t * 1e12:.4f}p {v:.6g}" for t, v in zip(times, values))


def clock(vdd, offset, cycles):
    times, values = [0.0], [0.0]
    for index in range(cycles):
        rise = FIRST_EDGE + index * PERIOD + offset - EDGE / 2
        fall = rise + PERIOD / 2
        times += [rise, rise + EDGE, fall, fall + EDGE]
        values += [0.0, vdd, vdd, 0.0]
    return pwl(times, values)


def kick():
    ramp = 2e-12
    width = KICK_PS * 1e-12
    times = [0.0, KICK_AT, KICK_AT + ramp, KICK_AT + width + ramp, KICK_AT + width + 2 * ramp]
    return pwl(times, [0, 0, KICK_UA * 1e-6, KICK_UA * 1e-6, 0])


# ----------------------------------------------------------------------------
# Deck: one bias, detector and pump per offset, and one idle pump
# ----------------------------------------------------------------------------

def instance(tag, ref, div):
    return f"""
XBIAS{tag} VDD VSS VDD IBD{tag} IREF{tag} VM{tag} VB{tag} VV{tag} bias
XLD{tag}   IBD{tag} IBD{tag} VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XPFD{tag}  VDD VSS {ref} {div} UP{tag} UPB{tag} DN{tag} DNB{tag} PEN pfd
XPUMP{tag} VDD VSS UP{tag} UPB{tag} DN{tag} DNB{tag} VC{tag} VM{tag} IREF{tag}
+          ICP0 ICP1 ICP2 ICP3 VSS VSS VDD charge_pump
CVAR{tag}  VC{tag} 0 {VARACTOR_FF}f
CWU{tag}   UP{tag} 0 {OUTPUT_FF}f
CWN{tag}   DN{tag} 0 {OUTPUT_FF}f
"""


def cycles(start):
    return CYCLES if start is None else 2


def deck(folder, vdd, step_ps, start):
    count = cycles(start)
    stop = FIRST_EDGE + count * PERIOD - 0.2e-9
    # every pair has its own REF driver, so REF and DIV see equal loads
    parts = [f"VREFS REFS 0 PWL({clock(vdd, 0.0, count)})"]
    for index, offset in enumerate(OFFSETS_PS):
        parts += [f"RREF{index}  REFS REF{index} {SOURCE_OHM}",
                  f"CWR{index}   REF{index} 0 {WIRE_FF}f",
                  f"VDIVS{index} DIVS{index} 0 PWL({clock(vdd, offset * 1e-12, count)})",
                  f"RDIV{index}  DIVS{index} DIV{index} {SOURCE_OHM}",
                  f"CWV{index}   DIV{index} 0 {WIRE_FF}f",
                  instance(index, f"REF{index}", f"DIV{index}")]
    parts += ["RQUIET QUIET 0 " + str(SOURCE_OHM), instance("K", "QUIET", "QUIET"),
              f"IKICK 0 VCK PWL({kick()})"]
    nodes = [str(index) for index in range(len(OFFSETS_PS))] + ["K"]
    initial = ""
    if start is not None:
        initial = ".ic " + " ".join(f"v(VC{tag})={start}" for tag in nodes[:-1])
    probes = " ".join(f"v(VC{tag}) v(VM{tag})" for tag in nodes)
    codes = "\n".join(f"VICP{bit} ICP{bit} 0 {vdd if (CODE >> bit) & 1 else 0}" for bit in range(4))
    return f"""* detector pulse bench
.include {spice.header(folder)}
.include {spice.STDCELL}
.include {spice.netlist(folder, cells=["pfd", "bias", "charge_pump"])}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
VDD   VDD   0  {vdd}
VSS   VSS   0  0
VPEN  PEN   0  PWL(0 0 {ENABLE_AT * 1e12:.1f}p 0 {ENABLE_AT * 1e12 + 40:.1f}p {vdd})
{codes}

* ----------------------------------------------------------------------------
* Clocks and detector-pump pairs
* ----------------------------------------------------------------------------
{chr(10).join(parts)}
{initial}

.options method=trap
.tran {step_ps}p {stop * 1e9:.3f}n 0 {step_ps}p
.control
set wr_singlescale
run
wrdata waves.txt {probes}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Charge from the VCTRL waveform
# ----------------------------------------------------------------------------

def loop_constants(time, vctrl, vmid, kick_at, charge):
    """R and total C on VCTRL from a known charge kick into an idle pump.

    The excess over the pre-kick rest decays with tau = R C, and its time
    integral, with the exponential tail beyond the record, is charge x R.
    """
    time, vctrl, vmid = (np.asarray(a, dtype=float) for a in (time, vctrl, vmid))
    if time.shape != vctrl.shape or time.shape != vmid.shape or time.size < 10:
        raise ValueError("time, VCTRL and VMID must be equal-length records")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(vmid))):
        raise ValueError("waveform holds a value that is not finite")
    if charge <= 0:
        raise ValueError("kick charge must be positive")
    before = (time > kick_at - 0.4e-9) & (time < kick_at)
    if not np.any(before):
        raise ValueError("no record before the kick")
    excess = (vctrl - vmid) - np.mean((vctrl - vmid)[before])
    fit = (time > kick_at + 1.0e-9) & (excess > 1e-3 * np.max(excess))
    if np.count_nonzero(fit) < 5 or np.max(excess) <= 0:
        raise ValueError("kick response too small to fit")
    slope = np.polyfit(time[fit], np.log(excess[fit]), 1)[0]
    if slope >= 0:
        raise ValueError("kick response does not decay")
    tau = -1.0 / slope
    after = time >= kick_at - 0.1e-9
    area = np.trapezoid(excess[after], time[after]) + excess[-1] * tau
    resistance = area / charge
    return resistance, tau / resistance


def cycle_charges(time, vctrl, vmid, resistance, capacitance, edges):
    """Net charge into VCTRL between consecutive window edges.

    Charge is C dV plus the integral of the current through R to VMID.
    """
    time, vctrl, vmid = (np.asarray(a, dtype=float) for a in (time, vctrl, vmid))
    if time.shape != vctrl.shape or time.shape != vmid.shape or time.size < 2:
        raise ValueError("time, VCTRL and VMID must be equal-length records")
    if resistance <= 0 or capacitance <= 0:
        raise ValueError("R and C must be positive")
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("window edges must rise")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("windows reach outside the record")
    voltage = np.interp(edges, time, vctrl)
    found = []
    for begin, end, v_begin, v_end in zip(edges[:-1], edges[1:], voltage[:-1], voltage[1:]):
        keep = (time > begin) & (time < end)
        t = np.concatenate([[begin], time[keep], [end]])
        excess = np.interp(t, time, vctrl - vmid)
        found.append(capacitance * (v_end - v_begin) + np.trapezoid(excess, t) / resistance)
    return np.array(found)


def ripple(time, vctrl, begin, end):
    keep = (time >= begin) & (time <= end)
    return np.ptp(vctrl[keep])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def label(offset):
    return f"{'m' if offset < 0 else 'p'}{abs(offset)}ps"


def run_case(folder, vdd, step_ps, start_name):
    name = f"pulse_{start_name}_{str(step_ps).replace('.', 'p')}"
    spice.run(deck(folder, vdd, step_ps, STARTS[start_name]), folder, name)
    tags = [str(index) for index in range(len(OFFSETS_PS))] + ["K"]
    columns = []
    for tag in tags:
        columns += [f"vc{tag}", f"vm{tag}"]
    waves = spice.read_wrdata(folder / "waves.txt", columns)
    (folder / "waves.txt").rename(folder / f"{name}.txt")
    time = waves["time"]

    resistance, capacitance = loop_constants(time, waves["vcK"], waves["vmK"], KICK_AT,
                                             KICK_UA * 1e-6 * KICK_PS * 1e-12)
    count = cycles(STARTS[start_name])
    edges = FIRST_EDGE - 0.3e-9 + PERIOD * np.arange(count)
    edges = np.append(edges, time[-1])
    figures = {"r_kohm": resistance * 1e-3, "c_total_ff": capacitance * 1e15}
    charges = {}
    for index, offset in enumerate(OFFSETS_PS):
        charges[offset] = cycle_charges(time, waves[f"vc{index}"], waves[f"vm{index}"],
                                        resistance, capacitance, edges)
    # the first cycle sits nearest the pre-charged VCTRL, later ones at VMID
    pick = slice(0, 1) if STARTS[start_name] is not None else slice(1, count)
    for offset in OFFSETS_PS:
        figures[f"charge_fc_{label(offset)}"] = np.mean(charges[offset][pick]) * 1e15
        figures[f"vctrl_v_{label(offset)}"] = np.interp(edges[pick.start], time,
                                                        waves[f"vc{OFFSETS_PS.index(offset)}"])
    for offset in OFFSETS_PS:
        figures[f"cycles_fc_{label(offset)}"] = " ".join(f"{q * 1e15:.1f}" for q in charges[offset])
    offsets = np.array(OFFSETS_PS, dtype=float)
    values = np.array([figures[f"charge_fc_{label(o)}"] for o in OFFSETS_PS])
    figures["gain_fc_per_ps"] = np.polyfit(offsets, values, 1)[0]
    figures["gain_pct_of_icp"] = 100 * figures["gain_fc_per_ps"] / (ICP_UA * 1e-3)
    figures["monotonic"] = int(np.all(np.diff(values) > 0))
    zero = OFFSETS_PS.index(0)
    figures["zero_charge_fc"] = figures[f"charge_fc_{label(0)}"]
    window = (edges[count - 2], edges[count - 1])
    figures["ripple_mv"] = ripple(time, waves[f"vc{zero}"], *window) * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser(description="detector and pump charge per cycle")
    parser.add_argument("--step", type=float, action="append", help="maximum step in ps")
    parser.add_argument("--start", choices=list(STARTS), action="append")
    arguments = parser.parse_args()
    folder = spice.workdir("pump_pulse")
    vdd = spice.corner_value("vdd")
    for step_ps in arguments.step or STEPS_PS:
        for start_name in arguments.start or list(STARTS):
            figures = run_case(folder, vdd, step_ps, start_name)
            suffix = f"{start_name}_step_{step_ps:g}ps".replace(".", "p")
            for name, value in figures.items():
                if isinstance(value, str):
                    print(f"# {name}_{suffix}: {value}", flush=True)
                else:
                    print(f"{name}_{suffix} = {value:.4g}", flush=True)


if __name__ == "__main__":
    spice.bench_main(main, "detector_pulse")
