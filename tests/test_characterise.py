# ----------------------------------------------------------------------------
# test_characterise.py    Known answers of the corner characterisation
# ----------------------------------------------------------------------------
import io

import numpy as np
import pytest

import characterise

# ----------------------------------------------------------------------------
# Gains and codes
# ----------------------------------------------------------------------------

def test_integral_gain_scales_inversely_with_the_step():
    assert characterise.integral_gain(0.5e6) == 98       # 98.3
    assert characterise.integral_gain(1.0e6) == 49       # 49.2
    with pytest.raises(characterise.CharacteriseError):
        characterise.integral_gain(0.0)


def table(base=7.3e9, step=10e6, msb=2.4e6, probed=0.0):
    """A linear sweep, probed at the chosen coarse code PROBED off the line."""
    coarse = np.array(characterise.COARSE_SWEEP, float)
    swept = base + step * (coarse - 8)
    chosen = characterise.choose_coarse(coarse, swept)
    return {"coarse": coarse, "swept": swept, "chosen": chosen,
            "f64": np.interp(chosen, coarse, swept) + probed,
            "lsb_step": 0.6e6, "msb_step": msb, "kv": 0.35e9}


def test_codes_land_on_the_target():
    codes = characterise.choose_codes(table())
    # 7.5 GHz lies 20 codes above coarse 8, exactly on a coarse code
    assert codes["coarse"] == 28
    assert codes["fine"] == 64
    assert codes["coarse_step"] == pytest.approx(10e6)


def test_fine_code_takes_up_the_remainder():
    codes = characterise.choose_codes(table(base=7.3e9 - 3e6))
    # 3 MHz short at coarse 28 with 0.6 MHz a fine code
    assert codes["coarse"] == 28 and codes["fine"] == 69


def test_fine_code_follows_the_probe_not_the_line():
    # the binary coarse bank puts coarse 28 3 MHz above the sweep's line
    codes = characterise.choose_codes(table(probed=3e6))
    assert codes["coarse"] == 28 and codes["fine"] == 59


def test_sweep_that_misses_the_target_fails():
    coarse = np.array(characterise.COARSE_SWEEP, float)
    with pytest.raises(characterise.CharacteriseError):
        characterise.choose_coarse(coarse, 7.6e9 + 10e6 * coarse)
    swept = 7.3e9 + 10e6 * (coarse - 8)
    swept[3] = swept[2]
    with pytest.raises(characterise.CharacteriseError):
        characterise.choose_coarse(coarse, swept)


def test_coarse_code_is_the_nearest_on_the_line():
    coarse = np.array(characterise.COARSE_SWEEP, float)
    assert characterise.choose_coarse(coarse, 7.3e9 + 10e6 * (coarse - 8) - 4e6) == 28
    assert characterise.choose_coarse(coarse, 7.3e9 + 10e6 * (coarse - 8) - 6e6) == 29


def test_probe_frequency_steps_from_fine_64():
    probed = table()
    assert characterise.probe_frequency(probed, 64) == pytest.approx(probed["f64"])
    assert characterise.probe_frequency(probed, 66) == pytest.approx(probed["f64"] + 1.2e6)
    assert characterise.probe_frequency(probed, 63) == pytest.approx(probed["f64"] + 1.8e6 - 2.4e6)
    assert characterise.probe_frequency(probed, 60) == pytest.approx(probed["f64"] - 2.4e6)


def test_model_goes_through_the_count():
    codes = {"coarse": 30, "fine": 66, "coarse_step": 10e6}
    parameters = characterise.model_parameters(table(), codes, 7.5e9, 0.59)
    frequency = (parameters["f_base"] + parameters["coarse_step"] * 30
                 + parameters["lsb_step"] * 2 + parameters["msb_step"] * 16)
    assert frequency == pytest.approx(7.5e9, abs=1)
    assert parameters["vmid"] == 0.59


