# ============================================================================
# ota.py   Two-stage Miller OTA core, drawn from placement tables
# ============================================================================
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r layout/ota.py -rd out=build/layout/ota.gds

import os

import klayout.db as db

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Instances: name, PCell, total w and l in um, fingers, row, space before it
# in um, drain, gate, source. Even diffusion columns are sources. Segments
# of one schematic device share the name before the dot, and LVS merges them.

PAIR = (6.6, 0.3, 2)         # a quarter of M1 or M2
CASC = (8.0, 0.3, 2)         # half of M1C or M2C
PMIR = (7.8, 0.26, 2)        # half of M3 or M4

DEVICES = [
    # NMOS mirror, 4u/0.9u fingers in the lowest row and 4u/1.8u fingers in
    # the next. The gate of M9 (g9) sits behind the 50 kohm filter and picks
    # up any edge beside it, so M9 stands at the right end of its row next to
    # R9B, and out and g7 stay in the row above.
    ("Mb",    "nmos",    8.0, 0.9,    2, "mirror_a", 0.0,  "ibias", "ibias", "vss"),
    ("M5",    "nmos",  120.0, 0.9,   30, "mirror_a", 1.2,  "tail",  "ibias", "vss"),
    ("M9",    "nmos",   28.0, 0.9,    7, "mirror_a", 1.2,  "a",     "g9",    "vss"),
    ("MB7",   "nmos",   12.0, 1.8,    3, "mirror_b", 0.0,  "g7",    "g7",    "vss"),
    ("M7",    "nmos",  148.0, 1.8,   37, "mirror_b", 1.2,  "out",   "g7",    "vss"),

    # input pair, ABBA ABBA between dummies
    ("DP.1",  "nmos", *PAIR, "pair",     0.0,  "vss",   "vss",   "vss"),
    ("M1.1",  "nmos", *PAIR, "pair",     0.64, "d1",    "inp",   "tail"),
    ("M2.1",  "nmos", *PAIR, "pair",     0.64, "d2",    "inn",   "tail"),
    ("M2.2",  "nmos", *PAIR, "pair",     0.64, "d2",    "inn",   "tail"),
    ("M1.2",  "nmos", *PAIR, "pair",     0.64, "d1",    "inp",   "tail"),
    ("M1.3",  "nmos", *PAIR, "pair",     0.64, "d1",    "inp",   "tail"),
    ("M2.3",  "nmos", *PAIR, "pair",     0.64, "d2",    "inn",   "tail"),
    ("M2.4",  "nmos", *PAIR, "pair",     0.64, "d2",    "inn",   "tail"),
    ("M1.4",  "nmos", *PAIR, "pair",     0.64, "d1",    "inp",   "tail"),
    ("DP.2",  "nmos", *PAIR, "pair",     0.64, "vss",   "vss",   "vss"),

    # input cascodes, ABBA between dummies
    ("DC.1",  "nmos", *CASC, "cascode",  0.0,  "vss",   "vss",   "vss"),
    ("M1C.1", "nmos", *CASC, "cascode",  0.64, "x",     "vcas",  "d1"),
    ("M2C.1", "nmos", *CASC, "cascode",  0.64, "y",     "vcas",  "d2"),
    ("M2C.2", "nmos", *CASC, "cascode",  0.64, "y",     "vcas",  "d2"),
    ("M1C.2", "nmos", *CASC, "cascode",  0.64, "x",     "vcas",  "d1"),
    ("DC.2",  "nmos", *CASC, "cascode",  0.64, "vss",   "vss",   "vss"),

    # zero-tracking pair beside the common-mode replica
    ("M10",   "nmos",    3.5, 0.5,    1, "zero",     0.0,  "b",     "b",     "a"),
    ("M8",    "nmos",   28.0, 0.5,    8, "zero",     0.82, "z",     "b",     "x"),
    ("MC",    "nmos",  118.8, 0.3,   36, "zero",     2.54, "vcmi",  "vcmi",  "vs"),

    # PMOS mirror, ABBA
    ("M3.1",  "pmos", *PMIR, "pmirror",  0.0,  "y",     "y",     "vdd"),
    ("M4.1",  "pmos", *PMIR, "pmirror",  0.6,  "x",     "y",     "vdd"),
    ("M4.2",  "pmos", *PMIR, "pmirror",  0.6,  "x",     "y",     "vdd"),
    ("M3.2",  "pmos", *PMIR, "pmirror",  0.6,  "y",     "y",     "vdd"),

    # second stage with its replica
    ("M11",   "pmos",  10.35, 0.17,   1, "second",   0.0,  "a",     "a",     "vdd"),
    ("M6",    "pmos",  129.6, 0.17,  24, "second",   1.15, "out",   "x",     "vdd"),

    # PMOS bias
    ("M12",   "pmos",   3.99, 0.17,   1, "pbias",    0.0,  "b",     "a",     "vdd"),
    ("MP7",   "pmos",  10.35, 0.17,   1, "pbias",    1.15, "g7",    "a",     "vdd"),
    ("M13",   "pmos",   82.8, 0.17,   8, "pbias",    1.15, "vcas",  "a",     "vdd"),
]

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Rows from the bottom: name, kind, tie strip below, centre offset in um,
# diffusion tracks from the bottom up, gate tracks. None leaves a track
# empty to part nets that must not couple. A row over a tie strip with no
# track of its supply straps its supply columns down to the strip, and a
# dummy straps its columns up to its own gate bar.

