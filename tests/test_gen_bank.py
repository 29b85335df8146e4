# ----------------------------------------------------------------------------
# test_gen_bank.py    Unit counts and ports of the generated bank
# ----------------------------------------------------------------------------
import re

import pytest

import gen_bank


def units_on(text, tap):
    return len(re.findall(rf"^XU\S+\s+TP{tap}\s+TN{tap}\s.*cap_bank_unit$", text, re.M))


def test_units_sit_on_their_taps():
    text = gen_bank.netlist()
    assert units_on(text, gen_bank.COARSE_TAP) == 63
    assert units_on(text, gen_bank.LSB_TAP) == 3
    assert units_on(text, gen_bank.MSB_TAP) == 31


def test_ports_keep_the_bank_interface():
    names = gen_bank.ports()
    assert names[:8] == ["VDD", "VSS", "TP2", "TN2", "TP4", "TN4", "TP10", "TN10"]
    assert names[8:14] == [f"COARSE{k}" for k in range(6)]
    assert len(names) == 8 + 6 + 3 + 31


def test_pull_downs_grow_with_the_group():
    text = gen_bank.netlist()
    widths = re.findall(r"^XDPCOARSE(\d)\s.*w=([0-9.]+)u", text, re.M)
    assert len(widths) == 6
    assert [float(w) for _, w in widths] == pytest.approx(
        [gen_bank.PULL_DOWN_WIDTH * 2 ** int(k) for k, _ in widths])


def test_no_multiplier_on_a_subcircuit_and_the_file_is_current():
    text = gen_bank.netlist()
    assert not re.search(r"^X\S+.*\sm=", text, re.M)
    assert (gen_bank.ROOT / "ip" / "cap_bank.spice").read_text() == text
