import os
import pya

OUT = globals().get("out", "build/gds/quad_core.gds")
KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
GRID = 0.005

# Sheet resistance in ohm per square, nominal, from the kit's Magic technology (extract section)
SHEET = {"M2": 0.088, "TM1": 0.018}

LAYERS = {
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0),
    "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]

# Via above each metal: name, cut, space, enclosure below, enclosure above
VIAS = {
    "M1": ("V1", 0.19, 0.29, 0.06, 0.06),
    "M2": ("V2", 0.19, 0.29, 0.06, 0.06),
    "M3": ("V3", 0.19, 0.29, 0.06, 0.06),
    "M4": ("V4", 0.19, 0.29, 0.06, 0.06),
    "M5": ("TV1", 0.42, 0.42, 0.1, 0.42),
    "TM1": ("TV2", 0.9, 1.06, 0.5, 0.5),
}
PAD = {"M1": 0.4, "M2": 0.4, "M3": 0.4, "M4": 0.4, "M5": 0.62, "TM1": 1.64, "TM2": 2.0}

# STAGES: R width, R length, C side, as circuits/ppf.sp
STAGES = {1: (2.2, 3.98, 12.98), 2: (1.8, 4.61, 8.19), 3: (1.5, 5.43, 5.11), 4: (1.3, 6.64, 3.21)}

# RINGS
# Stage 4 is the innermost ring, so that the most sensitive nets are the shortest. The hub of
# node k of a phase sits at (-U[k], H[k]) in its arm: the resistors of a phase climb a
# staircase, each starting beside its inner hub and ending under its outer one.
CAP_OFFSET = 1.51           # from the hub up to the MIM, for 0.6 um of Metal5 between via and plate
CAP_WEST = 1.2              # from the hub west to the MIM
R_OFFSET = 1.7              # from the inner hub to the centre line of the resistor
R_START = 0.9               # from the inner hub to the start of the resistor body
# R2 and R3 stand over their inner hubs, which puts their sideways lead on the outer node.
# R4 moves 0.6 um of its lead from the PPF output to the stage-3 node.
SHIFT = {1: 0.0, 2: R_OFFSET, 3: R_OFFSET, 4: 0.6}
H = {4: 7.0}
U = {4: 7.0}
for k in (4, 3, 2, 1):
    width, length, side = STAGES[k]
    H[k - 1] = H[k] + max(length + 1.9, side + 4.0)
    U[k - 1] = U[k] + R_OFFSET

# Arms in ring order; each is the previous one turned a quarter clockwise, and each phase
# takes its C from the next arm.
ARMS = [("ip", 0), ("qp", 3), ("in", 2), ("qn", 1)]
PORT = {"ip": "IP", "qp": "QP", "in": "IN", "qn": "QN"}

EF_X, EF_Y = -U[4], 3.55    # follower under its hub, turned half a turn so that its base faces it
OUT_Y = EF_Y                # Metal3 from the sink collector to the follower emitter

# SINKS
# Each sink stands upright in the pocket west of its follower, between the stage-4 and
# stage-3 links of the next arm, and every wire that leaves the pocket passes under the
# stage-4 link on Metal2 or Metal3, where the link would otherwise see the substrate.
SINK_X, SINK_Y = -14.63, -0.4       # origin of the turned PCell
VSS_Y = -1.8                        # centre line of the Metal2 emitter return
VSS_STRAP = 4.0
NECK, NECK_WIDTH = (-11.2, -9.0), 1.0   # the return narrows under the stage-4 link
VMIR_HALF = 2.5
VCC_HALF = 5.0


