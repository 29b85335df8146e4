#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump.py    Pump currents, matching, force levels and VCTRL impedance
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402
import spice  # noqa: E402
import trim_targets  # noqa: E402

# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------
CODES       = range(16)
NOMINAL     = 8           # Icp = 150 uA + 20 uA x code, so code 8 gives 310 uA
VCTRL_SWEEP = [0.3, 0.6, 0.9]
VARACTOR_FF = 100         # varactor and wire estimate on VCTRL

# pump states as (UP, DN), and i(VC) is the current the pump delivers
STATES = {"off": (0, 0), "up": (1, 0), "dn": (0, 1)}

# VCTRL impedance, idle pump against the loop network
# The logic's preset ICP, inside the 5 to 8 that the gain trim reaches over
# the corners. With the steering switches off, ICP 11 against 12 moved the
# figure by 0.05%.
TRIMMED_ICP = trim_targets.ICP_DEFAULT
Z_SWEEP     = (1e6, 30e6, 30)     # lin sweep, so each table frequency is a point
Z_TABLE     = (1e6, 3e6, 5e6, 10e6, 30e6)
LOOP_UNITS  = 4                   # rppd units of the loop resistor
WIRE_FF     = 5                   # the top's wire estimate on VCTRL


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


def ripple_device(netlist):
    """Device and sizes of the pump's ripple capacitor (XCR) in NETLIST."""
    inside = re.search(r"^\.subckt\s+charge_pump\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not inside:
        raise spice.SimulationError("the netlist holds no charge_pump subcircuit")
    line = re.search(r"^XCR\s+VCTRL\s+VSS\s+([^$\n]+)", inside.group(1), re.M | re.I)
    if not line:
        raise spice.SimulationError("charge_pump holds no ripple capacitor XCR from VCTRL to VSS")
    return line.group(1).strip()


def impedance_deck(folder, vdd):
    """Bias, the idle pump and the core's varactors, with a unit AC current
    into VCTRL. The core is off and its tank sits at VDD, where the line's
    short holds it, so only the varactors load VCTRL; a meter gives their
    admittance. Copies of the loop resistor and the ripple capacitor give
    the network's values at the corner."""
    cells = spice.netlist(folder, cells=["bias", "charge_pump", "dco_core"])
    ripple = ripple_device(Path(cells).read_text())
    levels = {"UP": 0, "UPB": vdd, "DN": 0, "DNB": vdd, "FORCE0": 0, "FORCE1": 0}
    levels.update({f"ICP{bit}": vdd * ((TRIMMED_ICP >> bit) & 1) for bit in range(4)})
    controls = [f"V{pin:<7} {pin:<7} 0  {value:g}" for pin, value in levels.items()]
    resistor = [f"XRT{unit}  RT{unit}  RT{unit + 1}  VSS  rppd w=1u l=7.5u" for unit in range(LOOP_UNITS)]
    start, stop, points = Z_SWEEP
    return f"""* pump bench VCTRL impedance
.include {spice.header(folder)}
.include {cells}

* ----------------------------------------------------------------------------
* Supplies, bias and idle pump
* ----------------------------------------------------------------------------
VDD   VDD   0  {{vdd}}
VSS   VSS   0  0
VEN   EN    0  {{vdd}}
{chr(10).join(controls)}

XBIAS VDD VSS EN IBIAS_DIV IREF VMID VB VVAR bias
XLD   IBIAS_DIV IBIAS_DIV VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XDUT  VDD VSS UP UPB DN DNB VCTRL VMID IREF ICP0 ICP1 ICP2 ICP3 FORCE0 FORCE1 EN charge_pump
CW    VCTRL VSS {WIRE_FF}f
IZ    VSS   VCTRL  dc 0 ac 1

* core off, tank at VDD, varactors on VCTRL through a meter
VVM   VCTRL VAR  0
XCORE VDD VSS VDD VDD VAR VB VVAR VSS VSS VSS dco_core

* ----------------------------------------------------------------------------
* Network copies
* ----------------------------------------------------------------------------
VRT   RT0   0  0.1
{chr(10).join(resistor)}
VRRET RT{LOOP_UNITS}   0  0
VCRT  CRT   0  dc 0 ac 1
XCRT  CRT   0  {ripple}

.control
op
let loop_current = i(VRT)
let vctrl_dc = v(VCTRL)
let vmid_dc = v(VMID)
print loop_current vctrl_dc vmid_dc
ac lin {points} {start:g} {stop:g}
let z_re = real(v(VCTRL))
let z_im = imag(v(VCTRL))
let var_re = real(i(VVM))
let var_im = imag(i(VVM))
let rip_im = imag(i(VCRT))
print z_re z_im
print var_re var_im
print rip_im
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


def worst_magnitude(values):
    """Largest magnitude of signed percentages, mismatches or errors."""
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("no finite value to judge")
    return float(np.max(np.abs(values)))


def ac_table(log, names, points):
    """Frequencies and the columns NAMES of the AC print that names exactly
    them, which must hold POINTS rows."""
    heading = r"^Index\s+frequency\s+" + r"\s+".join(re.escape(name) for name in names) + r"\s*$"
    found = re.search(heading, log, re.M | re.I)
    if not found:
        raise measure.MeasurementError(f"no AC print of {' '.join(names)} in the log")
    rows = []
    for line in log[found.end():].splitlines()[1:]:
        if line.startswith("---"):
            continue
        if not re.match(r"^\d+\s", line):
            break
        fields = line.split()
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise measure.MeasurementError(f"garbled AC row {line.strip()!r}") from None
        if len(values) != len(names) + 1 or int(fields[0]) != len(rows):
            raise measure.MeasurementError(f"garbled AC row {line.strip()!r}")
        rows.append(values)
    table = np.array(rows, dtype=float).reshape(-1, len(names) + 1)
    if len(rows) != points or not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"the AC print of {' '.join(names)} holds {len(rows)} "
                                       f"usable rows, {points} expected")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def rc_impedance(frequency, resistor, capacitor):
    """R in parallel with C, complex ohms."""
    return resistor / (1 + 2j * np.pi * np.asarray(frequency, dtype=float) * resistor * capacitor)


def capacitance(frequency, admittance):
    """Capacitance of an admittance at its lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size == 0 or frequency.shape != admittance.shape:
        raise measure.MeasurementError("frequencies and admittances must be equal and not empty")
    lowest = np.argmin(frequency)
    value = admittance[lowest].imag / (2 * np.pi * frequency[lowest])
    if not np.isfinite(value) or value <= 0:
        raise measure.MeasurementError(f"admittance gives no positive capacitance ({value:g} F)")
    return float(value)


def magnitude_errors_pct(measured, network):
    """|Z| measured over the network's |Z|, less one, in percent."""
    measured, network = np.abs(np.asarray(measured)), np.abs(np.asarray(network))
    if measured.size == 0 or measured.shape != network.shape:
        raise measure.MeasurementError("impedances must be equal and not empty")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(network)) and np.all(network > 0)):
        raise measure.MeasurementError("an impedance is not finite or the network's is zero")
    return 100 * (measured / network - 1)


