# ----------------------------------------------------------------------------
# test_logic.py    Logic bench measurements, fits and traces
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import write_fits  # noqa: E402

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
# A round fit: 7.0 GHz at code 0, 10 MHz a coarse code, 1 MHz an LSB and
# 4 MHz an MSB unit, so one fine code averages 1 MHz.
ROUND = {
    "fit_temp_c": 27.0, "fit_vdd_v": 1.2, "fit_f_base_ghz": 7.0, "fit_coarse_step_mhz": 10.0,
    "fit_lsb_step_mhz": 1.0, "fit_msb_step_mhz": 4.0, "fit_kv_ghz_per_v": 0.4, "fit_vmid_v": 0.6,
    "fit_tc_ppm_per_k": -50.0, "fit_startup_mhz": -10.0, "fit_startup_ns": 5.0, "fit_release_ns": 2.0,
    "fit_iref_ua": 20.0, "fit_loop_resistor_kohm": 8.0, "fit_sampler_offset_ps": 0.0,
    "fit_push_mhz_per_v": -30.0,
}


def fit_file(tmp_path, fit, header=("test fit",)):
    path = tmp_path / "fit.toml"
    path.write_text(write_fits.toml_text(fit, list(header)))
    return path


def test_fit_file_round_trip(tmp_path):
    assert logic.load_fit(fit_file(tmp_path, ROUND)) == ROUND


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.load_fit(tmp_path / "none.toml")


def test_fit_without_a_key_fails(tmp_path):
    path = fit_file(tmp_path, ROUND)
    path.write_text(path.read_text().replace("fit_kv_ghz_per_v", "# fit_kv_ghz_per_v"))
    with pytest.raises(logic.LogicError, match="fit_kv_ghz_per_v"):
        logic.load_fit(path)


def test_garbled_fit_fails(tmp_path):
    path = fit_file(tmp_path, ROUND)
    path.write_text(path.read_text().replace("= 0.4", "= 0..4"))
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.load_fit(path)
    path.write_text(fit_file(tmp_path, ROUND).read_text().replace("= 0.4", '= "0.4"'))
    with pytest.raises(logic.LogicError, match="not a number"):
        logic.load_fit(path)


def test_dco_frequency_known_answer():
    # coarse 5, fine 9 = two MSB units and one LSB, 0.1 V above VMID
    assert logic.dco_ghz(ROUND, 5, 9, 0.1) == pytest.approx(7.0 + 0.050 + 0.009 + 0.040)


def test_best_band_either_side_of_the_target():
    # fine 64 adds 64 MHz, so band 43 sits at 7.494 GHz and band 44 at 7.504 GHz
    assert logic.best_bands(ROUND) == [44]
    assert logic.best_bands(logic.shifted(ROUND, 3.0)) == [43]
    # a near tie keeps both
    assert logic.best_bands(logic.shifted(ROUND, 1.1)) == [43, 44]


def test_no_band_reaches_the_target():
    assert logic.best_bands(logic.shifted(ROUND, -500.0)) == []


def test_loop_gain_known_answer():
    # 0.4 GHz/V x 15.5 x 20 uA x 8 kohm
    assert logic.gain_ghz(ROUND, 8) == pytest.approx(0.992)
    assert logic.gain_ghz(ROUND, 0) == pytest.approx(0.48)


def test_ideal_ki_is_3_khz_a_sample():
    # 1 MHz a code: 3 kHz is 3 2^14 / 1000 of a code
    assert logic.ideal_ki(ROUND) == pytest.approx(49.152)
    assert logic.ideal_ki(ROUND, 32) == pytest.approx(65.536)


def test_centred_shift_puts_the_target_between_codes():
    shift = logic.centred(ROUND)
    fit = logic.shifted(ROUND, shift)
    band = logic.best_bands(fit)[0]
    low, high = (logic.dco_ghz(fit, band, code) for code in (64, 65))
    assert low < logic.TARGET_GHZ < high
    assert logic.TARGET_GHZ - low == pytest.approx(high - logic.TARGET_GHZ)


# ----------------------------------------------------------------------------
# Fit writer
# ----------------------------------------------------------------------------

LOOP_LOG = """locked = 1
coarse_start = 32
fine_chosen = 65
vctrl_start_v = 0.6
lsb_step_mhz = 1.5
msb_step_mhz = 6
kv_ghz_per_v = 0.3
icp_ua = 310
loop_resistor_kohm = 8
dco_chosen_mhz = -0.5
"""
DCO_LOG = "coarse_step_mhz = 12\npushing_vmid_mhz_per_v = -36\n"


