# ----------------------------------------------------------------------------
# test_divider_ring.py    Ring logic and recovery counting of div15_tspc
# ----------------------------------------------------------------------------
# The ring tests run on a boolean model of the eight flops. It models their
# logic on each clock only, not the netlist or its timing.
import numpy as np
import pytest

import divider

STATES = range(2 ** divider.RING_FLOPS)


def review_first_flop(q, reset=False):
    d = divider.bare_ring(q, reset)
    d[0] = int(d[0] and (q[1] or not q[5]))
    return d


def sequence(logic, state, clocks):
    found = [state]
    for _ in range(clocks):
        state = divider.next_state(state, logic)
        found.append(state)
    return found


def settle_counts(logic):
    home = divider.reset_cycle(logic)
    return [divider.clocks_to_cycle(logic, state, home) for state in STATES]


# ----------------------------------------------------------------------------
# Bare ring, known answer
# ----------------------------------------------------------------------------

def test_bare_ring_counts_15_from_reset():
    home = divider.reset_cycle(divider.bare_ring)
    assert len(home) == 15
    assert divider.divided_rises(home) == 1
    assert sequence(divider.bare_ring, 0, 15)[:8] == [0, 1, 3, 7, 15, 31, 63, 127]


def test_bare_ring_has_five_other_cycles():
    loops = divider.cycles(divider.bare_ring)
    others = [loop for loop in loops if 0 not in loop]
    assert sorted((len(loop), divider.divided_rises(loop)) for loop in others) == \
        [(3, 1), (5, 1), (15, 3), (15, 3), (15, 3)]


def test_bare_ring_reaches_its_count_from_132_states():
    counts = settle_counts(divider.bare_ring)
    assert sum(count is not None for count in counts) == 132


# ----------------------------------------------------------------------------
# Corrected ring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("logic", [divider.ring, review_first_flop],
                         ids=["fifth_flop", "first_flop"])
def test_correction_keeps_the_pattern_from_reset(logic):
    assert sequence(logic, 0, 60) == sequence(divider.bare_ring, 0, 60)


@pytest.mark.parametrize("logic", [divider.ring, review_first_flop],
                         ids=["fifth_flop", "first_flop"])
def test_correction_leaves_one_cycle(logic):
    loops = divider.cycles(logic)
    assert len(loops) == 1 and len(loops[0]) == 15 and 0 in loops[0]


def test_every_state_reaches_the_count_within_11_clocks():
    counts = settle_counts(divider.ring)
    assert None not in counts
    assert max(counts) == 11


def test_first_flop_correction_needs_25_clocks():
    counts = settle_counts(review_first_flop)
    assert None not in counts
    assert max(counts) == 25


def test_reset_brings_every_state_to_state_3_in_eight_clocks():
    for state in STATES:
        for _ in range(divider.RING_FLOPS):
            state = divider.next_state(state, divider.ring, reset=True)
        assert state == 3


def test_reset_state_lies_two_clocks_along_the_count():
    assert divider.reset_state() == 3
    assert sequence(divider.ring, 0, 2)[-1] == 3
    _, from_zero = divider.logic_periods(divider.ring, 0, 40)
    _, from_reset = divider.logic_periods(divider.ring, 3, 40)
    assert from_zero[0] == 8 and from_reset[0] == 6
    assert np.diff(from_reset).tolist() == [15, 15]


def test_reset_state_of_a_ring_that_ignores_reset_is_refused():
    with pytest.raises(ValueError):
        divider.reset_state(lambda q, reset: divider.bare_ring(q))


def test_a_15_clock_period_only_comes_on_the_count():
    for state in STATES:
        periods, _ = divider.logic_periods(divider.ring, state, 120)
        first = periods.index(divider.DIVISOR)
        assert set(periods[first:]) == {divider.DIVISOR}


def test_recovery_starts_lie_on_the_five_other_cycles():
    starts = divider.recovery_starts()
    assert sorted(starts) == ["cycle15a", "cycle15b", "cycle15c", "cycle3", "cycle5"]
    for name, state in starts.items():
        loop = next(loop for loop in divider.cycles(divider.bare_ring) if state in loop)
        assert len(loop) == int(name[5:].rstrip("abc"))
        assert 0 not in loop


def test_corrected_logic_settles_from_every_start_in_time():
    for state in divider.recovery_starts().values():
        assert divider.settle_clock(divider.ring, state, divider.RECOVERY_CLOCKS) <= 18
        assert divider.settle_clock(divider.bare_ring, state, divider.RECOVERY_CLOCKS) == \
            divider.RECOVERY_CLOCKS + 1


# ----------------------------------------------------------------------------
# Settled run of periods
# ----------------------------------------------------------------------------

def test_settled_from_finds_the_closing_run():
    assert divider.settled_from([3, 3, 7, 15, 15, 15], 15, 2) == 3
    assert divider.settled_from([15, 15, 3, 15, 15], 15, 2) == 3


@pytest.mark.parametrize("periods", [[15, 15, 3], [3, 3, 15], [30, 30, 30], [7, 8, 7, 8], []],
                         ids=["broken_end", "one_period", "factor_2", "half", "none"])
def test_settled_from_refuses_runs_that_do_not_hold(periods):
    assert divider.settled_from(periods, 15, 2) is None


