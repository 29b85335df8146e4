# ----------------------------------------------------------------------------
# test_dco.py    Known answers for the DCO bench's code table
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import dco
import measure


def table(fine_steps=None, coarse_step=20.0, fine_span=100.0, kv=(7.4, 7.634)):
    """Synthetic code table in the bench's row format (frequencies in GHz)."""
    if fine_steps is None:
        fine_steps = np.full(127, 0.8)
    rows = [{"kind": "startup", "coarse": 32, "fine": 64, "vctrl": 0.6, "f_ghz": 7.5}]
    rows.append({"kind": "kv", "coarse": 32, "fine": 64, "vctrl": 0.3, "vctrl_v": 0.3,
                 "f_ghz": kv[0]})
    rows.append({"kind": "kv", "coarse": 32, "fine": 64, "vctrl": 0.9, "vctrl_v": 0.9,
                 "f_ghz": kv[1]})
    fine = 7450.0 + np.concatenate(([0.0], np.cumsum(fine_steps)))
    for code, f in enumerate(fine):
        rows.append({"kind": "fine", "coarse": 32, "fine": code, "vctrl": 0.6, "f_ghz": f / 1e3})
    for coarse in range(64):
        low = 6900.0 + coarse_step * coarse
        rows.append({"kind": "coarse", "coarse": coarse, "fine": 0, "vctrl": 0.6, "f_ghz": low / 1e3})
        rows.append({"kind": "coarse", "coarse": coarse, "fine": 127, "vctrl": 0.6,
                     "f_ghz": (low + fine_span) / 1e3})
    return rows


def sine(f_hz=7.5e9, stop=4e-9, step=2.6667e-12, offset=0.0, amplitude=0.5):
    time = np.arange(0.0, stop, step)
    value = amplitude * np.sin(2 * np.pi * f_hz * time) + offset
    return {"time": time, "p": value / 2, "n": -value / 2}


def test_uniform_table_gives_its_own_steps_range_and_gain():
    result = dco.figures(table())
    assert result["fine_step_min_mhz"] == pytest.approx(0.8)
    assert result["fine_step_max_mhz"] == pytest.approx(0.8)
    assert result["fine_reversals"] == 0
    assert result["f_low_ghz"] == pytest.approx(6.9)
    assert result["f_high_ghz"] == pytest.approx(6.9 + (63 * 20 + 100) / 1e3)
    # 100 MHz span over a 20 MHz step overlaps the next band by 80 MHz
    assert result["overlap_min_pct"] == pytest.approx(400.0)
    assert result["kv_ghz_per_v"] == pytest.approx(0.39)
    assert result["coarse_step_mhz"] == pytest.approx(20.0)
    assert result["f_mid_ghz"] == pytest.approx(7.45 + 64 * 0.8e-3)


def test_a_reversal_is_counted_and_signed_wherever_it_sits():
    for index in (3, 100):
        steps = np.full(127, 0.8)
        steps[index] = -0.2
        result = dco.figures(table(steps))
        assert result["fine_reversals"] == 1
        assert result["fine_step_min_mhz"] == pytest.approx(-0.2)


def test_largest_step_is_found_in_either_order():
    for order in (1, -1):
        steps = np.linspace(0.6, 2.4, 127)[::order]
        result = dco.figures(table(steps))
        assert result["fine_step_max_mhz"] == pytest.approx(2.4)
        assert result["fine_step_min_mhz"] == pytest.approx(0.6)


def test_negative_gain_keeps_its_sign():
    assert dco.figures(table(kv=(7.6, 7.4)))["kv_ghz_per_v"] == pytest.approx(-1 / 3)


def test_drift_margin_counts_band_error_and_lock_margin():
    result = dco.figures(table())
    side = 63 * 0.8
    assert result["drift_margin_mhz"] == pytest.approx(side - (10 + 0.46) - 4 * 0.8)
    assert result["band_error_mhz"] == pytest.approx(10.46)
    assert result["lock_margin_mhz"] == pytest.approx(3.2)


