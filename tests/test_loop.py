
# ----------------------------------------------------------------------------
# test_loop.py    Known answers of the loop bench's measurements
# ----------------------------------------------------------------------------
import importlib.util
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import characterise

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

VDD = 1.2
STEP = 2e-12
CASES = ROOT / "tests" / "cases"


def square(t, edges, width):
    """CMOS square wave high for WIDTH after each edge, with 20 ps ramps."""
    value = np.zeros_like(t)
    for edge in edges:
        value = np.maximum(value, np.clip((t - edge) / 20e-12 + 0.5, 0, 1)
                           * np.clip((edge + width - t) / 20e-12 + 0.5, 0, 1))
    return VDD * value


def waves(errors, start=10e-9, vctrl=None, fine=None):
    """Reference and divided clocks whose divided edges lag by ERRORS, and
    the fine code FINE(t), 64 unless given."""
    count = len(errors)
    t = np.arange(0, start + (count + 1) * 4e-9, STEP)
    ref_edges = start + 4e-9 * np.arange(count + 1)
    div_edges = ref_edges[:count] + np.asarray(errors)
    columns = {"time": t,
               "ref": square(t, ref_edges, 2e-9),
               "div": square(t, div_edges, 2e-9),
               "pump_en": VDD * (t > start - 2e-9),
               "fine": np.full(t.size, 64.0) if fine is None else fine(t),
               "vctrl": np.full(t.size, 0.6) if vctrl is None else vctrl(t)}
    return columns


def dither(t):
    """Fine code toggling between 64 and 65 every 16 ns."""
    return 64.0 + (np.floor(t / 16e-9) % 2)


BASE = (64 << 14) + 8192


def integral(steps, lines=None, first=14e-9):
    """CLK125 edges every 8 ns from FIRST with an accumulator that moves by
    STEPS (in units of 100) from BASE, and its line codes, which toggle
    between 64 and 65 on every edge unless given."""
    trace = BASE + 100 * np.cumsum(steps).astype(np.int64)
    edges = first + 8e-9 * np.arange(trace.size)
    if lines is None:
        lines = 64 + np.arange(trace.size) % 2
    return edges, trace, np.asarray(lines)


def turning(first, second, count=30):
    """Accumulator steps: up on edge FIRST, down on edge SECOND, held otherwise."""
    steps = np.zeros(count)
    steps[first], steps[second] = 1, -1
    return steps


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

def test_reference_edges_are_whole_periods_from_the_first():
    lines = loop.reference_source(VDD, 20e-9, first=3e-9)
    values = [float(text) for text in lines[0].split("(")[1].rstrip(")").split()]
    times = np.array(values[0::2])
    assert np.all(np.diff(times) > 0)
    rising = times[1::4][:4] + 15e-12
    assert np.allclose(rising, [3e-9, 7e-9, 11e-9, 15e-9])


def test_pulse_reference_has_half_period_high():
    low, high, start, rise, fall, width, period = loop.pulse_values(VDD, 5e-9)
    assert (low, high, start, period) == (0.0, VDD, 5e-9, 4e-9)
    # mid crossings 2 ns apart
    assert width + (rise + fall) / 2 == pytest.approx(2e-9)


def test_placement_lands_the_compare_before_a_divided_edge():
    lines = loop.placement(VDD, 12e-12)
    text = "\n".join(lines)
    assert "rise=last" in text and "$&place" in text
    # first rising edge two reference periods after the last divided edge,
    # less one period for the pump enable, the wanted error and half a ramp
    place = [line for line in lines if line.startswith("let place = divlast")][0]
    terms = place.split("=", 1)[1].split()
    assert float(terms[2]) == pytest.approx(8e-9)
    assert float(terms[4]) == pytest.approx(4e-9)
    assert float(terms[6]) == pytest.approx(12e-12)
    assert float(terms[8]) == pytest.approx(15e-12)
    assert lines.index("delete all") < lines.index("resume")
    # the VCTRL hold ends 0.3 ns before the first compare, 4 ns after the reference starts
    release = [line for line in lines if line.startswith("let release = place")][0]
    assert float(release.split("+")[1]) == pytest.approx(3.7e-9)
    assert "alter @vrelease[pulse] = [ 1 0 $&release 1e-10 1e-10 1 2 ]" in lines


def test_vctrl_hold_pulls_to_the_settled_value_until_the_release():
    source, hold = loop.vctrl_hold(0.5972)
    assert source.startswith("VRELEASE HOLD 0 PULSE(1 0 ")
    current = hold.split("I =", 1)[1]
    for vctrl, level, expected in ((0.6012, 1.0, 4e-6), (0.5932, 1.0, -4e-6), (0.6012, 0.0, 0.0)):
        found = eval(current.replace("V(xip.vctrl)", str(vctrl)).replace("V(HOLD)", str(level)))
        assert found == pytest.approx(expected, abs=1e-9)