# ----------------------------------------------------------------------------
# Recovery count on waveforms
# ----------------------------------------------------------------------------

PERIOD = 1 / 3.75e9
STEP = 2e-12
DELAY = 120e-12


def clock_wave(clocks):
    """1.2 V clock with its rising edges at (k + 1/2) PERIOD, k from 0."""
    t = np.arange(0.0, (clocks + 0.25) * PERIOD, STEP)
    phase = (t / PERIOD - 0.5) % 1.0
    return t, np.where((t >= PERIOD / 2) & (phase < 0.5), 1.2, 0.0)


def divided_wave(t, rises, high_clocks):
    """High for HIGH_CLOCKS clocks from DELAY after each listed clock edge
    (counted from 1)."""
    wave = np.zeros(t.shape)
    for count in rises:
        start = (count - 0.5) * PERIOD + DELAY
        wave[(t >= start) & (t < start + high_clocks * PERIOD)] = 1.2
    return wave


def test_recovery_count_known_answer():
    t, clock = clock_wave(64)
    rises = [2, 5, 8, 11, 20, 35, 50]
    assert divider.recovery_clocks(t, clock, divided_wave(t, rises, 1), 0.6) == 20


def test_recovery_count_follows_the_rising_edge():
    t, clock = clock_wave(64)
    rises = [4, 19, 34, 49, 64]
    assert divider.recovery_clocks(t, clock, divided_wave(t, rises, 7), 0.6) == 4
    assert divider.recovery_clocks(t, clock, divided_wave(t, rises, 12), 0.6) == 4


def test_recovery_count_of_a_late_settling_run():
    t, clock = clock_wave(64)
    assert divider.recovery_clocks(t, clock, divided_wave(t, [3, 6, 31, 46, 61], 2), 0.6) == 31


@pytest.mark.parametrize("rises", [[3, 6, 9, 12, 15, 18, 21, 24, 27, 30, 33, 36, 39, 42],
                                   [2, 32, 62], [1, 16, 31, 46], [10, 25]],
                         ids=["divide_by_3", "divide_by_30", "stops", "single_period"])
def test_recovery_count_refuses_an_unsettled_output(rises):
    t, clock = clock_wave(64)
    with pytest.raises(ValueError):
        divider.recovery_clocks(t, clock, divided_wave(t, rises, 1), 0.6)


def test_recovery_count_refuses_a_flat_output():
    t, clock = clock_wave(64)
    with pytest.raises(ValueError):
        divider.recovery_clocks(t, clock, np.zeros(t.shape), 0.6)


def test_recovery_count_refuses_a_missing_clock():
    t, _ = clock_wave(64)
    with pytest.raises(ValueError):
        divider.recovery_clocks(t, np.zeros(t.shape), divided_wave(t, [4, 19, 34, 49], 1), 0.6)


def test_recovery_count_refuses_a_garbled_wave():
    t, clock = clock_wave(64)
    divided = divided_wave(t, [4, 19, 34, 49, 64], 1)
    divided[100] = np.nan
    with pytest.raises(ValueError):
        divider.recovery_clocks(t, clock, divided, 0.6)


@pytest.mark.parametrize("counts", [{"cycle3": 12, "cycle5": 18}, {"cycle5": 18, "cycle3": 12}],
                         ids=["late_last", "late_first"])
def test_worst_case_picks_the_latest_in_either_order(counts):
    assert divider.worst_case(counts) == ("cycle5", 18)


def test_worst_case_of_no_cases_is_refused():
    with pytest.raises(ValueError):
        divider.worst_case({})


# ----------------------------------------------------------------------------
# Initial state
# ----------------------------------------------------------------------------

def test_ring_ic_sets_each_output_by_its_polarity():
    text = divider.ring_ic(0b10000010, 1.2)
    levels = dict(item.split("=") for item in text.replace(".ic", "").replace("+", "").split())
    assert levels["v(X15.Q1)"] == "1.2" and levels["v(X15.Q7)"] == "1.2"
    assert levels["v(X15.Q7B)"] == "0" and levels["v(X15.Q0B)"] == "1.2"
    assert levels["v(X15.Q3)"] == "0" and levels["v(X15.Q6B)"] == "1.2"


def test_ring_levels_precharge_y_and_empty_w():
    levels = divider.ring_levels(0b00011000)
    assert levels["Q3"] == 1 and levels["Q4B"] == 0 and levels["Q7B"] == 1
    assert all(levels[f"Y{k}"] == 1 and levels[f"W{k}"] == 0 for k in range(9))
    assert len(levels) == 9 + 2 * 9 + 3


@pytest.mark.parametrize("reset, rstb, yr", [(False, 1, 0), (True, 0, 1)], ids=["released", "held"])
def test_ring_levels_hold_the_retimed_reset(reset, rstb, yr):
    levels = divider.ring_levels(3, reset)
    assert levels["RSTB"] == rstb and levels["YR"] == yr and levels["WR"] == 0


def test_flush_start_needs_the_whole_reset():
    start, clocks = divider.flush_start()
    assert clocks == 8
    state = start
    for _ in range(clocks - 1):
        state = divider.next_state(state, divider.ring, reset=True)
    assert state != divider.reset_state()
    assert divider.next_state(state, divider.ring, reset=True) == divider.reset_state()
