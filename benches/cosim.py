# ----------------------------------------------------------------------------
# cosim.py    Control logic in ngspice through d_cosim
# ----------------------------------------------------------------------------
"""The control logic as an Icarus simulation inside an ngspice deck.

Every port bit of ocotap_ctrl meets the deck on one analog net, named in
capitals after the port, with the bit index appended for a bus (FINE_MSB30 is
fine_msb[30]). The register inputs are tied to ground unless a net is given.
Inputs are read at vdd/2, and outputs swing from 0 to vdd with 50 ps edges
from ideal drivers, so a bench that needs a real source impedance adds it.
"""
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import spice

ROOT = Path(__file__).resolve().parent.parent
# in compile order, the package first
RTL = [ROOT / "rtl" / f"{name}.sv" for name in (
    "ocotap_common", "ocotap_registers", "ocotap_edge_counter", "ocotap_trim",
    "ocotap_integral", "ocotap_lock_detector", "ocotap_sequencer", "ocotap_ctrl")]
TOP = "ocotap_cosim"


def _bus(net, port, width):
    return [(f"{net}{bit}", f"{port}[{bit}]") for bit in range(width)]


INPUTS = ([("REF", "ref_clk"), ("EN", "enable"), ("STBY", "standby"),
           ("REG_WR", "reg_write")]
          + _bus("REG_ADDR", "reg_address", 4)
          + _bus("REG_DATA", "reg_data", 8)
          + _bus("EARLY", "early", 2)
          + [("DIVCLK", "div_clk")])

OUTPUTS = ([("CLK125", "clk125")]
           + _bus("COARSE", "coarse", 6)
           + _bus("FINE_LSB", "fine_lsb", 3)
           + _bus("FINE_MSB", "fine_msb", 31)
           + _bus("ICP", "icp", 4)
           + _bus("FORCE", "vctrl_force", 2)
           + _bus("TAIL", "tail", 2)
           + [("DCO_EN", "dco_enable"), ("DIV_RST", "divider_reset"),
              ("PUMP_EN", "pump_enable"), ("BIAS_EN", "bias_enable"),
              ("LOCK", "lock"), ("LOL", "loss_of_lock")])

TIED_LOW = [net for net, _ in INPUTS if net.startswith("REG_")]

# Preset               bits  default
PRESETS = {
    "COARSE_PRESET":   (6,    32),
    "FINE_PRESET":     (7,    64),
    "FRACTION_PRESET": (14,   0),
    "KI":              (14,   146),
    "ICP_PRESET":      (4,    8),
    "TAIL_PRESET":     (2,    1),
    "RELEASE_CYCLES":  (4,    8),
}

STARTS = ("enable", "running", "standby")

# The Icarus shim moves each port through one 32-bit VPI word, so no port of
# the wrapper may be wider than 32 bits.
PORT_BITS = 32


class CosimError(spice.SimulationError):
    pass


# ----------------------------------------------------------------------------
# Wrapper and build
# ----------------------------------------------------------------------------

def _port_groups(pins):
    return [pins[start:start + PORT_BITS] for start in range(0, len(pins), PORT_BITS)]


def _split(port):
    match = re.fullmatch(r"(\w+)\[(\d+)\]", port)
    return (match.group(1), int(match.group(2))) if match else (port, None)


# Logic state of a running start (TRACKING, divider released, pump off) and
# of a standby start (STANDBY, codes held). The wrapper writes it one
# picosecond after a reset that it forces at time zero, so that the first
# input events cannot reset it, and every other flop holds its reset value.
# The enable pin must then be high from the start.
START_STATE = {
    "running": [
        ("sequencer.state",        "ocotap_common::TRACKING"),
        ("sequencer.dco_enable",   "1'b1"),
        ("sequencer.divider_hold", "1'b0"),
        ("divider_reset",          "1'b0"),
    ],
    "standby": [
        ("sequencer.state",        "ocotap_common::STANDBY"),
        ("standby_meta",           "1'b1"),
        ("standby_sync",           "1'b1"),
    ],
}