ROWS = [
    ("mirror_a", "n", True,  17.9,  ["a", None, "tail", None, "ibias"],             ["ibias", None, "g9"]),
    ("mirror_b", "n", True,   0.0,  ["g7", None, "out"],                            ["g7"]),
    ("pair",     "n", True,   0.0,  ["d1", None, "tail", None, "d2"],               ["inn", "vss", "inp"]),
    ("cascode",  "n", False,  0.0,  ["d1", None, "d2", None, "y", None, "x"],       ["vcas", "vss"]),
    ("zero",     "n", True,  13.3,  ["vcmi", "vs", "x", None, "z", "a", "b"],   ["b", "vcmi"]),
    ("pmirror",  "p", True,   0.0,  ["y", None, None, "x"],                         ["y"]),
    ("second",   "p", False, -0.5,  ["vdd", None, "out", None, "a"],                ["x", "a"]),
    ("pbias",    "p", False,  0.0,  ["vdd", "b", "g7", "vcas"],                     ["a"]),
]

TRACK      = 0.5             # Metal2 and Metal3 pitch
WIRE       = 0.26            # routing wire width
ROW_GAP    = 0.8             # top gate track to the next row or strip
TIE_GAP    = 1.2             # tie strip to the row above
TIE_HEIGHT = {"p": 0.8, "n": 1.0}
SUPPLY     = {"nmos": "vss", "pmos": "vdd"}

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
# Metal3 trunks: (channel, place). Left and right channels hold trunks at
# the track pitch. Centre trunks stand at an offset in um from the axis of
# the pair, so that d1, d2, x, y, a and b stay short, and tail and y share
# a column one above the other. On the right, out has only z beside it
# (that coupling adds to Cc) and never vcmi, which is the non-inverting
# input of the test bench. ibias has no trunk on the right, so its tracks
# never run beside the filtered gate line g9.

TRUNKS = {
    "vss":   [("left", 0), ("right", 5)],
    "vdd":   [("left", 1)],
    "ibias": [("left", 2)],
    "g7":    [("left", 3)],
    "inp":   [("left", 4)],
    "inn":   [("centre", -12.0)],
    "b":     [("centre", -16.0)],
    "a":     [("centre", -14.0)],
    "tail":  [("centre", -1.5)],
    "y":     [("centre", -1.5)],
    "d1":    [("centre", -1.0)],
    "d2":    [("centre", 1.0)],
    "x":     [("centre", 1.5)],
    "out":   [("right", 0)],
    "z":     [("right", 1)],
    "vcas":  [("right", 2)],
    "vcmi":  [("right", 3)],
    "vs":    [("right", 4)],
    "g9":    [("right", 6)],
    "g9m":   [("right", 7)],
}

PORTS = ["vdd", "vss", "ibias", "inp", "inn", "out", "vcmi"]
INNER = ["x", "y", "z", "a", "b", "tail", "d1", "d2", "vcas", "vs", "g7", "g9", "g9m"]

