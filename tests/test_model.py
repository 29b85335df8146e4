# ----------------------------------------------------------------------------
# test_model.py    Known answers of the DCO fit and loop model
# ----------------------------------------------------------------------------
import csv

import numpy as np
import pytest

import fit
import loop_model
import spice

KNOWN = {
    "f_base":      6.812e9,
    "coarse_step": 19.7e6,
    "lsb_step":    0.93e6,
    "msb_step":    3.61e6,
    "kv":          0.41e9,
    "kv2":         -0.12e9,
}


def synthetic_table(parameters=KNOWN, levels=(0.3, 0.45, 0.6, 0.75, 0.9)):
    coarse, fine, vctrl = np.meshgrid([0, 16, 31, 32, 33, 48, 63], np.arange(0, 128, 5),
                                      levels, indexing="ij")
    coarse, fine, vctrl = coarse.ravel(), fine.ravel(), vctrl.ravel()
    freq = fit.frequency(parameters, coarse, fine, vctrl)
    freq = freq + 2e3 * np.where(np.arange(freq.size) % 2, 1.0, -1.0)
    return {"coarse": coarse, "fine": fine, "vctrl": vctrl, "freq_hz": freq}


def write_table(path, table, columns=fit.COLUMNS):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in zip(*(table[name] for name in fit.COLUMNS)):
            writer.writerow([f"{value:.12g}" for value in row])
    return path


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_fit_returns_known_parameters(tmp_path):
    path = write_table(tmp_path / "codes.csv", synthetic_table())
    found = fit.fit(fit.read_table(path))
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name
    assert found["residual_rms_hz"] < 3e3


def test_dco_bench_table(tmp_path):
    table = synthetic_table()
    path = tmp_path / "dco_codes.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kind", "coarse", "fine", "vctrl", "f_ghz"])
        writer.writerow(["startup", 32, 64, 0.6, 5.0])
        for row in zip(table["coarse"], table["fine"], table["vctrl"], table["freq_hz"]):
            writer.writerow(["fine", *row[:3], f"{row[3] / 1e9:.12g}"])
    found = fit.fit(fit.read_table(path))
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name


def test_fit_without_quadratic_levels():
    parameters = dict(KNOWN, kv2=0.0)
    found = fit.fit(synthetic_table(parameters, levels=(0.45, 0.75)))
    assert found["kv2"] == 0.0
    assert found["kv"] == pytest.approx(KNOWN["kv"], rel=1e-3)
    assert found["lsb_step"] == pytest.approx(KNOWN["lsb_step"], rel=1e-3)


def test_fit_tells_lsb_from_msb():
    swapped = dict(KNOWN, lsb_step=KNOWN["msb_step"], msb_step=KNOWN["lsb_step"])
    found = fit.fit(synthetic_table(swapped))
    assert found["lsb_step"] == pytest.approx(KNOWN["msb_step"], rel=1e-3)
    assert found["msb_step"] == pytest.approx(KNOWN["lsb_step"], rel=1e-3)


def test_missing_table_raises(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path / "none.csv")


