# Run: klayout -zz -r layout/quad_core.py -rd out=build/gds/quad_core.gds
# with KLAYOUT_PATH set to the kit's klayout folder, so that library SG13_dev is loaded.
import os
import pya

OUT = globals().get("out", "build/gds/quad_core.gds")
KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

GRID = 0.005

# Sheet resistance in ohm per square, nominal, from the kit's Magic technology (extract section)
SHEET_TM1 = 0.018

LAYERS = {
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0),
    "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0), "Cont": (6, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
TEXT = {m: (LAYERS[m][0], 25) for m in METALS}
PIN = {m: (LAYERS[m][0], 2) for m in METALS}

# Via between metal i and i+1: (name, size, space, lower enclosure, upper enclosure)
VIAS = {
    "M1": ("V1", 0.19, 0.29, 0.06, 0.06),
    "M2": ("V2", 0.19, 0.29, 0.06, 0.06),
    "M3": ("V3", 0.19, 0.29, 0.06, 0.06),
    "M4": ("V4", 0.19, 0.29, 0.06, 0.06),
    "M5": ("TV1", 0.42, 0.42, 0.1, 0.42),
    "TM1": ("TV2", 0.9, 1.06, 0.5, 0.5),
}
MIN_WIDTH = {"M1": 0.16, "M2": 0.2, "M3": 0.2, "M4": 0.2, "M5": 0.2, "TM1": 1.64, "TM2": 2.0}

# STAGES: (R width, R length, C side), as circuits/ppf.sp
STAGES = [(2.2, 3.98, 12.98), (1.8, 4.61, 8.19), (1.5, 5.43, 5.11), (1.3, 6.64, 3.21)]

# Hub of stage k on the diagonals at (+-H[k], +-H[k]); stage 0 is INP and INN
H = [8.0, 26.0, 38.0, 48.0, 59.5]

# Phases in ring order, each with its corner. Each takes its C from the next one.
PHASES = [("ip", -1, 1), ("qp", 1, 1), ("in", 1, -1), ("qn", -1, -1)]
PORT_OF = {"ip": "IP", "qp": "QP", "in": "IN", "qn": "QN"}


def snap(value):
    return round(value / GRID) * GRID


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("quad_core")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
for metal in METALS:
    index[metal + ".text"] = layout.layer(*TEXT[metal])
    index[metal + ".pin"] = layout.layer(*PIN[metal])


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box)
    return box


def pad(layer, x, y, width, height=None):
    height = width if height is None else height
    return rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire(layer, points, width):
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def vias(metal, x1, y1, x2, y2):
    """Fill the overlap box of metal and the one above with as many cuts as fit."""
    name, size, space, lower, upper = VIAS[metal]
    enclosure = max(lower, upper)
    left, right = min(x1, x2) + enclosure, max(x1, x2) - enclosure
    bottom, top_edge = min(y1, y2) + enclosure, max(y1, y2) - enclosure
    columns = max(1, int((right - left + space) / (size + space) + 1e-6))
    rows = max(1, int((top_edge - bottom + space) / (size + space) + 1e-6))
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    start_x = (left + right - span_x) / 2
    start_y = (bottom + top_edge - span_y) / 2
    for column in range(columns):
        for row in range(rows):
            x = start_x + column * (size + space)
            y = start_y + row * (size + space)
            rect(name, x, y, x + size, y + size)


def stack(x, y, low, high, width=1.0, height=None):
    """Pads on every metal from low to high at (x, y) with vias between them."""
    height = width if height is None else height
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        w = max(width, MIN_WIDTH[metal])
        h = max(height, MIN_WIDTH[metal])
        if metal in ("TM1", "TM2") or (metal == "M5" and "TM1" in levels):
            w = max(w, 1.9)
            h = max(h, 1.9)
        pad(metal, x, y, w, h)
    for lower in levels[:-1]:
        name, size, space, enc_low, enc_up = VIAS[lower]
        w, h = width, height
        if lower in ("M5", "TM1"):
            w = h = max(size + 2 * max(enc_low, enc_up), 1.9)
            pad(lower, x, y, w, h)
        vias(lower, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def label(metal, x, y, text, port=True):
    top.shapes(index[metal + ".text"]).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))
    if port:
        pad(metal + ".pin", x, y, 0.4)


# DEVICES
def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))


pcells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        # IHP's PCells are made one at a time and frozen, because evaluating several at once
        # has drawn broken devices.
        variant = layout.create_cell(name, "SG13_dev", parameters)
        pcells[key] = variant
    return pcells[key]