# ----------------------------------------------------------------------------
# Operating point and pump
# ----------------------------------------------------------------------------

def test_preset_maps_nodes_into_the_hierarchy():
    point = {"xcharacterise.vmid": 0.5965, "xcharacterise.xbias.ng": 0.4936, "vctrl": 0.5965, "vb": 0.456}
    ics = characterise.preset(point, "xip.")
    assert ics == {"xip.xcharacterise.vmid": 0.5965, "xip.xcharacterise.xbias.ng": 0.4936,
                   "xip.vctrl": 0.5965, "xip.vb": 0.456}
    assert characterise.preset(point) == point


def test_pump_follows_vmid_over_the_resistor_ratio():
    pump = characterise.pump_parameters(0.6, 8.1e3)
    # IREF = 0.6 V / 30.4 kohm = 19.75 uA, 14.5 units at ICP 7
    assert pump["icp"] == pytest.approx(14.5 * 0.6 / (8.1e3 * 15 / 4), rel=1e-9)
    assert pump["icp"] * pump["resistor"] == pytest.approx(14.5 * 0.6 * 4 / 15, rel=1e-9)
    assert characterise.pump_parameters(0.6, 16.2e3)["icp"] == pytest.approx(pump["icp"] / 2)


# ----------------------------------------------------------------------------
# Inner nodes for the presets
# ----------------------------------------------------------------------------

CELL = """* test cell
.subckt core VDD VSS OUTP OUTN EN
XM1  OUTP  OUTN  TAIL  TAIL  sg13_lv_pmos  w=72u  l=0.13u  ng=36
XM2  TAIL  GATE  VDD   VDD   sg13_lv_pmos  w=4u
+    l=0.5u
XR1  VDD   VG    VSS   rppd  w=0.5u  l=15u   $ divider
CW   OUTP  VSS  5f
C2   VG    0    1f
.ends core
.subckt other A B
XM3  A  HIDDEN  B  B  sg13_lv_nmos  w=1u  l=0.13u
.ends other
"""


def test_inner_nodes_leave_out_ports_and_other_cells():
    assert characterise.inner_nodes(CELL, "core") == ["tail", "gate", "vg"]
    assert characterise.inner_nodes(CELL, "other") == ["hidden"]
    with pytest.raises(characterise.CharacteriseError):
        characterise.inner_nodes(CELL, "missing")


# ----------------------------------------------------------------------------
# DCO deck windows behind the loop filter
# ----------------------------------------------------------------------------

def test_window_means_are_time_weighted():
    # a ramp sampled ten times more densely in its second half
    t = np.concatenate([np.linspace(0, 1e-9, 11)[:-1], np.linspace(1e-9, 2e-9, 101)])
    ramp = 0.6 + 1e6 * t
    assert characterise.window_means(t, ramp, [(0.0, 2e-9)])[0] == pytest.approx(0.601, abs=1e-6)
    assert characterise.window_means(t, ramp, [(1e-9, 2e-9), (0.0, 1e-9)]) == pytest.approx(
        [0.6015, 0.6005], abs=1e-6)


@pytest.mark.parametrize("window", [(-1e-9, 1e-9), (1e-9, 3e-9), (1e-9, 1e-9)])
def test_window_means_outside_the_waveform_fail(window):
    t = np.linspace(0, 2e-9, 201)
    with pytest.raises(characterise.CharacteriseError):
        characterise.window_means(t, t, [window])


def test_window_means_of_a_garbled_trace_fail():
    t = np.linspace(0, 2e-9, 201)
    values = np.full(t.size, 0.6)
    values[100] = np.nan
    with pytest.raises(characterise.CharacteriseError):
        characterise.window_means(t, values, [(0.5e-9, 1.5e-9)])