def test_loop_adapter_known_answer():
    fit, placeholders = write_fits.from_loop(write_fits.figures(LOOP_LOG),
                                             write_fits.figures(DCO_LOG), "typical")
    # 7.5 GHz - 0.5 MHz at coarse 32, fine 65 (16 MSB units and one LSB)
    assert fit["fit_f_base_ghz"] == pytest.approx(7.4995 - 0.384 - 0.0015 - 0.096)
    assert fit["fit_iref_ua"] == pytest.approx(20.0)
    assert (fit["fit_temp_c"], fit["fit_vdd_v"]) == (27.0, 1.2)
    assert "fit_release_ns" in placeholders and "fit_kv_ghz_per_v" not in placeholders


def test_loop_adapter_needs_every_figure():
    with pytest.raises(write_fits.FitError, match="dco_chosen_mhz"):
        write_fits.from_loop(write_fits.figures(LOOP_LOG.replace("dco_chosen_mhz", "x")),
                             write_fits.figures(DCO_LOG), "typical")


def test_model_log_needs_every_key():
    text = "\n".join(f"{key} = {value}" for key, value in ROUND.items())
    assert write_fits.from_model(text) == ROUND
    with pytest.raises(write_fits.FitError, match="fit_push_mhz_per_v"):
        write_fits.from_model(text.replace("fit_push", "push"))


def test_written_fit_names_its_script(tmp_path):
    path = write_fits.write(ROUND, "typical", write_fits.model_header("run 1", "typical"), tmp_path)
    assert path.read_text().startswith("# Generated by tests/cases/write_fits.py")
    assert logic.load_fit(path) == ROUND


def test_committed_fits_load():
    for corner in logic.CORNERS:
        fit = logic.corner_fit(corner)
        assert logic.best_bands(fit), corner


# ----------------------------------------------------------------------------
# Traces and verdicts
# ----------------------------------------------------------------------------

TRACE = """@ 2.000 lock 0
@ 2.000 loss_of_lock 0
@ 100.000 lock 1
@ 150.500 fine 65
@ 180.000 snapshot held coarse 32 fine 65 icp 12 ki 89 accumulator 5 window 9 lock 1 loss 0 pump 1 dco 1 compares 10 peak_ps 2.5 offset_mhz -0.5 temp_c 27.0
@ 190.000 loss_of_lock 1
@ 200.000 lock 0
@ 210.000 violation unknown logic output
@ 220.000 end
"""


def test_trace_known_answers():
    trace = logic.parse_trace(TRACE)
    assert trace.first("lock", 1) == 100.0
    assert trace.value_at("lock", 99.9) == 0 and trace.value_at("lock", 100.0) == 1
    assert trace.held("lock", 1, 100.0, 199.0)
    assert not trace.held("lock", 1, 100.0, 200.0)
    assert trace.values("fine") == [65]
    assert trace.snapshot("held")["ki"] == 89
    assert trace.snapshot("held")["time"] == 180.0
    assert trace.violations == [(210.0, "unknown logic output")]
    assert trace.end == 220.0


def test_garbled_trace_fails():
    with pytest.raises(logic.LogicError, match="snapshot"):
        logic.parse_trace("@ 1.0 snapshot held coarse\n")
    with pytest.raises(logic.LogicError, match="order"):
        logic.parse_trace("@ 5.0 lock 1\n@ 4.0 lock 0\n")
    with pytest.raises(logic.LogicError, match="no missing snapshot"):
        logic.parse_trace(TRACE).snapshot("missing")


def test_lock_held_judgement():
    verdict = logic.Verdict("held")
    logic.judge_lock_held(verdict, logic.parse_trace(TRACE))
    # loss of lock at 190 ns comes after the snapshot at 180 ns
    assert verdict.passed
    late = TRACE.replace("@ 190.000 loss_of_lock 1", "@ 170.000 loss_of_lock 1")
    verdict = logic.Verdict("held")
    logic.judge_lock_held(verdict, logic.parse_trace(late))
    assert not verdict.passed
    verdict = logic.Verdict("held")
    logic.common_checks(verdict, logic.parse_trace(TRACE))
    assert not verdict.passed and "unknown logic output" in verdict.line()


@pytest.mark.parametrize("windows, passed", [(1.9, False), (2.0, True), (3.4, True), (3.6, False)])
def test_lock_window_12_bounds(windows, passed):
    verdict = logic.Verdict("window")
    logic.judge_window(verdict, windows * logic.window_ns(12), 12)
    assert verdict.passed == passed