kit = pya.Layout()
kit.read(KIT_CELLS)
npn_kit = layout.create_cell("npn13G2")
npn_kit.copy_tree(kit.cell("npn13G2"))

# HUBS
for k, h in enumerate(H):
    for name, sx, sy in PHASES:
        stack(sx * h, sy * h, "M2", "M4", 1.0)


def rotate(point, turns):
    """Clockwise quarter turns about the centre."""
    x, y = point
    for _ in range(turns % 4):
        x, y = y, -x
    return x, y


# RESISTORS on the diagonals, mirror images of each other, all drawn unrotated
for k in range(1, 5):
    width, length, side = STAGES[k - 1]
    inner, outer = H[k - 1], H[k]
    centre = (inner + outer) / 2
    resistor = pcell("rppd", w="%gu" % width, l="%gu" % length, b="0")
    for name, sx, sy in PHASES:
        x, y = sx * centre, sy * centre
        place(resistor, x - width / 2, y - length / 2)
        pin_offset = length / 2 + 0.28
        for pin_y, hub in ((y - pin_offset, None), (y + pin_offset, None)):
            pad("M1", x, pin_y, width - 0.04, 0.3)
            vias("M1", x - width / 2 + 0.02, pin_y - 0.15, x + width / 2 - 0.02, pin_y + 0.15)
            pad("M2", x, pin_y, width - 0.04, 0.4)
        # inner pin faces the centre
        inner_pin = y - sy * pin_offset
        outer_pin = y + sy * pin_offset
        wire("M2", [(x, inner_pin), (x, sy * inner), (sx * inner, sy * inner)], 0.5)
        wire("M2", [(x, outer_pin), (x, sy * outer), (sx * outer, sy * outer)], 0.5)

# CAPACITORS on the sides: the north one is C of ip, the others are its quarter turns, so
# that every link of a stage has the same length and layer
for k in range(1, 5):
    width, length, side = STAGES[k - 1]
    inner, outer = H[k - 1], H[k]
    centre = (inner + outer) / 2
    capacitor = pcell("cmim", w="%gu" % side, l="%gu" % side)
    half = side / 2
    plate = half + 0.6
    for turn in range(4):
        cx, cy = rotate((0, centre), turn)
        place(capacitor, cx - half, cy - half)
        # top plate: TopMetal1 tab west of the plate, down to Metal3, to the outer hub
        tab = plate + 1.6
        tx, ty = rotate((-tab, centre), turn)
        ex, ey = rotate((-(half - 0.345) + 0.2, centre), turn)
        wire("TM1", [(ex, ey), (tx, ty)], 1.9)
        stack(tx, ty, "M3", "TM1", 1.0)
        path = [(-tab, centre), (-outer, centre), (-outer, outer)]
        wire("M3", [rotate(p, turn) for p in path], 0.5)
        # bottom plate: Metal5 tab east of the plate, down to Metal4, to the inner hub
        bx, by = rotate((plate + 0.5, centre), turn)
        wire("M5", [rotate((half, centre), turn), (bx, by)], 1.0)
        stack(bx, by, "M4", "M5", 1.0)
        path = [(plate + 0.5, centre), (inner, centre), (inner, inner)]
        wire("M4", [rotate(p, turn) for p in path], 0.5)

# INPUT: INP joins the two north-side stage-0 hubs, INN the two south-side ones, each fed at its
# midpoint from the west edge on TopMetal2
EDGE = 115.0
for net, sy in (("INP", 1), ("INN", -1)):
    y = sy * H[0]
    wire("M3", [(-H[0], y), (H[0], y)], 0.5)
    stack(0, y, "M3", "TM2", 1.0)
    wire("TM2", [(-EDGE, y), (0, y)], 2.2)
    label("TM2", -EDGE + 1.2, y, net)

