#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias.py    Bias outputs, power, start-up and VMID impedance
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus and loads
# ----------------------------------------------------------------------------
EN_AT       = 200e-9      # EN rising edge
EN_EDGE     = 50e-12
SOURCE_OHM  = 200         # logic driver estimate on EN
STOP        = 3e-6
SETTLED     = 0.01        # start-up ends when every output stays within 1%
CORE_TAIL   = 20          # dco_core tail mirror, 20 times the VB diode
WIRE_FF     = 10          # wire estimate on every output net


TRAN = f""".options method=trap
.tran 2n {STOP * 1e9:.0f}n 0 2n
.control
set wr_singlescale
run
wrdata waves.txt v(VMID) v(VB) i(VMI) i(VMD) i(VDUT) v(VVAR)
.endc"""

AC = """.control
ac dec 10 1k 1g
let zmid = mag(v(VMID))
meas ac z_dc find zmid at=1k
meas ac z_5meg find zmid at=5meg
meas ac z_40meg find zmid at=40meg
meas ac z_peak max zmid
.endc"""


def deck(folder, ac=False):
    enable = "DC {vdd}" if ac else f"PULSE(0 {{vdd}} {EN_AT} {EN_EDGE} {EN_EDGE} 1 2)"
    analysis = AC if ac else TRAN
    return f"""* bias bench
.include {spice.header(folder)}
.include {spice.netlist(folder, cells=["bias"])}

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
VDUT  VDDB  0  {{vdd}}
VDD   VDD   0  {{vdd}}
VSS   VSS   0  0
VEN   ENS   0  {enable}
REN   ENS   EN  {SOURCE_OHM}

* ----------------------------------------------------------------------------
* Bias and its loads
* ----------------------------------------------------------------------------
XDUT  VDDB VSS EN IBIAS_DIV IREF VMID VB VVAR bias

* divider tail diode
VMD   IBIAS_DIV  DIVD  0
XLD   DIVD  DIVD  VSS   VSS  sg13_lv_nmos w=2u l=0.5u ng=1

* pump reference diode, two 10 uA units
VMI   IREF  PUMPD  0
XLI   PUMPD PUMPD VSS   VSS  sg13_lv_nmos w=3u l=0.5u ng=2

* core tail mirror, drain held at the tail's working point
XLT   TAIL  VB    VDD   VDD  sg13_lv_pmos w={4 * CORE_TAIL}u l=0.5u ng={CORE_TAIL}
VTL   TAIL  0  0.8

* loop resistor return, pump idle
XLR   VMID  LR1   VSS  rppd w=1u l=30u
CLR   LR1   0  0.5p

CW1   VB         0  {WIRE_FF}f
CW2   VMID       0  {WIRE_FF}f
CW3   IREF       0  {WIRE_FF}f
CW4   IBIAS_DIV  0  {WIRE_FF}f
CW5   VVAR       0  {WIRE_FF}f

* varactor gate bias load, the core's local cap
XLV   VVAR  0  cap_cmim w=6u l=6u

* test current for the VMID output impedance
IAC   0  VMID  DC 0 AC 1

{analysis}
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def settle_time(time, value, start):
    """Time after start from which value stays within SETTLED of its end."""
    final = value[-1]
    outside = np.nonzero(np.abs(value - final) > SETTLED * abs(final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise spice.SimulationError("output has not settled by the end of the run")
    return max(time[last + 1] - start, 0.0)


def main():
    folder = spice.workdir("bias")
    spice.run(deck(folder), folder, "bias")
    found = spice.measures(spice.run(deck(folder, ac=True), folder, "bias_ac"))
    waves = spice.read_wrdata(folder / "waves.txt", ["vmid", "vb", "iref", "idiv", "idd", "vvar"])
    time = waves["time"]
    vdd = spice.corner_value("vdd")

    outputs = {"vmid": waves["vmid"], "vb": waves["vb"],
               "iref": waves["iref"], "idiv": waves["idiv"], "vvar": waves["vvar"]}
    startup = max(settle_time(time, value, EN_AT) for value in outputs.values())

    figures = {
        "vmid_v":          waves["vmid"][-1],
        "vmid_ratio":      waves["vmid"][-1] / vdd,
        "vb_v":            waves["vb"][-1],
        "vb_drop_v":       vdd - waves["vb"][-1],
        "vvar_v":          waves["vvar"][-1],
        "vvar_offset_v":   waves["vvar"][-1] - waves["vmid"][-1],
        "iref_ua":         waves["iref"][-1] * 1e6,
        "ibias_div_ua":    waves["idiv"][-1] * 1e6,
        "power_mw":        -waves["idd"][-1] * vdd * 1e3,
        "startup_us":      startup * 1e6,
        "vmid_rout_dc_ohm":    found["z_dc"],
        "vmid_rout_5mhz_ohm":  found["z_5meg"],
        "vmid_rout_40mhz_ohm": found["z_40meg"],
        "vmid_rout_peak_ohm":  found["z_peak"],
    }
    print(f"corner {spice.corner()}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    spice.bench_main(main, "bias")