def test_lock_window_6_must_beat_the_reset_window():
    # two reset windows are 4.1 us, so a 4.2 us lock cannot be a 6-window lock
    for delay, passed in ((600.0, True), (4000.0, True), (4200.0, False), (400.0, False)):
        verdict = logic.Verdict("window")
        logic.judge_window(verdict, delay, 6)
        assert verdict.passed == passed, delay


def test_calibration_judgement_catches_a_doubled_ki():
    trace = logic.parse_trace(TRACE)
    fit = logic.shifted(ROUND, 0.0)
    icp = min(range(16), key=lambda code: abs(logic.gain_ghz(fit, code) - logic.GAIN_GHZ))
    good = round(logic.ideal_ki(fit))
    for ki, passed in ((good, True), (2 * good, False), (good // 2, False)):
        text = TRACE.replace("coarse 32", "coarse 44").replace("ki 89", f"ki {ki}") \
            .replace("icp 12", f"icp {icp}")
        verdict = logic.Verdict("calibration")
        logic.judge_calibration(verdict, logic.parse_trace(text), fit)
        assert verdict.passed == passed, ki
    verdict = logic.Verdict("calibration")
    logic.judge_calibration(verdict, trace, fit)
    assert any("band 32" in miss for miss in verdict.misses)


def test_calibration_judgement_catches_a_loss_before_lock():
    fit = logic.shifted(ROUND, 0.0)
    icp = min(range(16), key=lambda code: abs(logic.gain_ghz(fit, code) - logic.GAIN_GHZ))
    text = TRACE.replace("coarse 32", "coarse 44").replace("ki 89", f"ki {round(logic.ideal_ki(fit))}") \
        .replace("icp 12", f"icp {icp}")
    early = text.replace("@ 100.000 lock 1", "@ 50.000 loss_of_lock 1\n@ 100.000 lock 1\n@ 100.000 loss_of_lock 0")
    verdict = logic.Verdict("calibration")
    logic.judge_calibration(verdict, logic.parse_trace(early), fit)
    assert verdict.misses == ["loss of lock asserted at 0.05 us, before the first lock"]
    assert verdict.figures["loss_before_lock"] == 1


def test_settle_time_known_answers():
    text = ("@ 0.0 fine 60\n@ 100.0 fine 64\n@ 150.0 fine 66\n@ 200.0 fine 64\n"
            "@ 300.0 fine 65\n@ 400.0 fine 64\n")
    trace = logic.parse_trace(text)
    # within one code of 64 from 200 ns on, the 66 at 150 ns was outside
    assert logic.settle_time(trace, 50.0, 500.0) == pytest.approx(150.0)
    assert logic.settle_time(trace, 250.0, 500.0) == 0.0
    assert logic.settle_time(trace, 50.0, 500.0, tolerance=2) == pytest.approx(50.0)


def test_api_state_from_flags():
    assert logic._state({"lock": 1, "loss": 0, "pump": 1}) == "LOCKED"
    assert logic._state({"lock": 0, "loss": 1, "pump": 0}) == "FAIL"
    assert logic._state({"lock": 0, "loss": 1, "pump": 1}) == "TRACKING"
    assert logic._state({"lock": 0, "loss": 0, "pump": 1}) == "TRACKING"


def test_verdict_line():
    verdict = logic.Verdict("case_a", figures={"band": 32, "gain": 0.91234})
    assert verdict.line() == "case case_a: pass (band 32, gain 0.9123)"
    verdict.check(False, "lock never asserted")
    assert verdict.line().endswith("FAIL (band 32, gain 0.9123) -- lock never asserted")


# ----------------------------------------------------------------------------
# Reset testbench count
# ----------------------------------------------------------------------------

def test_unknown_bits_counted():
    text = ("FAIL unknown output after release: 0000x1110zz1 at 90.0 ns\n"
            "FAIL unknown output after release: 0000x1110001 at 94.0 ns\n"
            "reset_tb: 400 checks, 2 errors\n")
    assert logic.count_unknown(text) == 3
    assert logic.count_unknown("reset_tb: 400 checks, 0 errors\nPASS\n") == 0


def test_unfinished_reset_testbench_fails():
    with pytest.raises(logic.LogicError, match="did not finish"):
        logic.count_unknown("FAIL unknown output after release: 0000x\n")
    with pytest.raises(logic.LogicError, match="unreadable"):
        logic.count_unknown("FAIL unknown output after release\nreset_tb: 4 checks, 1 errors\n")


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    return logic.build(folder), folder


def test_clamped_codes_in_icarus(compiled):
    vvp, folder = compiled
    (verdict,) = logic.case_clamp_codes(vvp, folder)
    assert verdict.passed, verdict.line()
    assert verdict.figures["coarse"] == 63 and verdict.figures["fine"] == 127


def test_model_refuses_a_fit_without_a_key(compiled):
    vvp, folder = compiled
    fit = dict(logic.corner_fit("typical"))
    del fit["fit_release_ns"]
    with pytest.raises(logic.LogicError, match="fit_release_ns"):
        logic.simulate(vvp, folder, "broken", fit, case="clamp_codes")


def test_model_reports_a_missing_plusarg(compiled):
    vvp, folder = compiled
    arguments = [argument for argument in logic.plusargs(logic.corner_fit("typical"), case="clamp_codes")
                 if not argument.startswith("+fit_release_ns")]
    result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, cwd=folder, capture_output=True, text=True)
    assert "model error: no +fit_release_ns given" in result.stdout


def test_unknown_case_is_a_violation(compiled):
    vvp, folder = compiled
    trace = logic.simulate(vvp, folder, "unknown", logic.corner_fit("typical"), case="no_such_case")
    assert trace.violations and "unknown case" in trace.violations[0][1]
    assert trace.end is not None


# ----------------------------------------------------------------------------
# Event-level model alone
# ----------------------------------------------------------------------------
# The testbench holds the codes, releases the divider on a falling
# reference edge and prints every divided edge and the sampler's output.
MODEL_TB = """`timescale 1ns / 1ps
module model_tb;
    logic        ref_clk = 1'b0;
    logic        clk125  = 1'b0;
    logic [5:0]  coarse;
    logic [2:0]  fine_lsb = 3'b000;
    logic [30:0] fine_msb = 31'h0000_ffff;
    logic [3:0]  icp = 4'd8;
    logic [1:0]  vctrl_force = 2'b00;
    logic [1:0]  tail = 2'd1;
    logic        dco_enable = 1'b0, divider_reset = 1'b1, pump_enable = 1'b0, bias_enable = 1'b1;
    logic        div_clk;
    logic [1:0]  early;
    int          band, force_code, pump, ramp, supply;

    always #2 ref_clk = ~ref_clk;
    always @(posedge ref_clk) clk125 <= ~clk125;

    ocotap_model model (.*);

    always @(posedge div_clk) $display("@ %0.4f edge 1", $realtime);
    always @(posedge clk125) if (!divider_reset) $display("@ %0.4f early %0d", $realtime, early);

    initial begin
        void'($value$plusargs("band=%d", band));
        void'($value$plusargs("force=%d", force_code));
        void'($value$plusargs("pump=%d", pump));
        void'($value$plusargs("ramp=%d", ramp));
        void'($value$plusargs("supply=%d", supply));
        coarse = 6'(band);
        vctrl_force = 2'(force_code);
        #2100 dco_enable = 1'b1;
        if (ramp) model.ramp_temperature(47.0, 100.0);
        if (supply) model.set_supply(1.3);
        #300 divider_reset = 1'b0;
        if (pump) pump_enable = 1'b1;
        #1000 $display("@ %0.4f end", $realtime);
        $finish;
    end
endmodule
"""


@pytest.fixture(scope="module")
def model_vvp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    (folder / "model_tb.sv").write_text(MODEL_TB)
    output = folder / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(output), str(logic.MODEL),
                    str(folder / "model_tb.sv")], check=True, capture_output=True, text=True)
    return output, folder


