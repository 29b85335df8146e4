# ----------------------------------------------------------------------------
# test_spice.py    Usage counts of the ngspice runs
# ----------------------------------------------------------------------------
import pytest

import spice

LOG = """Total iterations = 120
Accepted timepoints = 40
Total iterations = 4017
Transient iterations = 4014
Accepted timepoints = 2008
"""


def test_usage_added_to_the_last_control_block():
    deck = "t\n.control\npre_osdi a.osdi\n.endc\nR1 a 0 1\n.control\nrun\n.endc\n.end\n"
    added = spice.with_usage(deck)
    assert added.count("rusage all") == 1
    assert added.index("rusage all") > added.index("run")
    assert added.index("rusage all") < added.rindex(".endc")


def test_usage_kept_once():
    deck = "t\n.control\nrun\nrusage all\n.endc\n.end\n"
    assert spice.with_usage(deck) == deck


def test_usage_needs_a_control_block():
    with pytest.raises(spice.SimulationError):
        spice.with_usage("t\nR1 a 0 1\n.op\n.end\n")


def test_tally_reads_the_last_figures():
    before = dict(spice.counts)
    found = spice.tally(LOG)
    assert found == {"time_points": 2008, "newton_iterations": 4017}
    assert spice.counts["time_points"] - before["time_points"] == 2008
    assert spice.counts["newton_iterations"] - before["newton_iterations"] == 4017
    assert spice.counts["decks"] - before["decks"] == 1


@pytest.mark.parametrize("log", ["", "Accepted timepoints = 40\n",
                                 "Total iterations = 12\nAccepted timepoints = many\n"])
def test_tally_fails_on_a_missing_figure(log):
    with pytest.raises(spice.SimulationError):
        spice.tally(log)
