import math
import os
import pya

OUT = globals().get("out", "build/gds/quad_core.gds")
KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
GRID = 0.005

# Sheet resistance in ohm per square, nominal, from the kit's Magic technology (extract section)
SHEET = {"TM1": 0.018, "TM2": 0.011}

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
HEAD = 0.28                 # rppd contact row beyond the body, each end

# AXES
# Each phase owns the capacitors on one axis (ip the north one), stage 4 innermost, and its
# node k runs from the top plate of its own C k to the bottom plate of the next arm's C k+1.
INNER = 15.8                # from the centre to the MIM of C4, set by the sinks and followers
GAP = 1.0                   # between the Metal5 plates of neighbouring capacitors
MARGIN = 0.6                # Metal5 bottom plate beyond the MIM
EDGE = {4: INNER}
for k in (3, 2, 1):
    EDGE[k] = EDGE[k + 1] + STAGES[k + 1][2] + 2 * MARGIN + GAP
HALF = EDGE[1] + STAGES[1][2] + MARGIN

# Arms in ring order; each is the previous one turned a quarter clockwise, and each phase
# takes its C from the next arm.
ARMS = [("ip", 0), ("qp", 3), ("in", 2), ("qn", 1)]
PORT = {"ip": "IP", "qp": "QP", "in": "IN", "qn": "QN"}
MIRROR = {"ip": (1, 1), "qp": (-1, 1), "in": (-1, -1), "qn": (1, -1)}

# CENTRE
# The sinks form a pinwheel round the VSS point; each follower sits on its own axis between
# the pinwheel and its C4, with its base straight under the bottom stub of C4.
SINK_LEFT, SINK_LOW = -9.05, 1.7            # pSD corner of the ip sink
SINK_X = SINK_LEFT + 3.35 + 1.85            # emitter
SINK_Y = SINK_LOW + 3.33
BASE_TAP = INNER - 1.12                     # TopVia1 of the C4 bottom stub, over the follower base
EF_Y = BASE_TAP - 1.45
VCC_RING = 9.8
VMIR_RING = -SINK_X
STRAP = 3.0                                 # TopMetal1 emitter return


def snap(value):
    return round(value / GRID) * GRID


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
for metal in METALS:
    index[metal + ".text"] = layout.layer(LAYERS[metal][0], 25)
    index[metal + ".pin"] = layout.layer(LAYERS[metal][0], 2)


def turn_cw(point, turns=1):
    x, y = point
    for _ in range(turns % 4):
        x, y = y, -x
    return x, y


class Drawing:
    def __init__(self, cell, turns=0):
        self.cell = cell
        self.turns = turns

    def at(self, x, y):
        return turn_cw((x, y), self.turns)

    def rect(self, layer, x1, y1, x2, y2):
        (x1, y1), (x2, y2) = self.at(x1, y1), self.at(x2, y2)
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(index[layer]).insert(box)

    def pad(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def wire(self, layer, points, width):
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def slant(self, layer, start, end, thick):
        """A strip at 45 degrees with vertical ends, 'thick' high, so that every corner is on the grid."""
        (x1, y1), (x2, y2) = [(snap(x), snap(y)) for x, y in (start, end)]
        assert abs(abs(x2 - x1) - abs(y2 - y1)) < 1e-6, (start, end)
        half = snap(thick / 2)
        points = [(x1, y1 - half), (x2, y2 - half), (x2, y2 + half), (x1, y1 + half)]
        points = [self.at(x, y) for x, y in points]
        polygon = pya.DPolygon([pya.DPoint(snap(x), snap(y)) for x, y in points])
        self.cell.shapes(index[layer]).insert(polygon)

    def diamond(self, layer, x, y, radius):
        """A square turned 45 degrees, so that a 45 degree line through it leaves no notch."""
        points = [self.at(x + dx, y + dy) for dx, dy in ((radius, 0), (0, radius), (-radius, 0), (0, -radius))]
        self.cell.shapes(index[layer]).insert(pya.DPolygon([pya.DPoint(snap(px), snap(py)) for px, py in points]))

    def tap(self, x, y):
        """Metal2 to Metal5 onto a 45 degree line."""
        self.stack(x, y, "M2", "M4")
        self.rect("V4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.diamond("M5", x, y, 0.4)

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
        x, y = self.at(x, y)
        self.cell.shapes(index[metal + ".text"]).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))
        if port:
            self.cell.shapes(index[metal + ".pin"]).insert(
                pya.DBox(snap(x) - 0.2, snap(y) - 0.2, snap(x) + 0.2, snap(y) + 0.2))

    def place(self, cell, x, y, rotation=0):
        x, y = self.at(x, y)
        trans = pya.DTrans((rotation - self.turns) % 4, False, pya.DVector(snap(x), snap(y)))
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))


