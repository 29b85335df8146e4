# ----------------------------------------------------------------------------
# test_rtl.py    Icarus testbenches and the d_cosim run
# ----------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import cosim
import spice

ROOT = Path(__file__).resolve().parent.parent
SOURCES = cosim.RTL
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


def simulate(name, testbench, top, parameters=None, design=None):
    """Compile DESIGN (the logic's sources) with TESTBENCH under Icarus and
    return what vvp prints."""
    design = list(SOURCES if design is None else design)
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{top}.vvp"
    output.unlink(missing_ok=True)
    for source in design + [testbench]:
        if not Path(source).is_file():
            raise BenchError(f"source {source} is missing")
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(output)]
    command += [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    command += [str(source) for source in design] + [str(testbench)]
    compiled = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout)
    if compiled.returncode != 0 or re.search(r"error|sorry", compiled.stdout, re.I) \
            or not output.is_file():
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


def mutant(name, file_name, original, replacement):
    """The logic's sources with one deliberate test bug in FILE_NAME."""
    sources = list(SOURCES)
    index = [source.name for source in sources].index(file_name)
    text = sources[index].read_text()
    assert text.count(original) == 1, f"mutant {name} no longer matches the logic"
    folder = BUILD / "mutants" / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / file_name
    path.write_text(f"// Deliberate test bug ({name}), never part of the design.\n"
                    + text.replace(original, replacement))
    sources[index] = path
    return sources


# ----------------------------------------------------------------------------
# References
# ----------------------------------------------------------------------------

def icp_choice(delta):
    """Pump current code for a force count difference, None when it fails."""
    if delta <= 0:
        return None
    misses = [abs(delta * (15 + 2 * code) - 5900) for code in range(16)]
    best = min(range(16), key=lambda code: (misses[code], code))
    return None if misses[best] > 590 else best


def ki_value(target, delta):
    """Ki for a fine count difference, rounded half up, None when it fails."""
    if delta <= 0:
        return None
    doubled = 2 * target * 4581 // (16 * delta)
    ki = (doubled + 1) // 2
    return None if ki == 0 or ki > 16383 else ki


def clamped(address, data):
    """Register name and value after a write, None for an ignored address."""
    if address == 0:
        return "control", format(data & 0x3f, "06b")
    if address == 1:
        return "band", min(data, 63)
    if address == 2:
        return "fine", min(data, 127)
    if address == 3:
        return "ki_target", max(data, 1)
    if address == 4:
        return "lock_window", min(max(data, 6), 12)
    return None


def test_references():
    assert icp_choice(256) == 4            # 256 x 23 = 5888
    assert icp_choice(240) == 5            # 6000 beats 5520
    assert icp_choice(0) is None and icp_choice(-256) is None
    assert icp_choice(20) is None          # 20 x 45 is far below
    assert ki_value(64, 210) == 87         # 87.25
    assert ki_value(64, 209) == 88         # 87.67
    assert ki_value(1, 1000) is None       # 0.29 rounds to 0
    assert ki_value(64, -210) is None
    assert clamped(4, 138) == ("lock_window", 12)
    assert clamped(7, 1) is None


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
    assert found["gear steps to the time limit"] == 187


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
    design = mutant("doubled_gain", "ocotap_integral.sv",
                    "{GEAR_SHIFT'(0), ki, 1'b0}", "{GEAR_SHIFT'(0), ki, 2'b00}")
    output = simulate("mutant_doubled_gain", BENCHES / "integral_tb.sv", "integral_tb",
                      design=design)
    with pytest.raises(BenchError, match="accumulator"):
        verdict(output)
    assert figures(output)["fine code after 1024 early samples"] == 27


def test_integral_testbench_catches_a_swapped_sign():
    design = mutant("swapped_sign", "ocotap_integral.sv",
                    "assign both_late  = early == 2'b00;\n    assign both_early = early == 2'b11;",
                    "assign both_late  = early == 2'b11;\n    assign both_early = early == 2'b00;")
    output = simulate("mutant_swapped_sign", BENCHES / "integral_tb.sv", "integral_tb",
                      design=design)
    with pytest.raises(BenchError, match="accumulator"):
        verdict(output)
    assert figures(output)["fine code after 1024 early samples"] == 82


