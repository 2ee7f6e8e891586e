# ============================================================================
# frontend.py   draws the csa and follower_bank cells
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCells

# ----------------------------------------------------------------------------
# Device sizes, as in circuits/ (w and l in um)
# ----------------------------------------------------------------------------

# C_f is square, and its side is the one number to retune.
CF_SIDE = 36.195

# name          kind     w        l       ng  units
SIZES = {
    "csa": {
        "XMB0":  ("pmos",    6,      1,      1,  1),
        "XMB1":  ("pmos",    6,      1,      1,  1),
        "XMB2":  ("pmos",    6,      1,      1,  1),
        "XMB4":  ("nmos",    6.06,   1,      1,  1),
        "XRB4":  ("rppd",    1,      120,    1,  1),
        "XMB5":  ("nmos",    3,      4,      1,  1),
        "XRB5":  ("rppd",    1,      120,    1,  1),
        "XMB3":  ("pmos",    3,      4,      1,  1),
        "XMB6":  ("nmos",    6.06,   1,      1,  1),
        "XRB6":  ("rppd",    1,      120,    1,  1),
        "XMF1":  ("pmos",    0.5,    25,     1,  1),
        "XMC1":  ("pmos",    200,    10,     10, 1),
        "XMF2":  ("nmos",    0.5,    100,    1,  1),
        "XMC2":  ("nmos",    33,     33,     1,  1),
        "XMF3":  ("nmos",    0.5,    100,    1,  1),
        "XMC3":  ("nmos",    33,     33,     1,  1),
        "XSB1":  ("pmos",    2,      0.5,    1,  1),
        "XSB2":  ("pmos",    2,      0.5,    1,  1),
        "XSB3":  ("pmos",    2,      0.5,    1,  1),
        "XMT":   ("pmos",    330,    1,      55, 5),
        "XM1":   ("pmos",    2400,   0.5,    120, 30),
        "XM2":   ("pmos",    2400,   0.5,    120, 30),
        "XM3":   ("nmos",    200,    1,      32, 8),
        "XR3":   ("rppd",    4,      13.73,  1,  1),
        "XM4":   ("nmos",    200,    1,      32, 8),
        "XR4":   ("rppd",    4,      13.73,  1,  1),
        "XM5":   ("nmos",    40,     0.6,    4,  2),
        "XM6":   ("nmos",    40,     0.6,    4,  2),
        "XM7":   ("pmos",    44,     2,      4,  2),
        "XM8":   ("pmos",    44,     2,      4,  2),
        "XM9":   ("pmos",    80,     0.5,    8,  4),
        "XM10":  ("pmos",    80,     0.5,    8,  4),
        "XCC":   ("cmim",    72,     72,     1,  1),
        "XCF":   ("cmim",    CF_SIDE, CF_SIDE, 1,  1),
        "XRF":   ("pmos",    0.5,    50,     1,  1),
        "XSU":   ("pmos",    0.5,    2,      1,  1),
        "XSH":   ("pmos",    0.5,    10,     1,  1),
    },
    "follower_bank": {
        "XMBF":  ("pmos",    16,     8,      2,  1),
        "XMS":   ("nmos",    6,      15,     1,  1),
        "XMR":   ("nmos",    6,      15,     1,  1),
    },
    "follower": {
        "XM1":   ("pmos",    80,     0.5,    8,  1),
        "XM2":   ("pmos",    80,     8,      10, 2),
    },
}

# Each unit carries ng/units fingers. A dummy copies the finger of the device
# it is named after, with every terminal on the given net.

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
LABEL = 25

