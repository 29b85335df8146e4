#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump.py    Charge pump current, matching and VCTRL force levels
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------
CODES       = range(16)
NOMINAL     = 8           # Icp = 150 uA + 20 uA x code, so code 8 gives 310 uA
VCTRL_SWEEP = [0.3, 0.6, 0.9]
VARACTOR_FF = 100         # varactor and wire estimate on VCTRL

# pump states as (UP, DN), and i(VC) is the current the pump delivers
STATES = {"off": (0, 0), "up": (1, 0), "dn": (0, 1)}


def sources(vdd):
    lines = []
    for pin in ["UP", "UPB", "DN", "DNB", "ICP0", "ICP1", "ICP2", "ICP3", "FORCE0", "FORCE1"]:
        lines.append(f"V{pin:<7} {pin:<7} 0  0")
    return "\n".join(lines)


def settings(vdd, code, state, force=(0, 0)):
    up, dn = STATES[state]
    values = {"UP": up, "UPB": 1 - up, "DN": dn, "DNB": 1 - dn,
              "FORCE0": force[0], "FORCE1": force[1]}
    for bit in range(4):
        values[f"ICP{bit}"] = (code >> bit) & 1
    return "\n".join(f"alter @V{pin}[dc] = {value * vdd}" for pin, value in values.items())


def deck(folder, vdd):
    control = []
    for vctrl in VCTRL_SWEEP:
        codes = CODES if vctrl == 0.6 else [NOMINAL]
        for code in codes:
            for state in STATES:
                control += [f"alter @VC[dc] = {vctrl}", settings(vdd, code, state), "op",
                            f"let i_{state}_{code}_{int(vctrl * 10)} = i(VC)",
                            f"print i_{state}_{code}_{int(vctrl * 10)}"]
    for name, force in {"low": (0, 1), "high": (1, 1), "none": (0, 0)}.items():
        control += [settings(vdd, NOMINAL, "off", force), "alter @RVC[resistance] = 1e12", "op",
                    f"let v_force_{name} = v(VCTRL)", f"print v_force_{name}",
                    f"let v_mid_{name} = v(VMID)", f"print v_mid_{name}"]
    body = "\n".join(control)
    return f"""* pump bench
.include {spice.header(folder)}
.include {spice.netlist(folder, cells=["bias", "charge_pump"])}

* ----------------------------------------------------------------------------
* Supplies, bias and static controls
* ----------------------------------------------------------------------------
VDD   VDD   0  {{vdd}}
VSS   VSS   0  0
VEN   EN    0  {{vdd}}
{sources(vdd)}

XBIAS VDD VSS EN IBIAS_DIV IREF VMID VB VVAR bias
XLD   IBIAS_DIV IBIAS_DIV VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* ----------------------------------------------------------------------------
* Pump, VCTRL held by a bench source for the current figures
* ----------------------------------------------------------------------------
XDUT  VDD VSS UP UPB DN DNB VCTRL VMID IREF ICP0 ICP1 ICP2 ICP3 FORCE0 FORCE1 EN charge_pump
CVAR  VCTRL 0  {VARACTOR_FF}f
RVC   VCTRL VCS  1
VC    VCS   0  0.6

.control
{body}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def mismatch_pct(up, dn):
    """Up minus down over their mean, in percent."""
    if not (np.isfinite(up) and np.isfinite(dn)) or up <= 0 or dn <= 0:
        raise measure.MeasurementError(f"pump currents {up:g} and {dn:g} A are not both positive")
    return 200 * (up - dn) / (up + dn)


def worst_mismatch(mismatches):
    if len(mismatches) == 0 or not np.all(np.isfinite(mismatches)):
        raise measure.MeasurementError("no finite mismatch to judge")
    return float(np.max(np.abs(mismatches)))


def main():
    folder = spice.workdir("pump")
    vdd = spice.corner_value("vdd")
    found = spice.measures(spice.run(deck(folder, vdd), folder, "pump"))

    def current(state, code, vctrl):
        key = f"i_{state}_{code}_{int(vctrl * 10)}"
        if key not in found:
            raise spice.SimulationError(f"operating point {key} missing from the log")
        return found[key]

    figures = {}
    for code in CODES:
        off = current("off", code, 0.6)
        figures[f"icp_up_ua_{code}"] = (current("up", code, 0.6) - off) * 1e6
        figures[f"icp_dn_ua_{code}"] = (off - current("dn", code, 0.6)) * 1e6
    mismatches = []
    for vctrl in VCTRL_SWEEP:
        off = current("off", NOMINAL, vctrl)
        up = current("up", NOMINAL, vctrl) - off
        dn = off - current("dn", NOMINAL, vctrl)
        mismatches.append(mismatch_pct(up, dn))
        figures[f"mismatch_pct_{int(vctrl * 10)}"] = mismatches[-1]
        figures[f"icp_ua_{int(vctrl * 10)}"] = (up + dn) / 2 * 1e6
    figures["mismatch_max_pct"] = worst_mismatch(mismatches)
    for name in ["low", "high", "none"]:
        figures[f"vctrl_force_{name}_v"] = found[f"v_force_{name}"]
        figures[f"vctrl_force_{name}_from_vmid_v"] = found[f"v_force_{name}"] - found[f"v_mid_{name}"]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    spice.bench_main(main, "pump")
