# clip_module layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from centroid import check  # noqa: E402
from primitives import (L, Mos, chain_gates, channel, finish, gate_line, gate_pad, pcell, pya, rect,  # noqa: E402
                        stack, start, strip_end, stub, tie_dummies)

top = start("clip_module")

RISERS = ["VDD", "VSS"]
riser_x = {net: 0.6 + 0.6 * i for i, net in enumerate(RISERS)}
riser_y = {net: [] for net in RISERS}
PORTS = ["ih", "it", "il", "iout", "pdb"]
EDGE = 0.0

# one channel between the NMOS row and the PMOS row; NMOS nets low, PMOS nets high
CHANNEL = ["m1", "m2", "m4", "m5", "m7", "m3", "m6", "ih", "n2", "il", "s3", "s6", "iout", "VSS",
           "it", "kn", "y", "pdb", "pd"]
channel("B", 24.9, CHANNEL)

# unit maps, one letter a self-cascode half (lower and upper device in one column)
# Each mirror is split into two halves, so the diode and its copies share a centroid.
TIER1 = "D1221D457754D"
TIER2 = "D3663D"
check("clip_module ih mirror", TIER1[:6], ["1", "2"], counts={"1": 2, "2": 2})
check("clip_module il mirror", TIER1[5:], ["5", "4", "7"], counts={"4": 2, "5": 2, "7": 2})
check("clip_module g mirror", TIER2, ["3", "6"], counts={"3": 2, "6": 2})
PAIR = "D1221D"
check("clip_module g pair", PAIR, ["1", "2"], counts={"1": 2, "2": 2})

# gate, drain, lower source and middle node of each half
TIER1_NETS = {"1": ("ih", "ih", "VSS", "m1"), "2": ("ih", "n2", "VSS", "m2"),
              "4": ("il", "s3", "VSS", "m4"), "5": ("il", "il", "VSS", "m5"),
              "7": ("il", "s6", "VSS", "m7")}
TIER2_NETS = {"3": ("y", "y", "s3", "m3"), "6": ("y", "iout", "s6", "m6")}

Y1 = 1.3                 # lower devices' bottom edge
RAIL = (0.17, 0.83)      # bottom ptap's Metal1


# NMOS self-cascode half: lower device turned on its side, upper device above it
# The lower's top strip and the upper's source strip meet in Metal1 at the column's left edge,
# and both gates share one poly riser with its contact in the 0.7 um gap between them. The two
# halves of a mirror are joined at the middle node too, so that they are parallel devices.
def half(x, lower, upper, nets):
    lw, ll = lower
    uw, ul = upper
    low = Mos("nmos", f"{lw}u", f"{ll}u", x, Y1, rot=90, anchor="bottom")
    ltop = low.act.top
    yc, yu = ltop + 0.27, ltop + 0.70
    up = Mos("nmos", f"{uw}u", f"{ul}u", x, yu + uw)
    drain = up.strips[1]
    gx = x + lw
    gvx = x + 1.3 if ul >= 2 else gx + 0.33
    rect("GatPoly", gx + 0.08, Y1 + (ltop - Y1) / 2, gx + 0.50, yu - 0.1)
    rect("Cont", gx + 0.25, yc - 0.08, gx + 0.41, yc + 0.08)
    rect("Metal1", x + 0.07, ltop - 0.23, x + 0.23, yu + 0.2)
    if nets is None:
        # dummy, every terminal on VSS
        rect("Metal1", x + 0.07, yc - 0.13, drain.right, yc + 0.13)
        rect("Metal1", gx + 0.20, RAIL[0], gx + 0.46, yc)
        rect("Metal1", drain.left, yc - 0.13, drain.right, yu + 0.2)
        rect("Metal1", x + 0.1, RAIL[0], x + 0.4, Y1 + 0.23)
        return up
    gate, drain_net, source, middle = nets
    rect("Metal1", gx + 0.20, yc - 0.13, gvx + 0.145, yc + 0.13)
    stub(gvx, yc, "B", gate)
    stub(x + 0.15, yc, "B", middle)
    rect("Metal1", x + 0.005, ltop - 0.23, x + 0.295, yc)
    if drain_net == gate:
        rect("Metal1", gx + 0.20, yc - 0.13, drain.right, yc + 0.13)
        rect("Metal1", drain.left, yc - 0.13, drain.right, yu + 0.2)
    else:
        stub(*strip_end(drain, +1), "B", drain_net)
    if source == "VSS":
        rect("Metal1", x + 0.1, RAIL[0], x + 0.4, Y1 + 0.23)
    else:
        # the middle node's stub holds the column's left edge, so this one goes left of it
        rect("Metal1", x - 0.6, Y1 + 0.02, x + 0.3, Y1 + 0.28)
        stub(x - 0.45, Y1 + 0.15, "B", source)
    return up


# ---- tier 1, ih and il mirrors: 1u/4u lower, 32u/2u upper, as two halves
X0 = 3.0
x = X0
for kind in TIER1:
    up = half(x, (0.5, 4), (16, 2), TIER1_NETS.get(kind))
    x += 3.3
TIER1_TOP = up.act.top

