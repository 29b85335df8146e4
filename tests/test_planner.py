# ----------------------------------------------------------------------------
# test_planner.py    Known answers of the tap planner
# ----------------------------------------------------------------------------
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import planner  # noqa: E402

FF = planner.FEMTO
GHZ = planner.GIGA


@pytest.fixture(scope="module")
def line():
    return planner.read_line()


# ----------------------------------------------------------------------------
# Line constants against ip/line.spice
# ----------------------------------------------------------------------------

def test_line_matches_netlist(line):
    assert line.sections == 12
    assert line.impedance == pytest.approx(35.0, rel=1e-3)
    assert line.quarter_wave == pytest.approx(16.0 * GHZ, rel=1e-3)
    quality = 2 * math.pi * 7.5 * GHZ * line.inductance / line.resistance
    assert quality == pytest.approx(10.0, rel=1e-3)


def test_line_scale_lowers_quarter_wave(line):
    ratio = line.scaled(1.05).quarter_wave / line.quarter_wave
    assert ratio == pytest.approx(1 / math.sqrt(1.05), rel=1e-9)


def test_bare_ladder_resonance(line):
    # 12 sections with half capacitors at the ends resonate at
    # 2 sin(pi / 48) / (2 pi sqrt(LC)), slightly under the distributed line
    expected = math.sin(math.pi / 48) / (math.pi * math.sqrt(line.inductance * line.capacitance))
    assert planner.resonance(line, {}, "ladder") == pytest.approx(expected, rel=1e-9)
    assert planner.resonance(line, {}, "line") == pytest.approx(line.quarter_wave, rel=1e-9)


# ----------------------------------------------------------------------------
# Bare line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("model", planner.MODELS)
def test_mid_line_weighs_half(line, model):
    weights = planner.weights(line, {}, model)
    assert weights[6] == pytest.approx(0.5, abs=1e-5)
    assert weights[12] == 1.0


@pytest.mark.parametrize("model", planner.MODELS)
def test_short_moves_nothing(line, model):
    bare = planner.resonance(line, {}, model)
    assert planner.resonance(line, {0: 100 * FF}, model) == bare
    assert planner.weights(line, {}, model)[0] == 0.0


def test_weights_rise_towards_open_end(line):
    weights = planner.weights(line, {12: 290 * FF})
    assert all(a < b for a, b in zip(weights, weights[1:]))


def test_open_end_shift_of_bare_line(line):
    # df/dC = f Z0 / td at the quarter wave, about 35.8 MHz/fF
    expected = line.quarter_wave * line.impedance / line.delay
    assert planner.sensitivity(line, {}, 12) == pytest.approx(expected, rel=1e-4)
    assert planner.sensitivity(line, {}, 12) == pytest.approx(35.84e21, rel=2e-3)


def test_equation_14_half_at_mid_line():
    assert planner.equivalent_input_capacitance(10 * FF, 0.5, math.pi / 2) == pytest.approx(5 * FF)
    assert planner.equivalent_input_capacitance(10 * FF, 1.0, math.pi / 2) == pytest.approx(10 * FF)
    assert planner.equivalent_input_capacitance(10 * FF, 0.0, math.pi / 2) == pytest.approx(0.0)


@pytest.mark.parametrize("tap, capacitance", [(3, 80 * FF), (8, 50 * FF), (12, 200 * FF)])
def test_equation_14_matches_exact_solution_of_one_capacitor(line, tap, capacitance):
    exact = planner.resonance(line, {tap: capacitance})
    assert planner.input_capacitance_resonance(line, capacitance, tap) == pytest.approx(exact, rel=1e-9)
    assert exact < line.quarter_wave


# ----------------------------------------------------------------------------
# Loaded line, fine taps
# ----------------------------------------------------------------------------

def test_loaded_tap_2_follows_standing_wave_not_equation_14(line):
    load = planner.load_for_frequency(line, 7.5 * GHZ)
    theta = line.theta(planner.resonance(line, {12: load}))
    assert math.degrees(theta) == pytest.approx(42.2, abs=0.1)

    weight = planner.weights(line, {12: load})[2]
    standing = (math.sin(2 * theta / 12) / math.sin(theta)) ** 2
    assert weight == pytest.approx(standing, rel=1e-4)
    assert weight == pytest.approx(0.0332, abs=0.001)

    equation_14 = planner.equivalent_input_capacitance(1.0, 2 / 12, theta)
    assert equation_14 == pytest.approx(0.149, abs=0.002)
    assert abs(weight - equation_14) > 0.1


