# ltc_source layout: SG13_dev PCells placed one by one, wiring drawn as plain shapes
import os

import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("ltc_source")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
}
L = {name: ly.layer(*spec) for name, spec in LAYERS.items()}


def rect(name, x0, y0, x1, y1):
    top.shapes(L[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(n, x, y):
    rect(f"Via{n}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    lower = 0.195 if n == 1 else 0.145
    rect(f"Metal{n}", x - 0.145, y - lower, x + 0.145, y + lower)
    rect(f"Metal{n + 1}", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(x, y):
    """Metal1 to Metal4 at one point, with pads big enough for the area rules."""
    for n in (1, 2, 3):
        via(n, x, y)
    for n in (2, 3):
        rect(f"Metal{n}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


variants = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = ly.create_cell(kind, "SG13_dev", params)
    return variants[key]


def shapes_of(cell, name, trans):
    found = {}
    it = cell.begin_shapes_rec(L[name])
    while not it.at_end():
        box = it.shape().dbbox().transformed(it.dtrans()).transformed(trans)
        found[(round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))] = box
        it.next()
    return sorted(found.values(), key=lambda b: (b.left, b.bottom))


class Mos:
    """One PCell instance, its active's top-left corner at (x, y), or its bottom-left corner when
    turned by 90 degrees; strips (S, D, S, ...) and gates in top coordinates."""

    def __init__(self, kind, w, l, x, y, ng=1, rot=0):
        cell = pcell(kind, w=w, l=l, ng=ng)
        act = cell.dbbox_per_layer(L["Activ"])
        if rot == 90:
            trans = pya.DTrans(pya.DTrans.R90, pya.DVector(x + act.top, y - act.left))
        else:
            trans = pya.DTrans(pya.DVector(x - act.left, y - act.top))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.act = act.transformed(trans)
        self.strips = [b for b in shapes_of(cell, "Metal1", trans) if b.overlaps(self.act)]
        self.gates = shapes_of(cell, "GatPoly", trans)
        if rot == 90:
            self.strips.sort(key=lambda b: b.bottom)


def gate_pad(dev, gate):
    """Poly tab and contact above the active; returns the M1 pad centre."""
    x, edge = gate.center().x, dev.act.top
    rect("GatPoly", x - 0.15, edge, x + 0.15, edge + 0.70)
    rect("Cont", x - 0.08, edge + 0.45, x + 0.08, edge + 0.61)
    rect("Metal1", x - 0.15, edge + 0.36, x + 0.15, edge + 0.70)
    return x, edge + 0.53


def gate_line(x0, x1, edge):
    rect("Metal1", x0 - 0.15, edge + 0.36, x1 + 0.15, edge + 0.70)


def strip_end(strip, side):
    x = strip.center().x
    if strip.height() < 0.7:
        return x, strip.center().y
    return x, (strip.top - 0.2) if side > 0 else (strip.bottom + 0.2)


# ---- channels: M3 tracks, M2 stubs, M4 risers
tracks = {}
m2 = []


def channel(name, y0, nets, pitch=0.56):
    for i, net in enumerate(nets):
        tracks[(name, net)] = [y0 + i * pitch, []]


def stub(x, y, chan, net):
    ty, xs = tracks[(chan, net)]
    via(1, x, y)
    rect("Metal2", x - 0.1, y, x + 0.1, ty)
    via(2, x, ty)
    xs.append(x)
    m2.append((x - 0.145, min(y, ty) - 0.195, x + 0.145, max(y, ty) + 0.195, net))


RISERS = ["VDD", "VSS", "g", "pg", "nc", "pc", "pcx", "xm", "st"]
riser_x = {net: 0.6 + 0.6 * i for i, net in enumerate(RISERS)}
riser_y = {net: [] for net in RISERS}
PORTS = ["ilm", "il1", "il2", "il3", "il4", "it1", "it2", "it3", "it4"]
EDGE = 0.0

channel("D", -0.9, ["VSS", "s"], pitch=-0.56)
channel("C", 6.3, ["g", "x", "VSS", "pcx", "xm"])
channel("B", 16.9, ["g", "nc", "st", "xm", "pcx", "pg", "pc", "ilm"])
channel("A", 33.5, ["VSS", "st", "pc", "g", "a", "pg", "nc",
                    "il1", "il2", "il3", "il4", "it1", "it2", "it3", "it4"])

# ---- K pair: MN1 (2 units, A) against MN2 (16 units, B), end dummies
K_ROW = "DBBBABBBBBBBBBBABBBD"
x = 7.5
for i, kind in enumerate(K_ROW):
    dev = Mos("nmos", "5u", "4u", x + 5.28 * i, 5.0)
    source, drain = dev.strips
    gx, gy = gate_pad(dev, dev.gates[0])
    if kind == "D":
        rect("Metal1", source.left, source.top - 0.2, gx, gy)
        stub(*strip_end(source, -1), "D", "VSS")
        stub(*strip_end(drain, -1), "D", "VSS")
    elif kind == "A":
        rect("Metal1", drain.left, drain.top - 0.2, drain.right, gy + 0.17)
        stub(*strip_end(source, -1), "D", "VSS")
    else:
        stub(*strip_end(drain, +1), "C", "x")
        stub(*strip_end(source, -1), "D", "s")
    if i == 1:
        stub(gx, gy, "C", "g")
gate_line(x + 2.34 + 5.28, x + 2.34 + 5.28 * 18, 5.0)

# ---- cascodes, bias copies, start-up NMOS (tops aligned)
ROW2 = [("MNM", "5u", "4u", "g", "xm", "VSS"), ("MN5", "5u", "4u", "g", "pcx", "VSS")]
ROW2 += [("MN2C", "5u", "4u", "nc", "pg", "x")] * 16
ROW2 += [("MN5C", "5u", "2u", "nc", "pc", "pcx"), ("MNMC", "5u", "2u", "nc", "ilm", "xm"),
         ("MNC", "0.6u", "10u", "nc", "nc", "VSS"), ("MS2", "2u", "0.5u", "nc", "st", "VSS"),
         ("MS3", "0.3u", "2u", "st", "pg", "g")]
x = 10.0
pads = {}
for name, w, l, gate, drain_net, source_net in ROW2:
    dev = Mos("nmos", w, l, x, 15.6)
    source, drain = dev.strips
    pads.setdefault(gate, []).append(gate_pad(dev, dev.gates[0]))
    if name == "MNC":
        rect("Metal1", drain.left, drain.top - 0.2, drain.right, 16.30)
        pads["nc"].append((drain.center().x, 0))
    else:
        stub(*strip_end(drain, +1), "B", drain_net)
    stub(*strip_end(source, -1), "C", source_net)
    x = dev.act.right + 0.6
for gate in ("g", "nc"):
    xs = [p[0] for p in pads[gate]]
    gate_line(min(xs), max(xs), 15.6)
stub(*pads["g"][0], "B", "g")
stub(*pads["nc"][0], "B", "nc")
stub(*pads["st"][0], "B", "st")

# ---- substrate ties
for y, width in ((-3.0, "104u"), (9.2, "119u")):
    tie = pcell("ptap1", w=width, l="0.6u")
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(8.5, y))))
stub(36.24, -2.7, "D", "VSS")
stub(23.35, 9.5, "C", "VSS")

# ---- rsil: 28 segments of 100u in series, two dummy strips on each side
# The kit's rsil PCell draws no bends, so b = 27 becomes b + 1 straight segments joined in
# Metal1, each with the schematic's l. Each dummy strip is shorted along its length and
# tied to VSS, so LVS drops it.
rtrans = pya.DTrans(pya.DTrans.R270, pya.DVector(9.0, -5.95))
res = pcell("rsil", w="0.5u", l="100u", NumberOfSegments=28, SegmentConnection="Serial",
            SegmentSpacing="0.8u")
top.insert(pya.DCellInstArray(res.cell_index(), rtrans))
dummy = pcell("rsil", w="0.5u", l="100u", NumberOfSegments=1)
for j in (-2, -1, 28, 29):
    y = -5.95 - 0.8 * j
    top.insert(pya.DCellInstArray(dummy.cell_index(), pya.DTrans(pya.DTrans.R270, pya.DVector(9.0, y))))
    rect("Metal1", 8.67, y - 0.35, 109.33, y - 0.15)
    rect("Metal1", 6.9, y - 0.35, 8.8, y - 0.15)
rect("Metal1", 6.9, -27.93, 8.8, -27.67)
rect("Metal1", 6.9, -29.4, 7.1, -4.45)
stub(7.0, -4.6, "D", "VSS")
stub(8.8, -6.2, "D", "s")

# ---- PMOS mirror row (pg): output legs, core mirror, dummies at both ends
P_ROW = ["D", "nc", "il1", "il3", "it3", "it4", "it2", "it4", "a", "pg", "it3",
         "pg", "a", "it4", "it2", "it4", "it3", "il4", "il2", "it1", "D"]
TY = 23.5
ym = TY + 4.34
units = [Mos("pmos", "4u", "8u", 7.5 + 4.6 * i, TY, rot=90) for i in range(len(P_ROW))]
for i, (net, dev) in enumerate(zip(P_ROW, units)):
    source, drain = dev.strips
    cx = dev.act.center().x
    rect("Metal1", cx - 0.5, TY - 0.95, cx + 0.5, source.top)
    if net != "D":
        stub(cx, drain.center().y, "A", net)
    if 1 <= i < len(P_ROW) - 2:
        gap = (dev.act.right + units[i + 1].act.left) / 2
        rect("GatPoly", dev.act.right, ym - 0.3, units[i + 1].act.left, ym + 0.3)
        rect("Cont", gap - 0.08, ym - 0.08, gap + 0.08, ym + 0.08)
rect("Metal1", units[1].act.right + 0.17, ym - 0.13, units[-2].act.left - 0.17, ym + 0.13)
stub((units[9].act.right + units[10].act.left) / 2, ym, "A", "pg")

# dummies: gate, drain and source to VDD on the outer side
for dev, side in ((units[0], -1), (units[-1], +1)):
    edge = dev.act.left if side < 0 else dev.act.right
    outer = edge + 0.3 * side
    rect("GatPoly", edge, ym - 0.3, edge + 0.6 * side, ym + 0.3)
    rect("Cont", outer - 0.08, ym - 0.08, outer + 0.08, ym + 0.08)
    rect("Metal1", outer - 0.13, TY - 0.95, outer + 0.13, dev.strips[1].top)
    for strip in dev.strips:
        rect("Metal1", outer, strip.bottom, edge - 0.1 * side, strip.top)

# ---- other PMOS: cascode MP1C (2 units), bias diode MPC, start-up pull-up MS1
MISC = [("MP1C", "4u", "2u"), ("MP1C", "4u", "2u"), ("MPC", "1u", "10u"), ("MS1", "0.15u", "20u")]
x = 105.0
top_edge = TY + 8.68
pc_pads = []
for name, w, l in MISC:
    dev = Mos("pmos", w, l, x, top_edge)
    source, drain = dev.strips
    gx, gy = gate_pad(dev, dev.gates[0])
    if name == "MP1C":
        pc_pads.append(gx)
        stub(*strip_end(source, +1), "A", "a")
        stub(*strip_end(drain, +1), "A", "g")
    elif name == "MPC":
        pc_pads.append(drain.center().x)
        rect("Metal1", drain.left, drain.top - 0.2, drain.right, gy + 0.17)
        rect("Metal1", source.center().x - 0.1, TY - 0.95, source.center().x + 0.1, source.top)
        stub(gx, gy, "A", "pc")
    else:
        rect("Metal1", source.center().x - 0.1, TY - 0.95, source.center().x + 0.1, source.top)
        stub(*strip_end(drain, +1), "A", "st")
        stub(gx, gy, "A", "VSS")
    x = dev.act.right + 0.6
gate_line(min(pc_pads), max(pc_pads), top_edge)
rect("pSD", 105.0 - 0.3, top_edge - 4.3, x - 0.3, top_edge + 0.3)

# ---- VDD bus, n-well and its ties
rect("Metal1", riser_x["VDD"] - 0.145, TY - 1.2, 141.2, TY - 0.7)
stack(riser_x["VDD"], TY - 0.95)
riser_y["VDD"].append(TY - 0.95)
for x in range(10, 141, 13):
    tap = pcell("ntap1", w="1u", l="1u")
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(x, TY - 2.0))))
rect("NWell", 6.5, TY - 2.5, 144.3, top_edge + 0.4)