# ----------------------------------------------------------------------------
# Passive devices
# ----------------------------------------------------------------------------
# Placed right of the right channel, x from its edge and y from the bottom.
# Capacitor plates leave on the left side, the bottom plate on a Metal5 tab
# and the top plate on a TopMetal1 tab down to Metal5.

# The ibias end of R9A lies over the tie strip under M7, so its Metal4 wire
# crosses the core over vss rather than along M9's gate. The g9 end of R9B
# is level with the g9 gate track. CD2 stands high enough for its vcas wire
# to clear the g9m end of R9A.

RESISTORS = [
    # name   w     l      x     y      ends
    ("R9A",  0.5,  43.0,  2.0,  8.94,  ("ibias", "g9m")),
    ("R9B",  0.5,  43.0,  4.0,  7.61,  ("g9", "g9m")),
    ("R2",   7.38, 28.0,  6.0,  2.0,   ("vcmi", "vcas")),
    ("R1",   6.9,  25.0,  6.0,  40.0,  ("vss", "vs")),
]

CAPS = [
    # name   side   x      y      top     bottom
    ("CD1",  18.0,  19.0,  0.0,   "vcmi", "vss"),
    ("Cc",   15.5,  19.0,  22.0,  "z",    "out"),
    ("CD2",   8.0,  19.0,  47.0,  "vcas", "vss"),
    ("CG9",  14.0,  44.0,   0.0,  "g9",   "vss"),
]

# ----------------------------------------------------------------------------
# Layers and shapes
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                           snap(max(x1, x2)), snap(max(y1, y2))))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def via(cut, x, y, below, above, half=0.145):
    square(cut, x, y, 0.095)
    square(below, x, y, half)
    square(above, x, y, half)


# stacked pads are 0.4 um wide to meet the 0.144 um2 minimum metal area
def stack(x, y, lowest, highest):
    start, stop = STACK.index(lowest), STACK.index(highest)
    for index in range(start + 1, stop, 2):
        via(STACK[index], x, y, STACK[index - 1], STACK[index + 1], 0.2)


# the kit's PCells are made one at a time, with string parameters
def pcell(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} was not built; is KLAYOUT_PATH set?")
    transform = db.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
    top.insert(db.DCellInstArray(cell.cell_index(), transform))
    return cell, cell.dbbox().transformed(transform)


def shapes_of(cell, name):
    found, result = cell.begin_shapes_rec(layer[name]), []
    while not found.at_end():
        result.append(found.shape().dbbox().transformed(found.dtrans()))
        found.next()
    return result


# diffusion length of a PCell: 0.3 um columns and 0.04 um to each gate
def device_width(l, ng):
    return ng * (l + 0.38) + 0.3


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

row_of = {row[0]: row for row in ROWS}
finger = {row[0]: max(w / ng for _, _, w, l, ng, r, *_ in DEVICES if r == row[0])
          for row in ROWS}

width = {}
for name, kind, w, l, ng, row, space, *_ in DEVICES:
    width[row] = width.get(row, -space) + space + device_width(l, ng)

left_trunks = 1 + max(place for net in TRUNKS for side, place in TRUNKS[net] if side == "left")
X0 = 0.5 + TRACK * left_trunks + 1.0
half = max(abs(row_of[row][3]) + width[row] / 2 for row in width)
AXIS = snap(X0 + 1.0 + half)
X_RIGHT = snap(AXIS + half + 2.0)


def trunk_x(side, place):
    if side == "left":
        return 0.5 + TRACK * place
    if side == "right":
        return X_RIGHT + TRACK * place
    return AXIS + place


def row_span(row):
    left = AXIS + row_of[row][3] - width[row] / 2
    return left, left + width[row]


row_base, ties, tie_level = {}, [], {}
y = 0.0
for name, kind, tie, shift, sd_nets, gate_nets in ROWS:
    if tie:
        tie_kind = "n" if kind == "p" else "p"
        ties.append((tie_kind, y, row_span(name)))
        tie_level[name] = y + TIE_HEIGHT[tie_kind] / 2
        y += TIE_HEIGHT[tie_kind] + TIE_GAP
    row_base[name] = y
    y = snap(y + finger[name] + 0.33 + TRACK * (len(gate_nets) - 1) + 0.13 + ROW_GAP)
