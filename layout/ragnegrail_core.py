import math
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
    "hvi": (75, 20), "npc": (95, 20), "polyres": (66, 13), "rpm": (86, 20),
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
    """Fill a box with a centred array of cuts and return their number."""
    size, space, _, _ = CUTS[name]
    pitch = size + space
    nx = math.floor((x2 - x1 - size) / pitch + 1e-6) + 1
    ny = math.floor((y2 - y1 - size) / pitch + 1e-6) + 1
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
# C1 takes the four left columns and C2 the four right ones. The plates of the
# two swing in opposite directions, so a single boundary between them keeps their
# coupling small, and the pump needs no matching between C1 and C2. A column is
# one met3 strip (its bottom plate) and one met4 strip (its top plate). Bottom
# plates are joined by met2 buses in the row gaps, top plates by met5 buses, so
# no bus has to cross the dummy ring.

ARRAY_COLUMNS = 8
ARRAY_ROWS = 9
COLUMN_NODES = ["C1", "C1", "C1", "C1", "C2", "C2", "C2", "C2"]
DUMMY_MARGIN = 3.0
BUS_WIDTH = 1.4
NARROW_BUS = 0.5
TOP_BUS_WIDTH = 1.6
TOP_PAD_HEIGHT = 4.0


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
    # A bus narrows where it passes under the other capacitor's columns.
    buses = {"C1": [], "C2": []}
    for gap in range(1, ARRAY_ROWS):
        node = "C1" if gap % 2 else "C2"
        centre = (gap + 1) * MIM_PITCH_Y
        y1, y2 = centre - BUS_WIDTH / 2, centre + BUS_WIDTH / 2
        last = max(column for column in range(1, ARRAY_COLUMNS + 1) if COLUMN_NODES[column - 1] == node)
        rect(cell, "met2", BUS_LEFT, centre - NARROW_BUS / 2, strip_x(last)[1], centre + NARROW_BUS / 2)
        rect(cell, "met2", BUS_LEFT, y1, strip_x(1)[0], y2)
        buses[node].append((y1, y2))
        for column in range(1, ARRAY_COLUMNS + 1):
            if COLUMN_NODES[column - 1] == node:
                x1, x2 = strip_x(column)
                rect(cell, "met2", x1 - 0.75, y1, x2 + 0.75, y2)
                cuts(cell, "via2", x1 + 0.3, y1 + 0.2, x2 - 0.3, y2 - 0.2)

    # top-plate buses
    # A bus is kept at the met5 minimum width where it crosses the other node's
    # columns and widens only over its own, to hold the N1 to N2 coupling down.
    tops = {}
    for node, row in (("C1", TOP_BUS_ROWS[0]), ("C2", TOP_BUS_ROWS[1])):
        centre_y = row * MIM_PITCH_Y + MIM_Y + MIM_SIZE / 2
        y1, y2 = centre_y - TOP_BUS_WIDTH / 2, centre_y + TOP_BUS_WIDTH / 2
        rect(cell, "met5", strip_x(1)[0], y1, right, y2)
        tops[node] = (y1, y2)
        # Magic refuses via4 over the via3 field, so the vias sit at the column edges.
        for column in range(1, ARRAY_COLUMNS + 1):
            if COLUMN_NODES[column - 1] == node:
                x1, x2 = strip_x(column)
                rect(cell, "met5", x1 - 0.75, centre_y - TOP_PAD_HEIGHT / 2, x2 + 0.75, centre_y + TOP_PAD_HEIGHT / 2)
                for left_via, right_via in ((x1 + 0.5, x1 + 5.0), (x2 - 5.0, x2 - 0.5)):
                    cuts(cell, "via4", left_via, centre_y - TOP_PAD_HEIGHT / 2 + 0.4,
                         right_via, centre_y + TOP_PAD_HEIGHT / 2 - 0.4)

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
TOP_BUS_ROWS = (3, 4)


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


# MOS DEVICE
# Fingers stand vertically. Sources join on a met1 bus above the diffusion,
# drains on a met2 bus across its middle and gates through a poly bar below.

def mos(cell, polarity, w, l, fingers, x0, y0, thick=True):
    finger = w / fingers
    gap = 0.1 if thick else 0.06
    sd = 0.17 + 2 * gap
    length = (fingers + 1) * sd + fingers * l
    x1, y1, x2, y2 = x0, y0, x0 + length, y0 + finger
    rect(cell, "diff", x1, y1, x2, y2)
    implant = "nsdm" if polarity == "n" else "psdm"
    rect(cell, implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)

    # gates and poly bar
    endcap = 0.25 if thick else 0.15
    bar_top = y1 - 0.3
    bar_bottom = bar_top - 0.5
    gates = []
    for index in range(fingers):
        gx = x1 + sd * (index + 1) + l * index
        rect(cell, "poly", gx, bar_bottom, gx + l, y2 + endcap)
        gates.append(gx)
    bar_left, bar_right = gates[0], gates[-1] + l
    if bar_right - bar_left < 0.6:
        middle = (bar_left + bar_right) / 2
        bar_left, bar_right = middle - 0.3, middle + 0.3
    rect(cell, "poly", bar_left, bar_bottom, bar_right, bar_top)
    rect(cell, "npc", bar_left - 0.1, bar_bottom - 0.1, bar_right + 0.1, bar_top + 0.1)
    cuts(cell, "licon", bar_left + 0.08, bar_bottom + 0.1, bar_right - 0.08, bar_top - 0.1)
    rect(cell, "li", bar_left, bar_bottom, bar_right, bar_top)
    cuts(cell, "mcon", bar_left + 0.06, bar_bottom + 0.09, bar_right - 0.06, bar_top - 0.09)
    gate_bus = (bar_left - 0.03, bar_bottom, bar_right + 0.03, bar_top)
    rect(cell, "met1", *gate_bus)

    # source and drain columns
    source_top = y2 + 0.3 + 0.5
    source_bus = (x1, y2 + 0.3, x2, source_top)
    rect(cell, "met1", *source_bus)
    drain_low = (y1 + y2) / 2 - min(0.5, finger / 2 - 0.02)
    drain_high = (y1 + y2) / 2 + min(0.5, finger / 2 - 0.02)
    drain_x = []
    for index in range(fingers + 1):
        cx = x1 + index * (sd + l) + sd / 2
        cuts(cell, "licon", cx - 0.085, y1 + 0.1, cx + 0.085, y2 - 0.1)
        rect(cell, "li", cx - 0.085, y1 + 0.02, cx + 0.085, y2 - 0.02)
        cuts(cell, "mcon", cx - 0.085, y1 + 0.08, cx + 0.085, y2 - 0.08)
        if index % 2 == 0:
            rect(cell, "met1", cx - 0.145, y1 + 0.02, cx + 0.145, source_top)
        else:
            rect(cell, "met1", cx - 0.145, y1 + 0.02, cx + 0.145, y2 - 0.02)
            cuts(cell, "via1", cx - 0.075, drain_low + 0.06, cx + 0.075, drain_high - 0.06)
            drain_x.append(cx)
    drain_bus = (drain_x[0] - 0.145, drain_low, drain_x[-1] + 0.145, drain_high)
    rect(cell, "met2", *drain_bus)
    return dict(box=(x1, y1, x2, y2), gate=gate_bus, source=source_bus, drain=drain_bus,
                top=source_top, bottom=bar_bottom)


