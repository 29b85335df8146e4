#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pfd.py    Detector reset pulse and dead zone with the pump as load
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice    # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
PERIOD      = 4e-9        # REF, 250 MHz
FIRST_EDGE  = 3e-9
EDGE        = 50e-12      # 0 to 100% ramp
SOURCE_OHM  = 200         # driver estimate for REF and DIV
WIRE_FF     = 5           # wire estimate on REF, DIV and each output
VARACTOR_FF = 100         # varactor and wire estimate on VCTRL
STEPS_NS    = 1000

# DIV edge minus REF edge, one a cycle; the first cycles warm up
WARMUP      = [0.0, 0.0]
OFFSETS     = [0.0, 5e-12, -5e-12, 20e-12, -20e-12, 50e-12, -50e-12, 200e-12, -200e-12]
FLUSH       = [0.0]


def pwl(times, values):
    return " ".join(f"{t * 1e12:.4f}p {v}" for t, v in zip(times, values))


def clock(vdd, offsets):
    times, values = [0.0], [0.0]
    for index, offset in enumerate(offsets):
        rise = FIRST_EDGE + index * PERIOD + offset - EDGE / 2
        fall = rise + PERIOD / 2
        times += [rise, rise + EDGE, fall, fall + EDGE]
        values += [0.0, vdd, vdd, 0.0]
    return pwl(times, values)


def deck(folder, vdd, offsets):
    stop = FIRST_EDGE + (len(offsets) - 0.25) * PERIOD
    outputs = ["UP", "UPB", "DN", "DNB", "REF", "DIV"]
    wires = "\n".join(f"CW{index}  {net:<4} 0  {WIRE_FF}f" for index, net in enumerate(outputs))
    return f"""* pfd bench
.include {spice.header(folder)}
.include {spice.STDCELL}
.include {spice.netlist(folder, cells=["pfd", "bias", "charge_pump"])}

* ----------------------------------------------------------------------------
* Supplies and clocks
* ----------------------------------------------------------------------------
VDUT  VDDP  0  {{vdd}}
VDD   VDD   0  {{vdd}}
VSS   VSS   0  0
VEN   EN    0  {{vdd}}
VREF  REFS  0  PWL({clock(vdd, [0.0] * len(offsets))})
VDIV  DIVS  0  PWL({clock(vdd, offsets)})
RREF  REFS  REF  {SOURCE_OHM}
RDIV  DIVS  DIV  {SOURCE_OHM}

* ----------------------------------------------------------------------------
* Detector, pump as its load, VCTRL held at mid-range
* ----------------------------------------------------------------------------
XDUT  VDDP VSS REF DIV UP UPB DN DNB EN pfd
XBIAS VDD VSS EN IBIAS_DIV IREF VMID VB VVAR bias
XLD   IBIAS_DIV IBIAS_DIV VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
VICP0 ICP0  0  0
VICP1 ICP1  0  0
VICP2 ICP2  0  0
VICP3 ICP3  0  {{vdd}}
VF0   FORCE0 0 0
VF1   FORCE1 0 0
XPUMP VDD VSS UP UPB DN DNB VCTRL VMID IREF ICP0 ICP1 ICP2 ICP3 FORCE0 FORCE1 EN charge_pump
CVAR  VCTRL 0  {VARACTOR_FF}f
VC    VCS   0  0.6
RVC   VCS   VCTRL  10
{wires}

* A 2 ps maximum step stopped this deck on a clock edge with a timestep
* too small, and 1 ps runs clean.
.options method=trap
.tran {1 / STEPS_NS}n {stop * 1e9:.3f}n 0 {1 / STEPS_NS}n
.control
set wr_singlescale
run
wrdata waves.txt v(REF) v(DIV) v(UP) v(UPB) v(DN) v(DNB) i(VC) i(VDUT)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Pulse widths and charge
# ----------------------------------------------------------------------------

def widths(time, wave, level, starts):
    """High time of the first pulse that rises after each start."""
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    found = []
    for start in starts:
        rise = rises[(rises > start) & (rises < start + PERIOD / 2)]
        if rise.size == 0:
            raise spice.SimulationError(f"no pulse after {start * 1e9:.2f} ns")
        fall = falls[falls > rise[0]]
        if fall.size == 0:
            raise spice.SimulationError(f"pulse at {rise[0] * 1e9:.2f} ns does not end")
        found.append(fall[0] - rise[0])
    return np.array(found)


def charges(time, current, starts):
    """Charge delivered into VCTRL over one period from each start."""
    found = []
    for start in starts:
        keep = (time >= start) & (time <= start + PERIOD)
        found.append(np.trapezoid(current[keep], time[keep]))
    return np.array(found)


def main():
    folder = spice.workdir("pfd")
    vdd = spice.corner_value("vdd")
    offsets = WARMUP + OFFSETS + FLUSH
    spice.run(deck(folder, vdd, offsets), folder, "pfd")
    waves = spice.read_wrdata(folder / "waves.txt",
                              ["ref", "div", "up", "upb", "dn", "dnb", "ivc", "idd"])
    time = waves["time"]
    starts = FIRST_EDGE + np.arange(len(offsets)) * PERIOD - 0.4e-9
    half = vdd / 2
    up = widths(time, waves["up"], half, starts)
    dn = widths(time, waves["dn"], half, starts)
    charge = charges(time, waves["ivc"], starts)

    # complements: skew of each complement's crossing from its output's
    up_rise = measure.crossings(time, waves["up"], half, "rise")
    upb_fall = measure.crossings(time, waves["upb"], half, "fall")
    dn_rise = measure.crossings(time, waves["dn"], half, "rise")
    dnb_fall = measure.crossings(time, waves["dnb"], half, "fall")
    count = min(up_rise.size, upb_fall.size, dn_rise.size, dnb_fall.size)
    skew_up = np.max(np.abs(upb_fall[:count] - up_rise[:count]))
    skew_dn = np.max(np.abs(dnb_fall[:count] - dn_rise[:count]))

    measured = slice(len(WARMUP), len(WARMUP) + len(OFFSETS))
    baseline = charge[len(WARMUP)]
    figures = {"reset_pulse_ps": min(up[len(WARMUP)], dn[len(WARMUP)]) * 1e12,
               "complement_skew_ps": max(skew_up, skew_dn) * 1e12}
    for offset, width_up, width_dn, q in zip(OFFSETS, up[measured], dn[measured], charge[measured]):
        label = f"{'m' if offset < 0 else 'p'}{abs(offset) * 1e12:.0f}ps"
        figures[f"up_minus_dn_ps_{label}"] = (width_up - width_dn) * 1e12
        figures[f"charge_fc_{label}"] = (q - baseline) * 1e15
    figures["power_mw"] = -np.mean(waves["idd"]) * vdd * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    spice.bench_main(main, "pfd")