ties.append(("n" if ROWS[-1][1] == "p" else "p", y, row_span(ROWS[-1][0])))


def track_y(row, net, gate=False):
    name, kind, tie, shift, sd_nets, gate_nets = row_of[row]
    if gate:
        return row_base[row] + finger[row] + 0.33 + TRACK * gate_nets.index(net)
    return row_base[row] + 0.3 + TRACK * sd_nets.index(net)


# pins[net]: places (x, y, layer) where a wire of the net lands
pins = {}


def pin(net, x, y, level="Metal2"):
    pins.setdefault(net, []).append((snap(x), snap(y), level))


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

cursor, well = {}, db.DBox()
for name, kind, w, l, ng, row, space, drain, gate, source in DEVICES:
    base = row_base[row]
    x = cursor.get(row, row_span(row)[0] - space) + space
    cursor[row] = x + device_width(l, ng)
    cell, outline = pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, base)
    if kind == "pmos":
        well += outline
    height = w / ng

    # the PCell silently drops the contacts of such a finger
    assert height >= 0.3 or abs(height * 100 - round(height * 100)) < 1e-6, \
        f"{name}: finger of {height:g} um under 0.3 um and off the 10 nm grid"
    columns = sorted({x + (b.left + b.right) / 2 for b in shapes_of(cell, "Metal1")
                      if abs(b.height() - height) < 0.01})
    gates = sorted(shapes_of(cell, "GatPoly"), key=lambda b: b.left)
    assert len(columns) == ng + 1, f"{name}: {len(columns)} diffusion columns"
    dummy = drain == gate == source

    # diffusion columns
    for index, column in enumerate(columns):
        net = source if index % 2 == 0 else drain
        if dummy:
            box("Metal1", column - 0.08, base + height - 0.1, column + 0.08, base + height + 0.3)
            continue
        if net == SUPPLY[kind] and row in tie_level and net not in row_of[row][4]:
            box("Metal1", column - 0.08, tie_level[row], column + 0.08, base + 0.1)
            continue
        level = track_y(row, net)
        assert base + 0.2 <= level <= base + height - 0.2 + 1e-6, f"{name}: no room for {net}"
        box("Metal1", column - 0.105, level - 0.145, column + 0.105, level + 0.145)
        pin(net, column, level)

    # gate bar in poly, strapped in Metal1
    left = x + gates[0].left - 0.1
    right = x + gates[-1].right + 0.1
    box("GatPoly", left, base + height + 0.18, right, base + height + 0.48)
    box("Metal1", left, base + height + 0.20, right, base + height + 0.46)
    if dummy:
        box("Metal1", columns[0] - 0.08, base + height + 0.20, columns[-1] + 0.08, base + height + 0.46)
    for g in gates:
        square("Cont", x + g.center().x, base + height + 0.33, 0.08)
    level = track_y(row, gate, gate=True)
    middle = snap((left + right) / 2)
    if level > base + height + 0.34:
        box("Metal1", middle - 0.145, base + height + 0.20, middle + 0.145, level + 0.145)
    pin(gate, middle, level)

# ----------------------------------------------------------------------------
# Wells and ties
# ----------------------------------------------------------------------------
# An ntap1 must be 1 um wide (NBL.a), so its strips are drawn turned by 90
# degrees, with the strip's length as l.

for kind, level, (left, right) in ties:
    left, right = left - 1.0, right + 1.0
    height = TIE_HEIGHT[kind]
    if kind == "p":
        pcell("ptap1", {"w": f"{right - left:g}u", "l": f"{height:g}u"}, left, level)
        net = "vss"
    else:
        _, outline = pcell("ntap1", {"w": f"{height:g}u", "l": f"{right - left:g}u"},
                              right, level, 90)
        well += outline
        net = "vdd"
    pin(net, left + 0.5, level + height / 2)
    pin(net, right - 0.5, level + height / 2)

box("NWell", well.left - 0.7, well.bottom - 0.3, well.right + 0.7, well.top + 0.3)
for name, kind, *_ in ROWS:
    if kind == "p":
        left, right = row_span(name)
        box("pSD", left - 0.3, row_base[name] - 0.3, right + 0.3,
            row_base[name] + finger[name] + 0.3)

# ----------------------------------------------------------------------------
# Resistors and capacitors
# ----------------------------------------------------------------------------

