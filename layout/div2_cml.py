"""div2_cml drawn from the kit's SG13_dev PCells: klayout -zz -rd gds=OUT -r layout/div2_cml.py"""

import math

import pya

GDS = globals().get("gds", "build/layout/div2_cml.gds")

ly = pya.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell("div2_cml")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "boundary": (189, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]
PINS = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2), "metal5": (67, 2),
        "topmetal1": (126, 2)}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25), "metal5": (67, 25),
         "topmetal1": (126, 25)}


def layer(name):
    return ly.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, x1, y1, x2, y2, width):
    """A straight wire, its ends carried half its width past the points so that corners join."""
    half = width / 2
    if y1 == y2:
        box(name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    elif x1 == x2:
        box(name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    else:
        raise ValueError("wires run straight")


def cuts(name, x, y, columns=1, rows=1):
    size, pitch = (0.42, 0.84) if name == "topvia1" else (0.19, 0.41)
    for column in range(columns):
        for row in range(rows):
            cx = x + (column - (columns - 1) / 2) * pitch
            cy = y + (row - (rows - 1) / 2) * pitch
            box(name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def stack(x, y, low, high, columns=1, rows=1, pad=None):
    """Vias from metal low to metal high (1 to 6, 6 being TopMetal1) with a landing pad on each level."""
    for level in range(low, high + 1):
        name = METALS[level - 1]
        if name == "topmetal1":
            width, height = 1.64, 1.64
        else:
            size = (pad or {}).get(level, 0.31 if level == 1 else 0.39)
            width, height = size if isinstance(size, tuple) else (size, size)
            width += (columns - 1) * 0.41
            height += (rows - 1) * 0.41
        box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        if level < high:
            cuts(CUTS[level - 1], x, y, columns, rows)


def pin(name, net, x1, y1, x2, y2):
    box(name, x1, y1, x2, y2)
    top.shapes(ly.layer(*PINS[name])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    top.shapes(ly.layer(*TEXTS[name])).insert(pya.DText(net, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def place(device, parameters, x, y):
    cell = ly.create_cell(device, "SG13_dev", parameters)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return cell


# floorplan
# the switch row's active area starts at YS, the tail resistors sit below it, the latch quads above
XC = 43.5
YS = 12.0
NPN_DX = 7.65          # npn13G2 rings shared between neighbours
NPN_DY = 6.21
LATCH_CENTRES = (XC - 9.4, XC + 9.4)
Y_HOLD = YS + 8.0
Y_TRACK = Y_HOLD + NPN_DY
Y_RES = YS - 9.83      # bottom of the tail units' bodies
Y_LOAD = Y_TRACK + 4.75

# latch quads
# each column shares one collector line: i_n, i_p for the master, q_p, q_n for the slave. The
# columns' lines and base stubs are placed so that i_p and i_n cross to the slave over equal lengths.
column_x = [centre - 4.75 + offset for centre in LATCH_CENTRES for offset in (0, NPN_DX)]
LINE = [0.325, 1.525, 1.525, 0.325]     # collector line in each column, from the first emitter
STUB = [1.525, 0.325, 0.325, 1.525]     # base stub
line_x = [x + offset for x, offset in zip(column_x, LINE)]
stub_x = [x + offset for x, offset in zip(column_x, STUB)]
COLUMN_NET = ["i_n", "i_p", "q_p", "q_n"]

npn = {"Nx": 2}
for x in column_x:
    for y in (Y_HOLD, Y_TRACK):
        place("npn13G2", npn, x, y)

        # substrate ring of the cell, contacted all round on a common grid, so that the rings that
        # neighbours share get their contacts once
        for x1, y1, x2, y2 in ((x - 3.15, y - 3.13, x + 5.0, y - 2.63), (x - 3.15, y + 3.08, x + 5.0, y + 3.58),
                               (x - 3.15, y - 2.63, x - 2.65, y + 3.08), (x + 4.5, y - 2.63, x + 5.0, y + 3.08)):
            box("metal1", x1, y1, x2, y2)
            along = x2 - x1 > y2 - y1
            low, high = (x1, x2) if along else (y1, y2)
            margin = 0.25 if along else 0.4
            position = math.ceil((low + margin) / 0.5) * 0.5
            while position <= high - margin:
                cx, cy = (position, (y1 + y2) / 2) if along else ((x1 + x2) / 2, position)
                box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
                position += 0.5

        # collector to the column line, base to a stub landing
        column = column_x.index(x)
        stack(line_x[column], y + 1.24, 1, 3)
        cuts("via1", stub_x[column], y - 1.14)
        box("metal2", stub_x[column] - 0.4, y - 1.255, stub_x[column] + 0.4, y - 1.025)
        cuts("via2", stub_x[column], y - 1.14)

# emitter bridges and their drops to the switches
# track pair on the upper row, hold pair on the lower row
EMITTER_DROPS = []
for latch, (left, right) in enumerate(((0, 1), (2, 3))):
    x1, x2 = column_x[left] + 2.775, column_x[right] - 0.925
    for y in (Y_TRACK, Y_HOLD):
        box("metal2", x1, y - 0.3, x2, y + 0.3)
    track_drop, hold_drop = (column_x[left] + 3.6, column_x[left] + 5.9) if latch == 0 else \
        (column_x[left] + 5.9, column_x[left] + 3.6)
    EMITTER_DROPS += [(track_drop, Y_TRACK), (hold_drop, Y_HOLD)]

# hold pairs' cross-coupling, below the lower row
for left, right in ((0, 1), (2, 3)):
    upper, lower = Y_HOLD - 1.65, Y_HOLD - 2.25
    wire("metal2", stub_x[left], upper, line_x[right], upper, 0.3)
    wire("metal3", stub_x[left], Y_HOLD - 1.14, stub_x[left], upper, 0.3)
    cuts("via2", stub_x[left], upper)
    cuts("via2", line_x[right], upper)
    wire("metal2", stub_x[right], lower, line_x[left], lower, 0.3)
    wire("metal3", stub_x[right], Y_HOLD - 1.14, stub_x[right], lower, 0.3)
    cuts("via2", stub_x[right], lower)
    cuts("via2", line_x[left], lower)

# track pairs' bases from the other latch, between the rows
# (net, column whose line drives it, column whose base it feeds)
# i_p and i_n run side by side in the middle, each with its own q on the outside
CROSSINGS = [("q_n", 3, 0), ("i_n", 0, 2), ("i_p", 1, 3), ("q_p", 2, 1)]
for index, (net, source, sink) in enumerate(CROSSINGS):
    y = Y_HOLD + 4.55 - 0.915 * index
    ends = (line_x[source], stub_x[sink])
    if net == "q_p":
        # carried on to the span of q_n's track, so that both quadrature nets load alike
        ends = (stub_x[0], line_x[3])
    wire("metal2", min(ends), y, max(ends), y, 0.3)
    wire("metal3", stub_x[sink], Y_TRACK - 1.14, stub_x[sink], y, 0.3)
    cuts("via2", stub_x[sink], y)
    cuts("via2", line_x[source], y)

# collector lines, from the loads down to the lower row's crossing
for column, x in enumerate(line_x):
    bottom = Y_HOLD - (2.25 if column in (0, 2) else 1.65)
    wire("metal3", x, Y_LOAD - 0.28, x, bottom, 0.3)

# collector loads, 306 ohm each
for column, x in enumerate(line_x):
    place("rppd", {"w": "2u", "l": "2.1u"}, x - 1.0, Y_LOAD)
    stack(x, Y_LOAD - 0.28, 1, 3)
    box("metal1", x - 0.98, Y_LOAD + 2.23, x + 0.98, Y_LOAD + 2.9)
    pin("metal3", COLUMN_NET[column], x - 0.15, Y_TRACK + 3.75, x + 0.15, Y_TRACK + 4.1)

# supply rail over the loads
VDDA_X = (column_x[0] - 3.15, column_x[3] + 5.0)
box("metal1", VDDA_X[0], Y_LOAD + 2.8, VDDA_X[1], Y_LOAD + 3.6)
pin("metal2", "vdda", VDDA_X[0], Y_LOAD + 2.8, VDDA_X[1], Y_LOAD + 3.6)
for x in range(int(VDDA_X[0]) + 1, int(VDDA_X[1]), 2):
    cuts("via1", x, Y_LOAD + 3.2, 1, 2)

# clock switches and bias replica
# (first finger's x, fingers, gate net or None for the diode, drain net)
SWITCH_W = 7.44
switches = [
    ("m1", XC - 17.34, "ck_p", "emt"),
    ("m2", XC - 8.9, "ck_n", "emh"),
    ("m4", XC + 1.46, "ck_p", "esh"),
    ("m3", XC + 9.9, "ck_n", "est"),
]
# the clock buses swap levels at the centre, so that each clock reaches one switch from the lower
# bus and one from the upper, and both carry the same gate taps and crossings
CK_LOWER, CK_UPPER = YS + 2.75, YS + 3.95
CK_Y = {"ck_n": CK_LOWER, "ck_p": CK_UPPER}


def clock_level(net, x):
    """The bus level of a clock at x: the left half as in CK_Y, the right half swapped."""
    if x < XC:
        return CK_Y[net]
    return CK_UPPER if CK_Y[net] == CK_LOWER else CK_LOWER
SOURCE_Y = YS - 1.25
DRAIN_Y = YS - 0.6


def fingers(x, count, gate_net):
    """Gate strap with its contacts over a multi-finger nmos at x, and the strap's M1 taps."""
    box("gatpoly", x + 0.25, YS + 1.93, x + 0.51 * (count - 1) + 0.56, YS + 2.35)
    box("metal1", x + 0.3, YS + 2.0, x + 0.51 * (count - 1) + 0.51, YS + 2.3)
    for finger in range(count):
        cx = x + 0.405 + 0.51 * finger
        box("cont", cx - 0.08, YS + 2.06, cx + 0.08, YS + 2.22)
    if gate_net:
        for finger in range(0, count, 2):
            cx = x + 0.405 + 0.51 * finger
            box("metal1", cx - 0.155, YS + 2.3, cx + 0.155, clock_level(gate_net, x) + 0.2)
            cuts("via1", cx, clock_level(gate_net, x))


for name, x, gate_net, drain_net in switches:
    place("nmos", {"w": "24.5u", "l": "0.13u", "ng": 14}, x, YS)
    fingers(x, 14, gate_net)
    for stripe in range(15):
        sx = x + 0.15 + 0.51 * stripe
        if stripe % 2:
            box("metal1", sx - 0.08, DRAIN_Y - 0.15, sx + 0.08, YS)
            box("metal1", sx - 0.145, DRAIN_Y - 0.15, sx + 0.145, DRAIN_Y + 0.15)
            cuts("via1", sx, DRAIN_Y)
        else:
            box("metal1", sx - 0.08, SOURCE_Y, sx + 0.08, YS)
    box("metal2", x, DRAIN_Y - 0.15, x + SWITCH_W, DRAIN_Y + 0.15)

# emitter drops land on the drain buses
for (x, y) in EMITTER_DROPS:
    wire("metal3", x, y, x, DRAIN_Y, 0.3)
    cuts("via2", x, y)
    cuts("via2", x, DRAIN_Y)

# clock buses over the switch row
CK_X = (15.95, XC + 17.6)
TWIST = (XC - 1.2, XC + 0.7, XC + 1.4)
box("metal2", CK_X[0], CK_LOWER - 0.2, TWIST[0] + 0.2, CK_LOWER + 0.2)
box("metal2", CK_X[0], CK_UPPER - 0.2, TWIST[1] + 0.2, CK_UPPER + 0.2)
box("metal2", TWIST[1] - 0.2, CK_LOWER - 0.2, CK_X[1], CK_LOWER + 0.2)
box("metal2", TWIST[2] - 0.2, CK_UPPER - 0.2, CK_X[1], CK_UPPER + 0.2)

# upper to lower on metal3, lower to upper on metal3 and over on metal4
wire("metal3", TWIST[1], CK_UPPER, TWIST[1], CK_LOWER, 0.3)
for y in (CK_UPPER, CK_LOWER):
    cuts("via2", TWIST[1], y)
stack(TWIST[0], CK_LOWER, 2, 3)
wire("metal3", TWIST[0], CK_LOWER, TWIST[0], CK_UPPER, 0.3)
stack(TWIST[0], CK_UPPER, 3, 4)
wire("metal4", TWIST[0], CK_UPPER, TWIST[2], CK_UPPER, 0.4)
stack(TWIST[2], CK_UPPER, 2, 4)

# replica: a diode-connected pair of the switches' fingers over one tail unit
REP_X = XC - 0.66
place("nmos", {"w": "3.5u", "l": "0.13u", "ng": 2}, REP_X, YS)
fingers(REP_X, 2, None)
for stripe in range(3):
    sx = REP_X + 0.15 + 0.51 * stripe
    if stripe == 1:
        box("metal1", sx - 0.08, DRAIN_Y - 0.15, sx + 0.08, YS)
        stack(sx, DRAIN_Y, 1, 3)
    else:
        box("metal1", sx - 0.08, SOURCE_Y - 0.15, sx + 0.08, YS)
box("metal1", REP_X + 0.07, SOURCE_Y - 0.15, REP_X + 1.25, SOURCE_Y + 0.15)
stack(REP_X + 0.66, YS + 2.15, 1, 3, pad={2: (0.6, 0.29)})
wire("metal3", REP_X + 0.66, YS + 2.15, REP_X + 0.66, DRAIN_Y, 0.3)

# tail units: one dummy, 14 master, the replica's unit, 14 slave, one dummy
UNIT_PITCH = 1.35
units = ["dummy"] + ["sm"] * 14 + ["srep"] + ["ss"] * 14 + ["dummy"]
first_unit = XC - 0.5 - 15 * UNIT_PITCH
for index, net in enumerate(units):
    x = first_unit + index * UNIT_PITCH
    place("rppd", {"w": "1u", "l": "7.5u"}, x, Y_RES)
    box("metal1", x + 0.02, Y_RES - 0.9, x + 0.98, Y_RES - 0.13)
    if net == "dummy":
        strap = (x - 0.6, x - 0.3) if index == 0 else (x + 1.3, x + 1.6)
        box("metal1", min(strap[0], x + 0.02), Y_RES + 7.63, max(strap[1], x + 0.98), Y_RES + 7.93)
        box("metal1", strap[0], Y_RES - 0.9, strap[1], Y_RES + 7.93)
    else:
        box("metal1", x + 0.02, Y_RES + 7.63, x + 0.98, SOURCE_Y - 0.15 if net != "srep" else SOURCE_Y)

# source buses of the two latches, on M1 and M2
for x1, x2 in ((first_unit + UNIT_PITCH + 0.02, XC - 1.3), (XC + 1.3, first_unit + 29 * UNIT_PITCH + 0.98)):
    box("metal1", x1, SOURCE_Y - 0.2, x2, SOURCE_Y + 0.2)
    box("metal2", x1, SOURCE_Y - 0.2, x2, SOURCE_Y + 0.2)
    for x in [x1 + 0.3 + 0.6 * step for step in range(int((x2 - x1 - 0.4) / 0.6) + 1)]:
        cuts("via1", x, SOURCE_Y)

# ground rail with substrate ties
RAIL = (first_unit - 0.7, first_unit + 30 * UNIT_PITCH + 1.7)
box("metal1", RAIL[0], Y_RES - 1.8, RAIL[1], Y_RES - 0.9)
pin("metal2", "vss", RAIL[0], Y_RES - 1.8, RAIL[1], Y_RES - 0.9)
for x in [RAIL[0] + 0.3 + 1.35 * step for step in range(int((RAIL[1] - RAIL[0] - 1.2) / 1.35) + 1)]:
    cuts("via1", x + 0.4, Y_RES - 1.35, 1, 2)
    place("ptap1", {}, x, Y_RES - 1.74)

# quads' rings down to the rail
for x in (column_x[0] - 2.9, column_x[3] + 4.75):
    wire("metal3", x, Y_TRACK, x, Y_RES - 1.35, 0.4)
    for y in (Y_HOLD, Y_TRACK):
        stack(x, y, 1, 3)
    stack(x, Y_RES - 1.35, 2, 3)
for x in (column_x[1] + 4.75, column_x[2] - 2.9):
    wire("metal3", x, Y_TRACK, x, Y_HOLD, 0.4)
    for y in (Y_HOLD, Y_TRACK):
        stack(x, y, 1, 3)

# clock inputs: coupling capacitors and their bias resistors
MIM_X = 1.0
MIM_Y = {"ck_n": YS - 11.0, "ck_p": YS + 5.2}
IN_NET = {"ck_p": "in_p", "ck_n": "in_n"}
for net, y in MIM_Y.items():
    place("cmim", {"w": "14u", "l": "14u"}, MIM_X, y)
    pin("topmetal1", IN_NET[net], 0.0, y + 6.0, MIM_X + 1.0, y + 8.0)

# bottom plates to the buses
box("metal5", MIM_X + 8.0, MIM_Y["ck_p"] - 0.6, 16.5, MIM_Y["ck_p"] - 0.2)
box("metal5", 15.9, CK_Y["ck_p"] - 0.2, 16.5, MIM_Y["ck_p"] - 0.2)
stack(16.2, CK_Y["ck_p"], 2, 5)
box("metal5", MIM_X + 14.0, CK_Y["ck_n"] - 0.2, 16.5, CK_Y["ck_n"] + 0.2)
stack(16.2, CK_Y["ck_n"], 2, 5)

# bias resistors, from each clock bus down to ibias
RCK_Y = YS - 11.2
for net, x in (("ck_p", 17.2), ("ck_n", 18.6)):
    place("rppd", {"w": "0.5u", "l": "19u"}, x, RCK_Y)
    stack(x + 0.25, RCK_Y + 19.28, 1, 3)
    wire("metal3", x + 0.25, RCK_Y + 19.28, x + 0.25, CK_Y[net], 0.3)
    cuts("via2", x + 0.25, CK_Y[net])

# ibias: both resistors' lower ends and the replica's gate and drain
IBIAS_X = 19.9
box("metal1", 17.22, RCK_Y - 0.43, IBIAS_X + 0.2, RCK_Y - 0.13)
stack(IBIAS_X, RCK_Y - 0.28, 1, 4)
wire("metal4", IBIAS_X, RCK_Y - 0.28, IBIAS_X, DRAIN_Y, 0.4)
wire("metal4", IBIAS_X, DRAIN_Y, REP_X + 0.66, DRAIN_Y, 0.4)
stack(REP_X + 0.66, DRAIN_Y, 3, 4)
pin("metal4", "ibias", IBIAS_X - 0.2, RCK_Y + 1.0, IBIAS_X + 0.2, RCK_Y + 2.0)

bbox = top.dbbox()
box("boundary", bbox.left, bbox.bottom, bbox.right, bbox.top)
ly.write(GDS)
