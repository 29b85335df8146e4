# ----------------------------------------------------------------------------
# test_loop.py    Known answers of the loop bench's measurements
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

VDD = 1.2
STEP = 2e-12


def square(t, edges, width):
    """CMOS square wave high for WIDTH after each edge, with 20 ps ramps."""
    value = np.zeros_like(t)
    for edge in edges:
        value = np.maximum(value, np.clip((t - edge) / 20e-12 + 0.5, 0, 1)
                           * np.clip((edge + width - t) / 20e-12 + 0.5, 0, 1))
    return VDD * value


def waves(errors, start=10e-9, vctrl=None):
    """Reference and divided clocks whose divided edges lag by ERRORS."""
    count = len(errors)
    t = np.arange(0, start + (count + 1) * 4e-9, STEP)
    ref_edges = start + 4e-9 * np.arange(count + 1)
    div_edges = ref_edges[:count] + np.asarray(errors)
    columns = {"time": t,
               "ref": square(t, ref_edges, 2e-9),
               "div": square(t, div_edges, 2e-9),
               "pump_en": VDD * (t > start - 2e-9),
               "fine": np.full(t.size, 64.0),
               "vctrl": np.full(t.size, 0.6) if vctrl is None else vctrl(t)}
    return columns


# ----------------------------------------------------------------------------
# Gains and codes
# ----------------------------------------------------------------------------

def test_integral_gain_scales_inversely_with_the_step():
    assert loop.integral_gain(0.5e6) == 262
    assert loop.integral_gain(1.0e6) == 131
    with pytest.raises(loop.LoopError):
        loop.integral_gain(0.0)


def table(base=7.3e9, step=10e6, msb=2.4e6):
    coarse = np.array(loop.COARSE_SWEEP, float)
    return {"coarse": coarse, "swept": base + step * (coarse - 8),
            "lsb_step": 0.6e6, "msb_step": msb, "kv": 0.35e9}


def test_codes_land_on_the_target():
    codes = loop.choose_codes(table())
    # 7.5 GHz lies 20 codes above coarse 8, exactly on a coarse code
    assert codes["coarse"] == 28
    assert codes["fine"] == 64
    assert codes["coarse_step"] == pytest.approx(10e6)


def test_fine_code_takes_up_the_remainder():
    codes = loop.choose_codes(table(base=7.3e9 - 3e6))
    # 3 MHz short at coarse 28 with 0.6 MHz a fine code
    assert codes["coarse"] == 28 and codes["fine"] == 69


def test_sweep_that_misses_the_target_fails():
    with pytest.raises(loop.LoopError):
        loop.choose_codes(table(base=7.6e9))
    broken = table()
    broken["swept"][3] = broken["swept"][2]
    with pytest.raises(loop.LoopError):
        loop.choose_codes(broken)


def test_model_goes_through_the_count():
    codes = {"coarse": 30, "fine": 66, "coarse_step": 10e6}
    parameters = loop.model_parameters(table(), codes, 7.5e9, 0.59)
    frequency = (parameters["f_base"] + parameters["coarse_step"] * 30
                 + parameters["lsb_step"] * 2 + parameters["msb_step"] * 16)
    assert frequency == pytest.approx(7.5e9, abs=1)
    assert parameters["vmid"] == 0.59


# ----------------------------------------------------------------------------
# Bias point and reference
# ----------------------------------------------------------------------------

def test_preset_maps_nodes_into_the_hierarchy():
    point = {"xloop.vmid": 0.5965, "xloop.xbias.ng": 0.4936, "vctrl": 0.5965, "vb": 0.456}
    ics = loop.preset(point, "xip.")
    assert ics == {"xip.xloop.vmid": 0.5965, "xip.xloop.xbias.ng": 0.4936,
                   "xip.vctrl": 0.5965, "xip.vb": 0.456}
    assert loop.preset(point) == point


def test_reference_moves_only_after_the_shift():
    lines = loop.reference_source(VDD, 20e-9, shift_at=9e-9, shift=0.5e-9)
    values = [float(text) for text in lines[0].split("(")[1].rstrip(")").split()]
    times = np.array(values[0::2])
    assert np.all(np.diff(times) > 0)
    rising = times[2::4][:4]
    assert np.allclose(rising + 15e-12, [2e-9, 6e-9, 10.5e-9, 14.5e-9])


# ----------------------------------------------------------------------------
# Settling and transistor figures
# ----------------------------------------------------------------------------

def test_settling_figures_of_a_decaying_error():
    errors = 50e-12 * 0.8 ** np.arange(60)
    figures, rows = loop.settling_figures(waves(errors), VDD)
    assert figures["locked"] == 1
    assert figures["start_error_ps"] == pytest.approx(50, abs=0.5)
    # 50 ps x 0.8^k falls under 10 ps first at k = 8
    assert figures["settle_ns"] == pytest.approx(8 * 4, abs=0.1)
    assert figures["residual_ps"] < 0.1
    assert rows.shape == (60, 4)


def test_settling_figures_of_an_early_edge_keep_the_sign():
    errors = -50e-12 * 0.8 ** np.arange(60)
    figures, _ = loop.settling_figures(waves(errors), VDD)
    assert figures["start_error_ps"] == pytest.approx(-50, abs=0.5)


def test_settling_figures_of_a_loop_that_does_not_settle():
    errors = np.full(60, 15e-12)
    figures, _ = loop.settling_figures(waves(errors), VDD)
    assert figures["locked"] == 0
    assert figures["residual_ps"] == pytest.approx(15, abs=0.5)
    assert np.isnan(figures["settle_ns"])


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
    figures, _ = loop.transistor_figures(columns, VDD)
    assert figures["cycle_count_min"] == figures["cycle_count_max"] == 30
    assert figures["correction_right"] == 1
    assert figures["error_shrank"] == 1
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-6)


def test_transistor_figures_see_a_wrong_correction():
    errors = 20e-12 * 1.2 ** np.arange(12)
    columns = tank(waves(errors, vctrl=lambda t: 0.6 - 1e6 * t))
    figures, _ = loop.transistor_figures(columns, VDD)
    assert figures["correction_right"] == 0
    assert figures["error_shrank"] == 0


def test_transistor_figures_tell_a_right_correction_from_a_shrinking_error():
    # VCTRL rises for a late edge, but the DCO drifts slower still
    errors = 20e-12 * 1.2 ** np.arange(12)
    columns = tank(waves(errors, vctrl=lambda t: 0.6 + 1e6 * t))
    figures, _ = loop.transistor_figures(columns, VDD)
    assert figures["correction_right"] == 1
    assert figures["error_shrank"] == 0


def test_transistor_figures_need_enough_cycles():
    with pytest.raises(loop.LoopError):
        loop.transistor_figures(tank(waves(np.zeros(5))), VDD)