def test_fine_range_is_split_at_mid_code_on_the_right_sides():
    steps = np.concatenate((np.full(64, 1.0), np.full(63, 2.0)))
    result = dco.figures(table(steps))
    assert result["fine_below_mid_mhz"] == pytest.approx(64.0)
    assert result["fine_above_mid_mhz"] == pytest.approx(126.0)
    assert result["drift_margin_mhz"] == pytest.approx(64.0 - 10.46 - 4 * 2.0)
    result = dco.figures(table(steps[::-1]))
    assert result["fine_below_mid_mhz"] == pytest.approx(127.0)
    assert result["fine_above_mid_mhz"] == pytest.approx(63.0)


def test_missing_fine_code_fails():
    rows = [r for r in table() if not (r["kind"] == "fine" and r["fine"] == 77)]
    with pytest.raises(measure.MeasurementError):
        dco.figures(rows)


def test_missing_band_end_fails():
    rows = [r for r in table() if not (r["kind"] == "coarse" and r["coarse"] == 5 and r["fine"] == 127)]
    with pytest.raises(measure.MeasurementError):
        dco.figures(rows)


def test_code_levels_count_capacitance_removed():
    levels = dco.code_levels(5, 6)
    assert [levels[f"COARSE{k}"] for k in range(6)] == [1, 0, 1, 0, 0, 0]
    assert [levels[f"FINE_LSB{k}"] for k in range(3)] == [1, 1, 0]
    assert sum(levels[f"FINE_MSB{k}"] for k in range(31)) == 1
    assert sum(dco.code_levels(63, 127).values()) == 6 + 3 + 31
    with pytest.raises(ValueError):
        dco.code_levels(64, 0)


def test_schedule_changes_one_coarse_group_at_a_time():
    coarse = [i["coarse"] for i in dco.schedule() if i["kind"] == "coarse"]
    changes = [a ^ b for a, b in zip(coarse[:-1], coarse[1:]) if a != b]
    assert sorted(set(coarse)) == list(range(64))
    assert all(bin(change).count("1") == 1 for change in changes)


def test_step_cost_is_read_from_the_log_and_a_bare_log_fails():
    log = "Accepted timepoints = 2000\nTransient analysis time = 8.0\n"
    assert dco.step_ms(log) == pytest.approx(4.0)
    with pytest.raises(dco.spice.SimulationError):
        dco.step_ms("no timing here")


def test_repeat_error_compares_the_coarse_read_of_fine_zero_with_the_sweep():
    for shift in (0.3, -0.3):
        rows = [dict(row, f_ghz=row["f_ghz"] + shift / 1e3)
                if (row["kind"], row["coarse"], row["fine"]) == ("coarse", 32, 0) else row
                for row in table()]
        low = 6.9 + 32 * 0.02
        assert dco.figures(rows)["repeat_error_mhz"] == \
            pytest.approx(abs(low * 1e3 + shift - 7450.0))


def test_settle_error_keeps_its_sign_and_needs_one_read_of_a_swept_code():
    early = {"kind": "settle", "coarse": 32, "fine": 64, "vctrl": 0.6, "f_ghz": 7.5008}
    late = dict(early, f_ghz=7.5016)
    fine_64 = 7.45 + 64 * 0.8e-3
    assert dco.figures(table() + [early])["settle_error_mhz"] == \
        pytest.approx((fine_64 - 7.5008) * 1e3)
    assert dco.figures(table() + [late])["settle_error_mhz"] == \
        pytest.approx((fine_64 - 7.5016) * 1e3)
    with pytest.raises(measure.MeasurementError):
        dco.figures(table() + [early, late])
    with pytest.raises(measure.MeasurementError):
        dco.figures(table() + [dict(early, coarse=31)])