def test_integral_testbench_catches_a_gear_without_time_limit():
    design = mutant("endless_gear", "ocotap_integral.sv",
                    "gear_cycles == 8'(GEAR_CYCLES - 1) ||", "")
    output = simulate("mutant_endless_gear", BENCHES / "integral_tb.sv", "integral_tb",
                      design=design)
    with pytest.raises(BenchError, match="accumulator"):
        verdict(output)
    assert "FAIL gear ends after 188 cycles" in output


# ----------------------------------------------------------------------------
# Fine modulator
# ----------------------------------------------------------------------------

def means(output):
    """Mean line code and mean accumulator, in codes, of each measured run."""
    return {name: (float(lines), float(value)) for name, lines, value in
            re.findall(r"^(.+) mean lines = ([\d.]+) accumulator = ([\d.]+)$", output, re.M)}


def test_modulator_mean_follows_the_accumulator():
    output = verdict(simulate("modulator_37", BENCHES / "modulator_tb.sv", "modulator_tb"))
    found = means(output)
    assert len(found) == 9
    for name, (lines, value) in found.items():
        assert abs(lines - value) <= 1 / 1024 + 1 / 3000, name
    # 7 steps of 74 above 64 hold at 64.0316, and 0.45 code above the lower rail
    assert found["held at 64.0316"][0] == pytest.approx(64.0316, abs=1e-3)
    assert found["just above the lower rail"][0] == pytest.approx(0.4517, abs=1e-3)
    assert "rising ramp codes = 60 to 74" in output
    assert "falling ramp codes = 74 to 60" in output
    assert "upper rail codes = 127 to 127" in output
    assert "lower rail codes = 0 to 0" in output


def test_modulator_testbench_catches_a_misplaced_fraction():
    design = mutant("misplaced_fraction", "ocotap_integral.sv",
                    "accumulator_kept[FRACTION_BITS-1 -: DITHER_BITS]",
                    "accumulator_kept[FRACTION_BITS-2 -: DITHER_BITS]")
    output = simulate("mutant_misplaced_fraction", BENCHES / "modulator_tb.sv", "modulator_tb",
                      design=design)
    with pytest.raises(BenchError, match="mean miss"):
        verdict(output)


def test_modulator_testbench_catches_a_carry_past_the_top():
    design = mutant("carry_past_top", "ocotap_integral.sv",
                    " && code_next != 7'd127;", ";")
    output = simulate("mutant_carry_past_top", BENCHES / "modulator_tb.sv", "modulator_tb",
                      design=design)
    with pytest.raises(BenchError, match="line code 0 for accumulator 127"):
        verdict(output)


# ----------------------------------------------------------------------------
# Gray count, registers and trims
# ----------------------------------------------------------------------------

def test_gray_code_and_edge_counter():
    found = figures(verdict(simulate("gray", BENCHES / "gray_tb.sv", "gray_tb")))
    assert found["gray of 5"] == 7
    assert found["gray of 6"] == 5
    assert found["gray of 131071"] == 65536
    assert found["binary of 7"] == 5
    assert found["binary of 262143"] == 174762
    assert found["count after 3000 edges"] == 3000
    assert found["count after the wrap"] == 1500


def test_gray_testbench_catches_a_binary_synchroniser():
    design = mutant("binary_sync", "ocotap_edge_counter.sv",
                    "gray   <= to_gray(binary + 1'b1);", "gray   <= binary + 1'b1;")
    with pytest.raises(BenchError, match="count"):
        verdict(simulate("mutant_binary_sync", BENCHES / "gray_tb.sv", "gray_tb", design=design))


def register_states(output):
    states = {}
    for label, fields in re.findall(r"^(.+?): (control .*)$", output, re.M):
        words = fields.split()
        states[label] = dict(zip(words[0::2], words[1::2]))
    return states


REGISTER_WRITES = [(1, 5), (1, 63), (1, 64), (1, 200), (2, 127), (2, 128), (2, 9), (3, 0),
                   (3, 255), (3, 1), (4, 0), (4, 5), (4, 6), (4, 12), (4, 13), (4, 138), (4, 7),
                   (0, 0xff), (0, 0x12)]
