# clip_module layout
import os
import pya

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("clip_module")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "NWell": (31, 0), "pSD": (14, 0),
          "Metal1.text": (8, 25), "Metal2.text": (10, 25)}
LAYER = {name: ly.layer(*ld) for name, ld in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def device(kind, params, x, y, rotation=0):
    cell = ly.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def via1(x, y):
    rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect("Metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def poly_contact(x, y):
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def label(layer, x, y, text):
    top.shapes(LAYER[layer + ".text"]).insert(pya.DText(text, x, y))


# NMOS self-cascode column, lower device upright
# The gate contact's Metal1 runs right to x + 2.3, where a Via1 can land.
def nmos_column(x, y, lower_w, lower_l, upper_w, dummy=False):
    lw, height = lower_w, lower_l + 0.68
    device("nmos", {"w": f"{lower_w}u", "l": f"{lower_l}u", "ng": 1}, x + lw, y, 1)
    ltop = y + height
    yc = ltop + 0.27
    yu = ltop + 0.70
    device("nmos", {"w": f"{upper_w}u", "l": "1u", "ng": 1}, x, yu)
    rect("GatPoly", x + lw + 0.08, y + height / 2, x + lw + 0.50, yu - 0.1)
    rect("GatPoly", x + lw + 0.08, yc - 0.15, x + lw + 0.50, yc + 0.15)
    poly_contact(x + lw + 0.33, yc)
    rect("Metal1", x + lw + 0.20, yc - 0.13, x + 2.30, yc + 0.13)
    rect("Metal1", x + 0.07, ltop - 0.23, x + 0.23, yu + 0.2)
    col = {"x": x, "y": y, "ltop": ltop, "yc": yc, "yu": yu, "top": yu + upper_w,
           "drain": x + 1.53, "gate_via": x + 2.05}
    if dummy:
        # every terminal on the VSS rail below
        rect("Metal1", x + 1.20, y - 0.5, x + 1.46, yc)
        rect("Metal1", x + lw - 0.1, ltop - 0.23, x + 1.46, ltop - 0.07)
        rect("Metal1", x + 0.3, y - 0.5, x + 0.7, y + 0.2)
        diode(col)
    return col


def diode(col):
    rect("Metal1", col["x"] + 1.45, col["yc"], col["x"] + 1.61, col["yu"] + 0.2)


def riser(col, y):
    rect("Metal1", col["x"] + 1.40, col["top"] - 0.2, col["x"] + 1.66, y + 0.145)
    via1(col["drain"], y)


PITCH = 2.6
X0 = 1.0

# tier 1, ih pair and il trio
Y1 = 1.30
device("ptap1", {"w": "21.4u", "l": "1u"}, X0 - 0.8, 0.0)
tier1 = []
for i, name in enumerate(["dummy", "MN1", "MN2", "dummy", "MN4", "MN5", "MN7", "dummy"]):
    col = nmos_column(X0 + i * PITCH, Y1, 1.0, 4.0, 16.0, dummy=(name == "dummy"))
    if name != "dummy":
        rect("Metal1", col["x"] + 0.3, Y1 - 0.5, col["x"] + 0.7, Y1 + 0.2)
        via1(col["gate_via"], col["yc"])
    tier1.append(col)
mn1, mn2, mn4, mn5, mn7 = tier1[1], tier1[2], tier1[4], tier1[5], tier1[6]
diode(mn1)
diode(mn5)
yc1 = mn1["yc"]
rect("Metal2", X0 - 0.8, yc1 - 0.1, mn2["gate_via"] + 0.145, yc1 + 0.1)
rect("Metal2", mn4["gate_via"] - 0.145, yc1 - 0.1, mn7["gate_via"] + 0.145, yc1 + 0.1)
label("Metal2", X0 - 0.6, yc1, "ih")

# channel between the tiers
T_IL, T_S3, T_S6, T_IT = 23.20, 23.62, 24.04, 24.46
RIGHT = X0 + 8 * PITCH + 0.2
riser(mn5, T_IL)
riser(mn4, T_S3)
riser(mn7, T_S6)
riser(mn2, T_IT)
rect("Metal2", mn5["drain"] - 0.145, T_IL - 0.1, RIGHT, T_IL + 0.1)
label("Metal2", RIGHT - 0.3, T_IL, "il")

# tier 2, g stacks
Y2 = 26.5
device("ptap1", {"w": "10.9u", "l": "1u"}, X0 - 0.8, 25.2)
tier2 = []
for i, name in enumerate(["dummy", "MN3", "MN6", "dummy"]):
    col = nmos_column(X0 + i * PITCH, Y2, 0.5, 10.0, 8.0, dummy=(name == "dummy"))
    if name != "dummy":
        via1(col["gate_via"], col["yc"])
        rect("Metal1", col["x"], Y2 + 0.02, col["x"] + 0.5, Y2 + 0.29)
        via1(col["x"] + 0.25, Y2 + 0.145)
    tier2.append(col)
mn3, mn6 = tier2[1], tier2[2]
diode(mn3)

# s3 and s6 under the g stacks
rect("Metal2", mn4["drain"] + 0.145, T_S3 - 0.1, mn3["x"] + 0.15, T_S3 + 0.1)
rect("Metal2", mn3["x"] + 0.15, T_S3 - 0.1, mn3["x"] + 0.35, Y2 + 0.145)
rect("Metal2", mn7["drain"] + 0.145, T_S6 - 0.1, mn6["x"] + 0.15, T_S6 + 0.1)
rect("Metal2", mn6["x"] + 0.15, T_S6 - 0.1, mn6["x"] + 0.35, Y2 + 0.145)

# PMOS pair MP1, MP2 over an ntap
PP = 2.2
XP = X0 + 4 * PITCH + 1.8
YP = 26.8
YG = YP + 5.34
device("ntap1", {"w": f"{3 * PP + 1.0}u", "l": "1u"}, XP, YP - 1.74)
rect("NWell", XP - 0.7, YP - 2.1, XP + 3 * PP + 1.7, YP + 11.0)
rect("pSD", XP - 0.3, YP - 0.18, XP + 3 * PP + 1.3, YP + 10.86)
pmos = []
for i, name in enumerate(["dummy", "MP1", "MP2", "dummy"]):
    x = XP + i * PP
    device("pmos", {"w": "1u", "l": "10u", "ng": 1}, x + 1.0, YP, 1)
    yg = YG if name != "dummy" else YP + 1.0
    rect("GatPoly", x + 1.08, yg - 0.15, x + 1.50, yg + 0.15)
    poly_contact(x + 1.33, yg)
    rect("Metal1", x + 1.20, yg - 0.13, x + 1.75, yg + 0.13)
    rect("Metal1", x + 0.3, YP - 1.0, x + 0.7, YP + 0.2)
    if name == "dummy":
        rect("Metal1", x + 1.20, YP + 0.07, x + 1.46, YP + 10.61)
        rect("Metal1", x + 0.9, YP + 0.07, x + 1.46, YP + 0.23)
        rect("Metal1", x + 0.9, YP + 10.45, x + 1.46, YP + 10.61)
    else:
        via1(x + 1.52, YG)
    pmos.append(x)
mp1, mp2 = pmos[1], pmos[2]

# MP1 diode, supply labels, VSS rail
rect("Metal1", mp1 + 1.20, YG, mp1 + 1.46, YP + 10.61)
rect("Metal1", mp1 + 0.9, YP + 10.45, mp1 + 1.46, YP + 10.61)
label("Metal1", XP + 0.5, YP - 1.24, "VDD")
rect("Metal1", X0 - 0.8, 0.5, X0 - 0.4, 25.7)
label("Metal1", X0 - 0.6, 0.5, "VSS")

# it, MN2 drain to the PMOS gates
X_IT = X0 + 4 * PITCH + 0.5
rect("Metal2", mn2["drain"] - 0.145, T_IT - 0.1, RIGHT, T_IT + 0.1)
rect("Metal2", X_IT - 0.1, T_IT - 0.1, X_IT + 0.1, YG + 0.1)
rect("Metal2", X_IT - 0.1, YG - 0.1, mp2 + 1.665, YG + 0.1)
label("Metal2", RIGHT - 0.3, T_IT, "it")

# y, MN3 diode to MP2 drain
yc2 = mn3["yc"]
rect("Metal1", mp2 + 0.3, YP + 10.45, mp2 + 0.7, yc2 + 0.145)
via1(mp2 + 0.5, yc2)
rect("Metal2", mn3["gate_via"] - 0.145, yc2 - 0.1, mp2 + 0.645, yc2 + 0.1)

# iout from MN6 drain
T_IOUT = mn6["top"] + 0.6
riser(mn6, T_IOUT)
rect("Metal2", mn6["drain"] - 0.145, T_IOUT - 0.1, RIGHT, T_IOUT + 0.1)
label("Metal2", RIGHT - 0.3, T_IOUT, "iout")

# keep-alive leg beside tier 2
XNK, YNK = X0 + 4 * PITCH + 0.55, 25.9
XPK, YPK = pmos[0] + 1.46, YP + 10.9
XPK2, YPK2 = RIGHT - 0.31, YP + 1.4
Y_KN = YNK + 16.59
device("nmos", {"w": "0.15u", "l": "16u", "ng": 1}, XNK, YNK, 1)
device("pmos", {"w": "0.3u", "l": "2u", "ng": 1}, XPK, YPK, 1)
device("pmos", {"w": "0.15u", "l": "16u", "ng": 1}, XPK2, YPK2, 1)
rect("NWell", XP - 0.7, YP - 2.1, RIGHT, YPK2 + 17.05)
rect("pSD", XP - 0.3, YP - 0.18, XPK2 + 0.225, YPK2 + 16.92)

# MNK source and gate
rect("Metal1", XNK - 1.15, YNK + 0.02, XNK - 0.02, YNK + 0.28)
rect("GatPoly", XNK, YNK + 0.95, XNK + 0.45, YNK + 1.25)
poly_contact(XNK + 0.30, YNK + 1.10)
rect("Metal1", XNK + 0.17, T_IL, XNK + 0.43, YNK + 1.23)
via1(XNK + 0.30, T_IL)
rect("Metal2", XNK + 0.155, T_IL - 0.1, mn5["drain"], T_IL + 0.1)

# kn net
rect("Metal1", XNK - 0.28, Y_KN - 0.13, XPK2 - 0.56, Y_KN + 0.13)
rect("Metal1", XPK - 0.26, YPK + 2.45, XPK, Y_KN)
rect("GatPoly", XPK + 0.1, YPK + 0.9, XPK + 0.59, YPK + 1.2)
poly_contact(XPK + 0.44, YPK + 1.05)
rect("Metal1", XPK + 0.31, YPK + 0.92, XPK + 0.57, Y_KN)
rect("GatPoly", XPK2 - 0.84, Y_KN - 0.15, XPK2 - 0.35, Y_KN + 0.15)
poly_contact(XPK2 - 0.69, Y_KN)

# VDD of MPK and MPK2
rect("Metal1", XPK - 0.26, YP + 10.5, XPK, YPK + 0.23)
rect("Metal1", pmos[3] + 1.20, YPK2 + 0.02, XPK2 - 0.02, YPK2 + 0.28)

# y from MPK2 drain
via1(XPK2 - 0.15, YPK2 + 16.59)
rect("Metal1", XPK2 - 0.295, YPK2 + 16.4, XPK2 - 0.005, YPK2 + 16.735)
rect("Metal2", XPK2 - 0.25, yc2 - 0.1, XPK2 - 0.05, YPK2 + 16.69)
rect("Metal2", mp2 + 0.5, yc2 - 0.1, XPK2 - 0.05, yc2 + 0.1)

os.makedirs("build/layout", exist_ok=True)
ly.write("build/layout/clip_module.gds")