def test_fine_sweep_must_hold_one_coarse_code():
    rows = table()
    rows[5] = dict(rows[5], coarse=31)
    with pytest.raises(measure.MeasurementError):
        dco.figures(rows)


def test_coarse_sweep_jumps_the_fine_code_once_and_covers_both_ends():
    coarse = [i for i in dco.schedule() if i["kind"] == "coarse"]
    fine = [i["fine"] for i in coarse]
    assert fine == [0] * 64 + [127] * 64
    for end in (0, 127):
        assert sorted(i["coarse"] for i in coarse if i["fine"] == end) == list(range(64))
    assert coarse[64]["settle"] == dco.JUMP_SETTLE_NS


def test_coarse_sweep_follows_the_fine_sweep_after_the_jump_settle():
    intervals = dco.schedule()
    coarse = [n for n, i in enumerate(intervals) if i["kind"] == "coarse"]
    before, first = intervals[coarse[0] - 1], intervals[coarse[0]]
    assert (before["kind"], before["coarse"], before["fine"]) == ("fine", 32, 127)
    assert (first["coarse"], first["fine"], first["settle"]) == (0, 0, dco.FINE_JUMP_SETTLE_NS)
    assert coarse == list(range(coarse[0], coarse[0] + 128))
    assert all(intervals[n]["settle"] in (dco.COARSE_SETTLE_NS, dco.JUMP_SETTLE_NS)
               for n in coarse[1:])


def test_schedule_reads_the_wrap_again_a_window_later():
    intervals = dco.schedule()
    settle = [i for i in intervals if i["kind"] == "settle"]
    before = intervals[intervals.index(settle[0]) - 1]
    assert [i["fine"] for i in settle] == [64]
    assert (before["kind"], before["fine"], before["coarse"]) == ("fine", 64, settle[0]["coarse"])
    assert before["settle"] == dco.FINE_SETTLE_NS and settle[0]["settle"] == 0.0
    assert [i["fine"] for i in intervals if i["kind"] == "fine"] == list(range(128))


def test_frequency_of_a_known_sine_in_each_window():
    columns = sine()
    found = dco.frequencies(columns, [(0.2e-9, 1.0e-9), (1.5e-9, 3.9e-9)])
    assert found == pytest.approx([7.5e9, 7.5e9], rel=2e-6)


def test_frequency_resolves_a_step_of_half_a_megahertz():
    # two sines 0.5 MHz apart, each in its own 0.7 ns window
    first = dco.frequencies(sine(7.5e9), [(0.5e-9, 1.2e-9)])[0]
    second = dco.frequencies(sine(7.5005e9), [(0.5e-9, 1.2e-9)])[0]
    assert second - first == pytest.approx(0.5e6, abs=0.02e6)


def test_frequency_ignores_a_duty_error():
    columns = sine(offset=0.2)
    found = dco.frequencies(columns, [(0.3e-9, 3.5e-9)])[0]
    assert found == pytest.approx(7.5e9, rel=2e-6)


def test_frequency_is_not_doubled_or_halved():
    for f_hz in (3.75e9, 7.5e9):
        found = dco.frequencies(sine(f_hz), [(0.3e-9, 3.5e-9)])[0]
        assert found == pytest.approx(f_hz, rel=1e-5)


def test_frequency_fails_on_a_missing_column_a_gap_or_garbage():
    columns = sine()
    with pytest.raises(measure.MeasurementError):
        dco.frequencies({"time": columns["time"], "p": columns["p"]}, [(0, 1e-9)])
    with pytest.raises(measure.MeasurementError):
        dco.frequencies(columns, [(5e-9, 6e-9)])
    broken = dict(columns, p=np.where(columns["time"] > 1e-9, np.nan, columns["p"]))
    with pytest.raises(measure.MeasurementError):
        dco.frequencies(broken, [(0.2e-9, 0.9e-9)])