def test_start_phase_puts_an_edge_at_the_wanted_error():
    frequency = 7.5e9
    for error in (20e-12, -20e-12):
        phase0 = loop.start_phase(frequency, 6e-9, error)
        # edges where the divided phase is whole
        cycles = phase0 + frequency / 30 * (6e-9 + error)
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
        early = phase0 + frequency / 30 * 6e-9
        assert (early - round(early)) * (-error) > 0


def test_final_values_are_read_back():
    lines = loop.final_prints(["xloop.vmid", "vctrl"])
    assert lines[1] == "print v(xloop.vmid)[last]"
    log = "v(xloop.vmid)[last] = 5.9654e-01\nv(vctrl)[last] = 6.0120000000e-01\n"
    assert loop.read_prints(log, ["xloop.vmid", "vctrl"]) == {"xloop.vmid": 0.59654,
                                                             "vctrl": 0.6012}
    with pytest.raises(loop.LoopError):
        loop.read_prints(log, ["xloop.vmid", "vb"])
    with pytest.raises(loop.LoopError):
        loop.read_prints("v(vctrl)[last] = garbled\n", ["vctrl"])


def test_integral_run_is_sized_from_the_fine_step():
    # 3 codes of 0.7 MHz at 3 kHz a reference cycle, with a quarter's room, plus 200 ns
    cycles = loop.integral_cycles({"msb_step": 2.8e6})
    assert cycles == int(np.ceil(1.25 * 2.1e6 / 3e3 + 50))
    assert loop.integral_cycles({"msb_step": 5.6e6}) == int(np.ceil(1.25 * 4.2e6 / 3e3 + 50))


# ----------------------------------------------------------------------------
# Settling and transistor figures
# ----------------------------------------------------------------------------

def zigzag(*turns, count=30):
    """Accumulator steps: up on the first edge of TURNS, then the other way
    on each of the next, held otherwise."""
    steps = np.zeros(count)
    for index, edge in enumerate(turns):
        steps[edge] = 1 if index % 2 == 0 else -1
    return steps


def test_settling_figures_of_a_decaying_error():
    # 60 compares end at 254 ns, so the last 200 ns hold edges 5 to 29 and
    # their 24 steps, edges 6 to 17 in the first half; turns on 14 and 22
    errors = 50e-12 * 0.8 ** np.arange(60)
    figures, rows = loop.settling_figures(waves(errors, fine=dither), VDD,
                                          *integral(zigzag(8, 14, 22)))
    assert figures["settled"] == 1
    assert figures["fine_changes"] == 24 and figures["fine_dither"] == 1
    assert figures["accumulator_reversals"] == 2
    assert (figures["fine_low"], figures["fine_high"]) == (64, 65)
    assert abs(figures["static_offset_ps"]) < 0.1
    assert figures["start_error_ps"] == pytest.approx(50, abs=0.5)
    # 50 ps x 0.8^k falls under 10 ps first at k = 8
    assert figures["settle_ns"] == pytest.approx(8 * 4, abs=0.1)
    assert figures["residual_ps"] < 0.1
    assert rows.shape == (60, 4)


def test_settling_figures_of_an_early_edge_keep_the_sign():
    errors = -50e-12 * 0.8 ** np.arange(60)
    figures, _ = loop.settling_figures(waves(errors), VDD, *integral(zigzag(8, 14, 22)))
    assert figures["start_error_ps"] == pytest.approx(-50, abs=0.5)


def test_settling_figures_of_a_loop_that_does_not_settle():
    errors = np.full(60, 15e-12)
    figures, _ = loop.settling_figures(waves(errors, fine=dither), VDD,
                                       *integral(np.tile([1, -1], 15)))
    assert figures["accumulator_reversals"] == 23
    assert figures["settled"] == 0
    assert figures["residual_ps"] == pytest.approx(15, abs=0.5)
    assert np.isnan(figures["settle_ns"])


def test_settling_figures_without_a_reversal_in_the_window_give_no_residual():
    errors = np.concatenate([50e-12 * 0.8 ** np.arange(30), np.full(30, -4e-12)])
    # the accumulator turns on edges 2 and 4, before the window, and then
    # holds, while the lines go on toggling
    figures, _ = loop.settling_figures(waves(errors), VDD, *integral(turning(2, 4)))
    assert figures["fine_changes"] == 24 and figures["fine_dither"] == 0
    assert figures["accumulator_reversals"] == 0
    assert figures["settled"] == 1
    assert figures["tail_error_mean_ps"] == pytest.approx(-4, abs=0.05)
    for name in ("residual_ps", "static_offset_ps", "limit_cycle_std_ps"):
        assert name not in figures