pcells = {}


def pcell(name, **parameters):
    # IHP's PCells are evaluated one at a time, each variant once
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", parameters)
    return pcells[key]


kit = pya.Layout()
kit.read(KIT_CELLS)
follower = layout.create_cell("npn13G2")
follower.copy_tree(kit.cell("npn13G2"))
sink = pcell("npn13G2", Nx=3)
tie = pcell("ptap1", w="1.5u", l="1.5u")
capacitors = {k: pcell("cmim", w="%gu" % side, l="%gu" % side) for k, (width, length, side) in STAGES.items()}
plates = {k: cell.dbbox_per_layer(index["TM1"]) for k, cell in capacitors.items()}

# NODE LINES
# In the ip arm, node k leaves the west stub of its C k, drops, crosses the quarter at
# 45 degrees on y = x + B[k] and lands on the north edge of the next arm's C k+1. Every
# resistor is drawn upright and joins two neighbouring lines where they are R long apart
# (plus a lead at R1), so the same resistor mirrored into another quarter meets the same
# lines turned.
LINE = 0.34                 # Metal5 line, 0.24 um across at 45 degrees (M5.g)
STUB_X = {k: -(STAGES[k][2] / 2 + MARGIN + 0.21 + 0.31) for k in STAGES}
STUB_Y = {k: EDGE[k] + plates[k].bottom + 0.82 for k in STAGES}
LAND_X = {k: -EDGE[k + 1] + 0.3 for k in (1, 2, 3)}
LAND_Y = {k: STAGES[k + 1][2] / 2 + MARGIN - 0.1 for k in (1, 2, 3)}
SPAN = {k: STAGES[k][1] + 2 * HEAD for k in STAGES}

B = {3: STUB_Y[3] - STUB_X[3] - 1.0}
B[2] = B[3] + SPAN[3]
B[1] = B[2] + SPAN[2]
# INP lands on the west side of C1 above the stub of node 1, and on C1 of the qn arm
B[0] = snap(STUB_Y[1] - STUB_X[1] + 1.2)
LAND_Y[0] = STAGES[1][2] / 2 + MARGIN - 0.1
FOOT = STAGES[1][2] / 2 + MARGIN + 0.4      # where INP leaves 45 degrees to land square on C1
LAND_X[0] = FOOT - B[0]
LEAD = B[0] - B[1] - SPAN[1]            # R1 to INP

R_X = {1: -23.0, 2: -18.0, 3: -14.3}
R4_X = -4.6                 # R4 stands beside C4, from the node 3 stub down to the follower base
OUTPUT_STACK = (SINK_X, EF_Y)
BRIDGE = (4.0, 12.0)                    # TopMetal1 crossing of IN under QN, and its twin under nothing
IN_ROW = -12.8
IP_ROW = 16.0

print("B", {k: round(v, 3) for k, v in B.items()}, "lead", round(LEAD, 3), "edges", EDGE)
for k in (1, 2, 3):
    assert B[k] <= STUB_Y[k] - STUB_X[k] + 1e-9, k
    assert LAND_X[k] + B[k] >= LAND_Y[k] + 0.3, k