PRESET_STATE = [
    ("enable_sync",                "2'b11"),
    ("sequencer.calibrated",       "1'b1"),
    ("sequencer.coarse",           "6'd{COARSE_PRESET}"),
    ("sequencer.icp",              "4'd{ICP_PRESET}"),
    ("sequencer.ki",               "14'd{KI}"),
    ("integral.accumulator",       "{{7'd{FINE_PRESET}, 14'd{FRACTION_PRESET}}}"),
    ("integral.fine_code",         "7'd{FINE_PRESET}"),
    ("integral.fine_lsb",          "ocotap_common::thermometer3(2'd{FINE_LSB})"),
    ("integral.fine_msb",          "ocotap_common::thermometer31(5'd{FINE_MSB})"),
]


def wrapper(start="enable", presets=None):
    """Source of the wrapper module that d_cosim loads.

    The shim lists the bits of each port from the most significant down, in
    port order, so pin k of a port that is W bits wide is bit W - 1 - k.
    A running or standby START writes PRESETS (name to value, every key of
    PRESETS) into the logic after a forced reset (see START_STATE).
    """
    if start not in STARTS:
        raise CosimError(f"no start {start!r}, only {', '.join(STARTS)}")
    inputs = _port_groups(INPUTS)
    outputs = _port_groups(OUTPUTS)

    widths = {}
    for _, port in INPUTS + OUTPUTS:
        name, bit = _split(port)
        widths[name] = max(widths.get(name, 0), 0 if bit is None else bit + 1)
    output_names = list(dict.fromkeys(_split(port)[0] for _, port in OUTPUTS))
    input_names = list(dict.fromkeys(_split(port)[0] for _, port in INPUTS))

    lines = ["`timescale 1ns / 1ps", "", f"module {TOP} ("]
    ports = [f"    input  logic [{len(group) - 1}:0] pins_in_{index}"
             for index, group in enumerate(inputs)]
    ports += [f"    output logic [{len(group) - 1}:0] pins_out_{index}"
              for index, group in enumerate(outputs)]
    lines.append(",\n".join(ports))
    lines += [");", ""]

    for name in output_names:
        width = f"[{widths[name] - 1}:0] " if widths[name] else ""
        lines.append(f"    logic {width}{name};")
    lines.append("")

    source = {}
    for index, group in enumerate(inputs):
        for position, (_, port) in enumerate(group):
            source[port] = f"pins_in_{index}[{len(group) - 1 - position}]"
    connections = []
    for name in input_names:
        if widths[name]:
            bits = ", ".join(source[f"{name}[{bit}]"] for bit in reversed(range(widths[name])))
            connections.append(f"        .{name}({{{bits}}})")
        else:
            connections.append(f"        .{name}({source[name]})")
    connections += [f"        .{name}({name})" for name in output_names]
    lines.append("    ocotap_ctrl core (")
    lines.append(",\n".join(connections))
    lines += ["    );", ""]

    if start != "enable":
        values = {name: default for name, (_, default) in PRESETS.items()}
        values.update(presets or {})
        values["FINE_LSB"] = values["FINE_PRESET"] & 3
        values["FINE_MSB"] = values["FINE_PRESET"] >> 2
        lines += ["    initial begin",
                  "        force core.enable = 1'b0;",
                  f"        force core.tail = 2'd{values['TAIL_PRESET']};",
                  "        #0.001;",
                  "        release core.enable;"]
        for name, value in PRESET_STATE + START_STATE[start]:
            lines.append(f"        core.{name} = {value.format(**values)};")
        lines += ["    end", ""]

    for index, group in enumerate(outputs):
        lines.append(f"    assign pins_out_{index} = {{")
        lines.append(",\n".join(f"        {port}" for _, port in group))
        lines += ["    };", ""]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def build(folder, running=False, start=None, **presets):
    """Compile the logic for d_cosim into FOLDER and return the .vvp path.

    START is "enable" (the whole sequence from the enable pin), "running"
    (TRACKING after the divider's release, the same as RUNNING) or "standby"
    (STANDBY with the codes held, left when the STBY pin falls). Presets are
    given by name in lower case, for example fine_preset=70, and apply to a
    running or standby start only. RELEASE_CYCLES is accepted for the
    benches' calls and has no effect, because both starts begin with the
    release behind them or ahead of the exit.
    """
    if start is None:
        start = "running" if running else "enable"
    elif running and start != "running":
        raise CosimError(f"running=True contradicts start={start!r}")
    if start not in STARTS:
        raise CosimError(f"no start {start!r}, only {', '.join(STARTS)}")
    values = {}
    for key, value in presets.items():
        name = key.upper()
        if name not in PRESETS:
            raise CosimError(f"ocotap_ctrl has no preset {name}")
        bits = PRESETS[name][0]
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << bits:
            raise CosimError(f"{name} = {value!r} does not fit {bits} bits")
        values[name] = value
    if values and start == "enable":
        raise CosimError("presets apply to a running or standby start only")
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not on the PATH")
    for source in RTL:
        if not source.is_file():
            raise CosimError(f"logic source {source} is missing")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = folder / f"{TOP}.sv"
    top.write_text(wrapper(start, values))
    output = folder / "ocotap_ctrl.vvp"
    output.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(output)]
    command += [str(source) for source in RTL] + [str(top)]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(result.stdout)
    if result.returncode != 0 or not output.is_file():
        raise CosimError(f"iverilog failed:\n{result.stdout}")
    return output


# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------

def _vector(nodes):
    rows = [" ".join(nodes[start:start + 8]) for start in range(0, len(nodes), 8)]
    return ["+ [ " + rows[0]] + ["+   " + row for row in rows[1:]] + ["+ ]"]


def instance(vvp, vdd, name="ctrl", nets=None, delay=100e-12, edge=50e-12):
    """SPICE lines for the logic with its input and output bridges.

    NETS maps a pin name to another node, for example {"REG_WR": "WR"}.
    DELAY is the logic's clock-to-output delay, and EDGE the output rise and
    fall time.
    """
    nets = dict(nets or {})
    unknown = set(nets) - {net for net, _ in INPUTS + OUTPUTS}
    if unknown:
        raise CosimError(f"no pins named {sorted(unknown)}")
    node = {net: nets.get(net, "0" if net in TIED_LOW else net) for net, _ in INPUTS + OUTPUTS}
    digital = {net: f"{name}_d_{net.lower()}" for net, _ in INPUTS + OUTPUTS}
    analog_in = [node[net] for net, _ in INPUTS]
    digital_in = [digital[net] for net, _ in INPUTS]
    digital_out = [digital[net] for net, _ in OUTPUTS]
    analog_out = [node[net] for net, _ in OUTPUTS]

    lines = [f"* {name}: ocotap_ctrl in Icarus",
             f".model {name}_logic d_cosim simulation=\"ivlng\" sim_args=[\"{Path(vvp).resolve()}\"]",
             f"+ delay={delay:.4g}",
             f".model {name}_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g}",
             "+ rise_delay=1e-12 fall_delay=1e-12",
             f".model {name}_out dac_bridge out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g}",
             f"+ input_load=1e-15 t_rise={edge:.4g} t_fall={edge:.4g}"]
    lines += [f"A{name}_in"] + _vector(analog_in) + _vector(digital_in) + [f"+ {name}_in"]
    lines += [f"A{name}"] + _vector(digital_in) + _vector(digital_out) + [f"+ {name}_logic"]
    lines += [f"A{name}_out"] + _vector(digital_out) + _vector(analog_out) + [f"+ {name}_out"]
    return lines


_COSIM_TROUBLE = re.compile(r"^.*(mismatched XSPICE/co-simulator|Cannot open shared library|"
                            r"d_cosim failed|Icarus shim failed|no entry function|"
                            r"Unable to find definition of model|unable to find definition).*$",
                            re.M | re.I)


def check_log(log):
    """Raise on the d_cosim problems that ngspice reports only as warnings."""
    match = _COSIM_TROUBLE.search(log)
    if match:
        raise CosimError(f"d_cosim: {match.group(0).strip()}")
    return log


# ----------------------------------------------------------------------------
# Demonstration run
# ----------------------------------------------------------------------------

def fine_code(columns, vdd):
    """Fine code from the thermometer lines of a waveform."""
    lines = [f"FINE_LSB{bit}" for bit in range(3)] + [f"FINE_MSB{bit}" for bit in range(31)]
    high = {line: columns[line] > vdd / 2 for line in lines}
    lsb = sum(high[f"FINE_LSB{bit}"].astype(int) for bit in range(3))
    msb = sum(high[f"FINE_MSB{bit}"].astype(int) for bit in range(31))
    return lsb + 4 * msb