def test_repeated_time_point_is_dropped_and_backward_time_still_fails():
    columns = sine()
    repeated = {key: np.insert(value, 700, value[700]) for key, value in columns.items()}
    with pytest.raises(measure.MeasurementError):
        dco.frequencies(repeated, [(0.3e-9, 3.5e-9)])
    cleaned = dco.distinct_times(repeated)
    assert cleaned["time"].size == columns["time"].size
    assert dco.frequencies(cleaned, [(0.3e-9, 3.5e-9)])[0] == pytest.approx(7.5e9, rel=2e-6)
    backward = dict(columns, time=columns["time"].copy())
    backward["time"][700] = backward["time"][698]
    with pytest.raises(measure.MeasurementError):
        dco.frequencies(dco.distinct_times(backward), [(0.3e-9, 3.5e-9)])


def test_code_steps_place_windows_after_each_settle():
    sources, windows = dco.code_steps([(32, 64), (33, 64), (33, 65)], [2.0, 0.5, 0.5], 1.0,
                                      start=1.0, vdd=1.2)
    assert np.ravel(windows) == pytest.approx([3e-9, 4e-9, 4.5e-9, 5.5e-9, 6e-9, 7e-9])
    coarse0 = next(line for line in sources if line.startswith("VCOARSE0 "))
    # coarse bit 0 rises at the second code, 4 ns in
    assert "4.0000n 0 4.0500n 1.2" in coarse0
    assert not any(line.startswith("VVCTRL") for line in sources)
    sources, _ = dco.code_steps([(32, 64, 0.45), (32, 64, 0.75)], 1.0, 1.0, vdd=1.2)
    assert any(line.startswith("VVCTRL") for line in sources)
    with pytest.raises(ValueError):
        dco.code_steps([], 1.0, 1.0, vdd=1.2)
    with pytest.raises(ValueError):
        dco.code_steps([(32, 64)], 1.0, 0.0, vdd=1.2)


def test_amplitude_and_startup_from_a_growing_envelope():
    time = np.arange(0.0, 30e-9, 2.6667e-12)
    grow = np.clip(np.exp((time - 10.5e-9) / 1e-9), 0, 1.0)
    value = grow * np.sin(2 * np.pi * 7.5e9 * time)
    columns = {"time": time, "p": value / 2, "n": -value / 2,
               "tail": np.where(time < 25e-9, 0.1, 0.35), "idd": np.full(time.size, -1.5e-3)}
    result = dco.startup_figures(columns, (25e-9, 30e-9))
    assert result["amplitude_v"] == pytest.approx(1.0, rel=3e-3)
    # 90% of the amplitude is reached 0.105 ns before the envelope tops out
    assert result["startup_ns"] == pytest.approx(10.5 - 0.105 - 0.525, abs=0.07)
    # the NMOS tail node, read inside the window only
    assert result["tail_vds_v"] == pytest.approx(0.35)
    assert result["core_ma"] == pytest.approx(1.5)


def test_startup_counts_from_the_given_enable_time():
    time = np.arange(0.0, 30e-9, 2.6667e-12)
    grow = np.clip(np.exp((time - 10.5e-9) / 1e-9), 0, 1.0)
    value = grow * np.sin(2 * np.pi * 7.5e9 * time)
    columns = {"time": time, "p": value / 2, "n": -value / 2,
               "tail": np.full(time.size, 0.3), "idd": np.full(time.size, -1e-3)}
    early = dco.startup_figures(columns, (25e-9, 30e-9), enable_ns=0.0)["startup_ns"]
    late = dco.startup_figures(columns, (25e-9, 30e-9), enable_ns=2.0)["startup_ns"]
    assert early - late == pytest.approx(2.0)


def test_creep_compares_the_start_window_with_fine_code_64():
    rows = table()
    rows[0] = dict(rows[0], f_ghz=(7450.0 + 64 * 0.8 + 1.5) / 1e3)
    assert dco.figures(rows)["creep_mhz"] == pytest.approx(1.5)
    rows[0] = dict(rows[0], f_ghz=(7450.0 + 64 * 0.8 - 0.7) / 1e3)
    assert dco.figures(rows)["creep_mhz"] == pytest.approx(-0.7)
    with pytest.raises(measure.MeasurementError):
        dco.figures([dict(rows[0], fine=60)] + rows[1:])


