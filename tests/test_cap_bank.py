# ----------------------------------------------------------------------------
# test_cap_bank.py    Units, taps and ports of the bank netlist
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import planner  # noqa: E402

import dco  # noqa: E402
import spice  # noqa: E402

BANK = ROOT / "ip" / "cap_bank.spice"
CASES = Path(__file__).resolve().parent / "cases"
CODES = ([f"COARSE{k}" for k in range(6)] + [f"FINE_LSB{k}" for k in range(3)]
         + [f"FINE_MSB{k}" for k in range(31)])


def units_on(codes, tap):
    return sum(units for at, units in codes.values() if at == tap)


# ----------------------------------------------------------------------------
# The bank as drawn from
# ----------------------------------------------------------------------------

def test_units_sit_on_their_taps():
    _, codes = planner.read_bank(BANK)
    assert units_on(codes, 3) == 3
    assert units_on(codes, 6) == 31
    assert units_on(codes, 8) == 63
    assert sum(units for _, units in codes.values()) == 97
    assert [codes[f"COARSE{k}"] for k in range(6)] == [(8, 2 ** k) for k in range(6)]


def test_port_list_keeps_the_code_widths():
    ports, _ = planner.read_bank(BANK)
    assert ports == ["VDD", "VSS", "TP3", "TN3", "TP6", "TN6", "TP8", "TN8"] + CODES


def test_bank_from_netlist():
    bank = planner.bank_from_netlist(BANK)
    assert (bank.lsb_tap, bank.msb_tap, bank.coarse_tap) == (3, 6, 8)
    assert (bank.lsb_units, bank.msb_units, bank.coarse_bits) == (3, 31, 6)
    assert (bank.fine_codes, bank.coarse_codes, bank.mid_code) == (128, 64, (32, 64))


# ----------------------------------------------------------------------------
# Group structure
# ----------------------------------------------------------------------------
# Every kit MOSFET and resistor costs the DCO decks about as much simulation
# time as the others, so a group holds its code inverter, one switch, one
# pull-down and the plate bias, and the unit holds only its two capacitors.

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rhigh", "rppd")
UNIT_SWITCH_WIDTH = 3.5
UNIT_PULL_DOWN_WIDTH = 0.3
UNIT_PULL_UP_WIDTH = 0.15
COARSE_GROUPS = [1, 2, 4, 8, 16, 32]


def sizes(tokens):
    return {key.lower(): planner.spice_number(value) for key, value in
            (token.split("=", 1) for token in tokens if "=" in token)}


def devices(circuits, name):
    """Kit devices of a subcircuit, flattened, as (model, tokens) pairs."""
    found = []
    for tokens in circuits[name][1]:
        model, _ = planner._model(tokens)
        if model in KIT_DEVICES:
            found.append((model, tokens))
        elif model in circuits:
            found += devices(circuits, model)
    return found


def on_plates(found, model, first, gate, second):
    return [sizes(tokens) for kind, tokens in found
            if kind == model and tokens[1:4] == [first, gate, second]]


def rhigh_ohms(width, length):
    """Body and head resistance of the kit's rhigh at typical."""
    return 1360 * length / (width - 0.04e-6) + 2 * 80e-6 / width


def test_rhigh_ohms_known_answer():
    assert rhigh_ohms(0.5e-6, 17e-6) == pytest.approx(50.6e3, rel=1e-3)
    assert rhigh_ohms(1e-6, 1e-6) == pytest.approx(1577, rel=1e-3)


def test_unit_is_a_capacitor_pair():
    circuits = planner._subcircuits(BANK.read_text())
    instances = circuits["cap_bank_unit"][1]
    assert [planner._model(tokens)[0] for tokens in instances] == ["cap_cmim", "cap_cmim"]
    assert sizes(instances[0]) == sizes(instances[1])


def check_switch_and_pull_down(found, units):
    switch = on_plates(found, "sg13_lv_nmos", "BP", "G", "BN")
    pull_down = on_plates(found, "sg13_lv_nmos", "BP", "G", "VSS")
    assert len(switch) == 1 and len(pull_down) == 1
    assert switch[0]["w"] == pytest.approx(units * UNIT_SWITCH_WIDTH * 1e-6)
    assert switch[0]["ng"] == 2 * units
    assert pull_down[0]["w"] == pytest.approx(units * UNIT_PULL_DOWN_WIDTH * 1e-6)