REGISTER_NAMES = {0: "control", 1: "band", 2: "fine", 3: "ki_target", 4: "lock_window"}


def test_register_writes_are_clamped():
    states = register_states(verdict(simulate("registers", BENCHES / "registers_tb.sv",
                                              "registers_tb")))
    values = {"control": "000000", "band": "32", "fine": "64", "ki_target": "24",
              "lock_window": "9"}
    assert states["reset"] == values
    for address, data in REGISTER_WRITES:
        name, value = clamped(address, data)
        values[name] = str(value)
        label = f"{REGISTER_NAMES[address]} {format(data, 'x') if address == 0 else data}"
        assert states[label] == values, label
    assert states["addresses 5 to 15"] == values
    assert states["enable low"] == states["reset"]


@pytest.mark.parametrize("original, replacement, label, field, wrong", [
    ("data_sync > 8'd12  ? 4'd12  : data_sync[3:0]", "data_sync[3:0]",
     "lock_window 138", "lock_window", "10"),
    ("data_sync == 8'd0  ? 8'd1   : data_sync", "data_sync", "ki_target 0", "ki_target", "0"),
])
def test_register_testbench_catches_a_missing_clamp(original, replacement, label, field, wrong):
    design = mutant("missing_clamp", "ocotap_registers.sv", original, replacement)
    states = register_states(verdict(simulate("mutant_missing_clamp", BENCHES / "registers_tb.sv",
                                              "registers_tb", design=design)))
    assert states[label][field] == wrong


def test_trims_match_the_reference():
    output = verdict(simulate("trim", BENCHES / "trim_tb.sv", "trim_tb"))
    gains = [tuple(map(int, row)) for row in re.findall(r"^icp (-?\d+) (\d+) (\d)$", output, re.M)]
    integrals = [tuple(map(int, row))
                 for row in re.findall(r"^ki (\d+) (-?\d+) (\d+) (\d)$", output, re.M)]
    skips = [tuple(map(int, row)) for row in re.findall(r"^skip (\d+) (\d+)$", output, re.M)]
    assert len(gains) == 705 and len(integrals) == 200 and len(skips) == 256
    for delta, icp, failed in gains:
        expected = icp_choice(delta)
        assert bool(failed) == (expected is None), delta
        if expected is not None:
            assert icp == expected, delta
    for target, delta, ki, failed in integrals:
        expected = ki_value(target, delta)
        assert bool(failed) == (expected is None), (target, delta)
        if expected is not None:
            assert ki == expected, (target, delta)
    for target, ki in skips:
        assert ki == (target * 146 + 32) >> 6
    assert {icp for _, icp, failed in gains if not failed} == set(range(16))


def test_trims_take_the_counts_in_order():
    # unequal counts in both orders: only N_high - N_low > 0 trims
    for low, high in [(16200, 16456), (16300, 16510)]:
        assert icp_choice(high - low) is not None and icp_choice(low - high) is None
        assert ki_value(64, high - low) is not None and ki_value(64, low - high) is None


def test_lock_detector_limits():
    found = figures(verdict(simulate("lock", BENCHES / "lock_tb.sv", "lock_tb")))
    # two windows, three cycles of the count's delay and three of verdict and flags
    assert found["lock cycles at window 6"] == 64 + 6
    assert found["lock cycles at window 9"] == 512 + 6
    assert found["lock cycles at window 12"] == 4096 + 6
    # early and late within W / 8 = 64 of each other, on both sides
    assert [found[f"lock after {early} early"] for early in (223, 224, 288, 289)] == [0, 1, 1, 0]
    assert [found[f"lock at fine {code}"] for code in (3, 4, 123, 124)] == [0, 1, 1, 0]
    for size, flagged in ((1, 0), (2, 1)):
        for side in ("less", "more"):
            assert found[f"loss of lock at {size} edges {side}"] == flagged
            assert found[f"count misses at {size} edges {side}"] == flagged
    # one sign above 3 W / 4 = 384, late and early
    assert [found[f"loss of lock after {early} early"] for early in (127, 128, 384, 385)] \
        == [1, 0, 0, 1]
    assert [found[f"lock kept after {early} early"] for early in (127, 128, 384, 385)] \
        == [0, 1, 1, 0]
    assert found["loss of lock while acquiring"] == 0
    assert found["loss of lock after an acquire"] == 0
    assert found["loss of lock after 255 cycles at the rail"] == 0
    assert found["loss of lock after 256 cycles at the rail"] == 1
    assert found["flags in standby"] == 0
    assert found["loss of lock inside the exit mask"] == 0
    # 64-sample windows after the exit until the relock, the lock held to the
    # end of the 125-cycle mask
    assert found["relock cycles after lopsided windows"] == 5 * 32 + 6
    assert found["relock cycles after the exit"] == 125 + 1
    assert found["window after the relock"] == 9
    assert found["loss of lock while relocking"] == 0
    assert found["loss of lock after a miss while relocking"] == 1
    assert found["relock cycles at window 6"] == 125 + 1
    assert found["flags in fail"] == 1             # lock 0, loss_of_lock 1