# ---- tracks, risers and port labels
for (chan, net), (y, xs) in tracks.items():
    if not xs:
        continue
    x0, x1 = min(xs), max(xs)
    if net in riser_x:
        x0 = min(x0, riser_x[net])
        via(3, riser_x[net], y)
        riser_y[net].append(y)
    if net in PORTS:
        x0 = EDGE
        rect("Metal3.pin", EDGE, y - 0.1, EDGE + 0.4, y + 0.1)
        top.shapes(L["Metal3.pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(EDGE + 0.2, y))))
    rect("Metal3", x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)
for net, ys in riser_y.items():
    x = riser_x[net]
    rect("Metal4", x - 0.1, min(ys) - 0.5, x + 0.1, max(ys) + 0.5)
    if net in ("VDD", "VSS"):
        rect("Metal4.pin", x - 0.1, max(ys), x + 0.1, max(ys) + 0.5)
        top.shapes(L["Metal4.pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, max(ys) + 0.25))))

# Metal2 stubs of different nets must clear 0.21 um; stop here rather than in LVS.
for i, a in enumerate(m2):
    for b in m2[i + 1:]:
        if a[4] != b[4]:
            if a[0] - 0.21 < b[2] and b[0] - 0.21 < a[2] and a[1] - 0.21 < b[3] and b[1] - 0.21 < a[3]:
                raise RuntimeError(f"Metal2 stubs of {a[4]} and {b[4]} clash near x = {a[0]:.2f}, {b[0]:.2f}")

os.makedirs("build/layout", exist_ok=True)
ly.write("build/layout/ltc_source.gds")
