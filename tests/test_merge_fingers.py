# ----------------------------------------------------------------------------
# test_merge_fingers.py    Finger merge of Magic's bank netlist
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "merge_fingers.py"
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402


def merged(case):
    return merge_fingers.merge((CASES / case).read_text())


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and any("sg13_lv" in f for f in fields):
            named = dict(field.split("=") for field in fields if "=" in field)
            found[fields[0]] = (fields[1:5], fields[5], named)
    return found


def capacitance(text):
    return sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("C"))


# ----------------------------------------------------------------------------
# Merged fingers
# ----------------------------------------------------------------------------

def test_swapped_fingers_add_to_each_side():
    text, counts = merged("merge_swapped.spice")
    assert counts["fingers"] == 2 and counts["devices"] == 1
    nodes, model, named = devices(text)["X1"]
    assert nodes == ["A", "G", "B", "VSS"] and model == "sg13_lv_nmos"
    assert named["w"] == "3.5u" and named["ng"] == "2" and named["l"] == "0.13u"
    assert named["ad"] == "0.8p" and named["as"] == "0.4p"
    assert named["pd"] == "5.6u" and named["ps"] == "3.3u"
    assert named["pre_layout"] == "0"


def test_different_fingers_stay_apart():
    text, counts = merged("merge_distinct.spice")
    assert counts["fingers"] == 6 and counts["devices"] == 6
    assert all(named["ng"] == "1" for _, _, named in devices(text).values())


def test_fingers_merge_within_their_subcircuit():
    text, counts = merged("merge_two_cells.spice")
    assert counts["fingers"] == 3 and counts["devices"] == 2
    lines = [line for line in text.splitlines() if line.startswith("X1 ")]
    assert "w=2u l=0.13u ng=2" in lines[0] and "w=1u l=0.13u ng=1" in lines[1]


def test_coarse_group_of_the_bank():
    source = (CASES / "coarse2_group.spice").read_text()
    text, counts = merge_fingers.merge(source)
    assert counts["fingers"] == 12 and counts["devices"] == 6
    assert counts["capacitors"] == 37
    assert capacitance(text) == pytest.approx(13.58237e-15, rel=1e-9)
    assert capacitance(text) == pytest.approx(capacitance(source), rel=1e-12)

    nodes, _, switch = devices(text)["X363"]
    assert nodes == ["xc1_bp", "xc1_g", "xc1_bn", "VSS"]
    assert (switch["w"], switch["ng"]) == ("7u", "4")
    assert (switch["ad"], switch["as"]) == ("1.33p", "2.38p")
    assert (switch["pd"], switch["ps"]) == ("8.52u", "16.72u")
    widths = {name: (named["w"], named["ng"]) for name, (_, _, named) in devices(text).items()}
    assert widths == {"X84": ("2u", "1"), "X85": ("0.3u", "2"), "X118": ("1u", "1"),
                      "X243": ("0.3u", "2"), "X294": ("0.6u", "2"), "X363": ("7u", "4")}


def test_output_names_its_script():
    text, _ = merged("merge_swapped.spice")
    assert "layout/merge_fingers.py" in text.splitlines()[0]
    assert "Magic" in text.splitlines()[0]


# ----------------------------------------------------------------------------
# Lines copied as they are
# ----------------------------------------------------------------------------

def test_passives_pass_unchanged():
    source = (CASES / "passives.spice").read_text().splitlines()
    text, counts = merged("passives.spice")
    assert text.splitlines()[2:] == source
    assert counts["fingers"] == 0 and counts["capacitors"] == 5


# ----------------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [("bad_three_nodes.spice", "3 nodes"),
                                           ("bad_missing_w.spice", "without w")])
def test_garbled_device_fails(case, message, tmp_path):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merged(case)
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(target)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()


@pytest.mark.parametrize("line", ["X9 A B C D sg13_lv_nmos w=1u l", "X9 A B nosuchmodel w=1u",
                                  "M9 A G B VSS nmos w=1u l=0.13u", "Cw9 A B", ".include x.spice",
                                  "X9 A G B VSS sg13_lv_nmos w=1q l=0.13u"])
def test_unknown_line_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(f".subckt odd A B C D G VSS\n{line}\n.ends odd\n")