# ----------------------------------------------------------------------------
# Bank plan
# ----------------------------------------------------------------------------

MHZ = planner.MEGA


def sweep(lsb, msb, codes=128):
    """Fine sweep with fixed LSB and MSB shifts, code 0 at 7.5 GHz."""
    return [7.5 * GHZ + (code % 4) * lsb + (code // 4) * msb for code in range(codes)]


def test_fine_figures_of_an_ideal_sweep():
    result = planner.fine_figures(sweep(1.0 * MHZ, 3.8 * MHZ))
    assert result["step_min"] == pytest.approx(0.8 * MHZ)
    assert result["step_max"] == pytest.approx(1.0 * MHZ)
    assert result["ratio_min"] == pytest.approx(3.8)
    assert result["ratio_max"] == pytest.approx(3.8)
    assert result["range"] == pytest.approx((3 * 1.0 + 31 * 3.8) * MHZ)
    assert result["below_mid"] == pytest.approx(16 * 3.8 * MHZ)
    assert result["above_mid"] == pytest.approx((3 * 1.0 + 15 * 3.8) * MHZ)
    assert result["reversals"] == 0


def test_fine_figures_wrap_step_above_the_lsb():
    result = planner.fine_figures(sweep(1.0 * MHZ, 4.5 * MHZ))
    assert result["step_min"] == pytest.approx(1.0 * MHZ)
    assert result["step_max"] == pytest.approx(1.5 * MHZ)
    reversed_ = planner.fine_figures(sweep(1.0 * MHZ, 2.5 * MHZ))
    assert reversed_["reversals"] == 31
    assert reversed_["step_min"] == pytest.approx(-0.5 * MHZ)


@pytest.mark.parametrize("first, second", [(3.7, 4.2), (4.2, 3.7)])
def test_fine_figures_ratio_worst_in_both_orders(first, second):
    starts = [0.0, first, first + second]
    frequency = [7.5 * GHZ + (starts[code // 4] + code % 4) * MHZ for code in range(12)]
    ratios = planner.fine_figures(frequency)
    assert ratios["ratio_min"] == pytest.approx(min(first, second))
    assert ratios["ratio_max"] == pytest.approx(max(first, second))


@pytest.mark.parametrize("frequency", [sweep(1.0 * MHZ, 4.0 * MHZ)[:126], [7.5 * GHZ] * 4,
                                       sweep(1.0 * MHZ, 4.0 * MHZ)[:-1] + [float("nan")],
                                       [7.5 * GHZ] * 8])
def test_fine_figures_reject_garbled_sweeps(frequency):
    with pytest.raises(ValueError):
        planner.fine_figures(frequency)


def test_drift_room():
    room = planner.drift_room(100 * MHZ, 20 * MHZ, 2 * MHZ)
    assert room == pytest.approx((100 - 10 - 0.46 - 8) * MHZ)


def test_bank_loads_at_both_ends(line):
    bank = planner.Bank(3, 6, 10, switched=5 * FF, off=2 * FF)
    full = bank.loads(line, 400 * FF, 0, 0)
    assert full == pytest.approx({12: 400 * FF, 3: 3 * 7 * FF, 6: 31 * 7 * FF, 10: 63 * 7 * FF})
    empty = bank.loads(line, 400 * FF, 63, 127)
    assert empty == pytest.approx({12: 400 * FF, 3: 3 * 2 * FF, 6: 31 * 2 * FF, 10: 63 * 2 * FF})
    mid = bank.loads(line, 400 * FF, 32, 65)
    assert mid[3] == pytest.approx(3 * 2 * FF + 2 * 5 * FF)
    assert mid[6] == pytest.approx(31 * 2 * FF + 15 * 5 * FF)
    assert mid[10] == pytest.approx(63 * 2 * FF + 31 * 5 * FF)
    with pytest.raises(ValueError):
        bank.loads(line, 400 * FF, 64, 0)
    with pytest.raises(ValueError):
        bank.loads(line, 400 * FF, 0, 128)


def test_small_units_follow_the_standing_wave(line):
    # a unit far smaller than the tank weighs (sin(k theta / 12) / sin(theta))^2,
    # so tap 6 over tap 3 is 4 cos^2(theta / 4)
    bank = planner.Bank(3, 6, 10, switched=0.01 * FF, off=0.0)
    load = planner.centre_load(line, bank)
    theta = line.theta(7.5 * GHZ)
    result = planner.bank_plan(line, bank, load)
    assert result["mid"] == pytest.approx(7.5 * GHZ, rel=1e-9)
    assert result["ratio_min"] == pytest.approx(4 * math.cos(theta / 4) ** 2, rel=2e-3)
    assert result["ratio_max"] == pytest.approx(4 * math.cos(theta / 4) ** 2, rel=2e-3)
    swapped = planner.bank_plan(line, planner.Bank(6, 3, 10, switched=0.01 * FF, off=0.0), load)
    assert swapped["ratio_min"] < 0.3


def test_bank_plan_at_typical(line):
    bank = planner.bank_from_netlist()
    result = planner.bank_plan(line, bank)
    assert result["mid"] == pytest.approx(7.5 * GHZ, rel=1e-9)
    # about the tap's weight times the open-end slope times the unit
    loads = bank.loads(line, result["end_load"], *bank.mid_code)
    slope = planner.sensitivity(line, loads, 12)
    weights = planner.weights(line, loads)
    assert result["step_max"] == pytest.approx(weights[3] * slope * bank.switched, rel=0.2)
    assert result["range"] == pytest.approx(
        (3 * weights[3] + 31 * weights[6]) * slope * bank.switched, rel=0.1)
    assert 3.8 < result["ratio_min"] <= result["ratio_max"] < 3.9
    assert result["reversals"] == 0
    assert result["coarse_step_max"] > result["coarse_step_min"] > 8 * MHZ


def test_plan_holds_the_limits_at_every_corner(line):
    low, high = planner.RATIO_LIMITS
    plans = planner.corner_plans(line, planner.bank_from_netlist())
    assert list(plans) == ["typical", "slow", "fast"]
    for result in plans.values():
        assert low <= result["ratio_min"] and result["ratio_max"] <= high
        assert result["step_max"] < 3 * MHZ
    assert plans["fast"]["step_min"] > 0.6 * MHZ
    assert plans["fast"]["range"] < plans["typical"]["range"] < plans["slow"]["range"]


def test_larger_line_scale_lowers_frequency(line):
    loads = {12: 290 * FF}
    assert planner.resonance(line.scaled(1.05), loads) < planner.resonance(line, loads) \
        < planner.resonance(line.scaled(0.95), loads)


def test_lossy_ladder_stays_near_lossless(line):
    loads = {12: 290 * FF}
    lossless = planner.resonance(line, loads, "ladder")
    lossy = planner.resonance(line, loads, "ladder", lossy=True)
    assert lossy == pytest.approx(lossless, rel=0.01)
    assert lossy != lossless


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("loads", [{12: -1 * FF}, {13: 1 * FF}, {-1: 1 * FF}, {2.0: 1 * FF},
                                   {4: float("nan")}, {12: float("inf")}, {"4": 1 * FF}])
def test_garbled_loads_raise(line, loads):
    with pytest.raises(ValueError):
        planner.resonance(line, loads)


def test_garbled_tap_or_model_raises(line):
    with pytest.raises(ValueError):
        planner.sensitivity(line, {}, 13)
    with pytest.raises(ValueError):
        planner.resonance(line, {}, "stripline")
    with pytest.raises(ValueError):
        planner.equivalent_input_capacitance(-1 * FF, 0.5, 1.0)
    with pytest.raises(ValueError):
        planner.equivalent_input_capacitance(1 * FF, 1.5, 1.0)
    with pytest.raises(ValueError):
        planner.load_for_frequency(line, 17 * GHZ)
    with pytest.raises(ValueError):
        line.scaled(0)


def test_garbled_line_netlist_raises(tmp_path):
    source = planner.LINE_NETLIST.read_text()
    for broken in (source.replace(".param csec", "* csec"),
                   source.replace("* line_scale}", "}"),
                   source.replace(" TP7 ", " TP17 "),
                   source.replace(".param lsec = 45.57p", ".param lsec = abc")):
        path = tmp_path / "line.spice"
        path.write_text(broken)
        with pytest.raises(ValueError):
            planner.read_line(path)
    with pytest.raises(FileNotFoundError):
        planner.read_line(tmp_path / "missing.spice")


def test_command_line(capsys):
    assert planner.main(["--load-ff", "670"]) == 0
    text = capsys.readouterr().out
    assert "theta 42.1" in text
    assert planner.main(["--target-ghz", "7.5", "--bank"]) == 0
    text = capsys.readouterr().out
    assert "LSB 3 units on tap 3, MSB 31 on tap 6, coarse 63 on tap 8" in text
    assert "outside" not in text
    assert planner.main(["--target-ghz", "7.5", "--bank", "--drift-mhz", "500"]) == 1
    assert "outside" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        planner.main(["--load-ff", "290", "--target-ghz", "7.5"])
    with pytest.raises(ValueError):
        planner.main(["--load-ff", "-5"])
    with pytest.raises(ValueError):
        planner.main(["--target-ghz", "7.5", "--bank", "--msb-tap", "13"])


# ----------------------------------------------------------------------------
# Planner bench measurement
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench():
    root = Path(__file__).resolve().parent.parent
    sys.path.insert(0, str(root / "benches"))
    spec = importlib.util.spec_from_file_location("planner_bench", root / "benches" / "planner.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tank(frequency, resonance=7.4321e9, capacitance=565e-15):
    omega, omega_0 = 2 * math.pi * frequency, 2 * math.pi * resonance
    return capacitance * (omega - omega_0 ** 2 / omega)


def test_rising_zero_finds_tank_resonance(bench):
    frequency = np.linspace(6.5e9, 8.5e9, 41)
    assert bench.rising_zero(frequency, tank(frequency)) == pytest.approx(7.4321e9, rel=1e-8)
    assert bench.rising_zero(frequency, tank(frequency, 6.52e9)) == pytest.approx(6.52e9, rel=1e-6)


def test_rising_zero_skips_falling_crossing(bench):
    frequency = np.linspace(6.5e9, 8.5e9, 201)
    susceptance = np.where(frequency < 7e9, -tank(frequency, 6.8e9), tank(frequency, 8.0e9))
    assert bench.rising_zero(frequency, susceptance) == pytest.approx(8.0e9, rel=1e-8)


def test_rising_zero_rejects_garbled_sweep(bench):
    frequency = np.linspace(6.5e9, 8.5e9, 41)
    with pytest.raises(ValueError):
        bench.rising_zero(frequency, -tank(frequency))
    with pytest.raises(ValueError):
        bench.rising_zero(frequency, tank(frequency, 9e9))
    with pytest.raises(ValueError):
        bench.rising_zero(frequency[:3], tank(frequency[:3]))
    with pytest.raises(ValueError):
        bench.rising_zero(frequency, np.where(frequency > 8e9, np.nan, tank(frequency)))
    with pytest.raises(ValueError):
        bench.rising_zero(frequency[::-1], tank(frequency[::-1]))


def test_errors_against_own_shift_in_both_orders(bench):
    planned = {1: 1.0e6, 2: 4.0e6}
    assert bench.errors({1: 1.02e6, 2: 4.2e6}, planned) == pytest.approx({1: 2.0, 2: 5.0})
    assert bench.errors({1: 1.05e6, 2: 4.08e6}, planned) == pytest.approx({1: 5.0, 2: 2.0})
    assert bench.errors({1: 0.98e6, 2: 4.0e6}, planned)[1] == pytest.approx(2.0)


def test_errors_reject_garbled_shifts(bench):
    with pytest.raises(ValueError):
        bench.errors({1: 1e6}, {1: 1e6, 2: 2e6})
    with pytest.raises(ValueError):
        bench.errors({1: 1e6}, {1: -1e6})
    with pytest.raises(ValueError):
        bench.errors({1: 1e6}, {1: 0.0})