# ---- ih-copy cascode MN2C, eight 16u fingers
x = up.act.right + 0.7
dev = Mos("nmos", "128u", "1u", x, TIER1_TOP, ng=8)
pads = [gate_pad(dev, g, -1) for g in dev.gates]
gate_line(pads[0][0], pads[-1][0], dev.act.bottom, -1)
stub(*pads[0], "B", "ih")
for i, strip in enumerate(dev.strips):
    stub(*strip_end(strip, +1), "B", "it" if i % 2 else "n2")

# ---- keep-alive NMOS MNK on its side, gate contact on the right
x = dev.act.right + 1.3
dev = Mos("nmos", "0.15u", "16u", x, Y1, rot=90, anchor="bottom")
source, drain = dev.strips
ym = dev.act.center().y
rect("GatPoly", dev.act.right, ym - 0.25, dev.act.right + 1.0, ym + 0.25)
rect("Cont", dev.act.right + 0.67, ym - 0.08, dev.act.right + 0.83, ym + 0.08)
stub(dev.act.right + 0.75, ym, "B", "il")
stub(drain.center().x, drain.center().y, "B", "kn")
rect("Metal1", source.center().x - 0.13, RAIL[0], source.center().x + 0.13, source.top)

# ---- tier 2, g mirror: 1u/10u lower, 16u/1u upper, as two halves
x = dev.act.right + 1.8
for kind in TIER2:
    up = half(x, (0.5, 10), (8, 1), TIER2_NETS.get(kind))
    x += 2.8
N_RIGHT = up.act.right

# ---- substrate ties, below the lower devices and above the upper ones
for y, width in ((0.0, 1.0), (23.4, 0.6)):
    tie = pcell("ptap1", w=f"{N_RIGHT + 0.5 - X0 + 0.5:.2f}u", l=f"{width}u")
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(X0 - 0.5, y))))
    ym = y + width / 2
    rect("Metal1", riser_x["VSS"] - 0.145, ym - 0.13, X0, ym + 0.13)
    stack(riser_x["VSS"], ym)
    riser_y["VSS"].append(ym)

# ---- g pair MP1 (1) and MP2 (2), 8u/10u as two 4u halves, on their side
P0 = 24.9 + 0.56 * len(CHANNEL) + 0.9
VDD_Y = P0 + 10.68 + 1.5
units = [Mos("pmos", "4u", "10u", X0 + 4.6 * i, P0, rot=90, anchor="bottom") for i in range(len(PAIR))]
ym = units[0].gates[0].center().y
for kind, dev in zip(PAIR, units):
    drain, source = dev.strips
    cx = dev.act.center().x
    if kind != "D":
        rect("Metal1", cx - 0.5, source.bottom, cx + 0.5, VDD_Y)
        stub(cx, drain.center().y, "B", "it" if kind == "1" else "y")
chain_gates(units, ym)
stub((units[2].act.right + units[3].act.left) / 2, ym, "B", "it")

# dummies tied to VDD outside
tie_dummies(units, ym, lambda dev: (dev.strips[0].bottom, VDD_Y))

# ---- keep-alive PMOS MPK and MPK2, power-down clamps MCT and MCY
SMALL = [("MPK", "0.6u", "2u", "kn", "kn", "VDD"), ("MCT", "0.3u", "2u", "it", "pdb", "VDD"),
         ("MCY", "0.3u", "2u", "y", "pdb", "VSS"), ("MPK2", "0.15u", "16u", "y", "kn", "VDD")]
x = units[-1].act.right + 1.0
small_top = P0 + 10.68
for name, w, l, drain_net, gate, source_net in SMALL:
    dev = Mos("pmos", w, l, x, small_top)
    source, drain = dev.strips
    stub(*gate_pad(dev, dev.gates[0], -1), "B", gate)
    stub(*strip_end(drain, -1), "B", drain_net)
    if source_net == "VDD":
        rect("Metal1", source.center().x - 0.1, source.bottom, source.center().x + 0.1, VDD_Y)
    else:
        stub(*strip_end(source, -1), "B", source_net)
    x = dev.act.right + 0.7
P_RIGHT = x - 0.7

# ---- VDD bus, n-well and its ties
rect("Metal1", riser_x["VDD"] - 0.145, VDD_Y - 0.25, P_RIGHT + 0.3, VDD_Y + 0.25)
stack(riser_x["VDD"], VDD_Y)
riser_y["VDD"].append(VDD_Y)
x = X0
while x < P_RIGHT - 1.0:
    tap = pcell("ntap1", w="1u", l="1u")
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(x, VDD_Y - 0.5))))
    x += 10.0
rect("NWell", X0 - 1.0, P0 - 0.8, P_RIGHT + 0.8, VDD_Y + 0.9)
rect("pSD", X0 - 0.3, P0 - 0.3, P_RIGHT + 0.3, P0 + 10.98)

# pd drives no device here; its pin keeps the power-down ports of every leaf alike
y_pd = 24.9 + 0.56 * CHANNEL.index("pd")
rect("Metal3", EDGE, y_pd - 0.1, EDGE + 2.0, y_pd + 0.1)
rect("Metal3.pin", EDGE, y_pd - 0.1, EDGE + 0.4, y_pd + 0.1)
top.shapes(L["Metal3.pin"]).insert(pya.DText("pd", pya.DTrans(pya.DVector(EDGE + 0.2, y_pd))))

finish(riser_x, riser_y, PORTS, EDGE)