def test_missing_column_raises(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text("coarse,fine,freq_hz\n32,64,7.5e9\n")
    with pytest.raises(fit.FitError):
        fit.read_table(path)


def test_garbled_value_raises(tmp_path):
    path = write_table(tmp_path / "codes.csv", synthetic_table())
    text = path.read_text().splitlines()
    text[5] = text[5].replace(",", ",x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(fit.FitError):
        fit.read_table(path)


@pytest.mark.parametrize("column, value", [("coarse", 64), ("fine", 3.5), ("vctrl", 600.0),
                                           ("freq_hz", 7.5), ("freq_hz", np.nan)])
def test_value_out_of_range_raises(column, value):
    table = synthetic_table()
    table[column] = table[column].astype(float)
    table[column][3] = value
    with pytest.raises(fit.FitError):
        fit.fit(table)


def test_table_without_fine_sweep_raises():
    table = synthetic_table()
    for keep in (table["fine"] == 65, table["fine"] < 0):
        with pytest.raises(fit.FitError):
            fit.fit({name: column[keep] for name, column in table.items()})


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

def test_integral_gain():
    assert loop_model.integral_gain(0.9e6) == 55
    assert loop_model.integral_gain(1.8e6) == 27
    with pytest.raises(loop_model.LoopError):
        loop_model.integral_gain(-0.9e6)


@pytest.mark.parametrize("offset", [30e-12, -30e-12])
def test_phase_error_sign_and_size(offset):
    time = np.linspace(0, 40e-9, 4001)
    rate = 250e6 * 1.001
    phase = (time - 2e-9 - offset) * rate
    edges = 2e-9 + 4e-9 * np.arange(9)
    errors = loop_model.phase_error(time, phase, edges)
    expected = offset - (edges - 2e-9) * (1 - 1 / 1.001)
    expected = expected - np.round(expected * rate) / rate
    assert errors == pytest.approx(expected, abs=1e-15)
    assert np.sign(errors[0]) == np.sign(offset)


def test_phase_error_garbled_raises():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(loop_model.LoopError):
        loop_model.phase_error(time, np.full(time.size, np.nan), [2e-9])
    with pytest.raises(loop_model.LoopError):
        loop_model.phase_error(time, time * 250e6, [50e-9])
    with pytest.raises(loop_model.LoopError):
        loop_model.phase_error(time[:-1], time * 250e6, [2e-9])


def test_distinct_times():
    columns = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "PHASE": np.array([0.0, 0.5, 0.6, 0.9])}
    kept = loop_model.distinct_times(columns)
    assert list(kept["time"]) == [0.0, 1.0, 2.0]
    assert list(kept["PHASE"]) == [0.0, 0.6, 0.9]
    with pytest.raises(loop_model.LoopError):
        loop_model.distinct_times({"time": np.array([0.0, 2.0, 1.0])})


def test_settle_time():
    edges = np.arange(10.0)
    errors = np.array([50, 30, -12, 9, 11, 5, -4, 3, 2, 1]) * 1e-12
    assert loop_model.settle_time(edges, errors) == 5.0
    assert loop_model.settle_time(edges, errors[::-1]) != loop_model.settle_time(edges, errors)
    assert np.isnan(loop_model.settle_time(edges, np.append(errors[:-1], 20e-12)))


# ----------------------------------------------------------------------------
# DCO in ngspice
# ----------------------------------------------------------------------------

def dco_deck(osdi, vctrl, fine, parameters="", enable="1.2", reset="0", supply=1.2,
             stop="100n", measures=None):
    """The model DCO with its codes, VCTRL, enable, divider reset and supply
    from sources, and MEASURES in place of the edge and phase reads."""
    levels = [0.0] * 5 + [1.2]
    levels += [1.2 if bit < fine % 4 else 0.0 for bit in range(3)]
    levels += [1.2 if bit < fine // 4 else 0.0 for bit in range(31)]
    nodes = [f"C{index}" for index in range(len(levels))]
    if measures is None:
        measures = ["meas tran first when v(divp)=0.6 rise=2",
                    "meas tran last when v(divp)=0.6 rise=22",
                    "meas tran phase find v(phase) at=100n"]
    lines = ["dco model check", ".control", f"pre_osdi {osdi}", ".endc"]
    lines += [f"V{node} {node} 0 {level}" for node, level in zip(nodes, levels)]
    lines += [f"VC VC 0 {vctrl}", f"VE EN 0 {enable}", f"VR RST 0 {reset}", f"VS SUP 0 {supply}",
              f"N1 VC EN {' '.join(nodes)} PHASE DIVP DIVN RST SUP dco",
              f".model dco dco_model {parameters}", f".tran 10p {stop} 0 10p",
              ".options method=trap", ".control", "run", *measures, ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("vctrl, fine, expected", [
    (0.6, 64, 7.5e9),
    (0.7, 64, 7.5e9 + 39e6),
    (0.6, 65, 7.5e9 + 0.9e6),
    (0.6, 68, 7.5e9 + 3.5e6),
])
def test_dco_frequency(tmp_path, vctrl, fine, expected):
    osdi = loop_model.build(("dco",), tmp_path)["dco"]
    log = spice.run(dco_deck(osdi, vctrl, fine), tmp_path, "dco")
    found = spice.measures(log)
    divided = 20 / (found["last"] - found["first"])
    assert divided * 30 == pytest.approx(expected, abs=50e3)
    assert found["phase"] == pytest.approx(100e-9 * expected / 30, rel=1e-4)


@pytest.mark.parametrize("vctrl, expected", [(0.65, 7.5e9 + 10e6), (0.6, 7.5e9 + 10e6 - 19.5e6)])
def test_dco_pushing_with_vctrl_on_vmid_or_held(tmp_path, vctrl, expected):
    osdi = loop_model.build(("dco",), tmp_path)["dco"]
    deck = dco_deck(osdi, vctrl, 64, "push=100e6 vmid_per_vdd=0.5", supply=1.3)
    found = spice.measures(spice.run(deck, tmp_path, "push"))
    assert found["phase"] == pytest.approx(100e-9 * expected / 30, rel=1e-5)


ENABLE_TWICE = "PWL(0 0 10n 0 10.01n 1.2 30n 1.2 30.01n 0 40n 0 40.01n 1.2)"


def creep_phase(span, frequency=7.5e9, offset=750e6, tau=20e-9):
    """Divided cycles over SPAN after an enable rise, with a start-up offset."""
    return (frequency * span + offset * tau * (1 - np.exp(-span / tau))) / 30


def test_dco_startup_offset_after_each_enable_rise(tmp_path):
    osdi = loop_model.build(("dco",), tmp_path)["dco"]
    measures = [f"meas tran at{time} find v(phase) at={time}n" for time in (35, 40, 60)]
    deck = dco_deck(osdi, 0.6, 64, "startup_mhz=750 startup_ns=20", enable=ENABLE_TWICE,
                    measures=measures)
    found = spice.measures(spice.run(deck, tmp_path, "startup"))
    # enabled for 20 ns between mid crossings, then off until 40 ns
    first = creep_phase(20e-9)
    assert found["at35"] == pytest.approx(first, abs=1e-3)
    # a time constant of 10 ns would read 0.1 cycles less
    assert found["at35"] - creep_phase(20e-9, offset=0) == pytest.approx(0.316, abs=1e-3)
    assert found["at40"] == pytest.approx(found["at35"], abs=1e-5)
    assert found["at60"] - found["at40"] == pytest.approx(creep_phase(19.995e-9), abs=1e-3)


@pytest.mark.parametrize("release", [2e-9, 3.1e-9])
def test_dco_divider_reset_and_release(tmp_path, release):
    osdi = loop_model.build(("dco",), tmp_path)["dco"]
    measures = ["meas tran first when v(divp)=0.6 rise=1",
                "meas tran second when v(divp)=0.6 rise=2",
                "meas tran held find v(divp) at=15n",
                "meas tran fall when v(divp)=0.6 fall=1"]
    deck = dco_deck(osdi, 0.6, 64, f"release_delay={release:g}",
                    reset="PWL(0 1.2 20n 1.2 20.02n 0)", stop="40n", measures=measures)
    found = spice.measures(spice.run(deck, tmp_path, "reset"))
    # the reset's mid crossing is at 20.01 ns
    assert found["first"] == pytest.approx(20.01e-9 + release, abs=3e-12)
    assert found["second"] - found["first"] == pytest.approx(4e-9, abs=1e-12)
    assert found["held"] < 0.01
    assert found["fall"] > found["first"]


# ----------------------------------------------------------------------------
# Detector and pump in ngspice
# ----------------------------------------------------------------------------

def detector_deck(osdi, offset):
    divided = 1.985e-9 + offset
    return "\n".join([
        "detector model check", ".control", f"pre_osdi {osdi}", ".endc",
        ".model pump pfd_pump", ".model bang bb_sampler",
        "VR REF 0 PULSE(0 1.2 1.985n 30p 30p 1.97n 4n)",
        f"VD DIV 0 PULSE(0 1.2 {divided * 1e9:.6f}n 30p 30p 1.97n 4n)",
        "VE EN 0 1.2", "VM MID 0 0.6",
        "CO OUT 0 1p", "RO OUT MID 1g",
        "N1 REF DIV EN OUT pump", "N2 REF DIV LATEST EARLIER bang",
        ".tran 1p 20n 0 2p", ".options method=trap",
        ".control", "run",
        "meas tran before find v(out) at=9n", "meas tran after find v(out) at=13n",
        "meas tran latest find v(latest) at=15n", "meas tran earlier find v(earlier) at=15n",
        ".endc", ".end", ""])


@pytest.mark.parametrize("offset", [20e-12, -20e-12, 2e-12, -2e-12])
def test_detector_sign_and_charge(tmp_path, offset):
    osdi = loop_model.build(("pfd_pump",), tmp_path)["pfd_pump"]
    found = spice.measures(spice.run(detector_deck(osdi, offset), tmp_path, "detector"))
    charge = (found["after"] - found["before"]) * 1e-12
    assert charge == pytest.approx(300e-6 * offset, rel=0.15)
    early = offset < 0
    assert (found["latest"] > 0.6) == early
    assert (found["earlier"] > 0.6) == early
