# ----------------------------------------------------------------------------
# test_layout.py    Ports and plate halves of the drawn bank
# ----------------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import planner  # noqa: E402

SCRIPT = ROOT / "layout" / "cap_bank.py"
BANK = ROOT / "ip" / "cap_bank.spice"

# Runs in $PYTHON_EXE, which holds the klayout module: the labels of the top
# cell with the metal drawn under each, and the centre of every MIM plate.
SURVEY = r"""
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("cap_bank")
metals = [8, 10, 30, 50, 67, 126, 134]
labels = []
for number in metals:
    drawn = layout.find_layer(number, 0)
    region = db.Region(top.begin_shapes_rec(drawn)) if drawn is not None else db.Region()
    for purpose in (2, 25):
        index = layout.find_layer(number, purpose)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                on_metal = not region.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty()
                labels.append([shape.text_string, number, on_metal,
                               point.x * layout.dbu, point.y * layout.dbu])
plates = [[box.center().x * layout.dbu, box.center().y * layout.dbu]
          for box in (polygon.bbox() for polygon in
                      db.Region(top.begin_shapes_rec(layout.layer(36, 0))).merged().each())]
box = top.dbbox()
print(json.dumps({"labels": labels, "plates": plates, "box": [box.left, box.bottom, box.right, box.top]}))
"""


@pytest.fixture(scope="module")
def survey(tmp_path_factory):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set; it names the Python that holds klayout"
    assert Path(python).is_file(), f"PYTHON_EXE={python} does not exist"
    gds = tmp_path_factory.mktemp("layout") / "cap_bank.gds"
    build = subprocess.run([python, str(SCRIPT), str(gds)], capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, f"layout script failed:\n{build.stderr}"
    assert gds.is_file()
    result = subprocess.run([python, "-c", SURVEY, str(gds)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"GDS survey failed (is klayout in {python}?):\n{result.stderr}"
    return json.loads(result.stdout)


def test_every_port_is_labelled_on_metal(survey):
    ports, _ = planner.read_bank(BANK)
    on_metal = {name for name, _, drawn, _, _ in survey["labels"] if drawn}
    assert not set(ports) - on_metal, f"ports without a label on metal: {sorted(set(ports) - on_metal)}"
    assert not on_metal - set(ports), f"labels that are no port: {sorted(on_metal - set(ports))}"


def test_tap_ports_on_the_edges_in_topmetal1(survey):
    west, south, east, north = survey["box"]
    taps = [label for label in survey["labels"] if label[0].startswith(("TP", "TN"))]
    assert len(taps) == 6
    for name, number, _, x, y in taps:
        assert number == 126, f"{name} is not on TopMetal1"
        gap = min(x - west, east - x, y - south, north - y)
        assert gap < 2.0, f"{name} sits {gap:.1f} um inside the nearest edge"
    positions = {name: (x, y) for name, _, _, x, y in taps}
    for tap in (3, 6, 8):
        (px, py), (nx, ny) = positions[f"TP{tap}"], positions[f"TN{tap}"]
        assert px == pytest.approx(-nx) and py == pytest.approx(ny), f"TP{tap} and TN{tap} are no mirror pair"


def test_halves_hold_the_same_plates(survey):
    _, codes = planner.read_bank(BANK)
    units = sum(count for _, count in codes.values())
    positive = sorted((round(-x, 3), round(y, 3)) for x, y in survey["plates"] if x < 0)
    negative = sorted((round(x, 3), round(y, 3)) for x, y in survey["plates"] if x > 0)
    assert len(positive) == len(negative) == units
    assert positive == negative, "the N plates are no mirror image of the P plates"