def tap_ring(cell, polarity, x1, y1, x2, y2, width=0.6):
    outer = db.DBox(x1, y1, x2, y2)
    inner = db.DBox(x1 + width, y1 + width, x2 - width, y2 - width)
    implant = "psdm" if polarity == "p" else "nsdm"
    for name, grow in (("tap", 0.0), (implant, 0.125), ("li", 0.0), ("met1", 0.0)):
        ring = db.DPolygon(outer.enlarged(grow, grow))
        hole = inner.enlarged(-grow, -grow)
        ring.insert_hole([db.DPoint(hole.left, hole.bottom), db.DPoint(hole.right, hole.bottom),
                          db.DPoint(hole.right, hole.top), db.DPoint(hole.left, hole.top)])
        cell.shapes(layer(name)).insert(ring)
    sides = ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width))
    for index, (a, b, c, d) in enumerate(sides):
        if index < 2:
            cuts(cell, "licon", a + 0.25, b + 0.2, c - 0.25, d - 0.2)
            cuts(cell, "mcon", a + 0.25, b + 0.18, c - 0.25, d - 0.18)
        else:
            cuts(cell, "licon", a + 0.2, b + 0.25, c - 0.2, d - 0.25)
            cuts(cell, "mcon", a + 0.18, b + 0.25, c - 0.18, d - 0.25)
    return inner