assert LEAD >= 0
assert LAND_X[0] > -(EDGE[1] + STAGES[1][2] + MARGIN) + 0.2 and LAND_X[0] < -EDGE[1] + MARGIN


def section(k):
    if k == 0:
        return LAND_X[0], -FOOT
    return LAND_X[k], STUB_X[k]


for k in (1, 2, 3):
    for node, line in ((k - 1, B[k - 1]), (k, B[k])):
        west, east = section(node)
        for x in (R_X[k], -line - R_X[k]):
            assert west - 1e-6 <= x <= east + 1e-6, (k, node, x, west, east)

# ARM OF PHASE IP, drawn at the north-west; the other three are its quarter turns
arm_cell = layout.create_cell("quad_core_arm")
arm = Drawing(arm_cell)

for k, (width, length, side) in STAGES.items():
    arm.place(capacitors[k], -side / 2, EDGE[k])

# top-plate stubs, west for nodes 1 to 3, south over the follower base for node 4
for k in (1, 2, 3):
    side, plate = STAGES[k][2], plates[k]
    left = -side / 2 + plate.left
    arm.rect("TM1", STUB_X[k] - 0.82, STUB_Y[k] - 0.82, left + 0.6, STUB_Y[k] + 0.82)
    arm.stack(STUB_X[k], STUB_Y[k], "M5", "TM1")
plate = plates[4]
arm.rect("TM1", -0.82, BASE_TAP - 0.82, 0.82, EDGE[4] + plate.bottom + 0.6)
arm.stack(0, BASE_TAP, "M1", "TM1")

# node lines 1 to 3
for k in (1, 2, 3):
    corner = (STUB_X[k], STUB_X[k] + B[k])
    land = (LAND_X[k], LAND_X[k] + B[k])
    arm.rect("M5", STUB_X[k] - LINE / 2, corner[1] - LINE / 2, STUB_X[k] + LINE / 2, STUB_Y[k])
    arm.slant("M5", corner, land, LINE)
    arm.rect("M5", LAND_X[k] - LINE / 2, LAND_Y[k], LAND_X[k] + LINE / 2, land[1] + LINE / 2)
    arm.pad("M5", *corner, LINE)
    arm.pad("M5", *land, LINE)

# R4 turns with its arm: upright in every quarter it would need a Metal5 line of its own
# from the diagonal to the follower, about 1.3 fF more on each PPF output
width, length, side = STAGES[4]
arm.place(pcell("rppd", w="%gu" % width, l="%gu" % length, b="0"), R4_X - width / 2, BASE_TAP + HEAD)
for pin_y in (BASE_TAP, BASE_TAP + SPAN[4]):
    arm.vias("M1", R4_X - width / 2 + 0.02, pin_y - 0.15, R4_X + width / 2 - 0.02, pin_y + 0.15)
    arm.pad("M2", R4_X, pin_y, width - 0.04, 0.4)
arm.wire("M2", [(R4_X, BASE_TAP), (0, BASE_TAP)], 0.3)
top = BASE_TAP + SPAN[4]
arm.wire("M2", [(R4_X, top), (STUB_X[3], top)], 0.4)
arm.stack(STUB_X[3], top, "M2", "M5")
assert STUB_X[3] + B[3] < top < STUB_Y[3]
arm.rect("M5", corner[0] - LINE / 2, BASE_TAP - LINE / 2, 0, BASE_TAP + LINE / 2)

# INP half from R1 to C1 of the qn arm; the other half is drawn in the core for ip and in only
west_end = max(R_X[1], -B[0] - R_X[1])
arm.slant("M5", (LAND_X[0], FOOT), (west_end, west_end + B[0]), LINE)
arm.rect("M5", LAND_X[0] - LINE / 2, LAND_Y[0], LAND_X[0] + LINE / 2, FOOT)
arm.pad("M5", LAND_X[0], FOOT, LINE)
arm.pad("M5", west_end, west_end + B[0], LINE)