def test_lock_testbench_catches_a_loose_balance():
    design = mutant("loose_balance", "ocotap_lock_detector.sv",
                    "imbalance_size <= 15'(window_samples >> 3)",
                    "imbalance_size <= 15'(window_samples >> 2)")
    found = figures(verdict(simulate("mutant_loose_balance", BENCHES / "lock_tb.sv", "lock_tb",
                                     design=design)))
    assert found["lock after 289 early"] == 1


# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------

REFERENCE_NS = 4.0
FINE_MIDDLE = 64


def divided_count(frequency_khz, cycles):
    return frequency_khz * 1e3 / 30 * cycles * REFERENCE_NS * 1e-9


def band_reference(base_khz, coarse_khz, fine_khz):
    """Coarse code of the band search on a linear DCO, and whether it passes."""
    def frequency(code):
        return base_khz + coarse_khz * code + fine_khz * FINE_MIDDLE

    code = 0
    for bit in reversed(range(6)):
        if divided_count(frequency(code | 1 << bit), 1024) <= 1024:
            code |= 1 << bit
    misses = {candidate: abs(divided_count(frequency(candidate), 16384) - 16384)
              for candidate in (code, code + 1) if candidate <= 63}
    best = min(misses, key=lambda candidate: (misses[candidate], candidate))
    return best, misses[best] <= 64


def trim_references(force_khz, fine_khz, target=24):
    """Sets of ICP and Ki that counts one edge either side can give."""
    force = divided_count(2 * force_khz, 16384)
    fine = divided_count(64 * fine_khz, 16384)
    icps = {icp_choice(delta) for delta in (math.floor(force) - 1, math.floor(force),
                                              math.ceil(force), math.ceil(force) + 1)}
    kis = {ki_value(target, delta) for delta in (math.floor(fine) - 1, math.floor(fine),
                                                  math.ceil(fine), math.ceil(fine) + 1)}
    return icps, kis


def sequence(name, scenario, design=None, **dco):
    parameters = {"SCENARIO": scenario} | {key.upper(): value for key, value in dco.items()}
    return verdict(simulate(name, BENCHES / "sequence_tb.sv", "sequence_tb", parameters,
                            design))


# Linear DCOs whose binary search ends one code below 7.5 GHz, with the
# lower (7497 and 7517 MHz) or the upper (7488 and 7508 MHz) neighbour closer
LOWER_WINS = {"base_khz": 7_001_000, "coarse_khz": 20_000, "fine_khz": 1_500,
              "force_khz": 58_500}
UPPER_WINS = LOWER_WINS | {"base_khz": 6_992_000}


def test_band_references():
    assert band_reference(**{key: LOWER_WINS[key] for key in ("base_khz", "coarse_khz",
                                                             "fine_khz")}) == (20, True)
    assert band_reference(**{key: UPPER_WINS[key] for key in ("base_khz", "coarse_khz",
                                                             "fine_khz")}) == (21, True)
    assert band_reference(6_000_000, 20_000, 1_500) == (63, False)


def check_calibration(found, dco):
    coarse, passes = band_reference(dco["base_khz"], dco["coarse_khz"], dco["fine_khz"])
    icps, kis = trim_references(dco["force_khz"], dco["fine_khz"])
    assert passes and None not in icps | kis
    assert found["state"] == 6                      # TRACKING
    assert found["coarse"] == coarse
    assert found["icp"] in icps
    assert found["ki"] in kis