def tank(columns, cycles_per_reference=30):
    t = columns["time"]
    phase = 2 * np.pi * 7.5e9 * t * cycles_per_reference / 30
    columns["p"] = 0.6 + 0.4 * np.sin(phase)
    columns["n"] = 0.6 - 0.4 * np.sin(phase)
    columns["idd"] = np.full(t.size, -5e-3)
    return columns


def test_transistor_figures_see_a_correction():
    errors = 20e-12 * 0.7 ** np.arange(12)
    columns = tank(waves(errors, vctrl=lambda t: 0.6 + 1e6 * t))
    figures, at, errors, _, counts = loop.transistor_figures(columns, VDD, 0.0)
    assert at.size == errors.size == 10
    assert counts.size == 8 and np.all(counts == 30)
    assert figures["transistor_error_max_ps"] == pytest.approx(20, abs=0.5)
    assert figures["cycle_count_min"] == figures["cycle_count_max"] == 30
    assert figures["correction_right"] == 1
    assert figures["error_shrank"] == 1
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-6)


def test_transistor_figures_see_a_wrong_correction():
    errors = 20e-12 * 1.2 ** np.arange(12)
    columns = tank(waves(errors, vctrl=lambda t: 0.6 - 1e6 * t))
    figures, *_ = loop.transistor_figures(columns, VDD, 0.0)
    assert figures["correction_right"] == 0
    assert figures["error_shrank"] == 0


def test_transistor_figures_tell_a_right_correction_from_a_shrinking_error():
    # VCTRL rises for a late edge, but the DCO drifts slower still
    errors = 20e-12 * 1.2 ** np.arange(12)
    columns = tank(waves(errors, vctrl=lambda t: 0.6 + 1e6 * t))
    figures, *_ = loop.transistor_figures(columns, VDD, 0.0)
    assert figures["correction_right"] == 1
    assert figures["error_shrank"] == 0


def test_transistor_correction_is_judged_from_the_offset():
    # an early edge 5 ps above a -25 ps offset is a late step of 20 ps
    errors = -25e-12 + 20e-12 * 0.7 ** np.arange(12)
    columns = tank(waves(errors, vctrl=lambda t: 0.6 + 1e6 * t))
    figures, *_ = loop.transistor_figures(columns, VDD, -25e-12)
    assert figures["correction_right"] == 1
    assert figures["error_shrank"] == 1
    figures, *_ = loop.transistor_figures(columns, VDD, 0.0)
    assert figures["correction_right"] == 0
    assert figures["error_shrank"] == 0


def test_transistor_figures_count_a_short_divided_period():
    errors = 20e-12 * 0.7 ** np.arange(12)
    columns = tank(waves(errors, vctrl=lambda t: 0.6 + 1e6 * t), cycles_per_reference=29)
    figures, *_, counts = loop.transistor_figures(columns, VDD, 0.0)
    assert figures["cycle_count_max"] <= 29
    assert not np.all(counts == 30)


def test_transistor_figures_need_enough_cycles():
    with pytest.raises(loop.LoopError):
        loop.transistor_figures(tank(waves(np.zeros(5))), VDD, 0.0)


# ----------------------------------------------------------------------------
# Static offset, limit cycle and the integral path
# ----------------------------------------------------------------------------

def test_offset_and_limit_cycle_are_told_apart():
    # 4 ps offset with a +/- 1 ps square limit cycle
    errors = 4e-12 + 1e-12 * np.tile([1, -1], 20)
    offset, cycle = loop.offset_and_cycle(errors)
    assert offset == pytest.approx(4e-12, rel=1e-9)
    assert cycle == pytest.approx(1e-12, rel=1e-9)
    offset, cycle = loop.offset_and_cycle(-errors)
    assert offset == pytest.approx(-4e-12, rel=1e-9)
    assert cycle == pytest.approx(1e-12, rel=1e-9)


def test_offset_needs_finite_errors():
    with pytest.raises(loop.LoopError):
        loop.offset_and_cycle([1e-12])
    with pytest.raises(loop.LoopError):
        loop.offset_and_cycle([1e-12, np.nan, 2e-12])


def test_settling_figures_split_offset_from_cycle():
    # 70 compares end at 294 ns: the window holds edges 10 to 29, turns on 16 and 22
    errors = np.concatenate([50e-12 * 0.8 ** np.arange(30),
                             3e-12 + 2e-12 * np.tile([1, -1], 20)])
    figures, _ = loop.settling_figures(waves(errors, fine=dither), VDD,
                                       *integral(zigzag(12, 16, 22)))
    assert figures["static_offset_ps"] == pytest.approx(3, abs=0.05)
    assert figures["limit_cycle_std_ps"] == pytest.approx(2, abs=0.05)
    assert figures["residual_ps"] == pytest.approx(5, abs=0.05)