# follower: base up into the stack under the C4 stub, collector down to the VCC ring,
# emitter out on Metal2 to the output stack over the sink collector
arm.place(follower, 0, EF_Y, 2)
arm.wire("M1", [(0, EF_Y + 1.25), (0, BASE_TAP)], 0.4)
arm.wire("M1", [(0, EF_Y - 1.25), (0, VCC_RING)], 0.4)
arm.stack(0, VCC_RING, "M1", "M4")
arm.wire("M2", [(0, EF_Y), OUTPUT_STACK], 0.4)
arm.stack(*OUTPUT_STACK, "M2", "TM2")

# sink: collector strip up to the output stack, emitter to the VSS point, base to VMIR
sink_y = SINK_Y
arm.place(sink, SINK_X - 1.85, sink_y)
collector = sink_y + 1.24
arm.pad("M2", SINK_X, collector, 5.3, 0.29)
arm.vias("M1", SINK_X - 2.65, collector - 0.145, SINK_X + 2.65, collector + 0.145)
arm.rect("V2", SINK_X - 0.095, collector - 0.095, SINK_X + 0.095, collector + 0.095)
arm.wire("M3", [(SINK_X, collector), OUTPUT_STACK], 0.4)
arm.stack(SINK_X, sink_y, "M2", "TM1", 0.8)
arm.wire("TM1", [(SINK_X, sink_y), (SINK_X, 0), (0, 0)], STRAP)
arm.wire("M1", [(SINK_X, sink_y - 1.25), (SINK_X, sink_y - 2.3)], 0.4)
arm.stack(SINK_X, sink_y - 2.3, "M1", "M3")

# CORE
core_cell = layout.create_cell("quad_core")
core = Drawing(core_cell)
for name, rotation in ARMS:
    core.place(arm_cell, 0, 0, rotation)

# resistors, upright in every quarter, each mirrored from the ip one
for k, (width, length, side) in STAGES.items():
    if k == 4:
        continue
    x = R_X[k]
    inner = x + B[k]
    outer = inner + SPAN[k]
    for name, (sx, sy) in MIRROR.items():
        px = sx * x
        terminals = sorted((sy * outer, sy * inner))
        core.place(pcell("rppd", w="%gu" % width, l="%gu" % length, b="0"), px - width / 2, terminals[0] + HEAD)
        for pin_y in terminals:
            core.vias("M1", px - width / 2 + 0.02, pin_y - 0.15, px + width / 2 - 0.02, pin_y + 0.15)
            core.pad("M2", px, pin_y, width - 0.04, 0.4)
            if k == 1 and pin_y == sy * outer:
                core.stack(px, pin_y, "M2", "M5")
            else:
                core.tap(px, pin_y)
        if k == 1:
            # the lead meets INP square, to leave no notch between the two
            step = 0.6
            knee = x + B[0] - 2 * step
            core.rect("M5", px - LINE / 2, sy * outer - sy * LINE / 2, px + LINE / 2, sy * knee + sy * LINE / 2)
            core.pad("M5", px, sy * knee, LINE)
            core.slant("M5", (px, sy * knee), (px - sx * step, sy * (knee + step)), LINE)

# INP from R1 of ip to the west side of its C1, INN the same half a turn round
for net, turns in (("INP", 0), ("INN", 2)):
    half = Drawing(core_cell, turns)
    half.slant("M5", (west_end, west_end + B[0]), (-FOOT, B[0] - FOOT), LINE)
    half.pad("M5", -FOOT, B[0] - FOOT, LINE)
    half.rect("M5", -FOOT, B[0] - FOOT - LINE / 2, -LAND_Y[0], B[0] - FOOT + LINE / 2)
    half.diamond("M5", -B[0] / 2, B[0] / 2, 0.45)
    half.label("M5", -B[0] / 2, B[0] / 2, net)