def test_sequence_tracks_locks_and_relocks():
    found = figures(sequence("sequence_normal", 0, **LOWER_WINS))
    check_calibration(found, LOWER_WINS)
    assert found["coarse"] == 20
    # 250 + 25 cycles, six short and two long windows, then 2 x 16448 trim cycles
    assert 420 <= found["calibration us"] <= 430
    # the rest of a mixed window, then two balanced windows of 512 samples
    # (2048 ns each) and the three cycles of the count's delay
    assert 4096 < found["lock after balanced samples ns"] < 6200
    assert found["exit to dco ns"] == 16
    assert found["dco to release ns"] == 202
    # 25 cycles of DCO start and two 64-sample windows, which end inside the
    # 1 us mask, so the lock pin rises as the mask ends
    assert 1000 <= found["relock after exit ns"] <= 1100
    assert found["restart reset ns"] == 32


def test_sequence_keeps_the_upper_neighbour():
    found = figures(sequence("sequence_upper", 4, **UPPER_WINS))
    check_calibration(found, UPPER_WINS)
    assert found["coarse"] == 21


def test_sequence_testbench_catches_a_swapped_neighbour_choice():
    design = mutant("swapped_neighbour", "ocotap_sequencer.sv",
                    "if (miss >= best_miss)", "if (miss < best_miss)")
    found = figures(sequence("mutant_swapped_neighbour", 4, design, **UPPER_WINS))
    assert found["coarse"] == 20


def test_sequence_testbench_catches_swapped_forces():
    design = mutant("swapped_forces", "ocotap_sequencer.sv",
                    "vctrl_force   <= 2'b10;", "vctrl_force   <= 2'b11;")
    found = figures(sequence("mutant_swapped_forces", 4, design, **LOWER_WINS))
    assert found["state"] == 9                      # FAIL: the count difference is zero


def test_manual_band_and_skipped_trims():
    found = figures(sequence("sequence_manual", 1))
    assert found["coarse"] == 63 and found["icp"] == 7 and found["ki"] == 55
    assert found["calibration us"] <= 3


@pytest.mark.parametrize("dco", [
    {"base_khz": 6_000_000},                        # no band reaches 7.5 GHz
    {"force_khz": 5_000},                           # the gain trim leaves its range
    {"fine_khz": 5},                                # Ki passes 16383 or dN is 0
])
def test_calibration_that_cannot_succeed_fails(dco):
    found = figures(sequence("sequence_fail", 2, **(LOWER_WINS | dco)))
    assert found["state"] == 9


def test_standby_inside_the_band_search_restarts_it():
    found = figures(sequence("sequence_standby_search", 3, **LOWER_WINS))
    check_calibration(found, LOWER_WINS)


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

def test_reset_leaves_no_unknown_output():
    found = figures(verdict(simulate("reset", BENCHES / "reset_tb.sv", "reset_tb")))
    # one cycle in OFF and 250 of bias settling, then 25 of DCO start
    assert found["dco enable at clk125 edge"] == 251
    assert found["divider release at clk125 edge"] == 276


def test_reset_testbench_catches_a_flop_without_reset():
    design = mutant("unreset_fine_lsb", "ocotap_integral.sv",
                    "            fine_lsb    <= thermometer3(2'(FINE_MIDDLE));\n", "")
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
    assert "core.sequencer.state = ocotap_common::TRACKING;" in cosim.wrapper("running")
    standby = cosim.wrapper("standby", {"FINE_PRESET": 70})
    assert "core.sequencer.state = ocotap_common::STANDBY;" in standby
    assert "core.integral.fine_code = 7'd70;" in standby


def test_build_refuses_bad_presets(tmp_path):
    with pytest.raises(cosim.CosimError, match="FINE_PRESET"):
        cosim.build(tmp_path, running=True, fine_preset=128)
    with pytest.raises(cosim.CosimError, match="no preset"):
        cosim.build(tmp_path, running=True, gain=3)
    with pytest.raises(cosim.CosimError, match="running or standby"):
        cosim.build(tmp_path, fine_preset=70)
    with pytest.raises(cosim.CosimError, match="contradicts"):
        cosim.build(tmp_path, running=True, start="standby")
    with pytest.raises(cosim.CosimError, match="no start"):
        cosim.build(tmp_path, start="sleep")