def at_frequency(frequency, wanted):
    """Index of the sweep point at WANTED (Hz)."""
    index = int(np.argmin(np.abs(np.asarray(frequency) - wanted)))
    if abs(frequency[index] - wanted) > 1e-6 * wanted:
        raise measure.MeasurementError(f"the sweep holds no point at {wanted:g} Hz")
    return index


def impedance_figures(folder, vdd):
    log = spice.run(impedance_deck(folder, vdd), folder, "impedance")
    found = spice.measures(log)
    if not {"loop_current", "vctrl_dc", "vmid_dc"} <= found.keys() or found["loop_current"] >= 0:
        raise spice.SimulationError("the impedance deck printed no operating point")
    resistor = 0.1 / -found["loop_current"]
    points = Z_SWEEP[2]
    frequency, vctrl = ac_table(log, ["z_re", "z_im"], points)
    varactor = ac_table(log, ["var_re", "var_im"], points)[1]
    ripple = ac_table(log, ["rip_im"], points)[1]
    measured = vctrl["z_re"] + 1j * vctrl["z_im"]
    varactor_f = capacitance(frequency, (varactor["var_re"] + 1j * varactor["var_im"]) / measured)
    ripple_f = capacitance(frequency, -1j * ripple["rip_im"])
    network = rc_impedance(frequency, resistor, ripple_f + varactor_f)

    figures = {"vctrl_dc_from_vmid_mv": (found["vctrl_dc"] - found["vmid_dc"]) * 1e3,
               "loop_resistor_kohm": resistor / 1e3, "ripple_cap_ff": ripple_f * 1e15,
               "varactor_ff": varactor_f * 1e15}
    for wanted in Z_TABLE:
        index, label = at_frequency(frequency, wanted), f"{wanted / 1e6:g}mhz"
        for name, values in (("vctrl", measured), ("network", network)):
            figures[f"{name}_z_kohm_{label}"] = abs(values[index]) / 1e3
            figures[f"{name}_z_deg_{label}"] = np.degrees(np.angle(values[index]))
    figures["vctrl_z_error_pct"] = worst_magnitude(magnitude_errors_pct(measured, network))
    return figures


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
    figures["mismatch_max_pct"] = worst_magnitude(mismatches)
    for name in ["low", "high", "none"]:
        figures[f"vctrl_force_{name}_v"] = found[f"v_force_{name}"]
        figures[f"vctrl_force_{name}_from_vmid_v"] = found[f"v_force_{name}"] - found[f"v_mid_{name}"]
    figures.update(impedance_figures(folder, vdd))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    spice.bench_main(main, "pump")