def test_probes_are_referred_along_kv():
    kv, level = 0.4e9, 0.6
    vctrl = np.array([0.603, 0.601, 0.602, 0.47, 0.74])
    truth = np.array([7.49e9, 7.4936e9, 7.5e9, 7.5e9, 7.5e9])
    measured = truth + kv * (vctrl - level)
    found, at_level = characterise.referred(measured, vctrl, 3, 4, level)
    assert found == pytest.approx(kv, rel=1e-9)
    assert at_level == pytest.approx(truth, abs=1)
    # the windows in the other order give the same gain
    assert characterise.referred(measured, vctrl, 4, 3, level)[0] == pytest.approx(kv, rel=1e-9)


def test_kv_windows_at_one_vctrl_fail():
    with pytest.raises(characterise.CharacteriseError):
        characterise.referred([7.5e9, 7.6e9], [0.6, 0.6002], 0, 1, 0.6)
    with pytest.raises(characterise.CharacteriseError):
        characterise.referred([7.5e9, 7.6e9], [0.45, np.nan], 0, 1, 0.6)
    with pytest.raises(characterise.CharacteriseError):
        characterise.referred([7.5e9, 7.6e9, 7.7e9], [0.45, 0.75], 0, 1, 0.6)


# ----------------------------------------------------------------------------
# Corner header and deck
# ----------------------------------------------------------------------------

HEADER = "* typical\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n"


def test_shifted_header_changes_the_temperature_alone(tmp_path, monkeypatch):
    (tmp_path / "corner.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "corner.spice"))
    path = characterise.shifted_header(tmp_path, 47)
    assert path.read_text() == HEADER.replace(".temp 27", ".temp 47")


@pytest.mark.parametrize("text", [HEADER.replace(".temp 27\n", ""),
                                  HEADER + ".temp 30\n"])
def test_header_without_one_temperature_fails(tmp_path, monkeypatch, text):
    (tmp_path / "corner.spice").write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "corner.spice"))
    with pytest.raises(characterise.CharacteriseError):
        characterise.shifted_header(tmp_path, 47)


