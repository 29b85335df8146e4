#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cap_bank.py    Layout of the switched capacitor bank
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/cap_bank.py OUT.gds
#
# Distances are in um, with the axis of symmetry at x = 0. The P half (top
# plates on TP3, TP6 and TP8) is on the left and the N half on the right.
import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "activ":         (1, 0),
    "poly":          (5, 0),
    "cont":          (6, 0),
    "metal1":        (8, 0),
    "via1":          (19, 0),
    "metal2":        (10, 0),
    "via2":          (29, 0),
    "metal3":        (30, 0),
    "via3":          (49, 0),
    "metal4":        (50, 0),
    "via4":          (66, 0),
    "metal5":        (67, 0),
    "topmetal1":     (126, 0),
    "nwell":         (31, 0),
    "metal3.pin":    (30, 2),
    "metal4.pin":    (50, 2),
    "topmetal1.pin": (126, 2),
}
TEXT = {"metal3": (30, 25), "metal4": (50, 25), "topmetal1": (126, 25)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
MIM = 2.05                   # unit plate side, as in the schematic
MIM_INNER = 4.6              # inner MIM edge, P and N tap columns 9.6 apart
PLATE_INNER = MIM_INNER - 0.7  # inner edge of the Metal5 bottom plate
PLATE_OUTER = MIM_INNER + MIM + 0.6
COLUMN = (MIM_INNER + MIM / 2 - 0.82, MIM_INNER + MIM / 2 + 0.82)  # TopMetal1 on the Vmims
LANE_WIDTH = 1.64            # TopMetal1 minimum
LANE3_RISE = 1.3             # tap 3 lane above the LSB column, as far as a plate from its foot
ROW_PITCH = 3.0              # unit rows of a coarse group
TIE_EVERY = 6                # unit rows between substrate tie rows
TIE_PITCH = 1.6              # added by a tie row
STACK_X = PLATE_INNER + 0.3  # bottom plate via stacks in a logic strip
SHEET_OUTER = PLATE_INNER + 0.7  # Metal5 over a logic strip, from PLATE_INNER to here
RHIGH_LENGTH = 17.0
FINE_RHIGH_INNER = 5.8
FINE_INVERTER = (7.3, 1.8)   # VSS end and centre line of the turned inverter
FINE_TIES = (8.0, 17.0, 21.5)
FINE_SHIELD_STACK = 2.0      # clear of the code line on Metal4
SPINE_VSS = (23.6, 24.6)
SPINE_VDD = (25.2, 26.2)
EDGE = 27.2                  # half width of the block
GROUP_GAP = 0.3
REGION_GAP = {6: 3.7, 3: LANE3_RISE + 2 * LANE_WIDTH + 0.2, 8: 0.0}  # after each tap region
TOP_MARGIN = 2.0


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.text = {name: self.layout.layer(*number) for name, number in TEXT.items()}
        self.variants = {}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layer[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def mirrored(self, cell, layer, x1, y1, x2, y2):
        self.box(cell, layer, x1, y1, x2, y2)
        self.box(cell, layer, -x1, y1, -x2, y2)

    def label(self, cell, layer, name, x1, y1, x2, y2):
        self.box(cell, layer, x1, y1, x2, y2)
        self.box(cell, layer + ".pin", x1, y1, x2, y2)
        cell.shapes(self.text[layer]).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def place(self, cell, child, x=0.0, y=0.0, rotation=0):
        cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))

    def boxes(self, child, layer):
        region = db.Region(child.begin_shapes_rec(self.layer[layer])).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda box: box.left)

    def activ_width(self, model, w, l, ng):
        device = self.pcell(model, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        return max(box.right for box in self.boxes(device, "activ"))

    def stack(self, cell, x, y, bottom, top, pad=0.4):
        """Via stack centred at (x, y) from metal level bottom to top (1 to 5)."""
        for level in range(bottom, top + 1):
            self.box(cell, METALS[level - 1], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        for level in range(bottom, top):
            self.box(cell, VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# A transistor stands with its fingers upright. Its source strips (the outer
# ones, or the left one of a single finger) run to a supply rail, its gates
# are joined by a poly bar on the far side, and its drain strips by a Metal2
# bar across the middle. A flipped device has its rail above and its gate bar
# below, and keeps its Activ edge at the given height.

class Mos:
    def __init__(self, drawing, cell, model, w, l, ng, left, edge, rail, flip=False):
        self.drawing = drawing
        self.cell = cell
        device = drawing.pcell(model, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        height = max(box.top for box in drawing.boxes(device, "activ"))
        self.width = max(box.right for box in drawing.boxes(device, "activ"))
        gates = drawing.boxes(device, "poly")
        strips = [box for box in drawing.boxes(device, "metal1") if box.bottom > -0.1]
        if flip:
            self.trans = db.DCplxTrans(1, 0, True, left, edge + height)
        else:
            self.trans = db.DCplxTrans(1, 0, False, left, edge - height)
        cell.insert(db.DCellInstArray(device.cell_index(), self.trans))
        rail_local = (self.trans.inverted() * db.DPoint(left, rail)).y

        # sources to the rail
        for strip in strips[0::2]:
            self.draw("metal1", strip.left, rail_local, strip.right, strip.bottom + 0.05)

        # gate bar
        for gate in gates:
            centre = gate.center().x
            self.draw("poly", gate.left, height, gate.right, height + 0.55)
            self.draw("cont", centre - 0.08, height + 0.32, centre + 0.08, height + 0.48)
        self.draw("poly", gates[0].left - 0.1, height + 0.25, gates[-1].right + 0.1, height + 0.55)
        first = gates[0].center().x - 0.2
        last = gates[-1].center().x + 0.2
        self.draw("metal1", first, height + 0.27, last, height + 0.53)
        self.gate_bar = self.world(first, height + 0.27, last, height + 0.53)

        # drain bar
        middle = height / 2
        drains = [strip.center().x for strip in strips[1::2]]
        for x in drains:
            self.draw("via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
            self.draw("metal1", x - 0.145, middle - 0.16, x + 0.145, middle + 0.16)
        self.draw("metal2", drains[0] - 0.145, middle - 0.13, drains[-1] + 0.145, middle + 0.13)
        self.drain_bar = self.world(drains[0] - 0.145, middle - 0.13, drains[-1] + 0.145, middle + 0.13)
        self.drain_x = [self.world(x, 0, x, 0).left for x in drains]

    def world(self, x1, y1, x2, y2):
        return db.DBox(x1, y1, x2, y2).transformed(self.trans)

    def draw(self, layer, x1, y1, x2, y2):
        box = self.world(x1, y1, x2, y2)
        self.drawing.box(self.cell, layer, box.left, box.bottom, box.right, box.top)


# ----------------------------------------------------------------------------
# Unit: one cap_cmim a side
# ----------------------------------------------------------------------------
# The MIM is the top plate and lies on the tap; Metal5 is the switched
# bottom plate.

def draw_unit(drawing):
    unit = drawing.layout.create_cell("cap_bank_unit")
    plate = drawing.pcell("cmim", w=f"{MIM:g}u", l=f"{MIM:g}u")
    drawing.place(unit, plate, -MIM_INNER - MIM, 0)
    drawing.place(unit, plate, MIM_INNER, 0)
    return unit


# ----------------------------------------------------------------------------
# Code inverters
# ----------------------------------------------------------------------------
# Centred on the axis, NMOS below and PMOS flipped above, with y = 0 at the
# top of the VSS rail of the logic strip.
INVERTERS = {
    "cap_bank_inv":   (2.0, 1.0, 1),
    "cap_bank_inv8":  (4.0, 2.0, 2),
    "cap_bank_inv16": (8.0, 4.0, 4),
    "cap_bank_inv32": (16.0, 8.0, 8),
}
N_EDGE = 1.5
P_EDGE = 3.7
CODE_Y = N_EDGE + 1.15


def pmos_finger(name):
    wp, _, ng = INVERTERS[name]
    return wp / ng


class Inverter:
    def __init__(self, drawing, name):
        wp, wn, ng = INVERTERS[name]
        self.cell = drawing.layout.create_cell(name)
        cell = self.cell
        self.half = drawing.activ_width("nmos", wn, 0.13, ng) / 2
        vdd_rail = P_EDGE + pmos_finger(name) + 0.5
        n = Mos(drawing, cell, "nmos", wn, 0.13, ng, -self.half, N_EDGE, 0)
        p = Mos(drawing, cell, "pmos", wp, 0.13, ng, -self.half, P_EDGE, vdd_rail, flip=True)

        # input: both gate bars joined left of the devices
        join = (-self.half - 0.5, -self.half - 0.1)
        for bar in (n.gate_bar, p.gate_bar):
            drawing.box(cell, "metal1", join[0], bar.bottom, bar.right, bar.top)
        drawing.box(cell, "metal1", join[0], n.gate_bar.bottom, join[1], p.gate_bar.top)
        self.input_x = sum(join) / 2
        self.gate_level = (n.gate_bar.bottom, n.gate_bar.top)

        # output: drain bars joined on Metal2, then up the axis on Metal3
        x = n.drain_x[0]
        drawing.box(cell, "metal2", x - 0.13, n.drain_bar.bottom, x + 0.13, p.drain_bar.top)
        drawing.box(cell, "metal2", min(-0.2, p.drain_bar.left), p.drain_bar.bottom,
                    max(0.2, p.drain_bar.right), p.drain_bar.top)
        self.output_y = p.drain_bar.center().y
        drawing.box(cell, "metal2", min(x - 0.13, -0.2), self.output_y - 0.2,
                    max(x + 0.13, 0.2), self.output_y + 0.2)
        drawing.stack(cell, 0, self.output_y, 2, 3)


# ----------------------------------------------------------------------------
# Switch
# ----------------------------------------------------------------------------
# Each unit row has its own 3.5u switch on the axis, and LVS merges a group's
# switches into the schematic's one device. The outer strips go to the N
# plate and the inner strip to the P plate, as the kit's model puts the
# source (BN) outside when ng is even. Its larger junction on BN then offsets
# the pull-down and its wiring on BP.

def draw_switch(drawing, cell, y):
    device = drawing.pcell("nmos", w="3.5u", l="0.13u", ng=2)
    left = -drawing.activ_width("nmos", 3.5, 0.13, 2) / 2
    drawing.place(cell, device, left, y + 0.15)
    shift = db.DVector(left, y + 0.15)
    strips = [box.moved(shift).center().x for box in drawing.boxes(device, "metal1")]
    gates = [box.moved(shift) for box in drawing.boxes(device, "poly")]

    drawing.box(cell, "poly", gates[0].left, y - 0.33, gates[-1].right, y - 0.03)
    drawing.box(cell, "cont", -0.08, y - 0.26, 0.08, y - 0.10)
    drawing.box(cell, "metal1", -0.13, y - 0.8, 0.13, y - 0.05)
    drawing.stack(cell, 0, y - 0.6, 1, 3)

    for index, x in enumerate(strips):
        level = y + 0.45 if index % 2 == 0 else y + 1.6
        drawing.box(cell, "via1", x - 0.095, level - 0.095, x + 0.095, level + 0.095)
        drawing.box(cell, "metal1", x - 0.145, level - 0.145, x + 0.145, level + 0.145)
    # plate stacks just inside the plates' inner edges
    reach = PLATE_INNER + 0.4
    drawing.box(cell, "metal2", strips[0] - 0.145, y + 0.25, reach + 0.2, y + 0.65)
    drawing.box(cell, "metal2", -reach - 0.2, y + 1.4, strips[1] + 0.145, y + 1.8)
    drawing.stack(cell, reach, y + 0.45, 2, 5)
    drawing.stack(cell, -reach, y + 1.6, 2, 5)


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

def draw_rails(drawing, cell, vss, vdd, well):
    drawing.box(cell, "metal1", -SPINE_VDD[1], vss, SPINE_VDD[1], vss + 1.0)
    drawing.box(cell, "metal1", -SPINE_VDD[1], vdd, SPINE_VDD[1], vdd + 1.0)
    drawing.box(cell, "nwell", -EDGE + 0.3, well[0], EDGE - 0.3, well[1])
    substrate = drawing.pcell("ptap1", w="1u", l="1u")
    nwell = drawing.pcell("ntap1", w="1u", l="1u")
    for x in range(-21, 21, 6):
        drawing.place(cell, substrate, x, vss)
        drawing.place(cell, nwell, x, vdd)
    for side in (-1, 1):
        drawing.stack(cell, side * sum(SPINE_VSS) / 2, vss + 0.5, 1, 3)
        drawing.stack(cell, side * sum(SPINE_VDD) / 2, vdd + 0.5, 1, 3)


def draw_tie_row(drawing, cell, y):
    """Substrate tie on the axis between unit rows y and y + ROW_PITCH + TIE_PITCH."""
    drawing.box(cell, "metal1", -SPINE_VSS[1], y + 2.45, SPINE_VSS[1], y + 3.35)
    drawing.place(cell, drawing.pcell("ptap1", w="1u", l="0.7u"), -0.5, y + 2.55)
    for side in (-1, 1):
        drawing.stack(cell, side * sum(SPINE_VSS) / 2, y + 2.9, 1, 3)


class CoarseGroup:
    """Logic strip (rails, code inverter, pull-down, pull-ups) under the unit rows."""

    def __init__(self, drawing, name, units, unit, inverter):
        self.cell = drawing.layout.create_cell(name)
        cell = self.cell
        rail = 1.0
        n_edge = rail + N_EDGE
        p_edge = rail + P_EDGE
        self.code_y = rail + CODE_Y
        vdd = p_edge + pmos_finger(inverter.cell.name) + 0.5
        top = vdd + 1.0
        well_top = vdd + 1.3

        drawing.place(cell, inverter.cell, 0, rail)
        drawing.stack(cell, inverter.input_x, self.code_y, 1, 4)
        reach = -inverter.half - 1.2
        gate_level = (rail + inverter.gate_level[0], rail + inverter.gate_level[1])
        g_left, g_right = -0.2, 0.2
        g_vias = []

        # pull-down, drain on the P plate
        width = drawing.activ_width("nmos", 0.3 * units, 0.13, units)
        pull_down = Mos(drawing, cell, "nmos", 0.3 * units, 0.13, units, reach - width, n_edge, rail)
        self.to_sheet(drawing, -1, pull_down.drain_bar)
        g_vias.append(pull_down.gate_bar.right - 0.2)
        g_left = min(g_left, g_vias[-1] - 0.2)

        # pull-ups, drains on both plates, in chunks of eight fingers
        second_gate = None
        chunks = [8] * (units // 8) if units >= 8 else [units]
        rows = [chunks[:2], chunks[2:]] if len(chunks) > 2 else [chunks]
        for row, row_chunks in enumerate(rows):
            for side in (-1, 1):
                end = reach
                for fingers in row_chunks:
                    width = drawing.activ_width("pmos", 0.15 * fingers, 0.5, fingers)
                    left = end - width if side < 0 else -end
                    if row == 0:
                        device = Mos(drawing, cell, "pmos", 0.15 * fingers, 0.5, fingers,
                                     left, p_edge, vdd, flip=True)
                        gate = device.gate_bar
                        stub = gate.right - 0.13 if side < 0 else gate.left + 0.13
                        drawing.box(cell, "metal1", stub - 0.15, gate_level[0], stub + 0.15, gate.top)
                        if all(abs(stub - x) > 0.5 for x in g_vias):
                            g_vias.append(stub)
                        g_left = min(g_left, stub - 0.2)
                        g_right = max(g_right, stub + 0.2)
                    else:
                        device = Mos(drawing, cell, "pmos", 0.15 * fingers, 0.5, fingers,
                                     left, vdd + 1.8, vdd + 1.0)
                        gate = device.gate_bar
                        drawing.box(cell, "metal1", min(gate.left, 0), gate.bottom,
                                    max(gate.right, 0), gate.top)
                        second_gate = gate.center().y
                        top = gate.top
                        well_top = vdd + 1.8 + 0.31
                    self.to_sheet(drawing, side, device.drain_bar)
                    end -= width + 0.8
        if second_gate is not None:
            drawing.stack(cell, 0, second_gate, 1, 3)

        # G bus over the NMOS gate bars
        drawing.box(cell, "metal2", g_left, gate_level[0], g_right, gate_level[1])
        for x in g_vias:
            middle = sum(gate_level) / 2
            drawing.box(cell, "via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)

        # The code line crosses the whole block, so that it loads both halves'
        # tap wiring alike.
        drawing.box(cell, "metal4", -EDGE, self.code_y - 0.2, EDGE, self.code_y + 0.2)
        draw_rails(drawing, cell, 0, vdd, (p_edge - 0.31, well_top))

        # unit rows and the G line up the axis, with a substrate tie row after
        # every sixth unit to keep each switch within the latch-up distance
        self.first = top + 1.2 if second_gate is None else top + 1.8
        y = self.first
        for row in range(units):
            drawing.place(cell, unit, 0, y)
            draw_switch(drawing, cell, y)
            last = y
            y += ROW_PITCH
            if row % TIE_EVERY == TIE_EVERY - 1 and row < units - 1:
                draw_tie_row(drawing, cell, y - ROW_PITCH)
                y += TIE_PITCH
        drawing.box(cell, "metal3", -0.2, rail + inverter.output_y - 0.2, 0.2, last - 0.4)

        # bottom plates, narrowed over the logic strip
        self.height = last + MIM + 0.6
        drawing.mirrored(cell, "metal5", -PLATE_INNER, self.first - 0.6, -PLATE_OUTER, self.height)
        drawing.mirrored(cell, "metal5", -PLATE_INNER, rail + 0.2, -SHEET_OUTER, self.first - 0.6)

    def to_sheet(self, drawing, side, bar):
        x = side * STACK_X
        drawing.box(self.cell, "metal2", min(bar.left, x - 0.2), bar.bottom, max(bar.right, x + 0.2), bar.top)
        drawing.stack(self.cell, x, bar.center().y, 2, 5)


class FineGroup:
    """One unit with its logic beside it: pull-down and RP on the P side, the
    code inverter (turned on its side) and RN on the N side."""

    def __init__(self, drawing, name, unit, inverter):
        self.cell = drawing.layout.create_cell(name)
        cell = self.cell
        vss = (0.0, 0.8)
        g_line = (0.7, 1.2)
        self.code_y = 0.4
        self.first = 1.9
        plate_bottom = self.first - 0.6
        self.height = self.first + MIM + 0.6

        # unit and its switch
        drawing.place(cell, unit, 0, self.first)
        draw_switch(drawing, cell, self.first)

        # code inverter on its side, VSS end toward the axis, with its well tie
        x0, y0 = FINE_INVERTER
        drawing.place(cell, inverter.cell, x0, y0, rotation=-90)
        code = (x0 + CODE_Y, y0 - inverter.input_x)
        drawing.stack(cell, code[0], code[1], 1, 4)
        drawing.box(cell, "metal4", code[0] - 0.2, self.code_y, code[0] + 0.2, code[1])
        output = (x0 + inverter.output_y, y0)
        drawing.box(cell, "metal3", output[0] - 0.2, g_line[0], output[0] + 0.2, output[1])
        vdd_rail = P_EDGE + pmos_finger(inverter.cell.name) + 0.5
        drawing.box(cell, "metal1", x0 - 0.8, vss[0], x0, y0 + 1.0)
        drawing.box(cell, "metal1", x0 + vdd_rail, y0 - 0.3, x0 + vdd_rail + 0.8, y0 + 1.0)
        drawing.box(cell, "metal1", x0 + vdd_rail, y0 - 0.3, sum(SPINE_VDD) / 2 + 0.2, y0 + 0.3)
        drawing.stack(cell, sum(SPINE_VDD) / 2, y0, 1, 3)
        well = x0 + vdd_rail + 1.2
        drawing.place(cell, drawing.pcell("ntap1", w="1u", l="1u"), well, y0 - 0.5)
        drawing.box(cell, "nwell", x0 + P_EDGE - 0.7, y0 - 0.9, well + 1.24, y0 + 1.3)

        # pull-down, drain on the P plate
        left = -PLATE_OUTER - 1.35
        pull_down = Mos(drawing, cell, "nmos", 0.3, 0.13, 1, left, y0 + 0.1, vss[1])
        bar = pull_down.drain_bar
        drawing.box(cell, "metal2", bar.left, bar.bottom, -PLATE_OUTER + 0.45, bar.top)
        drawing.stack(cell, -PLATE_OUTER + 0.25, bar.center().y, 2, 5)
        gate = pull_down.gate_bar
        drawing.stack(cell, gate.center().x, gate.center().y, 1, 3)
        drawing.box(cell, "metal3", gate.center().x - 0.2, g_line[0], gate.center().x + 0.2,
                    gate.center().y)

        # G line under the plates, from the inverter to the pull-down and the switch
        drawing.box(cell, "metal3", gate.center().x - 0.2, g_line[0], output[0] + 0.2, g_line[1])
        drawing.box(cell, "metal3", -0.2, g_line[0], 0.2, self.first - 0.4)

        # plate bias resistors, inner ends on the plates, outer ends on the code line
        resistor = drawing.pcell("rhigh", w="0.5u", l=f"{RHIGH_LENGTH:g}u")
        level = self.first + 1.2
        drawing.place(cell, resistor, -FINE_RHIGH_INNER, level, rotation=90)
        drawing.place(cell, resistor, FINE_RHIGH_INNER, level + 0.5, rotation=-90)
        for side in (-1, 1):
            inner = side * (FINE_RHIGH_INNER - 0.28)
            outer = side * (FINE_RHIGH_INNER + RHIGH_LENGTH + 0.28)
            drawing.stack(cell, inner, level + 0.25, 1, 5)
            drawing.box(cell, "metal5", side * (FINE_RHIGH_INNER + 0.05), level,
                        side * (PLATE_OUTER - 0.1), level + 0.5)
            drawing.stack(cell, outer, level + 0.25, 1, 4)
            drawing.box(cell, "metal4", outer - 0.2, self.code_y, outer + 0.2, level + 0.25)

        # VSS line with substrate ties, code line across the whole block
        drawing.box(cell, "metal1", -SPINE_VSS[1], vss[0], SPINE_VSS[1], vss[1])
        for x in FINE_TIES:
            for side in (-1, 1):
                drawing.place(cell, drawing.pcell("ptap1", w="1u", l="0.78u"),
                              side * x - 0.5, vss[0] + 0.01)
        for side in (-1, 1):
            drawing.stack(cell, side * sum(SPINE_VSS) / 2, sum(vss) / 2, 1, 3)
        drawing.box(cell, "metal4", -EDGE, self.code_y - 0.2, EDGE, self.code_y + 0.2)
        draw_shield(drawing, cell, vss[0] + 0.05, FINE_SHIELD_STACK)

        drawing.mirrored(cell, "metal5", -PLATE_INNER, plate_bottom, -PLATE_OUTER, self.height)


def draw_shield(drawing, cell, y, stack_y):
    """Metal5 strip on VSS under the gap between two fine plates.

    Without it a fine plate couples to its neighbours, which are at AC
    ground when on and follow their own tap when off, so the first and last
    unit of a region would weigh differently from the others.
    """
    spine = sum(SPINE_VSS) / 2
    drawing.mirrored(cell, "metal5", -PLATE_INNER, y + 0.2, -(spine + 0.2), y + 0.5)
    drawing.mirrored(cell, "metal5", -(spine - 0.2), y, -(spine + 0.2), stack_y + 0.2)
    for side in (-1, 1):
        drawing.stack(cell, side * spine, stack_y, 3, 5)


def draw_end(drawing, cell, y):
    """Stand-ins on VSS for the shield, code line and G line of the group that
    would follow the last of a fine region, so that its unit keeps the same
    surroundings as the others."""
    spine = sum(SPINE_VSS) / 2
    draw_shield(drawing, cell, y + 0.05, y + 0.4)
    drawing.box(cell, "metal4", -spine - 0.2, y + 0.2, spine + 0.2, y + 0.6)
    drawing.box(cell, "metal3", -SPINE_VSS[1], y + 0.7, SPINE_VSS[1], y + 1.2)


# ----------------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------------
COARSE = [("cap_bank_coarse1", 1, "cap_bank_inv"), ("cap_bank_coarse2", 2, "cap_bank_inv"),
          ("cap_bank_coarse4", 4, "cap_bank_inv"), ("cap_bank_coarse8", 8, "cap_bank_inv8"),
          ("cap_bank_coarse16", 16, "cap_bank_inv16"), ("cap_bank_coarse32", 32, "cap_bank_inv32")]
LSB_UNITS = 3
MSB_UNITS = 31


def draw_bank(drawing):
    unit = draw_unit(drawing)
    inverters = {name: Inverter(drawing, name) for name in INVERTERS}
    fine = FineGroup(drawing, "cap_bank_fine", unit, inverters["cap_bank_inv"])
    coarse = [CoarseGroup(drawing, name, units, unit, inverters[inverter])
              for name, units, inverter in COARSE]
    bank = drawing.layout.create_cell("cap_bank")

    # Groups from south to north: fine MSB on tap 6, fine LSB on tap 3, coarse
    # on tap 8. Each group carries its own piece of tap column, from its foot
    # to the next group's, so the first and last unit of a region see the
    # same TopMetal1 as the others.
    regions = ((6, [(fine, f"FINE_MSB{k}") for k in range(MSB_UNITS)]),
               (3, [(fine, f"FINE_LSB{k}") for k in range(LSB_UNITS)]),
               (8, [(group, f"COARSE{k}") for k, group in enumerate(coarse)]))
    codes = []
    ends = {}
    y = 0.0
    for port, groups in regions:
        for group, code in groups:
            drawing.place(bank, group.cell, 0, y)
            codes.append((code, y + group.code_y))
            drawing.mirrored(bank, "topmetal1", -COLUMN[0], y, -COLUMN[1], y + group.height + GROUP_GAP)
            y += group.height + GROUP_GAP
        ends[port] = y
        if port != 8:
            draw_end(drawing, bank, y)
        y += REGION_GAP[port]
    north = ends[8] + TOP_MARGIN

    # Tap ports. The line runs outside the block, so each port sits at the
    # edge nearest its own region to keep the lanes short: tap 6 on the south
    # edge under the MSB column, tap 3 on the west and east edges beside the
    # LSB region, and tap 8 on the north edge over the coarse column.
    drawing.label(bank, "topmetal1", "TP6", -COLUMN[1], 0, -COLUMN[0], 2.0)
    drawing.label(bank, "topmetal1", "TN6", COLUMN[0], 0, COLUMN[1], 2.0)

    lane = (ends[3] + LANE3_RISE, ends[3] + LANE3_RISE + LANE_WIDTH)
    drawing.mirrored(bank, "topmetal1", -COLUMN[0], ends[3], -COLUMN[1], lane[1])
    drawing.mirrored(bank, "topmetal1", -COLUMN[0], lane[0], -EDGE, lane[1])
    drawing.label(bank, "topmetal1", "TP3", -EDGE, lane[0], -EDGE + 2.0, lane[1])
    drawing.label(bank, "topmetal1", "TN3", EDGE - 2.0, lane[0], EDGE, lane[1])

    drawing.mirrored(bank, "topmetal1", -COLUMN[0], ends[8], -COLUMN[1], north)
    drawing.label(bank, "topmetal1", "TP8", -COLUMN[1], north - 2.0, -COLUMN[0], north)
    drawing.label(bank, "topmetal1", "TN8", COLUMN[0], north - 2.0, COLUMN[1], north)

    # code ports on the west edge
    for code, level in codes:
        drawing.label(bank, "metal4", code, -EDGE, level - 0.2, -EDGE + 0.4, level + 0.2)

    # supply spines, ports on the south edge
    drawing.mirrored(bank, "metal3", -SPINE_VSS[0], 0, -SPINE_VSS[1], ends[8])
    drawing.mirrored(bank, "metal3", -SPINE_VDD[0], 0, -SPINE_VDD[1], ends[8])
    drawing.label(bank, "metal3", "VSS", -SPINE_VSS[1], 0, -SPINE_VSS[0], 1.0)
    drawing.label(bank, "metal3", "VDD", -SPINE_VDD[1], 0, -SPINE_VDD[0], 1.0)
    return bank


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cap_bank.py OUT.gds")
    drawing = Drawing()
    bank = draw_bank(drawing)
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    drawing.layout.write(str(out), options)
    box = bank.dbbox()
    print(f"cap_bank: {box.width():.2f} x {box.height():.2f} um, {out}")


if __name__ == "__main__":
    main()