def test_product_logic_holds_no_presets():
    for source in cosim.RTL:
        assert not re.search(r"PRESET|RELEASE_CYCLES|parameter", source.read_text()), source.name
    assert cosim.PRESETS["FRACTION_PRESET"] == (14, 0)


def test_instance_refuses_unknown_pins():
    with pytest.raises(cosim.CosimError, match="no pins"):
        cosim.instance("logic.vvp", 1.2, nets={"FINE_MSB31": "X"})


def test_count_mismatch_warning_is_an_error():
    with pytest.raises(cosim.CosimError, match="mismatched"):
        cosim.check_log("Warning: mismatched XSPICE/co-simulator input counts: 18/19.\n")


def test_demo_modulator_reference():
    half = (64 << 14) + (1 << 13)
    assert cosim.modulated(half, 0) == (64, 512)
    assert cosim.modulated(half, 512) == (65, 0)
    assert cosim.modulated((64 << 14) + 15, 1023) == (64, 1023)   # below the top ten bits
    assert cosim.modulated((127 << 14) + 16383, 1023) == (127, 1022)
    assert cosim.modulated(0, 1023) == (0, 1023)


def test_logic_runs_in_ngspice():
    tool("ngspice")
    found = cosim.demo(ki=4096)
    assert found["clk125_frequency"] == pytest.approx(125e6, rel=1e-3)
    assert found["clk125_edges"] == 125
    assert found["preset_time"] < 1e-9
    assert found["divider_reset_high"] < 0.1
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


def test_standby_start_holds_the_codes_until_the_exit(tmp_path):
    tool("ngspice")
    vvp = cosim.build(tmp_path / "logic", start="standby", coarse_preset=21, fine_preset=70,
                      icp_preset=5)
    deck = ["logic started in standby",
            "VREF REF 0 PULSE(0 1.2 2n 30p 30p 1.97n 4n)", "VEN EN 0 1.2",
            "VSTBY STBY 0 PWL(0 1.2 20n 1.2 20.05n 0)",
            "VE0 EARLY0 0 0", "VE1 EARLY1 0 1.2", "VDIV DIVCLK 0 0"]
    deck += cosim.instance(vvp, 1.2)
    probes = ["REF", "DCO_EN", "DIV_RST", "PUMP_EN", "COARSE0", "COARSE2", "COARSE4",
              "FINE_LSB1", "FINE_LSB2", "FINE_MSB16", "FINE_MSB17", "ICP0", "ICP2", "ICP1",
              "LOCK", "LOL"]
    deck += [".tran 10p 280n", ".control", "set wr_singlescale", "run",
             "wrdata out.txt " + " ".join(f"v({probe})" for probe in probes),
             ".endc", ".end", ""]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    cosim.check_log(spice.run("\n".join(deck), tmp_path, "standby"))
    columns = spice.read_wrdata(tmp_path / "out.txt", probes)
    high = {probe: columns[probe] > 0.6 for probe in probes}
    time = columns["time"]

    def at(probe, moment):
        return bool(high[probe][np.searchsorted(time, moment)])

    def codes(moment):
        return [at(probe, moment) for probe in probes[4:14]]

    held = [True, True, True, True, False, True, False, True, True, False]
    assert codes(1e-9) == held and codes(270e-9) == held
    assert not at("DCO_EN", 15e-9) and at("DIV_RST", 15e-9) and not at("PUMP_EN", 15e-9)
    dco_on = time[np.argmax(high["DCO_EN"])]
    after = time > dco_on
    released = time[after][np.argmax(~high["DIV_RST"][after])]
    pump_on = time[np.argmax(high["PUMP_EN"])]
    # the third clk125 edge after STBY falls (two synchroniser flops), then
    # 25 cycles of DCO start and the falling reference edge
    assert 40e-9 < dco_on < 50e-9
    assert released - dco_on == pytest.approx(202e-9, abs=1e-9)
    assert pump_on == pytest.approx(released, abs=0.1e-9)
    assert not at("REF", released + 0.2e-9)
    assert not any(high["LOCK"]) and not any(high["LOL"])