def test_deck_takes_the_other_header(tmp_path, monkeypatch):
    (tmp_path / "corner.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "corner.spice"))
    deck = f"title\n.include {tmp_path / 'corner.spice'}\n.end\n"
    assert characterise.with_header(deck, tmp_path, "warm.spice") == \
        "title\n.include warm.spice\n.end\n"
    assert characterise.with_header(deck, tmp_path, None) == deck
    with pytest.raises(characterise.CharacteriseError):
        characterise.with_header("title\n.end\n", tmp_path, "warm.spice")


@pytest.mark.parametrize("temperature, second", [(27, 47), (-40, -20), (125, 105), (100, 80)])
def test_drift_run_stays_inside_the_range(temperature, second):
    assert characterise.drift_temperature(temperature) == second


def test_start_schedule_order_and_supply_step():
    kinds, codes, settle, window, supply = characterise.start_schedule(30, 0.6)
    count = int(characterise.STARTUP_SPAN / characterise.STARTUP_WINDOW)
    assert kinds[:count] == ["start"] * count and kinds[count:] == [
        "f60", "f63", "f64", "push", "kv_low", "kv_high"]
    assert codes[count:count + 3] == [(30, 60, 0.6), (30, 63, 0.6), (30, 64, 0.6)]
    assert codes[-2][2] == pytest.approx(0.45) and codes[-1][2] == pytest.approx(0.75)
    assert supply[kinds.index("push")] == characterise.PUSH_DELTA
    assert sum(value != 0 for value in supply) == 1
    assert settle[:count] == [0.0] * count


# ----------------------------------------------------------------------------
# Start-up creep
# ----------------------------------------------------------------------------

def growing(settle_at, stop=30e-9):
    """A 7.5 GHz swing that grows linearly to 0.8 V at SETTLE_AT, then holds."""
    t = np.arange(0, stop, 2e-12)
    swing = 0.8 * np.clip(t / settle_at, 0, 1) * np.sin(2 * np.pi * 7.5e9 * t)
    return t, 0.6 + swing / 2, 0.6 - swing / 2


def test_swing_settles_where_it_reaches_90_percent():
    for settle_at in (10e-9, 20e-9):
        found = characterise.settled_from(*growing(settle_at), 1e-9)
        assert found == pytest.approx(0.9 * settle_at, abs=0.1e-9)


def test_no_swing_fails():
    t = np.arange(0, 10e-9, 2e-12)
    with pytest.raises(characterise.CharacteriseError):
        characterise.settled_from(t, np.full(t.size, 0.6), np.full(t.size, 0.6), 1e-9)


ON = 0.525e-9


def creep_windows(amplitude, tau, kv=0.3e9):
    """Window frequencies of a start-up deck with a known creep."""
    truth = {"f64": 7.5e9, "f60": 7.49e9, "f63": 7.496e9, "kv": 7.499e9}
    times = list(np.arange(12.5, 24, 1.0) * 1e-9) + [26.25e-9, 29.75e-9, 33.25e-9, 43e-9, 50.6e-9]
    groups = ["f64"] * 12 + ["f60", "f63", "f64", "kv", "kv"]
    slopes = [0.0] * 12 + [0.001, -0.002, 0.0015, -0.14, 0.15]
    frequencies = [truth[group] + kv * slope + amplitude * np.exp(-(time - ON) / tau)
                   for time, group, slope in zip(times, groups, slopes)]
    return truth, (times, frequencies, groups, slopes, ON)


@pytest.mark.parametrize("amplitude, tau", [(30e6, 8e-9), (-30e6, 8e-9), (30e6, 16e-9)])
def test_creep_fit_returns_known_answers(amplitude, tau):
    truth, windows = creep_windows(amplitude, tau)
    found, kv, fitted, time_constant, rms = characterise.creep_fit(*windows)
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, abs=2e3), name
    assert kv == pytest.approx(0.3e9, rel=1e-4)
    assert fitted == pytest.approx(amplitude, rel=1e-3)
    assert time_constant == pytest.approx(tau, rel=1e-3)
    assert rms < 1e3


def test_creep_fit_without_creep_fails():
    _, windows = creep_windows(0.0, 8e-9)
    with pytest.raises(characterise.CharacteriseError):
        characterise.creep_fit(*windows)


def test_creep_fit_of_garbled_windows_fails():
    _, (times, frequencies, groups, slopes, on) = creep_windows(30e6, 8e-9)
    frequencies[3] = np.nan
    with pytest.raises(characterise.CharacteriseError):
        characterise.creep_fit(times, frequencies, groups, slopes, on)
    with pytest.raises(characterise.CharacteriseError):
        characterise.creep_fit(times[:-1], frequencies, groups, slopes, on)
    with pytest.raises(characterise.CharacteriseError):
        characterise.creep_fit(times[:5], frequencies[:5], groups[:5], slopes[:5], on)


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

def test_drift_is_relative_and_referred_to_each_vmid():
    swept = 7.5e9 + 20e6 * (np.array(characterise.COARSE_SWEEP) - 32)
    vctrl = np.full(4, 0.61)
    kv = 0.3e9
    # -50 ppm/K over 20 K at VCTRL = VMID, which is 5 mV lower at the second temperature
    at_vmid = swept - kv * (vctrl - 0.6)
    warm = at_vmid * (1 - 50e-6 * 20) + kv * (vctrl - 0.595)
    found = characterise.drift(swept, vctrl, 0.6, warm, vctrl, 0.595, kv, 20)
    assert found == pytest.approx(-50e-6, rel=1e-6)
    assert characterise.drift(warm, vctrl, 0.595, swept, vctrl, 0.6, kv, -20) == \
        pytest.approx(-50e-6 / (1 - 50e-6 * 20), rel=1e-3)


@pytest.mark.parametrize("chosen, codes", [(32, [8, 24]), (33, [8, 24, 40]), (9, [8]),
                                           (60, [8, 24, 40, 56])])