def modulated(accumulator, residue, dither_bits=10, fraction_bits=14):
    """Line code and next residue of the fine modulator for one clk125 edge
    in tracking: the code plus the carry of the residue and the top
    DITHER_BITS of the fraction, with no carry at code 127."""
    code = accumulator >> fraction_bits
    total = residue + ((accumulator >> (fraction_bits - dither_bits)) & ((1 << dither_bits) - 1))
    carry = int(total >> dither_bits and code < 127)
    return code + carry, total & ((1 << dither_bits) - 1)


def demo(folder=None, ki=4096, stop=1e-6, step=20e-12):
    """Run the logic from a running start under a 250 MHz reference with
    mixed, then early, then late samples.

    Returns the figures and the expected and simulated fine code after every
    clk125 edge.
    """
    if stop < 600e-9:
        raise CosimError("the demonstration needs at least 600 ns")
    folder = Path(folder) if folder else spice.workdir("rtl_cosim")
    vdd = 1.2
    vvp = build(folder / "logic", start="running", ki=ki)
    probes = ["CLK125", "EARLY0", "EARLY1", "COARSE5", "DCO_EN", "DIV_RST"] \
        + [f"FINE_LSB{bit}" for bit in range(3)] + [f"FINE_MSB{bit}" for bit in range(31)]
    deck = ["ocotap_ctrl in ngspice through d_cosim", "",
            "* stimulus",
            f"VREF    REF    0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)",
            f"VEN     EN     0 {vdd}",
            f"VEARLY0 EARLY0 0 PWL(0 0 103n 0 103.05n {vdd} 503n {vdd} 503.05n 0)",
            f"VEARLY1 EARLY1 0 PWL(0 {vdd} 503n {vdd} 503.05n 0)",
            "VSTBY   STBY   0 0",
            "VDIVCLK DIVCLK 0 0", ""]
    deck += instance(vvp, vdd)
    deck += ["", f".tran {step:.4g} {stop:.4g} 0 {step:.4g}", "",
             ".control", "set wr_singlescale", "run",
             "wrdata demo.txt " + " ".join(f"v({probe})" for probe in probes),
             ".endc", ".end", ""]
    (folder / "demo.txt").unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run("\n".join(deck), folder, "demo")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    check_log(log)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    columns = spice.read_wrdata(folder / "demo.txt", probes)
    time = columns["time"]
    code = fine_code(columns, vdd)
    edges = measure.crossings(time, columns["CLK125"], vdd / 2, "rise")
    if len(edges) < 10:
        raise CosimError(f"clk125 made only {len(edges)} rising edges")

    # Expected line code after each edge
    accumulator = 64 << 14
    residue = 0
    expected, simulated = [], []
    for edge in edges[:-1]:
        early = [np.interp(edge, time, columns[f"EARLY{bit}"]) > vdd / 2 for bit in range(2)]
        if not any(early):
            accumulator = min(accumulator + 2 * ki, (1 << 21) - 1)
        elif all(early):
            accumulator = max(accumulator - 2 * ki, 0)
        line, residue = modulated(accumulator, residue)
        expected.append(line)
        simulated.append(int(code[np.searchsorted(time, edge + 4e-9)]))

    return {
        "clk125_frequency": 1.0 / np.mean(np.diff(edges)),
        "clk125_edges": len(edges),
        "first_clk125_edge": edges[0],
        "preset_time": time[np.argmax(columns["COARSE5"] > vdd / 2)],
        "divider_reset_high": float(np.max(columns["DIV_RST"][time > 1e-9])),
        "fine_code_start": int(code[np.searchsorted(time, 100e-9)]),
        "fine_code_at_500ns": int(code[np.searchsorted(time, 500e-9)]),
        "fine_code_end": int(code[-1]),
        "code_mismatches": int(np.sum(np.array(expected) != np.array(simulated))),
        "cpu_seconds": cpu,
        "expected": expected,
        "simulated": simulated,
    }


if __name__ == "__main__":
    figures = demo()
    for key, value in figures.items():
        if not isinstance(value, list):
            print(f"{key} = {value:.6g}")
    sys.exit(1 if figures["code_mismatches"] else 0)