def test_unsettled_amplitude_fails():
    time = np.arange(0.0, 30e-9, 2.6667e-12)
    value = (time / 30e-9) * np.sin(2 * np.pi * 7.5e9 * time)
    columns = {"time": time, "p": value / 2, "n": -value / 2,
               "tail": np.zeros(time.size), "idd": np.zeros(time.size)}
    with pytest.raises(measure.MeasurementError):
        dco.startup_figures(columns, (25e-9, 30e-9))


def test_gain_divides_by_the_measured_vctrl():
    rows = table()
    kv = [r for r in rows if r["kind"] == "kv"]
    kv[0].update(vctrl=0.45, vctrl_v=0.5)
    kv[1].update(vctrl=0.75, vctrl_v=0.7)
    assert dco.figures(rows)["kv_ghz_per_v"] == pytest.approx(0.234 / 0.2)
    kv[1]["vctrl_v"] = 0.51
    with pytest.raises(measure.MeasurementError):
        dco.figures(rows)
    del kv[1]["vctrl_v"]
    with pytest.raises(measure.MeasurementError):
        dco.figures(rows)


def steps(reference=(7.5, 0.9, 0.6), tail=(7.503, 0.8, 0.6), supply=(7.4994, 0.91, 0.615)):
    """am_ref, am and push rows as (f_ghz, amplitude_v, vmid_v)."""
    rows = []
    for kind, (f, amplitude, vmid), tail0, offset in (
            ("am_ref", reference, 1, 0.0), ("am", tail, 0, 0.0), ("push", supply, 1, 0.03)):
        rows.append({"kind": kind, "coarse": 32, "fine": 64, "vctrl": 0.6, "tail0": tail0,
                     "supply": offset, "f_ghz": f, "amplitude_v": amplitude, "vmid_v": vmid,
                     "vctrl_v": 0.6})
    return rows


def test_amplitude_slope_and_pushing_of_known_steps():
    result = dco.step_figures(steps(), 0.39)
    # 3 MHz up for 0.1 V less amplitude
    assert result["am_fm_mhz_per_v"] == pytest.approx(-30.0)
    assert result["am_step_v"] == pytest.approx(-0.1)
    # 0.6 MHz down for 30 mV, and VMID's 15 mV at 0.39 GHz/V adds 5.85 MHz
    assert result["pushing_mhz_per_v"] == pytest.approx(-20.0)
    assert result["pushing_vmid_mhz_per_v"] == pytest.approx((5.85 - 0.6) / 0.03)
    assert result["vmid_per_vdd"] == pytest.approx(0.5)
    assert result["amplitude_per_vdd"] == pytest.approx(0.01 / 0.03)


def test_amplitude_slope_keeps_its_sign_either_way():
    rising = dco.step_figures(steps(tail=(7.497, 0.8, 0.6)), 0.39)["am_fm_mhz_per_v"]
    falling = dco.step_figures(steps(reference=(7.497, 0.8, 0.6), tail=(7.5, 0.9, 0.6)),
                               0.39)["am_fm_mhz_per_v"]
    assert rising == pytest.approx(30.0)
    assert falling == pytest.approx(30.0)


