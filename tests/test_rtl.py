# ----------------------------------------------------------------------------
# test_rtl.py    Icarus testbenches and the d_cosim run
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import cosim
import spice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ocotap_ctrl.sv"
BENCHES = ROOT / "tests" / "rtl"
BUILD = ROOT / "build" / "rtl"


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def simulate(name, testbench, top, parameters=None, design=RTL):
    """Compile DESIGN with TESTBENCH under Icarus and return what vvp prints."""
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{top}.vvp"
    output.unlink(missing_ok=True)
    for source in (design, testbench):
        if not Path(source).is_file():
            raise BenchError(f"source {source} is missing")
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(output)]
    command += [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    command += [str(design), str(testbench)]
    compiled = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout)
    if compiled.returncode != 0 or re.search(r"error", compiled.stdout, re.I) or not output.is_file():
        raise BenchError(f"iverilog failed on {testbench}:\n{compiled.stdout}")
    run = subprocess.run([tool("vvp"), "-n", str(output)], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, timeout=300)
    (folder / "vvp.log").write_text(run.stdout)
    if run.returncode != 0:
        raise BenchError(f"vvp exited {run.returncode} on {testbench}:\n{run.stdout}")
    return run.stdout


def verdict(output):
    """Raise on any FAIL line or a missing PASS line."""
    failures = [line for line in output.splitlines() if "FAIL" in line]
    if failures:
        raise BenchError("\n".join(failures[:20]))
    if not re.search(r"^PASS$", output, re.M):
        raise BenchError("the testbench printed no PASS line")
    return output


def figures(output):
    return {key.strip(): int(value)
            for key, value in re.findall(r"^([a-z0-9 ]+) = (-?\d+)$", output, re.M)}


def mutant(name, original, replacement):
    """A copy of the logic with one deliberate test bug."""
    text = RTL.read_text()
    assert text.count(original) == 1, f"mutant {name} no longer matches the logic"
    folder = BUILD / "mutants" / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ocotap_ctrl.sv"
    path.write_text(f"// Deliberate test bug ({name}), never part of the design.\n"
                    + text.replace(original, replacement))
    return path


# ----------------------------------------------------------------------------
# Integral path
# ----------------------------------------------------------------------------

def test_integral_path_at_default_ki():
    output = verdict(simulate("integral_146", BENCHES / "integral_tb.sv", "integral_tb"))
    found = figures(output)
    # 64 - 1024 * 292 / 16384 = 45.75, then + 2048 * 292 / 16384 = 82.25
    assert found["fine code after alternating samples"] == 64
    assert found["fine code after 1024 early samples"] == 45
    assert found["fine code after 2048 late samples"] == 82
    assert found["fine code at the upper rail"] == 127
    assert found["fine code at the lower rail"] == 0
    assert found["fine codes seen"] == 128


def test_integral_path_at_one_code_per_sample():
    output = verdict(simulate("integral_8192", BENCHES / "integral_tb.sv", "integral_tb",
                              {"KI": 8192}))
    found = figures(output)
    assert found["fine code after 1024 early samples"] == 0
    assert found["fine code after 2048 late samples"] == 127
    assert found["fine code at the upper rail"] == 126
    assert found["fine code at the lower rail"] == 1
    assert found["fine codes seen"] == 128


def test_integral_testbench_catches_a_doubled_gain():
    design = mutant("doubled_gain", "assign step    = {KI, 1'b0};",
                    "assign step    = {KI[12:0], 2'b00};")
    output = simulate("mutant_doubled_gain", BENCHES / "integral_tb.sv", "integral_tb",
                      design=design)
    with pytest.raises(BenchError, match="accumulator"):
        verdict(output)
    assert figures(output)["fine code after 1024 early samples"] == 27


def test_integral_testbench_catches_a_swapped_sign():
    design = mutant("swapped_sign",
                    "assign both_late  = early == 2'b00;\n    assign both_early = early == 2'b11;",
                    "assign both_late  = early == 2'b11;\n    assign both_early = early == 2'b00;")
    output = simulate("mutant_swapped_sign", BENCHES / "integral_tb.sv", "integral_tb",
                      design=design)
    with pytest.raises(BenchError, match="accumulator"):
        verdict(output)
    assert figures(output)["fine code after 1024 early samples"] == 82


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

def test_reset_leaves_no_unknown_output():
    verdict(simulate("reset", BENCHES / "reset_tb.sv", "reset_tb"))


def test_reset_testbench_catches_a_flop_without_reset():
    design = mutant("unreset_fine_lsb",
                    "            fine_lsb    <= thermometer3(FINE_PRESET[1:0]);\n", "")
    output = simulate("mutant_unreset", BENCHES / "reset_tb.sv", "reset_tb", design=design)
    with pytest.raises(BenchError, match="unknown output"):
        verdict(output)