def test_hold_time_from_both_sides():
    times = np.arange(200) * 4e-9
    rising = np.minimum(61 + np.arange(200) // 20, 64).astype(float)     # 61 up to 64 at 240 ns
    falling = np.maximum(67 - np.arange(200) // 20, 64).astype(float)    # 67 down to 64
    # within one code of 64 from 63 (sample 40) and from 65 (sample 40)
    assert loop.hold_time(times, rising, 64) == pytest.approx(160e-9)
    assert loop.hold_time(times, falling, 64) == pytest.approx(160e-9)
    faster = np.maximum(67 - np.arange(200) // 10, 64).astype(float)
    assert loop.hold_time(times, faster, 64) == pytest.approx(80e-9)


def test_hold_time_of_a_dither_and_of_a_code_that_never_holds():
    times = np.arange(200) * 4e-9
    dither = 64 + np.tile([0, 1], 100).astype(float)
    assert loop.hold_time(times, dither, 64) == 0.0
    late = np.where(np.arange(200) < 190, 61, 64).astype(float)
    assert np.isnan(loop.hold_time(times, late, 64))
    with pytest.raises(loop.LoopError):
        loop.hold_time(times, np.full(199, 64.0), 64)


# ----------------------------------------------------------------------------
# Halted runs
# ----------------------------------------------------------------------------

def halting_deck(stops):
    lines = ["halted run", "V1 A 0 PULSE(0 1 1n 0.1n 0.1n 1n 4n)", "R1 A 0 1k",
             ".tran 10p 20n", ".control"]
    for moment in stops:
        if moment != stops[0]:
            lines.append("delete all")
        lines += [f"stop when time > {moment}", "run" if moment == stops[0] else "resume"]
    return "\n".join(lines + ["print v(A)", ".endc", ".end", ""])


def test_halted_run_needs_each_stop(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    loop.spice.run(halting_deck(["5n", "10n"]), tmp_path, "two", halted=2)
    with pytest.raises(loop.spice.SimulationError):
        loop.spice.run(halting_deck(["5n", "10n"]), tmp_path, "two", halted=1)
    with pytest.raises(loop.spice.SimulationError):
        loop.spice.run(halting_deck(["5n", "30n"]), tmp_path, "late", halted=2)


# ----------------------------------------------------------------------------
# Logic outputs held through the operating point
# ----------------------------------------------------------------------------

def test_fine_code_probe_weighs_the_msb_lines_by_four():
    lines = loop.fine_code_probe(VDD)
    assert lines[0].startswith("BFINE FINECODE 0 V = u(v(FINE_LSB0)-0.6)")
    assert lines[0].count("FINE_LSB") == 3 and lines[1].count("FINE_MSB") == 31
    assert lines[1].startswith("+ + 4 * (u(v(FINE_MSB0)-0.6)")


def test_held_levels_follow_the_presets():
    levels = loop.running_outputs(12, 66)
    assert set(levels) == {net for net, _ in loop.cosim.OUTPUTS}
    high = {net for net, level in levels.items() if level}
    assert high == ({"COARSE2", "COARSE3", "FINE_LSB0", "FINE_LSB1", "ICP0", "ICP1", "ICP2", "TAIL0",
                     "DCO_EN", "BIAS_EN"} | {f"FINE_MSB{bit}" for bit in range(16)})
    assert levels["PUMP_EN"] == 0 and levels["DIV_RST"] == 0


def test_held_outputs_release_after_the_hold():
    line = loop.held_outputs({"FINE_MSB3": 1, "PUMP_EN": 0})
    assert line[0].startswith("BHOLD_FINE_MSB3 FINE_MSB3 0 I = (V(FINE_MSB3) - V(VDD))")
    assert "(V(PUMP_EN) - 0)" in line[1]
    fade = line[0].split("*", 2)[2].strip()
    for time, factor in ((0.0, 1.0), (0.3e-9, 0.5), (0.4e-9, 0.0)):
        assert eval(fade, {"max": max, "min": min, "time": time}) == pytest.approx(factor)


# ----------------------------------------------------------------------------
# DCO count before the first compare
# ----------------------------------------------------------------------------

def free_tank(frequency, stop=20e-9):
    t = np.arange(0, stop, 1e-12)
    phase = 2 * np.pi * frequency * t
    return {"time": t, "p": 1.2 + 0.4 * np.sin(phase), "n": 1.2 - 0.4 * np.sin(phase),
            "vctrl": np.where(t < 16.1e-9, 0.6, 0.9)}


def test_count_reads_the_tank_up_to_the_first_compare():
    frequency, vctrl = loop.count_before(free_tank(7.503e9), 16.3e-9)
    assert frequency == pytest.approx(7.503e9, abs=0.05e6)
    assert vctrl == pytest.approx(0.6)


def test_count_window_that_is_too_short_fails():
    with pytest.raises(loop.LoopError):
        loop.count_before(free_tank(7.5e9), 7.5e-9)


def test_count_window_spans_the_last_nanoseconds_only():
    columns = free_tank(7.503e9, stop=30e-9)
    columns["p"] = np.where(columns["time"] < 20e-9, 0.0, columns["p"])
    frequency, _ = loop.count_before(columns, 25e-9)
    assert frequency == pytest.approx(7.503e9, abs=0.05e6)


def test_run_finishes_just_after_the_last_compare():
    finish = [line for line in loop.placement(VDD, 12e-12) if line.startswith("let finish")][0]
    assert float(finish.split("+")[1]) == pytest.approx(15e-12 + 40e-9 + 0.5e-9)


# ----------------------------------------------------------------------------
# Reference placement
# ----------------------------------------------------------------------------

def divided(rises, stop=20e-9):
    t = np.arange(0, stop, STEP)
    return {"time": t, "div": square(t, rises, 1.5e-9)}


def test_placement_with_two_edges_before_the_halt_passes():
    loop.check_placement(divided([6e-9, 8.4e-9, 12.4e-9]), VDD, 21e-12, 20e-12)


def test_placement_from_the_first_edge_alone_fails():
    with pytest.raises(loop.LoopError):
        loop.check_placement(divided([9e-9, 13e-9]), VDD, 20e-12, 20e-12)


@pytest.mark.parametrize("first", [-1605e-12, 150e-12])
def test_placement_far_from_the_wanted_error_fails(first):
    with pytest.raises(loop.LoopError):
        loop.check_placement(divided([6e-9, 8.4e-9, 12.4e-9]), VDD, first, 20e-12)


# ----------------------------------------------------------------------------
# VCTRL means over a reference period
# ----------------------------------------------------------------------------

def rippled(level, stop=20e-9):
    """VCTRL with a 6 mV ripple at 15 GHz on a ramp from LEVEL."""
    t = np.arange(0, stop, 0.5e-12)
    return t, level + 1e6 * t + 6e-3 * np.sin(2 * np.pi * 15e9 * t)


def test_period_means_remove_the_ripple():
    t, vctrl = rippled(0.6)
    means = loop.period_means(t, vctrl, [8e-9, 12e-9], 4e-9)
    assert means == pytest.approx([0.6 + 6e-3, 0.6 + 10e-3], abs=0.1e-3)


def test_period_means_keep_the_order_and_sign_of_a_fall():
    t, vctrl = rippled(0.6)
    means = loop.period_means(t, 1.2 - vctrl, [12e-9, 8e-9], 4e-9)
    assert means == pytest.approx([0.6 - 10e-3, 0.6 - 6e-3], abs=0.1e-3)


@pytest.mark.parametrize("end", [3e-9, 25e-9])
def test_period_means_outside_the_samples_fail(end):
    t, vctrl = rippled(0.6)
    with pytest.raises(characterise.CharacteriseError):
        loop.period_means(t, vctrl, [end], 4e-9)


def test_period_means_of_a_garbled_trace_fail():
    t, vctrl = rippled(0.6)
    vctrl[20000] = np.nan
    with pytest.raises(characterise.CharacteriseError):
        loop.period_means(t, vctrl, [12e-9], 4e-9)


# ----------------------------------------------------------------------------
# Lock verdict
# ----------------------------------------------------------------------------

def test_lock_needs_both_runs():
    counts = np.full(9, 30)
    assert loop.lock_verdict(1, 1, counts, 1) == 1


@pytest.mark.parametrize("settled, dithered, counts, corrected", [
    (1, 1, [30] * 4 + [29] + [30] * 4, 1),     # a transistor cycle miscounts
    (1, 1, [30] * 8 + [31], 1),
    (1, 1, [30] * 9, 0),                       # correction of the wrong sign
    (1, 0, [30] * 9, 1),                       # accumulator does not reverse
    (0, 1, [30] * 9, 1),                       # settling run does not settle
])
def test_lock_fails_on_any_missing_part(settled, dithered, counts, corrected):
    assert loop.lock_verdict(settled, dithered, np.array(counts), corrected) == 0


def test_lock_without_counts_fails():
    with pytest.raises(loop.LoopError):
        loop.lock_verdict(1, 1, np.array([]), 1)


def test_fine_changes_count_each_move():
    assert loop.fine_changes([64, 64, 65, 64, 64, 65]) == 3
    assert loop.fine_changes([64] * 10) == 0
    assert loop.fine_changes([66, 65, 64, 63]) == 3
    with pytest.raises(loop.LoopError):
        loop.fine_changes([64])
    with pytest.raises(loop.LoopError):
        loop.fine_changes([64, np.nan, 65])


@pytest.mark.parametrize("sign", [1, -1])
def test_a_one_way_walk_does_not_reverse(sign):
    walk = BASE + sign * 200 * np.array([0, 1, 1, 2, 3, 3, 3, 4])
    assert loop.reversals(walk) == 0
    assert loop.reversals(np.full(8, BASE)) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_reversals_of_a_turn_in_both_orders(sign):
    # up, hold, down, down, hold, up: two turns, held steps skipped
    trace = BASE + sign * 200 * np.array([0, 1, 1, 0, -1, -1, 0])
    assert loop.reversals(trace) == 2
    assert loop.reversals(trace[:5]) == 1
    assert loop.reversals(BASE + sign * 200 * np.tile([0, 1], 5)) == 8


@pytest.mark.parametrize("trace", [[BASE], [BASE, np.nan, BASE + 200]])
def test_reversals_of_a_garbled_trace_fail(trace):
    with pytest.raises(loop.LoopError):
        loop.reversals(trace)
    with pytest.raises(loop.LoopError):
        loop.turns_in_both_halves(trace)


@pytest.mark.parametrize("sign", [1, -1])
def test_turn_steps_and_halves(sign):
    # nine steps: up, up, down (turn at step 2), hold, hold, up (turn at
    # step 5), hold, hold, hold; half is 4.5
    trace = BASE + sign * 200 * np.array([0, 1, 2, 1, 1, 1, 2, 2, 2, 2])
    assert list(loop.turn_steps(trace)) == [2, 5]
    assert loop.turns_in_both_halves(trace)
    assert not loop.turns_in_both_halves(trace[:6])       # turn at step 2 of 5, none after
    assert not loop.turns_in_both_halves(trace[2:])       # turn at step 3 of 7, none after
    assert not loop.turns_in_both_halves(np.full(6, BASE))


# ----------------------------------------------------------------------------
# Accumulator of the integral path
# ----------------------------------------------------------------------------

KI = 100


def test_accumulate_follows_the_logic():
    start = 64 << 14
    trace = loop.accumulate(start, [(0, 0), (0, 0), (1, 0), (0, 1), (1, 1)], KI)
    assert list(trace) == [start + 200, start + 400, start + 400, start + 400, start + 200]


def test_accumulate_saturates_at_both_rails():
    top = (1 << 21) - 1
    assert loop.accumulate(top - 50, [(0, 0)], KI)[0] == top
    assert loop.accumulate(50, [(1, 1)], KI)[0] == 0


def test_split_gives_code_and_fraction():
    assert loop.split((70 << 14) + 123) == (70, 123)
    assert loop.split(0) == (0, 0)


def dithered(values):
    """Line codes of the fine modulator fed VALUES from a cleared residue:
    the code plus the carry of the residue and fraction bits 13 to 4, none
    at code 127."""
    residue, codes = 0, []
    for value in values:
        total = residue + (int(value) >> 4) % 1024
        codes.append((int(value) >> 14) + int(total >= 1024 and int(value) >> 14 < 127))
        residue = total % 1024
    return np.array(codes)


def logic_waves(samples, start, ki=KI, shift_lines=0.0, before=1):
    """CLK125, EARLY and fine line waveforms of the logic fed SAMPLES (pairs
    of EARLY1, EARLY0), one pair an 8 ns edge from 20 ns, from START, with
    BEFORE edges ahead of the pump enable at 14 ns. The lines follow the
    modulator from its first edge, SHIFT_LINES late."""
    t = np.arange(0, 20e-9 + 8e-9 * (len(samples) + 1), 20e-12)
    edges = 20e-9 + 8e-9 * np.arange(-before, len(samples))
    trace = loop.accumulate(start, samples, ki)
    values = np.concatenate([np.full(before, start), trace])
    clock = np.zeros_like(t)
    early1 = np.zeros_like(t)
    early0 = np.zeros_like(t)
    fine = np.full(t.size, float(start >> 14))
    for edge, line in zip(edges, dithered(values)):
        clock += VDD * ((t >= edge) & (t < edge + 4e-9))
        fine[t >= edge + 0.2e-9 + shift_lines] = line
    for edge, (bit1, bit0) in zip(edges[before:], samples):
        held = (t >= edge - 4e-9) & (t < edge + 4e-9)
        early1[held] = VDD * bit1
        early0[held] = VDD * bit0
    return {"time": t, "clk125": clock, "early1": early1, "early0": early0, "fine": fine,
            "pump_en": VDD * (t > 14e-9)}, trace


def test_replayed_accumulator_matches_the_logic():
    samples = [(0, 0)] * 30 + [(1, 1)] * 10 + [(1, 0)] * 3
    start = (64 << 14) + 16000
    columns, truth = logic_waves(samples, start)
    edges, trace, lines = loop.accumulator_trace(columns, VDD, start, KI)
    assert edges.size == len(samples) == lines.size
    assert list(trace) == list(truth)
    assert edges[0] == pytest.approx(20e-9, abs=30e-12)
    # fraction bits 13 to 4 at 1000 before the enable and 1012 after the
    # first late pair carry at once
    assert lines[0] == 65 and set(lines) == {65, 66}


def test_line_codes_of_a_quarter_code():
    # fraction bits 13 to 4 at 256 carry on every fourth edge, the first
    # edge before the pump enable included
    quarter = (64 << 14) + (256 << 4)
    lines = loop.line_codes(quarter, np.full(11, quarter), 1)
    assert list(lines) == [64, 64, 64, 65, 64, 64, 64, 65, 64, 64, 64, 65]
    three = (64 << 14) + (768 << 4) + 15
    assert list(loop.line_codes(three, np.full(4, three), 0)) == [64, 65, 65, 65]
    top = (127 << 14) + (1023 << 4)
    assert list(loop.line_codes(top, np.full(5, top), 0)) == [127] * 5


def test_replayed_lines_carry_a_quarter_code():
    quarter = (64 << 14) + (256 << 4)
    columns, _ = logic_waves([(1, 0)] * 12, quarter)
    _, trace, lines = loop.accumulator_trace(columns, VDD, quarter, KI)
    assert list(trace) == [quarter] * 12
    assert list(lines) == [64, 64, 65, 64, 64, 64, 65, 64, 64, 64, 65, 64]


@pytest.mark.parametrize("shift", [8e-9, -8e-9])
def test_lines_shifted_by_one_edge_fail(shift):
    quarter = (64 << 14) + (256 << 4)
    columns, _ = logic_waves([(1, 0)] * 12, quarter, shift_lines=shift)
    with pytest.raises(loop.LoopError, match="replayed"):
        loop.accumulator_trace(columns, VDD, quarter, KI)


def test_residue_that_skips_the_edge_before_the_enable_fails():
    quarter = (64 << 14) + (256 << 4)
    columns, _ = logic_waves([(1, 0)] * 12, quarter)
    columns["clk125"] = np.where(columns["time"] < 17e-9, 0.0, columns["clk125"])
    with pytest.raises(loop.LoopError, match="replayed"):
        loop.accumulator_trace(columns, VDD, quarter, KI)
    columns, _ = logic_waves([(1, 0)] * 12, quarter, before=0)
    loop.accumulator_trace(columns, VDD, quarter, KI)


def test_replay_with_the_wrong_gain_or_preset_fails():
    samples = [(0, 0)] * 30
    start = (64 << 14) + 16000
    columns, _ = logic_waves(samples, start)
    with pytest.raises(loop.LoopError, match="replayed"):
        loop.accumulator_trace(columns, VDD, start, 2 * KI)
    with pytest.raises(loop.LoopError, match="replayed"):
        loop.accumulator_trace(columns, VDD, start - 2000, KI)


def test_replay_reads_each_pair_before_its_edge():
    # pairs that swap just after the edge must still be read as before it
    samples = [(0, 0), (1, 1)] * 10
    start = (64 << 14) + 16300
    columns, truth = logic_waves(samples, start)
    _, trace, _ = loop.accumulator_trace(columns, VDD, start, KI)
    assert list(trace) == list(truth)


def test_dither_point_is_the_tail_mean():
    edges = 8e-9 * np.arange(100)
    boundary = 65 << 14
    trace = boundary + np.tile([-150, 50], 50)
    # ten edges in the last 75 ns
    assert loop.dither_point(edges, trace, 75e-9) == boundary - 50
    assert loop.dither_point(edges, trace[::-1], 75e-9) == boundary - 50
    # a turn inside one code counts as well as one across a boundary
    inside = (64 << 14) + np.concatenate([np.full(90, 1000), [1200, 1400, 1400, 1200],
                                          np.full(6, 1000)])
    assert loop.dither_point(edges, inside, 75e-9) == (64 << 14) + 1120


@pytest.mark.parametrize("sign", [1, -1])
def test_dither_point_of_a_one_way_walk_fails(sign):
    edges = 8e-9 * np.arange(100)
    # lines that would toggle across a boundary, an accumulator that walks on
    walk = (65 << 14) + sign * (200 * np.arange(100) - 10000)
    with pytest.raises(loop.LoopError, match="does not reverse"):
        loop.dither_point(edges, walk)
    # a turn before the window does not count
    early = (64 << 14) + sign * np.concatenate([[0, 200, 0], 100 * np.arange(97)])
    with pytest.raises(loop.LoopError, match="does not reverse"):
        loop.dither_point(edges, early, 75e-9)


def test_dither_point_of_a_short_or_garbled_run_fails():
    edges = 8e-9 * np.arange(100)
    with pytest.raises(loop.LoopError):
        loop.dither_point(edges[:1], np.array([64 << 14]))
    with pytest.raises(loop.LoopError):
        loop.dither_point(edges, (64 << 14) + np.zeros(99, dtype=np.int64))


def test_accumulator_at_reads_the_value_before_a_shared_edge():
    edges = np.array([10e-9, 18e-9, 26e-9])
    trace = np.array([110, 120, 130])
    found = loop.accumulator_at(edges, trace, 100, [6e-9, 10e-9, 10.05e-9, 18e-9, 30e-9])
    assert list(found) == [100, 100, 110, 110, 130]


def test_sample_pairs_late_and_early():
    late, early = loop.sample_pairs([(0, 0), (1, 1), (1, 0), (0, 1), (0, 0)])
    assert list(late) == [True, False, False, False, True]
    assert list(early) == [False, True, False, False, False]
    with pytest.raises(loop.LoopError):
        loop.sample_pairs([(0, 0, 1)])


# ----------------------------------------------------------------------------
# Zero run
# ----------------------------------------------------------------------------

def test_relock_gain_is_ki_shifted_by_the_gear():
    assert loop.relock_gain(100, 4) == 1600
    assert loop.relock_gain(100, 3) == 800
    assert loop.relock_gain(27) == 27 * 2 ** loop.trim_targets.GEAR_SHIFT


@pytest.mark.parametrize("sign", [1, -1])
def test_zero_point_is_the_midpoint_of_the_last_two_turns(sign):
    # a walk of 9 steps, a turn 300 past the zero, a turn 100 short of it
    # on the other side, and a last turn 200 past it
    zero = 70 << 14
    walk = list(zero - sign * 900 + sign * 100 * np.arange(10))
    swing = [zero + sign * 100, zero + sign * 200, zero + sign * 300, zero + sign * 200,
             zero + sign * 100, zero, zero - sign * 100, zero, zero + sign * 100,
             zero + sign * 200, zero + sign * 100]
    trace = np.array(walk + swing)
    assert loop.zero_point(trace) == zero + sign * 50
    assert loop.zero_point(trace[:-3]) == zero + sign * 100


@pytest.mark.parametrize("sign", [1, -1])
def test_zero_point_of_a_walk_with_one_turn_or_none_fails(sign):
    walk = (64 << 14) + sign * 200 * np.arange(40)
    with pytest.raises(loop.LoopError, match="0 times"):
        loop.zero_point(walk)
    with pytest.raises(loop.LoopError, match="1 times"):
        loop.zero_point(np.concatenate([walk, walk[-2::-1]]))
    with pytest.raises(loop.LoopError):
        loop.zero_point(np.array([64 << 14, np.nan, 65 << 14]))


@pytest.mark.parametrize("sign", [1, -1])
def test_turns_in_both_halves_of_the_window_are_a_steady_state(sign):
    errors = np.concatenate([50e-12 * 0.8 ** np.arange(30), np.full(30, -4e-12)])
    # turns on edges 17 (last of the first half) and 18 (first of the second)
    steps = sign * zigzag(16, 17, 18)
    figures, _ = loop.settling_figures(waves(errors), VDD, *integral(steps, np.full(30, 64)))
    assert figures["fine_changes"] == 0 and figures["fine_dither"] == 1
    assert figures["accumulator_reversals"] == 2
    assert figures["residual_ps"] == pytest.approx(4, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("turns", [(6, 10, 16), (18, 24, 29)])
def test_turns_in_one_half_only_are_no_steady_state(sign, turns):
    # a run still slewing turns in one half of the window, here twice
    errors = np.concatenate([50e-12 * 0.8 ** np.arange(30), np.full(30, -4e-12)])
    figures, _ = loop.settling_figures(waves(errors), VDD,
                                       *integral(sign * zigzag(*turns), np.full(30, 64)))
    assert figures["accumulator_reversals"] == 2
    assert figures["fine_dither"] == 0
    assert "residual_ps" not in figures


@pytest.mark.parametrize("sign", [1, -1])
def test_an_accumulator_that_walks_one_way_does_not_dither(sign):
    errors = np.concatenate([50e-12 * 0.8 ** np.arange(30), np.full(30, -4e-12)])
    # lines toggling on every edge with the accumulator walking
    figures, _ = loop.settling_figures(waves(errors, fine=dither), VDD,
                                       *integral(sign * (np.arange(30) % 3 == 0)))
    assert figures["fine_changes"] == 24 and figures["fine_dither"] == 0
    assert figures["accumulator_reversals"] == 0
    assert "residual_ps" not in figures


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------

def test_stage_lines_name_the_step_and_the_cpu():
    import io
    stream = io.StringIO()
    loop.Clock().stage("settling run", stream)
    assert re.fullmatch(r"loop: settling run, \d+\.\d CPU-minutes so far\n", stream.getvalue())