# DRIVERS at the corners, each beside its own PPF output
sink = pcell("npn13G2", Nx=3)
hub_out = H[4]
EF_OFFSET = 6.0
SINK_OFFSET = 10.05
RAIL_VCC = hub_out + 25.0
RAIL_VMIR = hub_out + 28.0
TRUNK_VSS = hub_out + 32.0
RETURN_VSS = hub_out + 44.0
TOP_VCC = hub_out + 14.0
BOTTOM_VMIR = -hub_out - 12.0
BOTTOM_VSS = -hub_out - 22.0
junction_y = 2.3
OWN_WIDTH = 5.0
SHARED_WIDTH = 14.0
returns = {}
for name, sx, sy in PHASES:
    hub_x, hub_y = sx * hub_out, sy * hub_out
    ex = sx * (hub_out + EF_OFFSET)
    ey = hub_y + 2.3
    place(npn_kit, ex, ey)
    # base feed from the PPF output, the same shape at every corner
    wire("M1", [(ex, ey - 1.25), (ex, ey - 2.3)], 0.4)
    stack(ex, ey - 2.3, "M1", "M2", 0.45)
    wire("M2", [(hub_x, hub_y), (ex, hub_y)], 0.5)
    label("M2", hub_x - sx * 1.5, hub_y, "ppf_" + name, port=False)
    # collector to VCC
    wire("M1", [(ex, ey + 1.25), (ex, ey + 2.5)], 0.4)
    stack(ex, ey + 2.5, "M1", "M4", 0.6)
    wire("M4", [(ex, ey + 2.5), (sx * RAIL_VCC, ey + 2.5)], 0.8)

    # sink beside the follower, its collector on the output
    kx = sx * (hub_out + EF_OFFSET + SINK_OFFSET)
    place(sink, kx - 1.85, ey)
    stack(ex, ey, "M2", "M3", 0.8)
    wire("M3", [(ex, ey), (ex, ey + 1.24), (kx, ey + 1.24)], 0.5)
    pad("M2", kx, ey + 1.24, 5.3, 0.29)
    vias("M1", kx - 2.65, ey + 1.24 - 0.145, kx + 2.65, ey + 1.24 + 0.145)
    rect("V2", kx - 0.095, ey + 1.145, kx + 0.095, ey + 1.335)
    pad("M3", kx, ey + 1.24, 0.5, 0.5)
    label("M3", (ex + kx) / 2, ey + 1.24, PORT_OF[name])
    # sink base to VMIR
    wire("M1", [(kx, ey - 1.25), (kx, ey - 2.3)], 0.4)
    stack(kx, ey - 2.3, "M1", "M2", 0.45)
    wire("M2", [(kx, ey - 2.3), (sx * RAIL_VMIR, ey - 2.3)], 0.5)
    # sink emitter up to TopMetal1, then to the VSS trunk
    stack(kx, ey, "M2", "TM1", 0.8)
    # substrate tie beside the sink, on the VSS return
    tie = pcell("ptap1", w="1.5u", l="1.5u")
    tx = sx * (hub_out + EF_OFFSET + SINK_OFFSET + 7.5)
    place(tie, tx - 0.75, ey - 0.75)
    stack(tx, ey, "M1", "TM1", 1.0)
    wire("TM1", [(kx, ey), (sx * TRUNK_VSS, ey), (sx * TRUNK_VSS, junction_y)], OWN_WIDTH)
    returns[name] = [(kx, ey), (sx * TRUNK_VSS, ey), (sx * TRUNK_VSS, junction_y)]

# RAILS
for sx in (-1, 1):
    wire("M4", [(sx * RAIL_VCC, TOP_VCC), (sx * RAIL_VCC, -hub_out + 2.3 + 2.5)], 0.8)
    wire("M2", [(sx * RAIL_VMIR, hub_out), (sx * RAIL_VMIR, BOTTOM_VMIR)], 0.8)
    wire("TM1", [(sx * TRUNK_VSS, junction_y), (sx * RETURN_VSS, junction_y),
                 (sx * RETURN_VSS, BOTTOM_VSS), (0, BOTTOM_VSS)], SHARED_WIDTH)
wire("M4", [(-RAIL_VCC, TOP_VCC), (RAIL_VCC, TOP_VCC)], 0.8)
wire("M2", [(-RAIL_VMIR, BOTTOM_VMIR), (RAIL_VMIR, BOTTOM_VMIR)], 0.8)
label("M4", 0, TOP_VCC, "VCC")
label("M2", 0, BOTTOM_VMIR, "VMIR")
label("TM1", 0, BOTTOM_VSS, "VSS")

# SINK RETURNS
shared = [(TRUNK_VSS, junction_y), (RETURN_VSS, junction_y), (RETURN_VSS, BOTTOM_VSS), (0, BOTTOM_VSS)]


def squares(points, width):
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:])) / width


shared_ohm = SHEET_TM1 * squares(shared, SHARED_WIDTH)
print("VSS return of each sink, TopMetal1 at %.0f mohm/sq:" % (SHEET_TM1 * 1e3))
for name, points in returns.items():
    own = SHEET_TM1 * squares(points, OWN_WIDTH)
    print("  sink %s: own %.1f mohm, shared with its side %.1f mohm, total %.1f mohm" %
          (name, own * 1e3, shared_ohm * 1e3, (own + shared_ohm) * 1e3))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print("wrote", OUT)