def model_run(model_vvp, fit, **values):
    vvp, folder = model_vvp
    arguments = logic.plusargs(fit, **values)
    result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, cwd=folder, capture_output=True,
                            text=True, check=True)
    trace = logic.parse_trace(result.stdout)
    assert trace.end is not None and not trace.violations
    return trace


def edges(trace):
    return [time for time, _ in trace.changes("edge")]


def test_model_divides_by_30_at_the_fitted_frequency(model_vvp):
    # band 43 at fine 64 runs at 7.494 GHz, with the start-up long gone
    trace = model_run(model_vvp, ROUND, band=43)
    found = edges(trace)
    assert found[0] == pytest.approx(2400.0 + 2.0, abs=1e-3)
    period = (found[-1] - found[1]) / (len(found) - 2)
    assert period == pytest.approx(30 / 7.494, rel=1e-6)


def test_model_force_moves_by_kv_times_0_15_v(model_vvp):
    up = edges(model_run(model_vvp, ROUND, band=43, force=3))
    down = edges(model_run(model_vvp, ROUND, band=43, force=2))
    assert (up[-1] - up[1]) / (len(up) - 2) == pytest.approx(30 / 7.554, rel=1e-6)
    assert (down[-1] - down[1]) / (len(down) - 2) == pytest.approx(30 / 7.434, rel=1e-6)