# VSS point: the four emitter straps meet over the substrate tie, and TopMetal2 takes the
# current out at 45 degrees to the south-east corner
core.place(tie, -0.75, -0.75)
core.stack(0, 0, "M1", "TM1", 1.0)
core.pad("TM1", 0, 0, 2 * (STRAP / 2 - SINK_X))
core.stack(0, 0, "TM1", "TM2", 8.6)
VSS_END = 46.0
VSS_WIDTH = 5.6
core.slant("TM2", (0, 0), (VSS_END, -VSS_END), VSS_WIDTH * math.sqrt(2))
core.pad("TM2", VSS_END, -VSS_END, 8.6)
core.label("TM2", VSS_END - 2.0, -VSS_END + 2.0, "VSS")

# supply and mirror rings
half = VCC_RING
core.wire("M4", [(-half, -half), (-half, half), (half, half), (half, -half), (-half, -half)], 0.6)
core.label("M4", -half, 0, "VCC")
half = VMIR_RING
core.wire("M3", [(-half, -half), (-half, half), (half, half), (half, -half), (-half, -half)], 0.4)
core.label("M3", 0, half, "VMIR")

# OUTPUTS
# IP and IN leave together to the west, QP and QN to the north. IN reaches the west side
# under QN on a TopMetal1 bridge; QN takes the same bridge under nothing, so that both
# N outputs carry the same wiring.
x0, y0 = turn_cw(OUTPUT_STACK, 2)
routes = {
    "IP": [OUTPUT_STACK, (OUTPUT_STACK[0], IP_ROW), (-HALF, IP_ROW)],
    "IN": [(x0, y0), (x0, IN_ROW), (-8.0, IN_ROW), (-8.0, BRIDGE[0])],
    "IN_UP": [(-8.0, BRIDGE[1]), (-HALF, BRIDGE[1])],
}
for turns, (positive, negative) in ((0, ("IP", "IN")), (1, ("QP", "QN"))):
    out = Drawing(core_cell, turns)
    out.wire("TM2", routes["IP"], 2.0)
    out.wire("TM2", routes["IN"], 2.0)
    out.wire("TM2", routes["IN_UP"], 2.0)
    for y in BRIDGE:
        out.stack(-8.0, y, "TM1", "TM2", 2.0)
    out.wire("TM1", [(-8.0, BRIDGE[0]), (-8.0, BRIDGE[1])], 1.9)
    out.label("TM2", -HALF + 1.0, IP_ROW, positive)
    out.label("TM2", -HALF + 1.0, BRIDGE[1], negative)

for turns, (name, rotation) in enumerate(ARMS):
    x, y = turn_cw((0, BASE_TAP), turns)
    core.label("M2", x, y, "ppf_" + name, port=False)

# SINK RETURNS
# Every emitter strap is the same L of TopMetal1 to the VSS point, so all four sinks see
# the same drop; the 45 degree TopMetal2 strap carries the sum out.
SINK_MA = 1.5
squares = (abs(SINK_Y) + abs(SINK_X)) / STRAP
own = SHEET["TM1"] * squares
out_squares = VSS_END * math.sqrt(2) / VSS_WIDTH
connection = SHEET["TM2"] * out_squares
print("VSS return of each sink at %.1f mA, TopMetal1 at %.0f and TopMetal2 at %.0f mohm/sq (the kit's nominal):"
      % (SINK_MA, SHEET["TM1"] * 1e3, SHEET["TM2"] * 1e3))
for name, rotation in ARMS:
    print("  sink %s: own strap %.1f mohm, %.3f mV to the VSS point" % (name, own * 1e3, own * SINK_MA))
print("  VSS connection: %.1f mohm, %.2f mV at %.1f mA" % (connection * 1e3, connection * 4 * SINK_MA, 4 * SINK_MA))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print("wrote", OUT)
