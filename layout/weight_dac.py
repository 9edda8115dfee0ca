# weight_dac layout
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from centroid import check  # noqa: E402

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("weight_dac")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "NWell": (31, 0), "pSD": (14, 0),
          "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25)}
LAYER = {name: ly.layer(*ld) for name, ld in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def device(kind, params, x, y, mirror=False):
    cell = ly.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, mirror, x, y)))


def via1(x, y):
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect("Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via2(x, y, pad=0.1):
    rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal2", x - max(pad, 0.145), y - pad, x + max(pad, 0.145), y + pad)
    rect("Metal3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def label(layer, x, y, text):
    top.shapes(LAYER[layer + ".text"]).insert(pya.DText(text, x, y))


# unit map, bottom row first: D diode, 0..4 legs, X spare dummy
# The top half is the bottom half turned by 180 degrees (X opposite leg 0), which keeps the
# diode on the checkerboard and every leg point-symmetric about the centre.
HALF = ["4D3D2D4D",
        "D4D2D3D4",
        "3D4D1D4D",
        "D4D0D4D3"]
INNER = HALF + ["".join("X" if s == "0" else s for s in reversed(row)) for row in reversed(HALF)]
GRID = ["." * 10] + ["." + row + "." for row in INNER] + ["." * 10]

# diode and legs 1 to 4 on one centroid; the single LSB unit and its spare dummy about it
LEGS = {"D": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "X": 1}
check("weight_dac array", GRID, ["D", "4", "3", "2", "1"], counts=LEGS)
check("weight_dac LSB and spare", [row.replace("0", "Z").replace("X", "Z") for row in GRID], ["D", "Z"])

X0 = 2.0
PITCH_X = 11.0
PAIR = 11.75          # two rows: 4 + 2.5 (ntap) + 4 + 1.25 (shared gate line)
TRACK = [0.45 + 0.45 * i for i in range(7)]
# ma0 has one unit, so it needs no track
COLUMNS = ["iin", "md", "ma4", "ma3", "ma2", "ma1", "d4", "d3", "d2", "d1", "d0"]
XC = X0 + 10 * PITCH_X + 1.0
COLUMN_X = {net: XC + 0.45 * i for i, net in enumerate(COLUMNS)}
reach = {net: [] for net in COLUMNS}

# The ring's side columns are drawn as merged tiers to keep the extracted netlist small,
# where every dummy gate is a device of its own. The top and bottom rows stay one device a
# poly line, because bent gates on Activ are not allowed (Gat.f).
LOWER = (0.0, 8.68, 0.34, 8.34)     # active x1, x2 and poly x1, x2 of a tier in the unit
UPPER = (8.89, 10.57, 9.23, 10.23)
SIDE = {0: LOWER, 9: UPPER}         # the full-height tier of each side column
FACING = {0: UPPER, 9: LOWER}


def row_origin(r):
    # gate-side edge, odd rows mirrored
    return PAIR * (r // 2) + (10.5 if r % 2 else 0.0)


# one unit, gates joined by a poly bar
def unit(x, r, c, kind, tracks):
    y0 = row_origin(r)
    s = -1 if r % 2 else 1
    side = kind == "." and c in SIDE
    upper_full = side and SIDE[c] == UPPER

    def box(layer, lx1, ly1, lx2, ly2):
        rect(layer, x + lx1, y0 + s * ly1, x + lx2, y0 + s * ly2)

    device("pmos", {"w": "1u", "l": "8u", "ng": 1}, x, y0, s < 0)
    device("pmos", {"w": "4u", "l": "1u", "ng": 1}, x + 8.89, y0, s < 0)
    if not side or r in (0, 9):
        box("GatPoly", 0.34, -0.51, 10.23, -0.18)
    box("Metal1", 8.45, 0.2, 9.12, 0.8)
    box("Metal1", 0.07, 0.0, 0.23, 4.9)
    if kind in ".X":
        # dummy, every terminal on VDD
        if not upper_full:
            box("GatPoly", 9.58, 4.0, 9.88, 4.43)
            box("Cont", 9.65, 4.20, 9.81, 4.36)
            box("Metal1", 9.60, 4.15, 9.86, 4.41)
            box("Metal1", 9.65, 4.15, 9.81, 4.9)
        box("Metal1", 8.96, 4.0, 9.12, 4.9)
        box("Metal1", 10.34, 4.0, 10.50, 4.9)
        if upper_full and r in (0, 9):
            # full-height upper tier, gate on the outer bar
            box("Cont", 9.93, -0.44, 10.09, -0.28)
            box("Metal1", 9.88, -0.49, 10.50, -0.23)
            box("Metal1", 10.34, -0.49, 10.50, 0.0)
        elif upper_full:
            # lower tier, gate tied at its far end
            box("GatPoly", 0.34, 1.0, 0.64, 1.6)
            box("Cont", 0.41, 1.3, 0.57, 1.46)
            box("Metal1", 0.07, 1.25, 0.62, 1.51)
        return
    box("Cont", 4.26, -0.44, 4.42, -0.28)
    if kind == "D":
        source, drain = "md", None
        box("Metal1", 10.34, -0.3, 10.50, 0.0)
    else:
        source, drain = "ma" + kind, "d" + kind
    for net, lx in [(source, 9.04), (drain, 10.42)]:
        if net in tracks:
            y = y0 + s * TRACK[tracks.index(net)]
            via1(x + lx, y)
            reach[net].append((x + lx, y))


# array
for r, row in enumerate(GRID):
    legs = sorted({k for k in row if k in "01234"}, reverse=True)
    tracks = ["md"] + [f"{p}{k}" for k in legs for p in ("ma", "d") if p + k != "ma0"]
    for c, kind in enumerate(row):
        unit(X0 + c * PITCH_X, r, c, kind, tracks)

# joined tiers of the side columns
RIGHT_ARRAY = X0 + 9 * PITCH_X + 10.57
for c, tier in SIDE.items():
    x = X0 + c * PITCH_X
    rect("Activ", x + tier[0], 0.0, x + tier[1], PAIR * 4 + 10.5)
    rect("GatPoly", x + tier[2], 0.0, x + tier[3], PAIR * 4 + 10.5)
    left = X0 - 0.35 if c == 0 else x + tier[0] - 0.18
    right = x + tier[1] + 0.18 if c == 0 else RIGHT_ARRAY + 0.35
    for j in range(5):
        rect("pSD", left, PAIR * j + 4.45, right, PAIR * j + 6.05)
    facing = FACING[c]
    for j in range(4):
        rect("Activ", x + facing[0], PAIR * j + 10.5, x + facing[1], PAIR * (j + 1))
        rect("GatPoly", x + facing[2], PAIR * j + 10.5, x + facing[3], PAIR * (j + 1))

# ntap rows (VDD), tied on the left
# NTAP_LEFT keeps the ntap contacts on their 0.34 um grid from X0 - 1.5.
NTAP_LEFT = X0 - 1.5 + 32 * 0.34
NTAP_RIGHT = NTAP_LEFT + 97.72
for j in range(5):
    device("ntap1", {"w": f"{NTAP_RIGHT - NTAP_LEFT:.2f}u", "l": "1u"}, NTAP_LEFT, PAIR * j + 4.75)
    rect("Metal1", X0 - 1.3, PAIR * j + 4.9, X0 + 10.6, PAIR * j + 5.6)
    rect("Metal1", NTAP_RIGHT - 0.4, PAIR * j + 4.9, X0 + 9 * PITCH_X + 10.5, PAIR * j + 5.6)
rect("Metal1", X0 - 1.3, 4.9, X0 - 0.9, PAIR * 4 + 5.6)
label("Metal1", X0 - 1.1, 10.0, "VDD")
rect("NWell", X0 - 1.8, -0.7, RIGHT_ARRAY + 1.2, PAIR * 4 + 11.2)
rect("pSD", X0 - 0.35, -0.6, RIGHT_ARRAY + 0.35, 4.45)
for j in range(4):
    rect("pSD", X0 - 0.35, PAIR * j + 6.05, RIGHT_ARRAY + 0.35, PAIR * (j + 1) + 4.45)
rect("pSD", X0 - 0.35, PAIR * 4 + 6.05, RIGHT_ARRAY + 0.35, PAIR * 4 + 11.1)

# iin gate lines between row pairs
for j in range(4):
    yb, ya = PAIR * j + 10.5, PAIR * (j + 1)
    rect("Metal1", X0 + PITCH_X, yb + 0.26, COLUMN_X["iin"] + 0.2, ya - 0.26)
    via1(COLUMN_X["iin"], (yb + ya) / 2)
    via2(COLUMN_X["iin"], (yb + ya) / 2, pad=0.19)
    reach["iin"].append((COLUMN_X["iin"], (yb + ya) / 2))

# pass switches, one group a leg
YS = -2.0
GROUPS = [("4", 16), ("3", 8), ("2", 4), ("1", 2), ("0", 1)]
TURN = {"4": 1.2, "3": 0.7, "2": 0.2, "1": -0.3, "0": -0.8}
x = X0 + 10 * PITCH_X - 37.0
first_source = x + 0.07
for k, n in GROUPS:
    xg = x
    for i in range(n):
        device("nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}, xg + 1.1 * i, YS)
        rect("Metal1", xg + 1.1 * i + 0.58, YS + 0.3, xg + 1.1 * i + 0.74, YS + 1.15)
        rect("Metal1", xg + 1.1 * i + 0.07, YS - 0.8, xg + 1.1 * i + 0.23, YS)
    last = xg + 1.1 * (n - 1)
    rect("GatPoly", xg - 0.47, YS + 0.41, last + 0.47, YS + 0.71)
    rect("Cont", xg - 0.40, YS + 0.48, xg - 0.24, YS + 0.64)
    via1(xg - 0.32, YS + 0.56)
    rect("Metal1", xg - 0.48, YS + 0.41, xg - 0.16, YS + 0.71)
    rect("Metal2", xg - 0.42, YS - 1.9, xg - 0.22, YS + 0.56)
    label("Metal2", xg - 0.32, YS - 1.7, "b" + k)
    rect("Metal1", xg + 0.51, YS + 0.85, last + 1.04, YS + 1.15)
    xs = last + 0.80
    via1(xs, YS + 1.0)
    via2(xs, YS + 1.0, pad=0.19)
    rect("Metal3", xs - 0.1, YS + 1.0, xs + 0.1, TURN[k] + 0.1)
    rect("Metal3", xs - 0.1, TURN[k] - 0.1, COLUMN_X["d" + k] + 0.1, TURN[k] + 0.1)
    reach["d" + k].append((COLUMN_X["d" + k], TURN[k]))
    x = last + 1.1 + 0.8
rect("Metal1", first_source, YS - 0.8, last + 0.23, YS - 0.6)
label("Metal1", first_source + 0.5, YS - 0.7, "iout")
device("ptap1", {"w": f"{x - first_source + 1.0}u", "l": "1u"}, first_source - 1.0, YS - 2.1)
label("Metal1", first_source, YS - 1.6, "VSS")

# tracks to their net's column
for net, points in reach.items():
    xc = COLUMN_X[net]
    for px, py in points:
        if px != xc:
            rect("Metal2", px - 0.145, py - 0.1, xc + 0.145, py + 0.1)
            via2(xc, py)
    ys = [py for _, py in points]
    rect("Metal3", xc - 0.1, min(ys) - 0.145, xc + 0.1, max(ys) + 0.145)
rect("Metal3", COLUMN_X["iin"] - 0.1, PAIR * 3 + 11.0, COLUMN_X["iin"] + 0.1, PAIR * 4 + 11.2)
label("Metal3", COLUMN_X["iin"], PAIR * 4 + 11.0, "iin")

# power-down clamp of iin above the array's top left, in the array's n-well
XM, YM = X0 - 0.4, PAIR * 4 + 13.0
device("pmos", {"w": "0.3u", "l": "2u", "ng": 1}, XM, YM)
rect("NWell", X0 - 1.8, PAIR * 4 + 11.0, XM + 3.3, YM + 1.4)
rect("Metal1", X0 - 1.3, PAIR * 4 + 5.6, X0 - 0.9, YM + 0.3)
rect("Metal1", X0 - 1.3, YM, XM + 0.23, YM + 0.3)
rect("GatPoly", XM + 1.19, YM + 0.4, XM + 1.49, YM + 1.1)
rect("Cont", XM + 1.26, YM + 0.87, XM + 1.42, YM + 1.03)
rect("Metal1", XM + 1.19, YM + 0.8, XM + 1.75, YM + 1.1)
label("Metal1", XM + 1.34, YM + 0.95, "pdb")
via1(XM + 2.53, YM + 0.15)
rect("Metal1", XM + 2.38, YM - 0.05, XM + 2.68, YM + 0.35)
rect("Metal2", XM + 2.385, YM + 0.05, COLUMN_X["iin"] + 0.145, YM + 0.25)
via2(COLUMN_X["iin"], YM + 0.15)
rect("Metal3", COLUMN_X["iin"] - 0.1, PAIR * 4 + 11.0, COLUMN_X["iin"] + 0.1, YM + 0.3)

# pd has no device here; its pin is kept so that every leaf has the same power-down ports
rect("Metal1", XM + 4.5, YM + 0.6, XM + 5.0, YM + 1.1)
label("Metal1", XM + 4.75, YM + 0.85, "pd")

os.makedirs("build/layout", exist_ok=True)
ly.write("build/layout/weight_dac.gds")