def test_second_sweep_ends_at_the_code_nearest_the_chosen(chosen, codes):
    assert characterise.drift_codes(chosen) == codes


def test_drift_reads_the_last_code_of_the_second_sweep():
    swept = 7.5e9 + 20e6 * (np.array(characterise.COARSE_SWEEP) - 32)
    relative = np.array([-10, -20, -30, -40]) * 1e-6
    warm = (swept * (1 + relative * 20))[:2]
    found = characterise.drift(swept, np.full(4, 0.6), 0.6, warm, np.full(2, 0.6), 0.6, 0.3e9, 20)
    assert found == pytest.approx(-20e-6, rel=1e-6)


def test_drift_of_mismatched_sweeps_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.drift(np.ones(4), np.ones(4), 0.6, np.ones(3), np.ones(2), 0.6, 0.3e9, 20)
    with pytest.raises(characterise.CharacteriseError):
        characterise.drift(np.ones(4), np.ones(4), 0.6, np.ones(4), np.ones(4), 0.6, 0.3e9, 0)
    with pytest.raises(characterise.CharacteriseError):
        characterise.drift(np.ones(4), np.ones(4), 0.6, [], [], 0.6, 0.3e9, 20)


# ----------------------------------------------------------------------------
# Divider release
# ----------------------------------------------------------------------------

def chain(release, first, names="v(RST) v(CK) v(DIV)"):
    """A stand-in for the divider's chain deck: reset falls at RELEASE, the
    clock runs at 3.75 GHz and the divided output first rises at FIRST."""
    return f"""stand-in chain
VRS RST 0 pwl(0 1.2 {release:.4g} 1.2 {release + 40e-12:.4g} 0)
VCK CK 0 pulse(0 1.2 0.1n 20p 20p 113p 267p)
VDV DIV 0 pulse(0 1.2 {first - 10e-12:.4g} 20p 20p 2n 4n)
.tran 2p 22n 0 2p
.control
set wr_singlescale
run
wrdata chain.txt {names}
.endc
.end
"""


@pytest.mark.parametrize("release, first", [(6.05e-9, 8.1e-9), (5e-9, 9.2e-9)])
def test_release_time_from_the_chain_deck(tmp_path, monkeypatch, release, first):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setattr(characterise.divider, "chain_deck", lambda folder, vdd:
                        chain(release, first))
    found = characterise.release_time(tmp_path, 1.2)
    # mid crossings: the reset's half way down its ramp
    assert found == pytest.approx(first - release - 20e-12, abs=3e-12)


def test_release_time_without_a_divided_column_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise.divider, "chain_deck", lambda folder, vdd:
                        chain(6.05e-9, 8.1e-9, "v(RST) v(CK)"))
    with pytest.raises(characterise.CharacteriseError):
        characterise.release_time(tmp_path, 1.2)


# ----------------------------------------------------------------------------
# Printed fit
# ----------------------------------------------------------------------------

def test_fit_lines_name_every_key_first():
    fit = {key: float(index) for index, key in enumerate(characterise.FIT_KEYS)} | {"ki": 83}
    stream = io.StringIO()
    characterise.print_fit(fit, stream)
    lines = [line for line in stream.getvalue().splitlines() if not line.startswith("#")]
    assert [line.split(" = ")[0] for line in lines] == characterise.FIT_KEYS + ["ki"]
    assert lines[3] == "fit_coarse_step_mhz = 3"


@pytest.mark.parametrize("value", [None, np.nan])
def test_fit_with_a_missing_key_fails(value):
    fit = {key: 1.0 for key in characterise.FIT_KEYS}
    if value is None:
        del fit["fit_push_mhz_per_v"]
    else:
        fit["fit_push_mhz_per_v"] = value
    with pytest.raises(characterise.CharacteriseError):
        characterise.print_fit(fit, io.StringIO())
