# ltc_source layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (L, Mos, channel, finish, gate_line, gate_pad, pcell, pya, rect,  # noqa: E402
                        stack, start, strip_end, stub)

top = start("ltc_source")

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

# ---- K pair, MN1 (A) and MN2 (B)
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

# ---- cascodes, bias copies, start-up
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

# ---- rsil, 28 segments and four dummies
# b = 27 is drawn as 28 straight 100u segments joined in Metal1, because the kit's rsil PCell
# draws no bends. Each dummy strip is shorted and tied to VSS so that LVS drops it.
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

# ---- PMOS mirror row on pg
P_ROW = ["D", "nc", "il1", "il3", "it3", "it4", "it2", "it4", "a", "pg", "it3",
         "pg", "a", "it4", "it2", "it4", "it3", "il4", "il2", "it1", "D"]
TY = 23.5
ym = TY + 4.34
units = [Mos("pmos", "4u", "8u", 7.5 + 4.6 * i, TY, rot=90, anchor="bottom") for i in range(len(P_ROW))]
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

# dummies tied to VDD outside
for dev, side in ((units[0], -1), (units[-1], +1)):
    edge = dev.act.left if side < 0 else dev.act.right
    outer = edge + 0.3 * side
    rect("GatPoly", edge, ym - 0.3, edge + 0.6 * side, ym + 0.3)
    rect("Cont", outer - 0.08, ym - 0.08, outer + 0.08, ym + 0.08)
    rect("Metal1", outer - 0.13, TY - 0.95, outer + 0.13, dev.strips[1].top)
    for strip in dev.strips:
        rect("Metal1", outer, strip.bottom, edge - 0.1 * side, strip.top)

# ---- MP1C, bias diode MPC, pull-up MS1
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


finish(riser_x, riser_y, PORTS, EDGE)