x_passive = X_RIGHT + TRACK * max(place for net in TRUNKS for side, place in TRUNKS[net]
                                  if side == "right")

for name, w, l, x, y, ends in RESISTORS:
    x += x_passive
    pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}, x, y)
    for net, level in zip(ends, (y - 0.28, y + l + 0.28)):
        stack(x + w / 2, level, "Metal1", "Metal4")
        pin(net, x + w / 2, level, "Metal4")

for name, side, x, y, top_net, bottom_net in CAPS:
    x += x_passive
    pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)

    # bottom plate
    box("Metal5", x - 2.2, y, x - 0.6, y + 1.2)
    stack(x - 1.6, y + 0.6, "Metal4", "Metal5")
    pin(bottom_net, x - 1.6, y + 0.6, "Metal4")

    # top plate
    level = y + side - 1.4
    box("TopMetal1", x - 3.6, level - 0.9, x + 1.2, level + 0.9)
    square("TopVia1", x - 2.7, level, 0.21)
    square("Metal5", x - 2.7, level, 0.5)
    stack(x - 2.7, level, "Metal4", "Metal5")
    pin(top_net, x - 2.7, level, "Metal4")

# ----------------------------------------------------------------------------
# Tracks and trunks
# ----------------------------------------------------------------------------
# Each diffusion column and gate bar has landed on a Metal2 track of its net
# in its row, and capacitor plates and resistor ends on Metal4. A Metal2
# track runs to every trunk of its net, a Metal4 wire to the nearest one.
# Wires are at least 0.6 um long for the minimum metal area.

wires = {"Metal2": [], "Metal3": [], "Metal4": []}
label_at = {}

for net, points in pins.items():
    trunks = [trunk_x(*place) for place in TRUNKS[net]]
    lines, reach = {}, {}
    for x, y, level in points:
        lines.setdefault((level, y), []).append(x)
    for (level, y), xs in sorted(lines.items()):
        if level == "Metal2":
            reached = trunks
        else:
            centre = (min(xs) + max(xs)) / 2
            reached = [min(trunks, key=lambda t: abs(t - centre))]
        x1, x2 = min(xs + reached) - 0.2, max(xs + reached) + 0.2
        if x2 - x1 < 0.6:
            x1, x2 = (x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3
        box(level, x1, y - WIRE / 2, x2, y + WIRE / 2)
        wires[level].append((net, x1, y - WIRE / 2, x2, y + WIRE / 2))
        if level == "Metal2":
            for x in xs:
                square("Via1", x, y, 0.095)
        for trunk in reached:
            if level == "Metal2":
                via("Via2", trunk, y, "Metal2", "Metal3")
            else:
                via("Via3", trunk, y, "Metal3", "Metal4")
            reach.setdefault(trunk, []).append(y)
    for trunk, ys in sorted(reach.items()):
        label_at.setdefault(net, (trunk, min(ys)))
        y1, y2 = min(ys) - 0.3, max(ys) + 0.3
        box("Metal3", trunk - WIRE / 2, y1, trunk + WIRE / 2, y2)
        wires["Metal3"].append((net, trunk - WIRE / 2, y1, trunk + WIRE / 2, y2))

# wires of two nets on one layer must stay 0.21 um apart
for level, shapes in wires.items():
    for index, (net, *a) in enumerate(shapes):
        for other, *b in shapes[index + 1:]:
            if net != other and a[0] - 0.21 < b[2] and b[0] - 0.21 < a[2] \
                    and a[1] - 0.21 < b[3] and b[1] - 0.21 < a[3]:
                raise RuntimeError(f"{level}: {net} at {a} meets {other} at {b}")

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# Ports and every net that a test bench probes are named on a trunk.

for net in PORTS + INNER:
    x, y = label_at[net]
    text = db.DText(net, db.DTrans(db.DVector(x, y)))
    if net in PORTS:
        square("Metal3.pin", x, y, 0.13)
        top.shapes(layer["Metal3.pin"]).insert(text)
    else:
        top.shapes(layer["Metal3.text"]).insert(text)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

out = globals().get("out", "build/layout/ota.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
outline = top.dbbox()
print(f"ota: {outline.width():.2f} x {outline.height():.2f} um, written to {out}")