GAP = 0.8               # active to active inside a row
ROW_GAP = 4.0           # tap to tap, with NBL.c in mind (3.2 um of unlike nBuLay)
SHORTEST_ROW = 2.4      # room for the tap contacts of a one-device row
LEVEL = 0.9             # pitch of the horizontal Metal2 lines
WIRE = 0.4              # Metal2 line width
TRUNK = 0.6             # Metal3 trunk width
SUPPLY_TRUNK = 2.0
TRUNK_SPACE = 0.8
VIA = 0.19
SUPPLIES = ("VDD", "VSS")

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def rect(self, layer, shape):
        self.top.shapes(self.layers[layer]).insert(shape)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, LABEL)).insert(db.DText(text, x, y))

    def pcell(self, name, **parameters):
        return self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})

    def place(self, cell, x, y, rotation=0):
        """Places a PCell so that its Activ (or its bounding box) starts at x, y."""
        trans = db.DCplxTrans(1, rotation, False, 0, 0)
        reference = db.Region(cell.begin_shapes_rec(self.layers["Activ"])).merged()
        frame = (reference.bbox() if not reference.is_empty() else cell.bbox()).to_dtype(self.layout.dbu)
        frame = frame.transformed(trans)
        trans = db.DCplxTrans(1, rotation, False, x - frame.left, y - frame.bottom)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def shapes(self, cell, layer, trans):
        region = db.Region(cell.begin_shapes_rec(self.layers[layer])).merged()
        return sorted((trans * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda shape: (shape.left, shape.bottom))

    def via(self, layer, x, y, size=VIA):
        self.rect(layer, box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def um(value):
    return f"{round(value, 4):g}u"


# ----------------------------------------------------------------------------
# Rows of devices
# ----------------------------------------------------------------------------

class Row:
    """Devices side by side on one active baseline, Metal2 lines above for
    drains, sources and resistor tops, below for gates and resistor bottoms,
    and a tap strip along either side."""

    def __init__(self, drawing, sizes, well=None, upper=()):
        self.drawing, self.sizes, self.well = drawing, sizes, well
        self.items = []
        self.upper = list(upper)

    def mos(self, device, drain, gate, source, body=None):
        kind, width, length, fingers, units = self.sizes[device]
        assert fingers % units == 0, device
        assert (body or self.well or "VSS") == (self.well or "VSS"), device
        self.items.append((kind, width / units, length, fingers // units, drain, gate, source))

    def dummy(self, device, net, fingers=1):
        kind, width, length, total, units = self.sizes[device]
        self.items.append((kind, width / total * fingers, length, fingers, net, net, net))

    def resistor(self, device, top, bottom):
        kind, width, length, _, _ = self.sizes[device]
        self.items.append(("rppd", width, length, 1, top, None, bottom))

    def build(self, x, y, trunks):
        """Draws the row with its lower tap at y. Returns the top of the upper
        tap and the right end of the row."""
        drawing = self.drawing
        upper, lower = list(self.upper), []
        for kind, _, _, _, drain, gate, source in self.items:
            ups, downs = ([drain], [source]) if kind == "rppd" else ([source, drain], [gate])
            upper += [net for net in ups if net not in upper]
            lower += [net for net in downs if net not in lower]

        # devices
        base = y + 2.1 + len(lower) * LEVEL
        cursor, top, placed, span = x, base, [], None
        for kind, width, length, fingers, drain, gate, source in self.items:
            if kind == "rppd":
                if span:
                    cursor = max(cursor, span[1] + 2.0)
                cell = drawing.pcell("rppd", w=um(width), l=um(length), b="0")
                trans = drawing.place(cell, cursor, base)
                low, high = sorted(drawing.shapes(cell, "Metal1", trans), key=lambda shape: shape.bottom)
                placed.append(([(high.center().x, high.top, drain)], [(low.center().x, low.bottom, source)]))
                top = max(top, high.top)
                cursor = (trans * cell.bbox().to_dtype(drawing.layout.dbu)).right + GAP + 0.4
                continue
            cell = drawing.pcell({"pmos": "pmosHV", "nmos": "nmosHV"}[kind], w=um(width), l=um(length), ng=fingers)
            trans = drawing.place(cell, cursor, base)
            stripes = drawing.shapes(cell, "Metal1", trans)
            gates = drawing.shapes(cell, "GatPoly", trans)
            active = drawing.shapes(cell, "Activ", trans)[0]
            ups = [(stripe.center().x, stripe.top, source if index % 2 == 0 else drain)
                   for index, stripe in enumerate(stripes)]

            # gate bar below the active, one contact a finger
            low = active.bottom
            drawing.rect("GatPoly", box(gates[0].left, low - 0.50, gates[-1].right, low - 0.18))
            for poly in gates:
                centre = poly.center().x
                drawing.rect("Cont", box(centre - 0.08, low - 0.42, centre + 0.08, low - 0.26))
            drawing.rect("Metal1", box(gates[0].left, low - 0.47, gates[-1].right, low - 0.21))
            middle = gates[len(gates) // 2].center().x
            placed.append((ups, [(middle, low - 0.47, gate)]))
            top = max(top, active.top)
            span = (span[0] if span else active.left, active.right)
            cursor = active.right + GAP
        right = max(cursor - GAP, x + SHORTEST_ROW)

        # Metal1 down or up to the lines, one via each
        levels = {("lower", net): base - 1.2 - index * LEVEL for index, net in enumerate(lower)}
        levels |= {("upper", net): top + 1.0 + index * LEVEL for index, net in enumerate(upper)}
        reach = {}
        for ups, downs in placed:
            for side, points in (("upper", ups), ("lower", downs)):
                for px, py, net in points:
                    level = levels[side, net]
                    end = level + 0.15 if side == "upper" else level - 0.15
                    drawing.rect("Metal1", box(px - 0.15, py, px + 0.15, end))
                    drawing.via("Via1", px, level)
                    reach[side, net] = max(reach.get((side, net), px), px)

        # tap strips
        tap_net = self.well or "VSS"
        length = right - x
        tap_high = top + 1.1 + len(upper) * LEVEL
        for tap_y in (y + 0.5, tap_high):
            cell = drawing.pcell("ntap1" if self.well else "ptap1", w="1u", l=um(length))
            drawing.place(cell, x, tap_y - 0.5, 90)
            for px in frange(x + 0.6, right - 0.6, 2.0):
                drawing.via("Via1", px, tap_y)
            levels["tap", tap_net, tap_y] = tap_y
            reach["tap", tap_net, tap_y] = right - 0.6
        end = tap_high + 0.5

        # Metal2 lines out to the trunks
        for key, far in reach.items():
            level, net = levels[key], key[1]
            left = trunks.x(net) - trunks.width(net) / 2
            drawing.rect("Metal2", box(left, level - WIRE / 2, far + 0.3, level + WIRE / 2))
            trunks.use(net, level)

        # well and thick oxide
        if self.well:
            drawing.rect("NWell", box(x - 1.0, y - 0.6, right + 1.0, end + 0.6))
        if span:
            drawing.rect("ThickGateOx", box(span[0] - 0.7, base - 0.9, span[1] + 0.7, top + 0.65))
        return end, right


def centroid(units):
    """ABBA order for units of device A and as many of device B."""
    assert units % 2 == 0 or units == 1, units
    return ("ABBA" * units)[:2 * units]


def frange(start, stop, step):
    value = start
    while value <= stop + 1e-9:
        yield value
        value += step


# ----------------------------------------------------------------------------
# Trunks: one Metal3 line a net, left of the rows
# ----------------------------------------------------------------------------

class Trunks:
    def __init__(self, drawing, nets, right_edge):
        self.drawing = drawing
        self.places = {}
        cursor = right_edge
        for net in nets:
            width = self.width(net)
            cursor -= TRUNK_SPACE + width / 2
            self.places[net] = cursor
            cursor -= width / 2
        self.spans = {}

    @staticmethod
    def width(net):
        return SUPPLY_TRUNK if net in SUPPLIES else TRUNK

    def x(self, net):
        return self.places[net]

    def use(self, net, y):
        self.drawing.via("Via2", self.places[net], y)
        self.reach(net, y)

    def reach(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def draw(self, ports):
        for net, (low, high) in self.spans.items():
            centre, half = self.places[net], self.width(net) / 2
            self.drawing.rect("Metal3", box(centre - half, low - 0.3, centre + half, high + 0.3))
            if net in ports:
                self.drawing.label("Metal3", net, centre, (low + high) / 2)


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

def capacitor(drawing, trunks, device, top_net, bottom_net, x, y, sizes, drop):
    """A cmim with its bottom plate's lower left corner at x, y. The bottom
    plate leaves by a Metal5 tab hanging drop um below it, the top plate by
    TopMetal1 carried up past the bottom plate onto a Metal5 island. Both go
    left to their trunks on Metal4."""
    _, width, length, _, _ = sizes[device]
    cell = drawing.pcell("cmim", w=um(width), l=um(length))
    trans = drawing.place(cell, x, y)
    plate = drawing.shapes(cell, "Metal5", trans)[0]
    mim = box(plate.left + 0.6, plate.bottom + 0.6, plate.right - 0.6, plate.top - 0.6)

    def stack(cx, cy, net):
        drawing.rect("Metal4", box(cx - 0.6, cy - 0.6, cx + 0.6, cy + 0.6))
        for dx in (-0.25, 0.25):
            for dy in (-0.25, 0.25):
                drawing.via("Via4", cx + dx, cy + dy)
        left = trunks.x(net) - trunks.width(net) / 2
        drawing.rect("Metal4", box(left, cy - 0.3, cx, cy + 0.3))
        drawing.via("Via3", trunks.x(net), cy)
        trunks.reach(net, cy)

    # bottom plate
    tab_y = plate.bottom - drop
    drawing.rect("Metal5", box(plate.left, tab_y - 0.8, plate.left + 2.0, plate.bottom + 0.1))
    stack(plate.left + 1.0, tab_y, bottom_net)

    # top plate
    top_metal = box(mim.left - 0.04, mim.bottom - 0.04, mim.right + 0.04, mim.top + 0.04)
    if top_net:
        top_metal = box(top_metal.left, top_metal.bottom, top_metal.right, plate.top + 4.0)
        island_y = plate.top + 2.6
        drawing.rect("Metal5", box(mim.left + 1.0, island_y - 1.0, mim.left + 6.0, island_y + 1.0))
        for cx in (mim.left + 2.0, mim.left + 3.5, mim.left + 5.0):
            drawing.via("TopVia1", cx, island_y, 0.42)
        stack(mim.left + 1.7, island_y, top_net)
    drawing.rect("TopMetal1", top_metal)
    return top_metal


# ----------------------------------------------------------------------------
# csa
# ----------------------------------------------------------------------------

CSA_PORTS = ["IN", "VREF", "X", "FB", "OUT", "IBCSA", "VRF", "START_N", "VDD", "VSS"]


def draw_csa():
    drawing = Drawing("csa")
    sizes = SIZES["csa"]
    rows = []

    # bias resistors
    row = Row(drawing, sizes)
    row.resistor("XRB4", "REPLICA", "VSS")
    row.resistor("XRB5", "CASCODE", "VSS")
    row.resistor("XRB6", "LOAD", "VSS")
    row.resistor("XR3", "SINK1", "VSS")
    row.resistor("XR4", "SINK2", "VSS")
    rows.append(row)

    # gate filter capacitors, in a row of their own so that every part of
    # their 33 um actives lies within 20 um of a tap strip (LU.b)
    row = Row(drawing, sizes)
    row.mos("XMC2", "VSS", "VBN", "VSS")
    row.mos("XMC3", "VSS", "VCN", "VSS")
    rows.append(row)

    # gate filter devices and the nMOS bias diodes
    row = Row(drawing, sizes)
    row.mos("XMF2", "VBN", "VDD", "VBN_DIODE")
    row.mos("XMB4", "VBN_DIODE", "VBN_DIODE", "REPLICA")
    row.mos("XMB5", "VCN_DIODE", "VCN_DIODE", "CASCODE")
    rows.append(row)
    row = Row(drawing, sizes)
    row.mos("XMF3", "VCN", "VDD", "VCN_DIODE")
    row.mos("XMB6", "VCP", "VBN_DIODE", "LOAD")
    rows.append(row)

    # fold sinks, common centroid
    row = Row(drawing, sizes)
    row.dummy("XM3", "VSS", 2)
    for device in centroid(sizes["XM3"][4]):
        row.mos("XM3", "FOLD1", "VBN", "SINK1") if device == "A" else row.mos("XM4", "FOLD2", "VBN", "SINK2")
    row.dummy("XM3", "VSS", 2)
    rows.append(row)

    # nMOS cascodes
    row = Row(drawing, sizes)
    row.dummy("XM5", "VSS", 1)
    for device in centroid(sizes["XM5"][4]):
        row.mos("XM5", "X", "VCN", "FOLD1") if device == "A" else row.mos("XM6", "MIRROR", "VCN", "FOLD2")
    row.dummy("XM5", "VSS", 1)
    rows.append(row)

    # input pair, interleaved over three rows, every other row swapped
    rows_of_pair = 3
    pattern = centroid(sizes["XM1"][4] // rows_of_pair)
    for index in range(rows_of_pair):
        order = pattern.translate(str.maketrans("AB", "BA")) if index % 2 else pattern
        row = Row(drawing, sizes, well="TAIL")
        row.dummy("XM1", "TAIL", 2)
        for device in order:
            row.mos("XM1", "FOLD1", "IN", "TAIL", "TAIL") if device == "A" else row.mos("XM2", "FOLD2", "VREF", "TAIL", "TAIL")
        row.dummy("XM1", "TAIL", 2)
        rows.append(row)

    # tail and bias references
    row = Row(drawing, sizes, well="VDD")
    row.mos("XMB0", "IBCSA", "IBCSA", "VDD", "VDD")
    row.mos("XMB1", "VBN_DIODE", "VBP", "VDD", "VDD")
    for _ in range(sizes["XMT"][4]):
        row.mos("XMT", "TAIL", "VBP", "VDD", "VDD")
    row.mos("XMB2", "VCN_DIODE", "VBP", "VDD", "VDD")
    row.mos("XMB3", "VCP", "VCP", "VDD", "VDD")
    row.mos("XMF1", "VBP", "VSS", "IBCSA", "VDD")
    row.mos("XSB1", "VBP", "START_N", "IBCSA", "VDD")
    rows.append(row)

    # cascoded mirror load, common centroid
    row = Row(drawing, sizes, well="VDD")
    row.dummy("XM7", "VDD", 1)
    for device in centroid(sizes["XM7"][4]):
        row.mos("XM7", "LOAD1", "MIRROR", "VDD", "VDD") if device == "A" else row.mos("XM8", "LOAD2", "MIRROR", "VDD", "VDD")
    row.dummy("XM7", "VDD", 1)
    row.dummy("XM9", "VDD", 2)
    for device in centroid(sizes["XM9"][4]):
        row.mos("XM9", "X", "VCP", "LOAD1", "VDD") if device == "A" else row.mos("XM10", "MIRROR", "VCP", "LOAD2", "VDD")
    row.dummy("XM9", "VDD", 2)
    rows.append(row)

    # VBP filter capacitor
    row = Row(drawing, sizes, well="VDD")
    row.mos("XMC1", "VDD", "VBP", "VDD", "VDD")
    rows.append(row)

    # feedback resistor and its start-up shunt, wells on OUT
    row = Row(drawing, sizes, well="OUT")
    row.mos("XRF", "IN", "VRF", "OUT", "OUT")
    row.mos("XSH", "IN", "START_N", "OUT", "OUT")
    rows.append(row)

    # start-up switches with wells on their sources
    for device, drain, source in (("XSB2", "VBN", "VBN_DIODE"), ("XSB3", "VCN", "VCN_DIODE"), ("XSU", "IN", "VREF")):
        row = Row(drawing, sizes, well=source)
        row.mos(device, drain, "START_N", source, source)
        rows.append(row)

    nets = ["VSS", "IN", "VREF", "VDD", "X", "OUT", "IBCSA", "VRF", "START_N", "TAIL", "FOLD1", "FOLD2", "SINK1",
            "SINK2", "MIRROR", "LOAD1", "LOAD2", "VBN", "VCN", "VBP", "VCP", "VBN_DIODE", "VCN_DIODE",
            "REPLICA", "CASCODE", "LOAD"]
    trunks = Trunks(drawing, nets, -1.0)
    y, right = 0.0, 0.0
    for row in rows:
        y, edge = row.build(0.0, y, trunks)
        y += ROW_GAP
        right = max(right, edge)

    # compensation and feedback capacitors above the rows
    capacitor(drawing, trunks, "XCC", "X", "VSS", 0.0, y + 3.0, sizes, 1.5)
    top_metal = capacitor(drawing, trunks, "XCF", None, "IN", 80.0, y + 3.0, sizes, 3.5)
    drawing.label("TopMetal1", "FB", top_metal.center().x, top_metal.center().y)

    trunks.draw(CSA_PORTS)
    return drawing


# ----------------------------------------------------------------------------
# follower_bank
# ----------------------------------------------------------------------------

BANK_PORTS = ["X", "FB", "OUT", "SENSE", "THR", "FBR", "IBF", "VTRI", "VDD", "VSS"]


def draw_follower_bank():
    drawing = Drawing("follower_bank")
    sizes = SIZES["follower_bank"] | {f"follower.{name}": size for name, size in SIZES["follower"].items()}
    rows = []

    # sense triodes side by side
    row = Row(drawing, sizes)
    row.dummy("XMS", "VSS")
    for device in centroid(sizes["XMS"][4]):
        row.mos("XMS", "SENSE", "VTRI", "VSS") if device == "A" else row.mos("XMR", "THR", "VTRI", "VSS")
    row.dummy("XMS", "VSS")
    rows.append(row)

    # follower devices, one well each for F1, its copy and F2
    row = Row(drawing, sizes, well="FB")
    row.mos("follower.XM1", "SENSE", "X", "FB", "FB")
    rows.append(row)
    row = Row(drawing, sizes, well="FBR")
    row.mos("follower.XM1", "THR", "X", "FBR", "FBR")
    rows.append(row)
    for _ in range(2):
        row = Row(drawing, sizes, well="OUT")
        for _ in range(5):
            row.mos("follower.XM1", "VSS", "X", "OUT", "OUT")
        rows.append(row)

    # loads: F1 against its copy, then the ten F2 loads and the bias diode
    # The VDD line runs between the FB and FBR lines to keep their coupling
    # off FB.
    load = "follower.XM2"
    row = Row(drawing, sizes, well="VDD", upper=["FB", "VDD", "FBR"])
    row.dummy(load, "VDD", 1)
    for device in centroid(sizes[load][4]):
        row.mos(load, "FB", "IBF", "VDD", "VDD") if device == "A" else row.mos(load, "FBR", "IBF", "VDD", "VDD")
    row.dummy(load, "VDD", 1)
    row.mos("XMBF", "IBF", "IBF", "VDD", "VDD")
    rows.append(row)
    for _ in range(5):
        row = Row(drawing, sizes, well="VDD")
        row.dummy(load, "VDD", 1)
        for _ in range(2 * sizes[load][4]):
            row.mos(load, "OUT", "IBF", "VDD", "VDD")
        row.dummy(load, "VDD", 1)
        rows.append(row)

    nets = ["VSS", "VDD", "X", "FB", "OUT", "SENSE", "THR", "FBR", "IBF", "VTRI"]
    trunks = Trunks(drawing, nets, -1.0)
    y = 0.0
    for row in rows:
        y, _ = row.build(0.0, y, trunks)
        y += ROW_GAP
    trunks.draw(BANK_PORTS)
    return drawing


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def picture(drawing, path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(drawing.layout)
    view.cellview(index).cell_name = drawing.top.name
    view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 800, 800)


def main():
    parser = argparse.ArgumentParser(description="Draws the csa and follower_bank cells.")
    parser.add_argument("out", nargs="?", default="build/layout", help="folder for the GDS files")
    parser.add_argument("--png", metavar="FOLDER", help="also write a picture of each cell here")
    arguments = parser.parse_args()
    out, pictures = Path(arguments.out), arguments.png
    out.mkdir(parents=True, exist_ok=True)
    for draw in (draw_csa, draw_follower_bank):
        drawing = draw()
        name = drawing.top.name
        drawing.layout.write(str(out / f"{name}.gds"))
        if pictures:
            picture(drawing, Path(pictures) / f"{name}.png")
        print(f"{name}: {drawing.top.dbbox().width():.1f} x {drawing.top.dbbox().height():.1f} um")


if __name__ == "__main__":
    main()
