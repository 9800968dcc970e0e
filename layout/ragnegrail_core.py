import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "ragnegrail_core.gds")

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "hvi": (75, 20), "npc": (95, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
          "met4": (71, 5), "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16),
        "met4": (71, 16), "met5": (72, 16)}

# cut size, spacing, lower and upper enclosure
CUTS = {
    "licon": (0.17, 0.17, 0.08, 0.08),
    "mcon": (0.17, 0.19, 0.08, 0.09),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.085),
    "via3": (0.20, 0.20, 0.09, 0.09),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}

layout = db.Layout()
layout.dbu = 0.001
layer_index = {}


def snap(value):
    return round(value / 0.005) * 0.005


def layer(name):
    if name not in layer_index:
        number, datatype = LAYERS[name]
        layer_index[name] = layout.layer(number, datatype)
    return layer_index[name]


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))


def cuts(cell, name, x1, y1, x2, y2):
    """Fill a box with a centred array of cuts; returns the count."""
    size, space, _, _ = CUTS[name]
    pitch = size + space
    nx = int((x2 - x1 - size) / pitch + 1e-6) + 1
    ny = int((y2 - y1 - size) / pitch + 1e-6) + 1
    if nx < 1 or ny < 1:
        raise ValueError(f"{name} box {x2 - x1:.3f} x {y2 - y1:.3f} holds no cut")
    x0 = snap((x1 + x2 - (nx * pitch - space)) / 2)
    y0 = snap((y1 + y2 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, name, x0 + i * pitch, y0 + j * pitch,
                 x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """Connect two metals over a box, each metal covering the box."""
    low = STACK.index(bottom)
    high = STACK.index(top)
    for level in range(low, high + 1):
        rect(cell, STACK[level], x1, y1, x2, y2)
    for level in range(low, high):
        cut = CUT_ABOVE[STACK[level]]
        margin = max(CUTS[cut][2], CUTS[cut][3])
        cuts(cell, cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def label(cell, metal, text, x, y, x1=None, y1=None, x2=None, y2=None):
    cell.shapes(layout.layer(*LABELS[metal])).insert(db.DText(text, snap(x), snap(y)))
    if x1 is not None:
        cell.shapes(layout.layer(*PINS[metal])).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        cell.shapes(layout.layer(*PINS[metal])).insert(db.DText(text, snap(x), snap(y)))


def place(parent, child, x, y, rotation=0, mirror=False):
    transform = db.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
    parent.insert(db.DCellInstArray(child.cell_index(), transform))


# MIM UNIT
# Every unit is 30 x 30 um of capm on its own met3 pad with a via3 field to met4.
# The row and column pitches leave 2 um between a capm edge and any met3 of
# another net, above the 1.34 um that Magic asks for (capm.11).

MIM_SIZE = 30.0
MIM_PITCH_X = 32.5
MIM_PITCH_Y = 33.0
MIM_X = 1.25
MIM_Y = 1.5
PLATE_MARGIN = 0.5
VIA3_FIELD = 20.0


def mim_unit():
    cell = layout.create_cell("ragnegrail_mim_unit")
    x1, y1 = MIM_X, MIM_Y
    x2, y2 = x1 + MIM_SIZE, y1 + MIM_SIZE
    rect(cell, "capm", x1, y1, x2, y2)
    rect(cell, "met3", x1 - PLATE_MARGIN, y1 - PLATE_MARGIN, x2 + PLATE_MARGIN, y2 + PLATE_MARGIN)
    rect(cell, "met4", x1, y1, x2, y2)
    centre_x, centre_y = (x1 + x2) / 2, (y1 + y2) / 2
    cuts(cell, "via3", centre_x - VIA3_FIELD / 2, centre_y - VIA3_FIELD / 2,
         centre_x + VIA3_FIELD / 2, centre_y + VIA3_FIELD / 2)
    return cell


def strip_x(column):
    return column * MIM_PITCH_X + MIM_X - PLATE_MARGIN, column * MIM_PITCH_X + MIM_X + MIM_SIZE + PLATE_MARGIN


def strip_y(row):
    return row * MIM_PITCH_Y + MIM_Y - PLATE_MARGIN, row * MIM_PITCH_Y + MIM_Y + MIM_SIZE + PLATE_MARGIN


# PUMP CAPACITOR ARRAY
# Columns alternate A B B A A B B A between C1 and C2, so both have their centroid
# at the array centre. A column is one met3 strip (its bottom plate) and one
# met4 strip (its top plate). Bottom plates are joined by met2 buses in the row
# gaps, top plates by met5 buses, so no bus has to cross the dummy ring.

ARRAY_COLUMNS = 8
ARRAY_ROWS = 9
COLUMN_NODES = ["C1", "C2", "C2", "C1", "C1", "C2", "C2", "C1"]
DUMMY_MARGIN = 3.0
BUS_WIDTH = 1.4
TOP_BUS_WIDTH = 4.0


def pump_array(unit):
    cell = layout.create_cell("ragnegrail_pump_array")
    total_columns = ARRAY_COLUMNS + 2
    total_rows = ARRAY_ROWS + 2
    for column in range(total_columns):
        for row in range(total_rows):
            place(cell, unit, column * MIM_PITCH_X, row * MIM_PITCH_Y)

    # active columns
    for column in range(1, ARRAY_COLUMNS + 1):
        x1, x2 = strip_x(column)
        y1 = strip_y(1)[0]
        y2 = strip_y(ARRAY_ROWS)[1]
        rect(cell, "met3", x1, y1, x2, y2)
        rect(cell, "met4", x1, y1, x2, y2)

    # dummy ring, plates shorted together
    left = strip_x(0)[0] - DUMMY_MARGIN
    right = strip_x(total_columns - 1)[1] + DUMMY_MARGIN
    bottom = strip_y(0)[0] - DUMMY_MARGIN
    top = strip_y(total_rows - 1)[1] + DUMMY_MARGIN
    inner_left = strip_x(0)[1]
    inner_right = strip_x(total_columns - 1)[0]
    inner_bottom = strip_y(0)[1]
    inner_top = strip_y(total_rows - 1)[0]
    ring = db.DPolygon(db.DBox(left, bottom, right, top))
    ring.insert_hole([db.DPoint(inner_left, inner_bottom), db.DPoint(inner_right, inner_bottom),
                      db.DPoint(inner_right, inner_top), db.DPoint(inner_left, inner_top)])
    for metal in ("met3", "met4"):
        cell.shapes(layer(metal)).insert(ring)
    edge = DUMMY_MARGIN - 0.6
    for x1, y1, x2, y2 in ((left, bottom, right, bottom + edge), (left, top - edge, right, top),
                           (left, bottom + edge, left + edge, top - edge),
                           (right - edge, bottom + edge, right, top - edge)):
        cuts(cell, "via3", x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3)

    # bottom-plate buses in the row gaps
    buses = {"C1": [], "C2": []}
    for gap in range(1, ARRAY_ROWS):
        node = "C1" if gap % 2 else "C2"
        centre = (gap + 1) * MIM_PITCH_Y
        y1, y2 = centre - BUS_WIDTH / 2, centre + BUS_WIDTH / 2
        rect(cell, "met2", BUS_LEFT, y1, strip_x(ARRAY_COLUMNS)[1], y2)
        buses[node].append((y1, y2))
        for column in range(1, ARRAY_COLUMNS + 1):
            if COLUMN_NODES[column - 1] == node:
                x1, x2 = strip_x(column)
                cuts(cell, "via2", x1 + 0.3, y1 + 0.2, x2 - 0.3, y2 - 0.2)

    # top-plate buses
    tops = {}
    for node, row in (("C1", TOP_BUS_ROWS[0]), ("C2", TOP_BUS_ROWS[1])):
        centre = row * MIM_PITCH_Y + MIM_Y + MIM_SIZE / 2
        y1, y2 = centre - TOP_BUS_WIDTH / 2, centre + TOP_BUS_WIDTH / 2
        rect(cell, "met5", strip_x(1)[0], y1, right + TOP_BUS_EXIT, y2)
        tops[node] = (y1, y2)
        for column in range(1, ARRAY_COLUMNS + 1):
            if COLUMN_NODES[column - 1] == node:
                x1, x2 = strip_x(column)
                cuts(cell, "via4", x1 + 0.5, y1 + 0.4, x1 + 5.0, y2 - 0.4)
                cuts(cell, "via4", x2 - 5.0, y1 + 0.4, x2 - 0.5, y2 - 0.4)

    # plate collectors
    collectors = {}
    for node, x in (("C1", COLLECTOR_X[0]), ("C2", COLLECTOR_X[1])):
        x1, x2 = x, x + COLLECTOR_WIDTH
        rect(cell, "met3", x1, bottom, x2, top)
        collectors[node] = (x1, x2)
        for y1, y2 in buses[node]:
            cuts(cell, "via2", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)
    return cell, dict(left=left, right=right, bottom=bottom, top=top, buses=buses,
                      tops=tops, collectors=collectors)


BUS_LEFT = -16.0
COLLECTOR_X = (-8.0, -15.0)
COLLECTOR_WIDTH = 3.0
TOP_BUS_ROWS = (3, 7)
TOP_BUS_EXIT = 10.0


# RAIL DECAP
# One met3 sheet on VSS under 18 units and one met4 sheet on VRAIL over them.

DECAP_COLUMNS = 3
DECAP_ROWS = 6


def rail_decap(unit):
    cell = layout.create_cell("ragnegrail_rail_decap")
    for column in range(DECAP_COLUMNS):
        for row in range(DECAP_ROWS):
            place(cell, unit, column * MIM_PITCH_X, row * MIM_PITCH_Y)
    x1, x2 = strip_x(0)[0], strip_x(DECAP_COLUMNS - 1)[1]
    y1, y2 = strip_y(0)[0], strip_y(DECAP_ROWS - 1)[1]
    rect(cell, "met3", x1, y1, x2, y2)
    rect(cell, "met4", x1, y1, x2, y2)
    return cell, dict(left=x1, right=x2, bottom=y1, top=y2)


# TOP CELL

def build():
    top = layout.create_cell("ragnegrail_core")
    unit = mim_unit()
    array, array_box = pump_array(unit)
    decap, decap_box = rail_decap(unit)
    place(top, array, ARRAY_X, ARRAY_Y)
    place(top, decap, DECAP_X, DECAP_Y)
    return top


ARRAY_X = 130.0
ARRAY_Y = 0.0
DECAP_X = 0.0
DECAP_Y = 0.0


def main():
    top = build()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"ragnegrail_core: {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2, written to {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