# ----------------------------------------------------------------------------
# Runner refusals
# ----------------------------------------------------------------------------

def test_missing_testbench_fails():
    with pytest.raises(BenchError, match="missing"):
        simulate("missing", BENCHES / "no_such_tb.sv", "no_such_tb")


def test_garbled_testbench_fails(tmp_path):
    garbled = tmp_path / "garbled_tb.sv"
    garbled.write_text((BENCHES / "reset_tb.sv").read_text().replace("endmodule", "endmodul"))
    with pytest.raises(BenchError, match="iverilog failed"):
        simulate("garbled", garbled, "reset_tb")


def test_output_without_pass_fails():
    with pytest.raises(BenchError, match="no PASS"):
        verdict("fine code after 1024 early samples = 45\n")
    with pytest.raises(BenchError, match="FAIL"):
        verdict("FAIL something\nPASS\n")


# ----------------------------------------------------------------------------
# d_cosim
# ----------------------------------------------------------------------------

def test_wrapper_ports_fit_the_shim():
    text = cosim.wrapper()
    widths = [int(width) + 1 for width in re.findall(r"(?:input|output) +logic \[(\d+):0\]", text)]
    assert sum(widths) == len(cosim.INPUTS) + len(cosim.OUTPUTS) == 19 + 55
    assert max(widths) <= 32
    assert "initial" not in text
    assert "core.pump_enable = 1'b0;" in cosim.wrapper(running=True)


def test_build_refuses_bad_parameters(tmp_path):
    with pytest.raises(cosim.CosimError, match="FINE_PRESET"):
        cosim.build(tmp_path, fine_preset=128)
    with pytest.raises(cosim.CosimError, match="no parameter"):
        cosim.build(tmp_path, gain=3)


def test_instance_refuses_unknown_pins():
    with pytest.raises(cosim.CosimError, match="no pins"):
        cosim.instance("logic.vvp", 1.2, nets={"FINE_MSB31": "X"})


def test_count_mismatch_warning_is_an_error():
    with pytest.raises(cosim.CosimError, match="mismatched"):
        cosim.check_log("Warning: mismatched XSPICE/co-simulator input counts: 18/19.\n")


def test_logic_runs_in_ngspice():
    tool("ngspice")
    found = cosim.demo(ki=4096)
    assert found["clk125_frequency"] == pytest.approx(125e6, rel=1e-3)
    assert found["clk125_edges"] == 122
    assert found["preset_time"] < 1e-9
    # KI = 4096 moves half a code a sample: 50 early cycles, then 62 late
    assert found["fine_code_start"] == 64
    assert found["fine_code_at_500ns"] == 39
    assert found["fine_code_end"] == 70
    assert len(found["expected"]) > 100
    assert found["code_mismatches"] == 0
    assert np.all(np.diff(found["simulated"][:45]) <= 0)


def test_logic_can_start_after_the_release(tmp_path):
    tool("ngspice")
    vvp = cosim.build(tmp_path / "logic", running=True, fine_preset=70)
    deck = ["logic started after the release",
            "VREF REF 0 PULSE(0 1.2 10n 30p 30p 1.97n 4n)", "VEN EN 0 1.2", "VSTBY STBY 0 0",
            "VE0 EARLY0 0 0", "VE1 EARLY1 0 0", "VDIV DIVCLK 0 0"]
    deck += cosim.instance(vvp, 1.2)
    probes = ["DCO_EN", "DIV_RST", "PUMP_EN", "CLK125", "FINE_LSB1", "FINE_LSB2",
              "FINE_MSB16", "FINE_MSB17"]
    deck += [".tran 10p 20n", ".control", "set wr_singlescale", "run",
             "wrdata out.txt " + " ".join(f"v({probe})" for probe in probes),
             ".endc", ".end", ""]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    cosim.check_log(spice.run("\n".join(deck), tmp_path, "running"))
    columns = spice.read_wrdata(tmp_path / "out.txt", probes)
    high = {probe: columns[probe] > 0.6 for probe in probes}
    time = columns["time"]

    def at(probe, moment):
        return bool(high[probe][np.searchsorted(time, moment)])

    # running from the start, with the divider released and fine code 70
    assert at("DCO_EN", 1e-9) and not at("DIV_RST", 1e-9)
    assert at("FINE_LSB1", 1e-9) and not at("FINE_LSB2", 1e-9)
    assert at("FINE_MSB16", 1e-9) and not at("FINE_MSB17", 1e-9)
    # the first reference edge raises clk125, the next falling edge the pump
    assert not at("CLK125", 9.9e-9) and at("CLK125", 10.5e-9)
    assert not at("PUMP_EN", 11.9e-9) and at("PUMP_EN", 12.5e-9)