def wire(cell, name, x1, y1, x2, y2, width):
    """A straight horizontal or vertical wire of a given width between two points."""
    half = width / 2
    if abs(y1 - y2) < 1e-6:
        rect(cell, name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        rect(cell, name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


# TRANSFER STAGE
# MT, MN and for the boosted stages MK sit in a p-well hole of the deep n-well,
# ringed by a p-tap on OUT. MP and CB sit beside the hole in the n-well at VDD.
# The MT gate runs on a met2 line under the devices, the boost node on met3.

STAGE_DEVICE_Y = 3.6
STAGE_RING = 0.6


def via_pad(cell, bottom, top, x, y, size=0.6):
    via_stack(cell, bottom, top, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stage(name, width, fingers, boosted):
    cell = layout.create_cell(name)
    y0 = STAGE_DEVICE_Y
    mt = mos(cell, "n", width, 0.5, fingers, 2.6, y0)
    mn = mos(cell, "n", 2.0, 0.5, 1, mt["box"][2] + 1.0, y0)
    devices = [mt, mn]
    if boosted:
        mk = mos(cell, "n", 0.42, 2.0, 1, mn["box"][2] + 1.0, y0)
        devices.append(mk)
    inner_right = devices[-1]["box"][2] + 1.4
    inner_top = mt["top"] + 0.6
    hole = (0.0, 0.0, inner_right + 2 * STAGE_RING, inner_top + 2 * STAGE_RING)
    tap_ring(cell, "p", STAGE_RING, STAGE_RING, hole[2] - STAGE_RING, hole[3] - STAGE_RING)

    # sources to the ring
    for device in devices:
        left, _, right, top = device["source"]
        rect(cell, "met1", left, top - 0.5, right, inner_top + 0.01)

    # MT gate line
    gate_y = y0 - 1.35
    mp_x = hole[2] + 1.0
    mp = mos(cell, "p", 2.0, 0.5, 1, mp_x, y0)
    mp_drain_x = centre(mp["drain"])[0]
    wire(cell, "met2", centre(mt["gate"])[0], gate_y, mp_drain_x, gate_y, 0.5)
    gate_taps = [mt] + ([mk] if boosted else [])
    for device in gate_taps:
        gx = centre(device["gate"])[0]
        rect(cell, "met1", gx - 0.3, gate_y - 0.25, gx + 0.3, device["gate"][3])
        cuts(cell, "via1", gx - 0.215, gate_y - 0.165, gx + 0.215, gate_y + 0.165)
    for device in (mn, mp):
        dx = centre(device["drain"])[0]
        wire(cell, "met2", dx, gate_y, dx, centre(device["drain"])[1], 0.29)

    # MN and MP gate pads on met3
    pad_y = centre(mn["gate"])[1]
    mn_pad_x = mn["box"][0] + 0.185
    mp_pad_x = mp["box"][0] + 0.185
    for device, px in ((mn, mn_pad_x), (mp, mp_pad_x)):
        rect(cell, "met1", px - 0.3, device["gate"][1], device["gate"][2], device["gate"][3])
        via_pad(cell, "met1", "met3", px, pad_y)

    # IN leaves on met2 to the left
    in_y = centre(mt["drain"])[1]
    wire(cell, "met2", -1.5, in_y, mt["drain"][2], in_y, 1.0)

    ports = dict(hole=hole, mt=mt, mp=mp, in_y=in_y, vdd=(mp["source"][0], mp["source"][3]))
    if not boosted:
        wire(cell, "met3", mn_pad_x, pad_y, mp_pad_x, pad_y, 0.6)
        s_end = mp_pad_x
        s_layer = "met3"
    else:
        # boost node, MN gate to MK drain to CB top plate
        boost_y = mt["box"][1] + 4.0
        mk_drain = centre(mk["drain"])
        wire(cell, "met3", mn_pad_x, pad_y, mk_drain[0], pad_y, 0.6)
        wire(cell, "met3", mk_drain[0], pad_y, mk_drain[0], boost_y, 0.6)
        cuts(cell, "via2", mk_drain[0] - 0.1, mk_drain[1] - 0.1, mk_drain[0] + 0.1, mk_drain[1] + 0.1)
        cb_x = mp["box"][2] + 4.0
        cb_y = pad_y - 1.0
        rect(cell, "capm", cb_x, cb_y, cb_x + 12.0, cb_y + 12.0)
        rect(cell, "met3", cb_x - 1.5, cb_y - 0.5, cb_x + 13.5, cb_y + 12.5)
        rect(cell, "met4", cb_x - 3.0, cb_y, cb_x + 12.0, cb_y + 12.0)
        cuts(cell, "via3", cb_x + 1.0, cb_y + 1.0, cb_x + 11.0, cb_y + 11.0)
        landing = cb_x - 2.5
        wire(cell, "met3", mk_drain[0], boost_y, landing, boost_y, 0.6)
        cuts(cell, "via3", landing - 0.2, boost_y - 0.2, landing + 0.2, boost_y + 0.2)

        # S reaches the bottom plate from below, through met2
        join = mp["box"][2] + 1.3
        wire(cell, "met3", mp_pad_x, pad_y, join, pad_y, 0.6)
        via_pad(cell, "met2", "met3", join, pad_y)
        wire(cell, "met2", join, pad_y, cb_x - 0.7, pad_y, 0.6)
        cuts(cell, "via2", cb_x - 1.35, pad_y - 0.1, cb_x - 0.55, pad_y + 0.1)
        cuts(cell, "via2", cb_x + 12.55, pad_y - 0.1, cb_x + 13.35, pad_y + 0.1)
        rect(cell, "met2", cb_x + 12.4, pad_y - 0.3, cb_x + 13.6, pad_y + 0.3)
        s_end = cb_x + 13.3
        s_layer = "met2"
    ports["s"] = (s_end, pad_y, s_layer)
    right = (cb_x + 13.5) if boosted else mp["box"][2]
    rect(cell, "hvi", -1.0, -1.0, right + 1.0, hole[3] + 1.0)
    return cell, ports


# SWITCH BLOCK
# The three stages are stacked in one deep n-well. Its n-well frame carries an
# n-tap ring and a bar between stages on VDD, and a p-tap guard ring on VSS
# surrounds it. N1 and N2 land on met3 risers at the left edge, S1 and S2 leave
# on met4 trunks at the right edge.

STAGE_SIZES = (("ragnegrail_stage1", 40.0, 4, False), ("ragnegrail_stage2", 20.0, 2, True),
               ("ragnegrail_stage3", 16.0, 2, True))
HOLE_X = 2.5
HOLE_Y = 2.5
STAGE_GAP = 2.6
RISER_X = -5.0
TRUNK_X = {"s2": 6.0, "s1": 9.0}


def switches():
    cell = layout.create_cell("ragnegrail_switches")
    placed = []
    y = HOLE_Y
    for name, width, fingers, boosted in STAGE_SIZES:
        child, ports = stage(name, width, fingers, boosted)
        place(cell, child, HOLE_X, y)
        placed.append((y, ports))
        y += ports["hole"][3] + STAGE_GAP
    width = max(HOLE_X + p["s"][0] for _, p in placed) + 2.5
    height = y - STAGE_GAP + 2.5

    # wells
    rect(cell, "dnwell", 0, 0, width, height)
    rect(cell, "hvi", -0.8, -0.8, width + 0.8, height + 0.8)
    frame = db.Region(db.DBox(-0.4, -0.4, width + 0.4, height + 0.4).to_itype(layout.dbu))
    for y0, ports in placed:
        hole = ports["hole"]
        frame -= db.Region(db.DBox(HOLE_X, y0, HOLE_X + hole[2], y0 + hole[3]).to_itype(layout.dbu))
    cell.shapes(layer("nwell")).insert(frame)

    # VDD taps
    tap_ring(cell, "n", 1.0, 1.0, width - 1.0, height - 1.0)
    for y0, ports in placed[:-1]:
        bar = y0 + ports["hole"][3] + 1.0
        rect(cell, "tap", 1.6, bar, width - 1.6, bar + 0.6)
        rect(cell, "nsdm", 1.475, bar - 0.125, width - 1.475, bar + 0.725)
        rect(cell, "li", 1.6, bar, width - 1.6, bar + 0.6)
        rect(cell, "met1", 1.6, bar, width - 1.6, bar + 0.6)
        cuts(cell, "licon", 1.9, bar + 0.2, width - 1.9, bar + 0.4)
        cuts(cell, "mcon", 1.9, bar + 0.18, width - 1.9, bar + 0.42)
    for index, (y0, ports) in enumerate(placed):
        bar = (placed[index + 1][0] - 1.6) if index + 1 < len(placed) else height - 1.6
        x1, y1 = HOLE_X + ports["mp"]["source"][0], y0 + ports["mp"]["source"][1]
        rect(cell, "met1", x1, y1, HOLE_X + ports["mp"]["source"][2], bar + 0.3)

    # VSS guard ring
    tap_ring(cell, "p", -2.6, -2.6, width + 2.6, height + 2.6)

    # stage inputs and outputs
    nets = {}
    first_y, first = placed[0]
    in_y = first_y + first["in_y"]
    cuts(cell, "via1", -2.5, in_y - 0.4, -2.1, in_y + 0.4)
    rect(cell, "met2", -2.6, in_y - 0.5, HOLE_X, in_y + 0.5)
    outputs = []
    for y0, ports in placed:
        hole = ports["hole"]
        out_y = y0 + hole[3] - 2.0
        ring_x = HOLE_X + 0.9
        cuts(cell, "via1", ring_x - 0.2, out_y - 0.4, ring_x + 0.2, out_y + 0.4)
        outputs.append(out_y)
    for index, node in enumerate(("n1", "n2")):
        out_y = outputs[index]
        next_y = placed[index + 1][0] + placed[index + 1][1]["in_y"]
        rect(cell, "met2", RISER_X - 0.5, out_y - 0.5, HOLE_X + 1.2, out_y + 0.5)
        rect(cell, "met2", RISER_X - 0.5, next_y - 0.5, HOLE_X, next_y + 0.5)
        rect(cell, "met3", RISER_X - 0.5, out_y - 0.5, RISER_X + 0.5, next_y + 0.5)
        for y_via in (out_y, next_y):
            cuts(cell, "via2", RISER_X - 0.4, y_via - 0.4, RISER_X + 0.4, y_via + 0.4)
        nets[node] = (RISER_X, out_y, next_y)
    vneg_y = outputs[2]
    rect(cell, "met2", -3.5, vneg_y - 0.5, HOLE_X + 1.2, vneg_y + 0.5)
    nets["vneg"] = (-3.0, vneg_y)

    # S1 and S2 trunks
    trunk_top = height + 6.0
    lows = {}
    for (y0, ports), node in zip(placed, ("s1", "s2", "s1")):
        sx, sy, metal = ports["s"]
        sx, sy = HOLE_X + sx, y0 + sy
        tx = width + TRUNK_X[node]
        wire(cell, metal, sx, sy, tx, sy, 0.6)
        via_pad(cell, metal, "met4", tx, sy, 1.0)
        lows[node] = min(lows.get(node, sy), sy)
    for node, low in lows.items():
        tx = width + TRUNK_X[node]
        rect(cell, "met4", tx - 0.5, low - 0.5, tx + 0.5, trunk_top)
        nets[node] = (tx, trunk_top - 0.5)
    nets["vdd"] = (1.3, height / 2)

    # Magic derives device types cell by cell, so the stages are flattened into
    # the block to keep their diffusion, hvi and wells in one cell.
    cell.flatten(1, True)
    nets["vss"] = (-2.3, height / 2)
    return cell, dict(width=width, height=height, nets=nets)


# PLATE DRIVER
# Four inverters on VRAIL, NMOS below and PMOS above a p-tap rail on VSS,
# with an n-tap rail on VRAIL at the top. Each inverter's input link and
# output link are met2 verticals, joined along the VSS rail.

DRIVER_STAGES = ((0.5, 1, 1.2, 1), (1.5, 1, 3.6, 1), (4.5, 2, 11.0, 2), (14.0, 4, 48.0, 12))
NMOS_Y = 2.0
VSS_RAIL_Y = 6.6
PMOS_Y = 8.6
VRAIL_RAIL_Y = 15.2


def rail(cell, polarity, x1, x2, y):
    implant = "psdm" if polarity == "p" else "nsdm"
    rect(cell, "tap", x1, y, x2, y + 0.6)
    rect(cell, implant, x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.725)
    rect(cell, "li", x1, y, x2, y + 0.6)
    rect(cell, "met1", x1, y, x2, y + 0.6)
    cuts(cell, "licon", x1 + 0.3, y + 0.2, x2 - 0.3, y + 0.4)
    cuts(cell, "mcon", x1 + 0.3, y + 0.18, x2 - 0.3, y + 0.42)


def driver(name):
    cell = layout.create_cell(name)
    x = 1.2
    link_y = VSS_RAIL_Y + 0.3
    previous = None
    for wn, fn, wp, fp in DRIVER_STAGES:
        nmos = mos(cell, "n", wn, 0.15, fn, x, NMOS_Y, thick=False)
        pmos = mos(cell, "p", wp, 0.15, fp, x, PMOS_Y, thick=False)
        rect(cell, "met1", nmos["source"][0], nmos["source"][1], nmos["source"][2], VSS_RAIL_Y + 0.01)
        rect(cell, "met1", pmos["source"][0], pmos["source"][1], pmos["source"][2], VRAIL_RAIL_Y + 0.01)

        # input link
        gate_x = x - 0.6
        for device in (nmos, pmos):
            gate_y = centre(device["gate"])[1]
            rect(cell, "met1", gate_x - 0.2, device["gate"][1], device["gate"][0] + 0.01, device["gate"][3])
            cuts(cell, "via1", gate_x - 0.075, gate_y - 0.075, gate_x + 0.075, gate_y + 0.075)
        wire(cell, "met2", gate_x, centre(nmos["gate"])[1], gate_x, centre(pmos["gate"])[1], 0.32)
        if previous is not None:
            wire(cell, "met2", previous, link_y, gate_x, link_y, 0.3)
        else:
            input_point = (gate_x, centre(nmos["gate"])[1])

        # output link
        right = max(nmos["box"][2], pmos["box"][2])
        out_x = right + 0.45
        for device in (nmos, pmos):
            rect(cell, "met2", device["drain"][0], device["drain"][1], out_x + 0.15, device["drain"][3])
        wire(cell, "met2", out_x, centre(nmos["drain"])[1], out_x, centre(pmos["drain"])[1], 0.3)
        previous = out_x
        x = out_x + 1.6
    width = x - 0.4
    rail(cell, "p", 0.0, width, VSS_RAIL_Y)
    rail(cell, "n", 0.0, width, VRAIL_RAIL_Y)
    rect(cell, "nwell", -0.4, PMOS_Y - 1.1, width + 0.4, VRAIL_RAIL_Y + 1.0)
    rect(cell, "met2", previous - 0.15, link_y - 0.15, width + 0.6, link_y + 0.15)
    return cell, dict(width=width, input=input_point, input_top=(input_point[0], centre(pmos["gate"])[1]),
                      output=(width + 0.6, link_y),
                      vss=VSS_RAIL_Y + 0.3, vrail=VRAIL_RAIL_Y + 0.3)


# CLOCK GENERATOR
# Every gate is drawn device by device in columns. A column holds the NMOS and
# the PMOS that share a gate net, or one of them, with a met2 link for the gate
# on its left and a met2 link for each other terminal on its right. Row A sits
# above a band of poly resistors and holds every gate with a resistor at its
# input, and row B is mirrored above the channel. The gate order in both rows
# keeps the tracks of the nets that switch every cycle short. All links end in
# one channel between the rows, with one met3 track for each net segment: row A
# reaches it on met2 and row B on met4.

GEN_N_Y = 1.0
GEN_VSS_Y = 4.3
GEN_P_Y = 6.3
GEN_VDD_Y = 10.1
GEN_PIN_Y = 11.5
GEN_PITCH = 0.75
GATE_LINK = 0.26
LINK = 0.32
TRACK = 0.4
TRACK_PITCH = 0.8
RAILS = ("VDD", "VSS")

RES_WIDTH = 0.35
RES_PITCH = 0.75
RES_HEAD = 2.08
RES_LEG = 14.7
RES_GAP = 0.75


def device(w, net_d, net_s, fingers=1):
    return dict(w=w, fingers=fingers, d=net_d, s=net_s)


def inv(name, a, y, wn=0.42, wp=0.42, fn=1, fp=1, slow=None):
    column = dict(gate=a, n=device(wn, y, "VSS", fn), p=device(wp, y, "VDD", fp))
    if slow:
        column.update(resistor=slow)
    return [column]


def slow(name, a, y, length, wn=0.42, wp=0.42):
    """A poly resistor into an inverter, the resistor under the column in band R."""
    return inv(name, name + "_slow", y, wn=wn, wp=wp, slow=dict(a=a, b=name + "_slow", length=length))


def nand2(name, a, b, y):
    mid = name + "_mid"
    return [dict(gate=a, n=device(0.42, y, mid), p=device(0.42, y, "VDD")),
            dict(gate=b, n=device(0.42, mid, "VSS"), p=device(0.42, y, "VDD")),
            dict(gate=b, p=device(0.42, mid, "VDD"))]


def nor2(name, a, b, y, resistor=None, wa=1.68, wb=0.42):
    mid = name + "_mid"
    columns = [dict(gate=a, n=device(0.42, y, "VSS"), p=device(wa, mid, "VDD", 2 if wa > 2 else 1)),
               dict(gate=b, n=device(0.42, y, "VSS"), p=device(wb, y, mid)),
               dict(gate=a, n=device(0.42, mid, "VSS"))]
    if resistor:
        # a plate gate, whose output leaves down to its driver
        columns[1].update(resistor=resistor)
        columns[0].update(down=(y,))
    return columns


def res_legs(length):
    """Even leg count and leg height for a folded resistor of a given length.

    Magic counts each bend of the body as RES_PITCH of length, so the legs carry the rest.
    """
    legs = 2
    while (length - (legs - 1) * RES_PITCH) / legs > RES_LEG:
        legs += 2
    return legs, (length - (legs - 1) * RES_PITCH) / legs


def gen_column(cell, x0, spec):
    """Draw one column of a gate row and return its links as (x, net, reach)."""
    if "load" in spec:
        rect(cell, "met2", x0 - LINK / 2, 0.0, x0 + LINK / 2, GEN_PIN_Y)
        return [(x0, spec["load"], "load")]
    placed = {}
    for polarity, y0 in (("n", GEN_N_Y), ("p", GEN_P_Y)):
        one = spec.get(polarity)
        if one:
            placed[polarity] = mos(cell, polarity, one["w"], 0.15, one["fingers"], x0, y0, thick=False)
    multi = any(spec[p]["fingers"] > 1 for p in placed)
    right = max(device["box"][2] for device in placed.values())
    links = []

    # rails
    for polarity, rail_y in (("n", GEN_VSS_Y), ("p", GEN_VDD_Y)):
        if polarity in placed and spec[polarity]["s"] in RAILS:
            source = placed[polarity]["source"]
            low, high = sorted((source[1], rail_y + 0.01))
            rect(cell, "met1", source[0], low, source[2], max(high, source[3]))

    # gate link
    gate_x = x0 - 0.45 if multi else x0 + 0.165
    gate_ys = []
    for device in placed.values():
        gate_y = centre(device["gate"])[1]
        if multi:
            rect(cell, "met1", gate_x - 0.2, device["gate"][1], device["gate"][0] + 0.01, device["gate"][3])
        cuts(cell, "via1", gate_x - 0.075, gate_y - 0.075, gate_x + 0.075, gate_y + 0.075)
        gate_ys.append(gate_y)
    width = LINK if multi else GATE_LINK
    if "resistor" in spec:
        rect(cell, "met2", gate_x - width / 2, 0.0, gate_x + width / 2, max(gate_ys) + 0.16)
        links.append((gate_x, spec["resistor"]["b"], "down"))
        feed_x = gate_x - GEN_PITCH
        rect(cell, "met2", feed_x - LINK / 2, 0.0, feed_x + LINK / 2, GEN_PIN_Y)
        links.append((feed_x, spec["resistor"]["a"], "both"))
    else:
        rect(cell, "met2", gate_x - width / 2, min(gate_ys) - 0.16, gate_x + width / 2, GEN_PIN_Y)
        links.append((gate_x, spec["gate"], "up"))

    # terminal links
    # A shared drain link comes nearest the devices, then the PMOS links and then the
    # NMOS links, so that no bus has to cross a link of another net.
    n, p = spec.get("n"), spec.get("p")
    terminals = []
    if n and p and n["d"] == p["d"]:
        terminals.append(("drain", ("n", "p"), n["d"]))
    for polarity in ("p", "n"):
        one = spec.get(polarity)
        if not one:
            continue
        if not (n and p and n["d"] == p["d"]):
            terminals.append(("drain", (polarity,), one["d"]))
        if one["s"] not in RAILS:
            terminals.append(("source", (polarity,), one["s"]))
    for index, (terminal, polarities, net) in enumerate(terminals):
        x = right + 0.45 + index * GEN_PITCH
        starts = []
        for polarity in polarities:
            device = placed[polarity]
            if terminal == "drain":
                bus = device["drain"]
                rect(cell, "met2", bus[0], bus[1], x + LINK / 2, bus[3])
            else:
                bus = device["source"]
                rect(cell, "met1", bus[0], bus[1], x + LINK / 2, bus[3])
                cuts(cell, "via1", x - 0.075, centre(bus)[1] - 0.075, x + 0.075, centre(bus)[1] + 0.075)
            starts.append(centre(bus)[1])
        reach = "both" if net in spec.get("down", ()) else "up"
        bottom = 0.0 if reach == "both" else min(starts) - 0.16
        rect(cell, "met2", x - LINK / 2, bottom, x + LINK / 2, GEN_PIN_Y)
        links.append((x, net, reach))
    return links


def load_link(net):
    """A bare met2 link through row A, down to a node load in band R."""
    return [dict(load=net, size=dict(LOADS)[net])]


def column_offsets(spec):
    """Offsets of a column's gate link and of its leftmost link from its device origin."""
    if "load" in spec:
        return 0.0, 0.0
    multi = any(spec.get(p) and spec[p]["fingers"] > 1 for p in ("n", "p"))
    gate_offset = -0.45 if multi else 0.165
    return gate_offset, gate_offset - (GEN_PITCH if "resistor" in spec else 0.0)


def gen_row(name, gates):
    """Place the columns of a gate row left to right and return the cell, links and resistors.

    A column over a resistor or a band R load moves right until band R has room for it.
    """
    cell = layout.create_cell(name)
    links = []
    resistors = []
    last = 0.4 - GEN_PITCH
    block_right = -0.75
    for spec in (column for gate in gates for column in gate):
        gate_offset, left_offset = column_offsets(spec)
        x0 = last + GEN_PITCH - left_offset
        if "resistor" in spec:
            legs, _ = res_legs(spec["resistor"]["length"])
            span = (legs - 1) * RES_PITCH + RES_WIDTH / 2
            x0 = max(x0, block_right + RES_GAP + span - gate_offset)
        elif "load" in spec:
            x0 = max(x0, block_right + RES_GAP + spec["size"] / 2)
        x0 = math.ceil(x0 / 0.005 - 1e-6) * 0.005
        if "resistor" in spec:
            block_right = x0 + gate_offset + RES_WIDTH / 2
            resistors.append(dict(spec["resistor"], x=x0 + gate_offset))
        elif "load" in spec:
            block_right = x0 + spec["size"] / 2
        found = gen_column(cell, x0, spec)
        links.extend(found)
        last = max(x for x, _, _ in found)
    length = last + 0.5
    rail(cell, "p", 0.0, length, GEN_VSS_Y)
    rail(cell, "n", 0.0, length, GEN_VDD_Y)
    rect(cell, "nwell", -0.4, GEN_P_Y - 1.1, length + 0.4, GEN_VDD_Y + 1.0)
    return cell, dict(length=length, links=links, resistors=resistors)


def res_block(cell, x_out, y_top, length):
    """A folded res_high_po_0p35 with both heads at y_top, its output leg at x_out."""
    legs, height = res_legs(length)
    body_top = y_top - RES_HEAD
    half = RES_WIDTH / 2
    centres = [x_out - (legs - 1 - index) * RES_PITCH for index in range(legs)]
    for index, x in enumerate(centres):
        rect(cell, "poly", x - half, body_top - height, x + half, body_top)
        rect(cell, "polyres", x - half, body_top - height, x + half, body_top)
    for index in range(legs - 1):
        x1, x2 = centres[index] - half, centres[index + 1] + half
        if index % 2 == 0:
            y1, y2 = body_top - height - RES_WIDTH, body_top - height
        else:
            y1, y2 = body_top, body_top + RES_WIDTH
        rect(cell, "poly", x1, y1, x2, y2)
        rect(cell, "polyres", x1, y1, x2, y2)

    # heads
    for x in (centres[0], centres[-1]):
        rect(cell, "poly", x - half, body_top, x + half, y_top)
        rect(cell, "licon", x - 0.095, body_top, x + 0.095, body_top + 2.0)
        rect(cell, "li", x - half, body_top - 0.08, x + half, y_top)
        cuts(cell, "mcon", x - 0.085, body_top, x + 0.085, y_top - 0.08)
        rect(cell, "met1", x - 0.16, body_top - 0.055, x + 0.16, y_top - 0.03)
    low = body_top - height - RES_WIDTH
    return centres[0], centres[-1], low


def mim_load(cell, x, y, size, link_x):
    """A node load: capm on the VSS sheet, met4 strip over its via3 column at link_x."""
    rect(cell, "capm", x, y, x + size, y + size)
    x1, x2 = max(link_x - 0.6, x + 0.2), min(link_x + 0.6, x + size - 0.2)
    rect(cell, "met4", x1, y + 0.2, x2, y + size - 0.2)
    cuts(cell, "via3", x1 + 0.1, y + 0.3, x2 - 0.1, y + size - 0.3)


GEN_BOTTOM = 263.6
GEN_RIGHT = 107.6
GEN_LEFT_PAD = -3.5
S_LINK_X = {"s1": 108.2, "s2": 109.5}
VDD_LINK_X = 111.0
VDD_LINE_Y = 362.5
LOAD_SPINE_Y = 262.8

LOADS = [("RUN", 10)]

ROW_A = [
    slow("xr0", "RUN", "runn", 20), load_link("RUN"), nand2("xl2a", "window2", "runp", "set2n"),
    nor2("xw2", "tap2n", "ckn", "window2", wa=3.36, wb=0.84),
    nor2("xp2", "go2n", "plate2s", "p2", resistor=dict(a="ck", b="plate2s", length=220), wa=3.36, wb=0.84),
    inv("xt1", "tap2", "tap2n", wn=0.84, wp=1.68),
    nand2("xl1c", "set1n", "go1n", "go1"),
    slow("xd3", "tap2", "tap3", 168, wn=0.84, wp=1.68), slow("xd4", "tap3", "late", 168, wn=0.84, wp=1.68),
    inv("xd1", "ck", "tap1"), inv("xd2", "tap1", "tap2", wn=0.84, wp=1.68),
    nor2("xp1", "go1n", "plate1s", "p1", resistor=dict(a="ckb", b="plate1s", length=200), wa=3.36, wb=0.84),
    inv("xd5", "late", "laten", wn=0.84, wp=1.68), nand2("xe2", "laten", "go2", "enable2n"),
    nor2("xs1", "enable1n", "tap1", "on1", wa=3.36, wb=0.84),
]
ROW_B = [
    inv("xi0", "CLK", "ckn"), nand2("xl2d", "reset2n", "go2", "go2n"), nand2("xl2c", "set2n", "go2n", "go2"),
    nand2("xl2b", "window2", "runn", "reset2n"),
    inv("xr1", "runn", "runp"), nand2("xl1a", "window1", "runp", "set1n"),
    nand2("xl1b", "window1", "runn", "reset1n"), nand2("xl1d", "reset1n", "go1", "go1n"),
    nor2("xw1", "tap2", "ck", "window1", wa=3.36, wb=0.84), inv("xi1", "ckn", "ck"), inv("xi2", "ck", "ckb"),
    nand2("xe1", "late", "go1", "enable1n"), nor2("xs2", "enable2n", "tap2", "on2", wa=3.36, wb=0.84),
    inv("xs2a", "on2", "on2b", wn=1.68, wp=0.84), inv("xs2b", "on2b", "on2c", wn=0.6, wp=6.0, fp=2),
    inv("xs1a", "on1", "on1b", wn=1.68, wp=0.42), inv("xs1b", "on1b", "on1c", wn=0.6, wp=6.0, fp=2),
    inv("xs2d", "on2c", "s2", wn=4.0, wp=10.0, fn=2, fp=4),
    inv("xs1d", "on1c", "s1", wn=4.0, wp=10.0, fn=2, fp=4),
]

def pack_tracks(segments):
    """Left-edge packing of net segments (net, x1, x2) into channel tracks."""
    ends = []
    tracks = {}
    for net, x1, x2 in sorted(segments, key=lambda one: (one[1], one[2])):
        for index, end in enumerate(ends):
            if end + 0.35 <= x1:
                ends[index] = x2
                tracks[net] = index
                break
        else:
            ends.append(x2)
            tracks[net] = len(ends) - 1
    return tracks, len(ends)


def clock_generator():
    cell = layout.create_cell("ragnegrail_clkgen")
    row_a, a = gen_row("ragnegrail_clkgen_row_a", ROW_A)
    row_b, b = gen_row("ragnegrail_clkgen_row_b", ROW_B)
    if max(a["length"], b["length"]) > GEN_RIGHT:
        raise ValueError(f"clock generator rows of {a['length']:.2f} and {b['length']:.2f} um pass x = {GEN_RIGHT}")

    # band R
    # A slow node feeds one inverter and must stay short, so each resistor sits under
    # its inverter with its output head on the gate link.
    tallest = max(res_legs(resistor["length"])[1] for resistor in a["resistors"])
    res_top = snap(GEN_BOTTOM + 0.3 + RES_WIDTH + tallest + RES_HEAD)
    row_a_y = res_top + 0.8
    place(cell, row_a, 0.0, row_a_y)
    band = [None, None, res_top + 0.3]
    for resistor in a["resistors"]:
        x_out = resistor["x"]
        x_in, _, low = res_block(cell, x_out, res_top, resistor["length"])
        feed_x = x_out - GEN_PITCH
        if abs(x_in - feed_x) > 1e-6:
            rect(cell, "met1", x_in - 0.16, res_top - 0.35, feed_x + 0.16, res_top - 0.03)
        for x, width in ((x_out, GATE_LINK), (feed_x, LINK)):
            rect(cell, "met2", x - width / 2, res_top - 0.35, x + width / 2, row_a_y + 0.01)
            cuts(cell, "via1", x - 0.075, res_top - 0.265, x + 0.075, res_top - 0.115)
        band[0] = x_in if band[0] is None else min(band[0], x_in)
        band[1] = x_out if band[1] is None else max(band[1], x_out)
        band[2] = min(band[2], low - 0.3)

    # band R loads
    # Loads of nets that only row A carries sit between the resistors, on VSS plates
    # that a met3 spine joins to the VSS riser.
    sizes = dict(LOADS)
    blocks = [(resistor["x"] - (res_legs(resistor["length"])[0] - 1) * RES_PITCH - RES_WIDTH / 2 - 0.6,
               resistor["x"] + RES_WIDTH / 2 + 0.6) for resistor in a["resistors"]]
    p_x = [x for x, net, reach in a["links"] if reach == "both" and net in ("p1", "p2")]
    spine = (LOAD_SPINE_Y - 0.4, LOAD_SPINE_Y + 0.4)
    right = VSS_RISER_X
    for link_x, net, reach in a["links"]:
        if reach != "load":
            continue
        size = sizes[net]
        spots = [snap(link_x - size + 0.6 + 0.05 * k) for k in range(int((size - 1.2) / 0.05 + 1e-6) + 1)]
        spots = [x for x in spots if all(x + size <= x1 or x >= x2 for x1, x2 in blocks)
                 and not any(x - 1.5 < px < x + size + 1.5 for px in p_x)]
        if not spots:
            raise ValueError(f"no room in band R for the load on {net}")
        x = min(spots, key=lambda spot: abs(spot + size / 2 - link_x))
        load_y = spine[1] + 0.5
        rect(cell, "met3", x - 0.5, spine[0], x + size + 0.5, load_y + size + 0.5)
        mim_load(cell, x, load_y, size, link_x)
        landing = load_y + size + 2.1
        rect(cell, "met4", link_x - 0.2, load_y + size - 0.5, link_x + 0.2, landing + 0.35)
        rect(cell, "met3", link_x - 0.2, landing - 0.35, link_x + 0.2, landing + 0.35)
        cuts(cell, "via3", link_x - 0.1, landing - 0.1, link_x + 0.1, landing + 0.1)
        cuts(cell, "via2", link_x - 0.1, landing - 0.1, link_x + 0.1, landing + 0.1)
        rect(cell, "met2", link_x - LINK / 2, landing - 0.35, link_x + LINK / 2, row_a_y + 0.01)
        right = max(right, x + size + 0.5)
    rect(cell, "met3", VSS_RISER_X - 0.5, spine[0], right, spine[1])
    cuts(cell, "via2", VSS_RISER_X - 0.4, spine[0] + 0.1, VSS_RISER_X + 0.4, spine[1] - 0.1)

    # resistor markers over the whole band
    for name, margin in (("rpm", 0.4), ("psdm", 0.3), ("npc", 0.25)):
        rect(cell, name, band[0] - RES_WIDTH / 2 - margin, band[2] + 0.3 - margin,
             band[1] + RES_WIDTH / 2 + margin, res_top + margin - 0.1)

    # channel pins
    pins = {}
    for x, net, reach in a["links"]:
        if reach in ("up", "both", "load"):
            pins.setdefault(net, []).append(("below", x))
    for x, net, reach in b["links"]:
        pins.setdefault(net, []).append(("above", x))
    for net in ("CLK", "RUN"):
        pins[net].append(("pad", GEN_LEFT_PAD))
    for net, x in S_LINK_X.items():
        pins[net].append(("top", x))

    # tracks
    segments = [(net, min(x for _, x in found) - 0.2, max(max(x for _, x in found) + 0.2, min(x for _, x in found) + 0.5))
                for net, found in pins.items()]
    tracks, count = pack_tracks(segments)
    first = row_a_y + GEN_PIN_Y + 0.6
    track_y = {net: first + index * TRACK_PITCH for net, index in tracks.items()}
    row_b_y = first + (count - 1) * TRACK_PITCH + 1.0
    place(cell, row_b, 0.0, row_b_y + GEN_PIN_Y, 0, True)
    for net, x1, x2 in segments:
        y = track_y[net]
        rect(cell, "met3", x1, y - TRACK / 2, x2, y + TRACK / 2)

    top_y = row_b_y + GEN_PIN_Y + 1.0

    # links onto the tracks
    top = {}
    for net, found in pins.items():
        y = track_y[net]
        for side, x in found:
            if side == "below":
                rect(cell, "met2", x - LINK / 2, row_a_y + GEN_PIN_Y - 0.01, x + LINK / 2, y + 0.2)
                cuts(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            elif side == "pad":
                cuts(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            elif side == "above":
                rect(cell, "met2", x - LINK / 2, row_b_y, x + LINK / 2, row_b_y + 0.7)
                rect(cell, "met3", x - 0.2, row_b_y, x + 0.2, row_b_y + 0.7)
                cuts(cell, "via2", x - 0.1, row_b_y + 0.25, x + 0.1, row_b_y + 0.45)
                cuts(cell, "via3", x - 0.1, row_b_y + 0.25, x + 0.1, row_b_y + 0.45)
                rect(cell, "met4", x - 0.2, y - 0.2, x + 0.2, row_b_y + 0.7)
                cuts(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            else:
                rect(cell, "met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
                cuts(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                top[net] = (x, y)

    # rails
    rows = ((row_a_y, a["length"], 1), (row_b_y + GEN_PIN_Y, b["length"], -1))
    for base, length, sign in rows:
        vss = sorted((base + sign * GEN_VSS_Y, base + sign * (GEN_VSS_Y + 0.6)))
        vdd = sorted((base + sign * GEN_VDD_Y, base + sign * (GEN_VDD_Y + 0.6)))
        rect(cell, "met1", VSS_RISER_X - 0.5, vss[0], 0.01, vss[1])
        cuts(cell, "via1", VSS_RISER_X - 0.35, vss[0] + 0.1, VSS_RISER_X + 0.35, vss[1] - 0.1)
        rect(cell, "met1", length - 0.01, vdd[0], VDD_LINK_X + 0.6, vdd[1])
        via_stack(cell, "met1", "met4", VDD_LINK_X - 0.6, vdd[0], VDD_LINK_X + 0.6, vdd[1])
    rect(cell, "met4", VDD_LINK_X - 0.6, row_a_y + GEN_VDD_Y, VDD_LINK_X + 0.6, VDD_LINE_Y + 1.5)

    # Magic derives device types cell by cell, so the rows are flattened into the generator.
    cell.flatten(-1, True)
    p_links = {net: x for x, net, reach in a["links"] if reach == "both" and net in ("p1", "p2")}
    return cell, dict(row_a_y=row_a_y, pads={net: track_y[net] for net in ("CLK", "RUN")}, s=top, p=p_links,
                      vss_top=top_y, box=(GEN_LEFT_PAD - 0.25, spine[0], VDD_LINK_X + 0.6, top_y),
                      rows=(a["length"], b["length"]), tracks=count)


# TOP CELL

ARRAY_X = 130.0
SWITCH_X = 480.0
SWITCH_Y = 90.0
DRIVER_X = 60.0
DRIVER_Y = {"plate2": 215.0, "plate1": 245.0}
VSS_LINE_Y = -1.35
VSS_RISER_X = -1.1
VRAIL_RISER_X = -3.5
VRAIL_PAD_Y = 199.0
S_LINE_Y = {"s2": 368.0, "s1": 371.0}
S_LINE_WIDTH = 0.5
VDD_RISER_X = 8.0


def pin(cell, metal, text, x, y, size=0.6):
    rect(cell, metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    label(cell, metal, text, x, y, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def build():
    top = layout.create_cell("ragnegrail_core")
    unit = mim_unit()
    array, array_box = pump_array(unit)
    decap, decap_box = rail_decap(unit)
    block, block_ports = switches()
    place(top, array, ARRAY_X, 0.0)
    place(top, decap, 0.0, 0.0)
    place(top, block, SWITCH_X, SWITCH_Y)
    nets = block_ports["nets"]

    # drivers onto the plate collectors
    for node, plate in (("plate1", "C1"), ("plate2", "C2")):
        cell, ports = driver("ragnegrail_driver_" + node[-1])
        y0 = DRIVER_Y[node]
        place(top, cell, DRIVER_X, y0)
        out_x, out_y = DRIVER_X + ports["output"][0], y0 + ports["output"][1]
        x1, x2 = (ARRAY_X + value for value in array_box["collectors"][plate])
        wire(top, "met2", out_x, out_y, x2 - 0.3, out_y, 0.6)
        cuts(top, "via2", x1 + 0.3, out_y - 0.1, x2 - 0.3, out_y + 0.1)
        label(top, "met3", node, (x1 + x2) / 2, out_y)
        in_x, in_y = DRIVER_X + ports["input"][0], y0 + ports["input"][1]
        label(top, "met2", "p" + node[-1], in_x, in_y)
        driver_input = (ports["input"], ports["input_top"])

        # VSS and VRAIL rails
        vss_y, vrail_y = y0 + ports["vss"], y0 + ports["vrail"]
        wire(top, "met1", VSS_RISER_X, vss_y, DRIVER_X + 0.3, vss_y, 0.6)
        cuts(top, "via1", VSS_RISER_X - 0.15, vss_y - 0.15, VSS_RISER_X + 0.15, vss_y + 0.15)
        wire(top, "met1", VRAIL_RISER_X, vrail_y, DRIVER_X + 0.3, vrail_y, 0.6)
        via_pad(top, "met1", "met3", VRAIL_RISER_X, vrail_y, 1.0)
    high = max(DRIVER_Y.values())
    wire(top, "met2", VSS_RISER_X, VSS_LINE_Y, VSS_RISER_X, high + ports["vss"], 1.0)
    wire(top, "met3", VRAIL_RISER_X, VRAIL_PAD_Y, VRAIL_RISER_X, high + ports["vrail"], 1.0)

    # decap top plate takes VRAIL from a met3 pad under a met4 extension
    rect(top, "met4", decap_box["left"], decap_box["top"], decap_box["right"], VRAIL_PAD_Y + 1.5)
    wire(top, "met3", VRAIL_RISER_X, VRAIL_PAD_Y, 20.0, VRAIL_PAD_Y, 1.0)
    cuts(top, "via3", 5.0, VRAIL_PAD_Y - 0.3, 20.0, VRAIL_PAD_Y + 0.3)
    label(top, "met3", "VRAIL", VRAIL_RISER_X, (VRAIL_PAD_Y + DRIVER_Y["plate2"]) / 2,
          VRAIL_RISER_X - 0.5, VRAIL_PAD_Y + 2.0, VRAIL_RISER_X + 0.5, VRAIL_PAD_Y + 12.0)

    # VSS line under the decap, the dummy ring and on to the guard ring
    guard_x = SWITCH_X - 1.0
    guard_y = SWITCH_Y - 2.3
    rect(top, "met3", decap_box["left"], array_box["bottom"], decap_box["right"], decap_box["bottom"] + 0.01)
    wire(top, "met2", VSS_RISER_X, VSS_LINE_Y, guard_x, VSS_LINE_Y, 1.0)
    wire(top, "met2", guard_x, VSS_LINE_Y, guard_x, guard_y, 1.0)
    cuts(top, "via1", guard_x - 0.3, guard_y - 0.2, guard_x + 0.3, guard_y + 0.2)
    for x in [decap_box["left"] + 2.0 + 10.0 * k for k in range(9)]:
        cuts(top, "via2", x, VSS_LINE_Y - 0.2, x + 4.0, VSS_LINE_Y + 0.2)
    for column in range(ARRAY_COLUMNS + 2):
        x = ARRAY_X + column * MIM_PITCH_X + 10.0
        cuts(top, "via2", x, VSS_LINE_Y - 0.2, x + 12.0, VSS_LINE_Y + 0.2)
    label(top, "met2", "VSS", 40.0, VSS_LINE_Y, 39.0, VSS_LINE_Y - 0.5, 41.0, VSS_LINE_Y + 0.5)

    # N1 and N2 top-plate buses onto the stage risers
    array_right = ARRAY_X + array_box["right"]
    for node, plate in (("n1", "C1"), ("n2", "C2")):
        y1, y2 = array_box["tops"][plate]
        bus_y = (y1 + y2) / 2
        riser_x, low, high_y = nets[node]
        riser_x += SWITCH_X
        low += SWITCH_Y
        high_y += SWITCH_Y
        rect(top, "met5", array_right, y1, riser_x + 1.3, y2)
        via_stack(top, "met3", "met5", riser_x - 1.3, bus_y - 1.3, riser_x + 1.3, bus_y + 1.3)
        if not low <= bus_y <= high_y:
            rect(top, "met3", riser_x - 0.5, min(low, bus_y), riser_x + 0.5, max(high_y, bus_y))
        label(top, "met3", node, riser_x, (low + high_y) / 2)

    # clock generator over the drivers
    generator, gen = clock_generator()
    place(top, generator, 0.0, 0.0)
    wire(top, "met2", VSS_RISER_X, high + ports["vss"], VSS_RISER_X, gen["vss_top"] - 0.5, 1.0)

    # S lines over the array
    for node in ("s1", "s2"):
        x, y = nets[node]
        x += SWITCH_X
        y += SWITCH_Y
        line_y = S_LINE_Y[node]
        rect(top, "met4", x - 0.5, y, x + 0.5, line_y + 0.5)
        label(top, "met4", node, x, line_y - 1.0)
        link_x, link_y = gen["s"][node]
        rect(top, "met4", link_x - 0.3, link_y, link_x + 0.3, line_y + 0.5)
        rect(top, "met4", link_x - 0.3, line_y - S_LINE_WIDTH / 2, x + 0.5, line_y + S_LINE_WIDTH / 2)

    # VDD from the switch block
    ring_x = SWITCH_X + VDD_RISER_X
    ring_y = SWITCH_Y + block_ports["height"] - 1.3
    via_stack(top, "met1", "met4", ring_x - 1.5, ring_y - 0.3, ring_x + 1.5, ring_y + 0.3)
    rect(top, "met4", ring_x - 0.6, ring_y - 0.3, ring_x + 0.6, VDD_LINE_Y + 1.5)
    rect(top, "met5", VDD_LINK_X - 0.9, VDD_LINE_Y - 1.7, ring_x + 0.9, VDD_LINE_Y + 1.7)
    for x in (VDD_LINK_X, ring_x):
        cuts(top, "via4", x - 0.41, VDD_LINE_Y - 1.2, x + 0.41, VDD_LINE_Y + 1.2)

    # P lines
    # p2 turns in at the top of its driver's input. p1 passes its driver and comes up
    # into the bottom of its input, which brings the two lengths closer.
    top_y = gen["row_a_y"]
    x2, x1 = gen["p"]["p2"], gen["p"]["p1"]
    in_x = DRIVER_X + driver_input[0][0]
    in2_y = DRIVER_Y["plate2"] + driver_input[1][1]
    in1_y = DRIVER_Y["plate1"] + driver_input[0][1]
    length2 = top_y - in2_y + in_x - x2
    lowest = DRIVER_Y["plate2"] + VRAIL_RAIL_Y + 1.8
    turn_y = min(max((top_y + in1_y + in_x - x1 - length2) / 2, lowest), in1_y - 2.0)
    wire(top, "met2", x2, top_y, x2, in2_y, LINK)
    wire(top, "met2", x2, in2_y, in_x, in2_y, LINK)
    wire(top, "met2", x1, top_y, x1, turn_y, LINK)
    wire(top, "met2", x1, turn_y, in_x, turn_y, LINK)
    wire(top, "met2", in_x, turn_y, in_x, in1_y, LINK)

    # ports
    x, y = nets["vdd"]
    label(top, "met1", "VDD", SWITCH_X + x, SWITCH_Y + y, SWITCH_X + x - 0.3, SWITCH_Y + y - 0.3,
          SWITCH_X + x + 0.3, SWITCH_Y + y + 0.3)
    x, y = nets["vneg"]
    label(top, "met2", "VNEG", SWITCH_X + x, SWITCH_Y + y, SWITCH_X + x - 0.3, SWITCH_Y + y - 0.3,
          SWITCH_X + x + 0.3, SWITCH_Y + y + 0.3)
    for node in ("CLK", "RUN"):
        pin(top, "met2", node, GEN_LEFT_PAD, gen["pads"][node], 0.5)
    return top, gen


def main():
    top, gen = build()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"ragnegrail_core: {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2, written to {os.path.relpath(OUTPUT, ROOT)}")
    x1, y1, x2, y2 = gen["box"]
    print(f"clock generator: {x2 - x1:.2f} x {y2 - y1:.2f} um from ({x1:.2f}, {y1:.2f}), "
          f"rows of {gen['rows'][0]:.2f} and {gen['rows'][1]:.2f} um, {gen['tracks']} channel tracks")


if __name__ == "__main__":
    sys.exit(main())