def snap(value):
    return round(value / GRID) * GRID


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
for metal in METALS:
    index[metal + ".text"] = layout.layer(LAYERS[metal][0], 25)
    index[metal + ".pin"] = layout.layer(LAYERS[metal][0], 2)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(index[layer]).insert(box)

    def pad(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def wire(self, layer, points, width):
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def bend(self, layer, start, turn, end):
        """A 0.3 um strip east from start to turn, then down at 45 degrees to end. The
        diagonal edges run on x + y = constant, so that every corner is on the grid."""
        half, slant = 0.15, 0.225
        (x0, yc), (xt, _), (xe, ye) = [(snap(x), snap(y)) for x, y in (start, turn, end)]
        # the end is cut square on x - y = cut, chosen so that its corners fall on the grid
        c = xt + yc
        cut = round((c + slant + xe - ye) / (2 * GRID)) * 2 * GRID - c - slant
        upper = ((c + slant + cut) / 2, (c + slant - cut) / 2)
        lower = ((c - slant + cut) / 2, (c - slant - cut) / 2)
        points = [(x0, yc + half), (xt + slant - half, yc + half), upper, lower,
                  (xt - slant + half, yc - half), (x0, yc - half)]
        points = [(snap(x), snap(y)) for x, y in points]
        polygon = pya.DPolygon([pya.DPoint(x, y) for x, y in points])
        self.cell.shapes(index[layer]).insert(polygon)

    def vias(self, metal, x1, y1, x2, y2):
        """As many cuts as fit in the box, inside the enclosure of both metals."""
        name, size, space, lower, upper = VIAS[metal]
        enclosure = max(lower, upper)
        left, right = min(x1, x2) + enclosure, max(x1, x2) - enclosure
        bottom, top = min(y1, y2) + enclosure, max(y1, y2) - enclosure
        columns = max(1, int((right - left + space) / (size + space) + 1e-6))
        rows = max(1, int((top - bottom + space) / (size + space) + 1e-6))
        start_x = (left + right - (columns * size + (columns - 1) * space)) / 2
        start_y = (bottom + top - (rows * size + (rows - 1) * space)) / 2
        for column in range(columns):
            for row in range(rows):
                x = start_x + column * (size + space)
                y = start_y + row * (size + space)
                self.rect(name, x, y, x + size, y + size)

    def stack(self, x, y, low, high, width=None):
        """A pad on every metal from low to high, one via cut or more between each two."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for lower, upper in zip(levels, levels[1:]):
            name, size, space, enc_low, enc_up = VIAS[lower]
            low_side = max(PAD[lower], size + 2 * enc_low, width or 0)
            up_side = max(PAD[upper], size + 2 * enc_up, width or 0)
            self.pad(lower, x, y, low_side)
            self.pad(upper, x, y, up_side)
            side = min(low_side, up_side)
            self.vias(lower, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, metal, x, y, text, port=True):
        self.cell.shapes(index[metal + ".text"]).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))
        if port:
            self.pad(metal + ".pin", x, y, 0.4)

    def place(self, cell, x, y, rotation=0):
        trans = pya.DTrans(rotation, False, pya.DVector(snap(x), snap(y)))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))


pcells = {}


def pcell(name, **parameters):
    # IHP's PCells are evaluated one at a time, each variant once
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", parameters)
    return pcells[key]


def turn_cw(point, turns=1):
    x, y = point
    for _ in range(turns % 4):
        x, y = y, -x
    return x, y


kit = pya.Layout()
kit.read(KIT_CELLS)
follower = layout.create_cell("npn13G2")
follower.copy_tree(kit.cell("npn13G2"))
sink = pcell("npn13G2", Nx=3)
tie = pcell("ptap1", w="1.5u", l="1.5u")

# ARM OF PHASE IP, drawn at the north-west; the other three are its quarter turns
arm = Drawing(layout.create_cell("quad_core_arm"))

# hubs: Metal2 for the resistors, Metal5 for the bottom-plate links, TopMetal1 for the top plates
for k in range(5):
    arm.stack(-U[k], H[k], "M2", "TM1" if k >= 1 else "M5")

for k in (1, 2, 3, 4):
    width, length, side = STAGES[k]

    # resistor from its inner hub up to its outer hub
    x = -U[k - 1] + SHIFT[k]
    body = H[k] + R_START
    arm.place(pcell("rppd", w="%gu" % width, l="%gu" % length, b="0"), x - width / 2, body)
    for pin_y in (body - 0.28, body + length + 0.28):
        arm.vias("M1", x - width / 2 + 0.02, pin_y - 0.15, x + width / 2 - 0.02, pin_y + 0.15)
        arm.pad("M2", x, pin_y, width - 0.04, 0.4)
    arm.wire("M2", [(x, body - 0.28), (x, H[k]), (-U[k], H[k])], 0.3)
    arm.wire("M2", [(x, body + length + 0.28), (x, H[k - 1]), (-U[k - 1], H[k - 1])], 0.3)

    # capacitor straight above its hub, over its resistor, so that the TopMetal1 from the hub's
    # via to the top plate is one short strap
    left, bottom = -U[k] - CAP_WEST, H[k] + CAP_OFFSET
    capacitor = pcell("cmim", w="%gu" % side, l="%gu" % side)
    arm.place(capacitor, left, bottom)
    plate = capacitor.dbbox_per_layer(index["TM1"])
    arm.rect("TM1", -U[k] - 0.82, H[k] - 0.82, -U[k] + 0.82, bottom + plate.bottom + 0.5)

    # bottom plate out east on Metal5 to the outer hub of the next arm, the last stretch at
    # 45 degrees where the drop is long enough to save length
    centre = bottom + side / 2
    target = turn_cw((-U[k - 1], H[k - 1]))
    drop = centre - target[1]
    if drop > 5.0:
        arm.bend("M5", (left + side, centre), (target[0] - drop, centre), target)
    else:
        arm.wire("M5", [(left + side, centre), (target[0], centre), target], 0.2)

# follower, base up to its hub
arm.place(follower, EF_X, EF_Y, 2)
arm.wire("M1", [(EF_X, EF_Y + 1.25), (EF_X, H[4])], 0.4)
arm.stack(EF_X, H[4], "M1", "M2")
# collector down to the VCC ring
arm.wire("M1", [(EF_X, EF_Y - 1.25), (EF_X, EF_Y - 2.7)], 0.4)
arm.stack(EF_X, EF_Y - 2.7, "M1", "M4")
arm.wire("M4", [(EF_X, EF_Y - 2.7), (-VCC_HALF, EF_Y - 2.7)], 0.6)
# emitter up to TopMetal1, where its output route starts
arm.stack(EF_X, EF_Y, "M2", "TM1")

# sink, turned upright: collector strip on the west side, base strip on the east side
arm.place(sink, SINK_X, SINK_Y, 1)
middle = SINK_Y + 1.85
collector, base = SINK_X - 1.24, SINK_X + 1.25
arm.pad("M2", collector, middle, 0.29, 5.3)
arm.vias("M1", collector - 0.145, middle - 2.65, collector + 0.145, middle + 2.65)
arm.rect("V2", collector - 0.095, OUT_Y - 0.095, collector + 0.095, OUT_Y + 0.095)
arm.wire("M3", [(collector, OUT_Y), (EF_X, OUT_Y)], 0.4)
arm.rect("M2", SINK_X - 0.6, VSS_Y - VSS_STRAP / 2, NECK[0], VSS_Y + VSS_STRAP / 2)
arm.rect("M2", NECK[0], VSS_Y - NECK_WIDTH / 2, NECK[1], VSS_Y + NECK_WIDTH / 2)
arm.rect("M2", NECK[1], VSS_Y - VSS_STRAP / 2, 0, VSS_Y + VSS_STRAP / 2)
arm.wire("M1", [(base, middle + 0.25), (base + 1.0, middle + 0.25)], 0.4)
arm.stack(base + 1.0, middle + 0.25, "M1", "M3")
arm.wire("M3", [(base + 1.0, middle + 0.25), (-VMIR_HALF, middle + 0.25)], 0.4)

# CORE
core = Drawing(layout.create_cell("quad_core"))
for name, rotation in ARMS:
    core.place(arm.cell, 0, 0, rotation)

# input: INP joins the stage-0 hubs of the ip and qp arms, INN those of the in and qn arms,
# each fed at the middle of its route
route = [(-U[0], H[0]), (H[0], H[0]), (H[0], U[0])]
for net, turns in (("INP", 0), ("INN", 2)):
    core.wire("M3", [turn_cw(point, turns) for point in route], 0.5)
    core.label("M3", *turn_cw((H[0] - U[0], H[0]), turns), net)   # 2 H[0] of route, H[0] each way

# VSS point in the middle, over the substrate tie, where the four emitter returns meet.
# The collectors meet on a Metal4 ring round it, the sink bases on a Metal3 ring inside.
core.place(tie, -0.75, -0.75)
core.stack(0, 0, "M1", "TM2", 1.0)
core.label("TM2", 0, 0, "VSS")
half = VCC_HALF
core.wire("M4", [(-half, -half), (-half, half), (half, half), (half, -half), (-half, -half)], 0.6)
core.label("M4", -half, 0, "VCC")
half = VMIR_HALF
core.wire("M3", [(-half, -half), (-half, half), (half, half), (half, -half), (-half, -half)], 0.4)
core.label("M3", -half, 0, "VMIR")

# base feeds from each PPF output to its follower, drawn here so that each has its own route
FEEDS = {name: [(-U[4], H[4]), (EF_X, H[4])] for name, rotation in ARMS}
for turns, (name, rotation) in enumerate(ARMS):
    core.wire("M2", [turn_cw(point, turns) for point in FEEDS[name]], 0.3)

# PPF output labels
for turns, (name, rotation) in enumerate(ARMS):
    x, y = turn_cw((-U[4], H[4]), turns)
    core.label("M2", x, y, "ppf_" + name, port=False)

# OUTPUT PAIRS
# IP and IN leave the west side together, QP and QN the north side, and the Q routes are the
# I routes turned a quarter. IN and QN cross the middle between the VSS point and a follower,
# where TopMetal2 has no room, so IN crosses on TopMetal1 and QN under it on Metal5.
EDGE = H[0] + 1.0
PAIR = {
    "ip": [("TM2", [(EF_X, EF_Y), (-11.7, EF_Y), (-11.7, EF_Y + 6.0), (-EDGE, EF_Y + 6.0)])],
    "in": [("TM1", [(-EF_X, -EF_Y), (-3.45, -EF_Y), (-3.45, -0.45), (-5.0, -0.45)]),
           ("TM2", [(-5.0, -0.45), (-15.7, -0.45), (-15.7, EF_Y + 2.0), (-EDGE, EF_Y + 2.0)])],
}
PAIR["qp"] = [(layer, [turn_cw(point) for point in points]) for layer, points in PAIR["ip"]]
crossing = [turn_cw(point) for point in PAIR["in"][0][1]]
PAIR["qn"] = [("M5", crossing[:3]), ("TM1", crossing[2:])] + \
    [(layer, [turn_cw(point) for point in points]) for layer, points in PAIR["in"][1:]]
WIDTH = {"M5": 0.5, "TM1": 1.64, "TM2": 2.0}

for name, route in PAIR.items():
    for layer, points in route:
        core.wire(layer, points, WIDTH[layer])
    for (lower, points), (upper, _) in zip(route, route[1:]):
        core.stack(*points[-1], lower, upper)
    if route[0][0] == "TM2":
        core.stack(*route[0][1][0], "TM1", "TM2")
    x, y = route[-1][1][-1]
    core.label("TM2", x, y, PORT[name])

# SINK RETURNS
# The four Metal2 returns are quarter turns of one strap, so each sink sees the same drop
# to the VSS point, and the VSS port sits on that point.
SINK_MA = 1.5
neck = NECK[1] - NECK[0]
own = SHEET["M2"] * ((abs(SINK_X) - neck) / VSS_STRAP + neck / NECK_WIDTH)
print("VSS return of each sink at %.1f mA, Metal2 at %.0f mohm/sq (the kit's nominal):"
      % (SINK_MA, SHEET["M2"] * 1e3))
for name, rotation in ARMS:
    print("  sink %s: own strap %.0f mohm, %.2f mV from its emitter to the VSS point" % (name, own * 1e3, own * SINK_MA))
print("  VSS connection: the port is the VSS point, 0 mV of wiring at %.1f mA" % (4 * SINK_MA))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print("wrote", OUT)