def test_step_figures_need_every_row_and_a_real_step():
    assert dco.step_figures(table(), 0.39) == {}
    rows = steps()
    with pytest.raises(measure.MeasurementError):
        dco.step_figures(rows[:2], 0.39)
    with pytest.raises(measure.MeasurementError):
        dco.step_figures(rows + [dict(rows[2])], 0.39)
    small = steps(tail=(7.5001, 0.895, 0.6))
    with pytest.raises(measure.MeasurementError):
        dco.step_figures(small, 0.39)
    garbled = steps()
    garbled[1]["amplitude_v"] = float("nan")
    with pytest.raises(measure.MeasurementError):
        dco.step_figures(garbled, 0.39)
    moved = steps()
    moved[2]["tail0"] = 0
    with pytest.raises(measure.MeasurementError):
        dco.step_figures(moved, 0.39)
    recoded = steps()
    recoded[1]["fine"] = 65
    with pytest.raises(measure.MeasurementError):
        dco.step_figures(recoded, 0.39)


def test_figures_carry_the_step_figures():
    result = dco.figures(table() + steps())
    assert result["am_fm_mhz_per_v"] == pytest.approx(-30.0)
    assert result["pushing_vmid_mhz_per_v"] == pytest.approx((0.39 * 15 - 0.6) / 0.03)


def test_trim_sources_step_the_tail_and_both_supplies():
    intervals = [{"kind": "a"}, {"kind": "b", "tail0": 0}, {"kind": "c", "supply": 0.03}]
    lines = dco.trim_sources(intervals, [0.0, 10.0, 20.0], vdd=1.2)
    assert lines["VTAIL0"] == "VTAIL0 TAIL0 0 PWL(0 1.2 10.0000n 1.2 10.0500n 0 20.0000n 0 20.0500n 1.2)"
    assert lines["VDD"] == "VDD VDD 0 PWL(0 1.2 20.0000n 1.2 20.5000n 1.23)"
    assert lines["VDDC"].startswith("VDDC VDDC 0 PWL(0 1.2 20.0000n 1.2 20.5000n 1.23)")
    with pytest.raises(ValueError):
        dco.trim_sources(intervals, [0.0, 10.0], vdd=1.2)
    with pytest.raises(ValueError):
        dco.trim_sources([{"tail0": 2}], [0.0], vdd=1.2)


def test_window_means_read_amplitude_and_vctrl_in_each_window():
    time = np.arange(0.0, 4e-9, 2.6667e-12)
    amplitude = np.where(time < 2e-9, 0.5, 0.8)
    value = amplitude * np.sin(2 * np.pi * 7.5e9 * time)
    columns = {"time": time, "p": value / 2, "n": -value / 2,
               "vctrl": np.where(time < 2e-9, 0.45, 0.75), "vmid": np.full(time.size, 0.6)}
    first, second = dco.window_means(columns, [(0.3e-9, 1.8e-9), (2.2e-9, 3.8e-9)])
    assert first["amplitude_v"] == pytest.approx(0.5, rel=2e-3)
    assert second["amplitude_v"] == pytest.approx(0.8, rel=2e-3)
    assert (first["vctrl_v"], second["vctrl_v"]) == pytest.approx((0.45, 0.75))
    assert second["vmid_v"] == pytest.approx(0.6)
    with pytest.raises(measure.MeasurementError):
        dco.window_means({key: columns[key] for key in ("time", "p", "n", "vctrl")},
                         [(0.3e-9, 1.8e-9)])
    with pytest.raises(measure.MeasurementError):
        dco.window_means(columns, [(5e-9, 6e-9)])


def test_schedule_ends_with_the_steps_and_the_gain_reads():
    intervals = dco.schedule()
    tail = [(i["kind"], i["tail0"], i["supply"]) for i in intervals[-5:]]
    assert tail == [("am_ref", 1, 0.0), ("am", 0, 0.0), ("push", 1, dco.PUSH_DELTA_V),
                    ("kv", 1, 0.0), ("kv", 1, 0.0)]
    assert all((i["coarse"], i["fine"]) == (32, 64) for i in intervals[-5:])
    assert [i["vctrl"] for i in intervals[-2:]] == pytest.approx([0.45, 0.75])
    assert intervals[-2]["settle"] == dco.PUSH_SETTLE_NS
    assert all(i["kind"] != "kv" for i in intervals[:-2])