def test_model_temperature_ramp(model_vvp):
    # 20 K at -50 ppm/K over 100 ns, ended 200 ns before the release
    found = edges(model_run(model_vvp, ROUND, band=43, ramp=1))
    period = (found[-1] - found[1]) / (len(found) - 2)
    assert period == pytest.approx(30 / (7.494 * (1 - 1e-3)), rel=1e-6)


def test_model_kicks_a_late_edge_forward(model_vvp):
    # 7.5 GHz exactly, and the first edge 0.1 ns after a reference edge:
    # Kv Icp R e = 0.4 x 2.48 V x 0.1 ns = 0.0992 cycles, 13.2 ps sooner
    fit = logic.shifted(ROUND, 6.0) | {"fit_release_ns": 2.1}
    found = edges(model_run(model_vvp, fit, band=43, pump=1))
    assert found[0] == pytest.approx(2402.1, abs=1e-3)
    # edges print at the simulator's 1 ps steps
    assert found[1] - found[0] == pytest.approx(4.0 - 0.0992 / 7.5, abs=1e-3)


def test_model_kicks_an_early_edge_back(model_vvp):
    fit = logic.shifted(ROUND, 6.0) | {"fit_release_ns": 1.9}
    found = edges(model_run(model_vvp, fit, band=43, pump=1))
    assert found[1] - found[0] == pytest.approx(4.0 + 0.0992 / 7.5, abs=1e-3)


def test_model_sampler_reads_both_signs(model_vvp):
    # With the pump off the phase stays where the release put it. A divided
    # edge that leads the reference edge reads early (1) in both lanes, a
    # late one 0, once the first decisions have passed the retiming flops.
    for release, expected in ((1.9, 3), (2.1, 0)):
        fit = logic.shifted(ROUND, 6.0) | {"fit_release_ns": release}
        trace = model_run(model_vvp, fit, band=43)
        samples = [value for time, value in trace.changes("early") if time > 2420.0]
        assert samples and set(samples) == {expected}, release


def test_model_sampler_offset(model_vvp):
    # a 0.1 ns lead under a 150 ps offset reads late
    fit = logic.shifted(ROUND, 6.0) | {"fit_release_ns": 1.9, "fit_sampler_offset_ps": 150.0}
    samples = [value for time, value in model_run(model_vvp, fit, band=43).changes("early")
               if time > 2420.0]
    assert samples and set(samples) == {0}


def test_model_kick_is_limited_by_the_vctrl_swing(model_vvp):
    # 1 ns late: Icp R e = 2.48 V ns, but VCTRL's 0.3 V over a 4 ns period
    # allows 1.2 V ns, so 0.48 cycles, 64 ps
    fit = logic.shifted(ROUND, 6.0) | {"fit_release_ns": 3.0}
    found = edges(model_run(model_vvp, fit, band=43, pump=1))
    assert found[1] - found[0] == pytest.approx(4.0 - 0.48 / 7.5, abs=1e-3)


def test_model_supply_step(model_vvp):
    # 0.1 V above the fit's supply at -30 MHz/V
    found = edges(model_run(model_vvp, ROUND, band=43, supply=1))
    assert (found[-1] - found[1]) / (len(found) - 2) == pytest.approx(30 / 7.491, rel=1e-6)


def test_model_sampler_lanes(model_vvp):
    # The divided edge starts 5.5 ps late and gains 1 ps a cycle, so decisions
    # turn early from one reference edge on. At the clk125 edge launched by
    # reference edge n, lane 1 holds the decision of edge n - 2 and lane 0
    # that of edge n - 3, as the sampler's retiming pair delivers them.
    fit = logic.shifted(ROUND, 6.0 + 7500.0 * (4.0 / 3.999 - 1.0)) | {"fit_release_ns": 2.0055}
    trace = model_run(model_vvp, fit, band=43)
    divided = edges(trace)
    references = [2.0 + 4.0 * k for k in range(600, 850)]
    turned = next(r for r in references if any(0 < r - t < 2.0 for t in divided))
    decision = {r: int(r >= turned) for r in references}
    checked = 0
    for time, value in trace.changes("early"):
        if 2430.0 < time < references[-1] and 2410.0 < turned < 2600.0:
            expected = 2 * decision[time - 8.0] + decision[time - 12.0]
            assert value == expected, time
            checked += 1
    assert checked > 20