def test_fine_group():
    circuits = planner._subcircuits(BANK.read_text())
    found = devices(circuits, "cap_bank_fine")
    assert len(found) == 6
    check_switch_and_pull_down(found, 1)
    resistors = [tokens for model, tokens in found if model == "rhigh"]
    assert sorted(tokens[1:3] for tokens in resistors) == [["BN", "CODE"], ["BP", "CODE"]]
    ohms = [rhigh_ohms(sizes(tokens)["w"], sizes(tokens)["l"]) for tokens in resistors]
    assert ohms == pytest.approx([50e3, 50e3], rel=0.05)


@pytest.mark.parametrize("units", COARSE_GROUPS)
def test_coarse_group(units):
    circuits = planner._subcircuits(BANK.read_text())
    found = devices(circuits, f"cap_bank_coarse{units}")
    assert len(found) == 6
    check_switch_and_pull_down(found, units)
    for plate in ("BP", "BN"):
        pull_up = on_plates(found, "sg13_lv_pmos", plate, "G", "VDD")
        assert len(pull_up) == 1
        assert pull_up[0]["w"] == pytest.approx(units * UNIT_PULL_UP_WIDTH * 1e-6)


def test_bank_device_count():
    circuits = planner._subcircuits(BANK.read_text())
    assert len(devices(circuits, "cap_bank")) == 40 * 6


def test_no_multiplier_on_a_subcircuit():
    text = BANK.read_text()
    assert not re.search(r"^X\S+.*\sm\s*=", text, re.M | re.I)


def test_small_bank_known_counts():
    ports, codes = planner.read_bank(CASES / "small_bank.spice")
    assert ports[:6] == ["VDD", "VSS", "TP2", "TN2", "TP5", "TN5"]
    assert codes == {"COARSE0": (9, 2), "COARSE1": (9, 2), "FINE_LSB0": (2, 1),
                     "FINE_MSB0": (5, 2), "FINE_MSB1": (5, 2), "FINE_MSB2": (5, 2)}


# ----------------------------------------------------------------------------
# Garbled netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("XL2   TP3   TN3 ", "XL2   TP6   TN6 "),                            # LSB on two taps
    ("XM7   TP6   TN6 ", "XM7   TP6   TN3 "),                            # crossed tap pair
    ("COARSE3     VDD  VSS  cap_bank_coarse8", "COARSE3     VDD  VSS  cap_bank_coarse16"),
    ("XM30  TP6   TN6   FINE_MSB30  VDD  VSS  cap_bank_fine\n", ""),    # missing bit
    ("XM4   TP6   TN6   FINE_MSB4 ", "XM4   TP6   TN6   FINE_MSB3 "),     # one line, two groups
    ("XM9   TP6   TN6   FINE_MSB9   VDD  VSS  cap_bank_fine",
     "XM9   TP6   TN6   FINE_MSB9   VDD  VSS  cap_bank_coarse2"),          # two units on a fine line
    (".subckt cap_bank VDD", ".subckt cap_bank2 VDD"),
])
def test_garbled_bank_raises(tmp_path, old, new):
    text = BANK.read_text()
    assert old in text
    path = tmp_path / "cap_bank.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError):
        planner.bank_from_netlist(path)


def test_missing_bank_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        planner.read_bank(tmp_path / "missing.spice")


# ----------------------------------------------------------------------------
# dco bench wiring
# ----------------------------------------------------------------------------

def test_dco_bench_takes_taps_from_the_ports():
    assert dco.bank_taps(BANK) == ([3, 6], 8)
    nodes = dco.bank_nodes(BANK).split()
    assert nodes[:8] == ["VDDC", "0", "TP3", "TN3", "TP6", "TN6", "TP8", "TN8"]
    assert nodes[8:] == CODES


@pytest.mark.parametrize("old, new", [(" TN6 TP8", " TP8"), (" TP6 TN6", ""),
                                      (" FINE_LSB2", ""), ("TP8 TN8", "TP13 TN13")])
def test_dco_bench_rejects_garbled_ports(tmp_path, old, new):
    text = BANK.read_text()
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(spice.SimulationError):
        dco.bank_nodes(path)