# ----------------------------------------------------------------------------
# Fractional preset of the accumulator
# ----------------------------------------------------------------------------

FRACTION_TB = """`timescale 1ns / 1ps
module fraction_tb;
    parameter int FRACTION = 0;
    logic        ref_clk = 1'b0;
    logic        enable = 1'b0;
    logic        clk125, dco_enable, divider_reset, pump_enable, bias_enable;
    logic        lock, loss_of_lock;
    logic [5:0]  coarse;
    logic [2:0]  fine_lsb;
    logic [30:0] fine_msb;
    logic [3:0]  icp;
    logic [1:0]  vctrl_force, tail;

    always #2 ref_clk = ~ref_clk;

    ocotap_ctrl #(.FINE_PRESET(7'd70), .FRACTION_PRESET(14'(FRACTION))) dut (
        .ref_clk(ref_clk), .enable(enable), .standby(1'b0), .reg_write(1'b0),
        .reg_address(4'd0), .reg_data(8'd0), .early(2'b00), .div_clk(1'b0),
        .clk125(clk125), .coarse(coarse), .fine_lsb(fine_lsb), .fine_msb(fine_msb),
        .icp(icp), .vctrl_force(vctrl_force), .tail(tail), .dco_enable(dco_enable),
        .divider_reset(divider_reset), .pump_enable(pump_enable),
        .bias_enable(bias_enable), .lock(lock), .loss_of_lock(loss_of_lock));

    function automatic int code();
        code = $countones(fine_lsb) + 4 * $countones(fine_msb);
    endfunction

    initial begin
        #10 enable = 1'b1;
        @(posedge pump_enable);
        $display("fine code at the pump enable = %0d", code());
        @(posedge clk125);
        #1 $display("fine code after one late pair = %0d", code());
        @(posedge clk125);
        #1 $display("fine code after two late pairs = %0d", code());
        $display("PASS");
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("fraction, first, second", [
    (0, 70, 70),
    ((1 << 14) - 292, 71, 71),          # one late pair of 2 KI from the next code
    ((1 << 14) - 584, 70, 71),
])
def test_fraction_preset_sets_the_accumulator_at_reset(tmp_path, fraction, first, second):
    bench = tmp_path / "fraction_tb.sv"
    bench.write_text(FRACTION_TB)
    found = figures(verdict(simulate(f"fraction_{fraction}", bench, "fraction_tb",
                                     {"FRACTION": fraction})))
    assert found["fine code at the pump enable"] == 70
    assert found["fine code after one late pair"] == first
    assert found["fine code after two late pairs"] == second


def test_fraction_preset_defaults_to_zero():
    assert cosim.PARAMETERS["FRACTION_PRESET"] == (14, 0)
    assert re.search(r"FRACTION_PRESET = 14'd0\b", RTL.read_text())


def test_running_start_takes_the_fraction(tmp_path):
    tool("ngspice")
    fine = {}
    for fraction in (0, (1 << 14) - 292):
        folder = tmp_path / str(fraction)
        vvp = cosim.build(folder / "logic", running=True, fine_preset=70, fraction_preset=fraction)
        deck = ["logic started after the release with a fraction",
                "VREF REF 0 PULSE(0 1.2 10n 30p 30p 1.97n 4n)", "VEN EN 0 1.2",
                "VSTBY STBY 0 0", "VE0 EARLY0 0 0", "VE1 EARLY1 0 0", "VDIV DIVCLK 0 0"]
        deck += cosim.instance(vvp, 1.2)
        deck += [".tran 10p 24n", ".control", "set wr_singlescale", "run",
                 "wrdata out.txt v(FINE_LSB2) v(FINE_LSB0) v(FINE_MSB17)", ".endc", ".end", ""]
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        cosim.check_log(spice.run("\n".join(deck), folder, "fraction"))
        columns = spice.read_wrdata(folder / "out.txt", ["lsb2", "lsb0", "msb17"])
        after = np.searchsorted(columns["time"], 22e-9)
        fine[fraction] = (columns["lsb2"][after] > 0.6, columns["lsb0"][after] > 0.6)
    # the pump starts at 12 ns and the next CLK125 edge at 18 ns integrates one late pair
    assert fine[0] == (False, True)                 # still 70, LSBs 0b10
    assert fine[(1 << 14) - 292] == (True, True)    # 71, LSBs 0b11
