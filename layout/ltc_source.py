# ltc_source layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import (L, Mos, chain_gates, channel, finish, gate_line, gate_pad, pcell, pya, rect,  # noqa: E402
                        stack, start, strip_end, stub, tie_dummies)
import centroid  # noqa: E402

top = start("ltc_source")

RISERS = ["VDD", "VSS", "g", "pg", "nc", "pc", "pcx", "xm", "st", "y", "nm", "pd", "pdb"]
riser_x = {net: 0.6 + 0.6 * i for i, net in enumerate(RISERS)}
riser_y = {net: [] for net in RISERS}
PORTS = ["ilm", "il1", "il2", "il3", "il4", "it1", "it2", "it3", "it4", "pd", "pdb"]
EDGE = 0.0

channel("D", -0.9, ["VSS", "s"], pitch=-0.56)
channel("C", 6.3, ["g", "x", "VSS", "pcx", "xm", "y"])
channel("B", 16.9, ["ilm", "pd", "g", "nc", "st", "xm", "pcx", "pg", "pc", "y", "nm", "k", "pdb"])
channel("A", 33.5, ["VSS", "st", "pc", "g", "a", "pg", "nc", "pb", "l1", "l2", "l3", "l4",
                    "il1", "il2", "il3", "il4", "it1", "it2", "it3", "it4", "nm", "pd", "pdb"])

# ---- K pair, MN1 (A) and MN2 (B), with MN5 (F) at the centre
K_ROW = "DBBBABBBBBFBBBBBABBBD"
centroid.check("the K row", K_ROW, ["A", "B", "F"], counts={"A": 2, "B": 16, "F": 1, "D": 2})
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
    elif kind == "F":
        stub(*strip_end(drain, +1), "C", "pcx")
        stub(*strip_end(source, -1), "D", "VSS")
    else:
        stub(*strip_end(drain, +1), "C", "x")
        stub(*strip_end(source, -1), "D", "s")
    if i == 1:
        stub(gx, gy, "C", "g")
gate_line(x + 2.34 + 5.28, x + 2.34 + 5.28 * (len(K_ROW) - 2), 5.0)

# ---- ilm mirror (Y M M Y), cascodes, bias diodes, start-up
ILM_ROW = "YMMY"
centroid.check("the ilm pair", ILM_ROW, ["Y", "M"], counts={"Y": 2, "M": 2})
ROW2 = [{"Y": ("MNY", "2.5u", "4u", "y", "y", "VSS"), "M": ("MNM", "2.5u", "4u", "y", "xm", "VSS")}[k]
        for k in ILM_ROW]
ROW2 += [("MNB", "5u", "2u", "nm", "nm", "y"), ("MNMC", "5u", "2u", "nm", "ilm", "xm")]
ROW2 += [("MN2C", "5u", "4u", "nc", "k", "x")] * 16
ROW2 += [("MN5C", "5u", "2u", "nc", "pc", "pcx"), ("MNC", "0.6u", "10u", "nc", "nc", "VSS"),
         ("MS2", "2u", "0.5u", "nc", "st", "VSS"), ("MS3", "0.3u", "2u", "st", "pg", "g"),
         ("MNDS", "0.3u", "4u", "pd", "st", "VSS"), ("MNDK", "5u", "0.4u", "pdb", "pg", "k")]
x = 10.0
pads = {}
for name, w, l, gate, drain_net, source_net in ROW2:
    dev = Mos("nmos", w, l, x, 15.6)
    source, drain = dev.strips
    pads.setdefault(gate, []).append(gate_pad(dev, dev.gates[0]))
    if drain_net == gate:
        # diodes: drain straight up into their own gate line
        rect("Metal1", drain.left, drain.top - 0.2, drain.right, 16.30)
        pads[gate].append((drain.center().x, 0))
    else:
        stub(*strip_end(drain, +1), "B", drain_net)
    stub(*strip_end(source, -1), "B" if name == "MNDK" else "C", source_net)
    if name == "MNDK":
        last = dev
    x = dev.act.right + 0.6
for gate in ("y", "nm", "nc"):
    xs = [p[0] for p in pads[gate]]
    gate_line(min(xs), max(xs), 15.6)
stub(*pads["y"][0], "B", "y")
stub(*pads["nm"][0], "B", "nm")
stub(*pads["nc"][0], "B", "nc")
stub(*pads["st"][0], "B", "st")
stub(*pads["pd"][0], "B", "pd")
# MNDK's gate pad sits too close to its own drain and source stubs, so it is taken in Metal1
# past the device's right edge first
gx, gy = pads["pdb"][0]
jog = last.act.right + 0.5
rect("Metal1", gx - 0.15, gy - 0.17, jog + 0.145, gy + 0.17)
stub(jog, gy, "B", "pdb")
row2_end = x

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
# Every group of two or more units shares the row's centre, and the single units sit next to
# it in pairs (l1 with it1, pb with l2, l3 with l4). Half-width units would have centred
# them too, but 2u-wide units carried 5 % more than the 4u units in simulation.
CORE = ["it4", "it2", "it3", "it4", "a", "pg", "l3", "pb", "l1", "it3",
        "it1", "l2", "l4", "pg", "a", "it4", "it3", "it2", "it4"]
P_ROW = ["D", "nc"] + CORE + ["D"]
PAIRS = {"l1": "p1", "it1": "p1", "pb": "p2", "l2": "p2", "l3": "p3", "l4": "p3"}
centroid.check("the P row", [CORE], ["it3", "a", "pg", "it2", "it4"],
               counts={"it3": 3, "a": 2, "pg": 2, "it2": 2, "it4": 4})
centroid.check("the P row's single units", [[PAIRS.get(net, net) for net in CORE]],
               ["it3", "p1", "p2", "p3"], counts={"p1": 2, "p2": 2, "p3": 2})
TY = 23.5
ym = TY + 4.34
units = [Mos("pmos", "4u", "8u", 7.5 + 4.6 * i, TY, rot=90, anchor="bottom") for i in range(len(P_ROW))]
for net, dev in zip(P_ROW, units):
    source, drain = dev.strips
    cx = dev.act.center().x
    rect("Metal1", cx - 0.5, TY - 0.95, cx + 0.5, source.top)
    if net != "D":
        stub(cx, drain.center().y, "A", net)
chain_gates(units, ym)
stub((units[10].act.right + units[11].act.left) / 2, ym, "A", "pg")

# dummies tied to VDD outside
tie_dummies(units, ym, lambda dev: (TY - 0.95, dev.strips[1].top))

# ---- cascodes on pc, bias diode MPC, pull-up MS1, power-down clamps
# MP1C's two units share the cascode row's centre with MPBC, and the leg cascodes sit about
# it in pairs (l1 with l2, l3 with l4).
CASCODES = ["l1", "l3", "a", "pb", "a", "l4", "l2"]
CASCODE_NETS = {"a": ("a", "g"), "pb": ("pb", "nm"), "l1": ("l1", "il1"), "l2": ("l2", "il2"),
                "l3": ("l3", "il3"), "l4": ("l4", "il4")}
centroid.check("the cascode row", [[{"l1": "q1", "l2": "q1", "l3": "q2", "l4": "q2"}.get(n, n)
                                    for n in CASCODES]],
               ["pb", "a", "q1", "q2"], counts={"a": 2, "pb": 1, "q1": 2, "q2": 2})
MISC = [("cascode", "4u", "2u", net) for net in CASCODES]
MISC += [("MPC", "1u", "10u", None), ("MS1", "0.15u", "20u", None),
         ("MPDG", "0.3u", "2u", None), ("MPDC", "0.3u", "2u", None)]
x0 = units[-1].act.right + 2.0
x = x0
top_edge = TY + 8.68
pc_pads = []
for name, w, l, net in MISC:
    dev = Mos("pmos", w, l, x, top_edge)
    source, drain = dev.strips
    gx, gy = gate_pad(dev, dev.gates[0])
    if name == "cascode":
        pc_pads.append(gx)
        source_net, drain_net = CASCODE_NETS[net]
        stub(*strip_end(source, +1), "A", source_net)
        stub(*strip_end(drain, +1), "A", drain_net)
    elif name == "MPC":
        pc_pads.append(drain.center().x)
        rect("Metal1", drain.left, drain.top - 0.2, drain.right, gy + 0.17)
        rect("Metal1", source.center().x - 0.1, TY - 0.95, source.center().x + 0.1, source.top)
        stub(gx, gy, "A", "pc")
    else:
        clamped, gate = {"MS1": ("st", "pd"), "MPDG": ("pg", "pdb"), "MPDC": ("pc", "pdb")}[name]
        rect("Metal1", source.center().x - 0.1, TY - 0.95, source.center().x + 0.1, source.top)
        stub(*strip_end(drain, +1), "A", clamped)
        stub(gx, gy, "A", gate)
    x = dev.act.right + 0.6
gate_line(min(pc_pads), max(pc_pads), top_edge)
rect("pSD", x0 - 0.3, top_edge - 4.3, x - 0.3, top_edge + 0.3)

# ---- VDD bus, n-well and its ties
right = x + 1.0
rect("Metal1", riser_x["VDD"] - 0.145, TY - 1.2, right, TY - 0.7)
stack(riser_x["VDD"], TY - 0.95)
riser_y["VDD"].append(TY - 0.95)
for x in range(10, int(right), 13):
    tap = pcell("ntap1", w="1u", l="1u")
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(x, TY - 2.0))))
rect("NWell", 6.5, TY - 2.5, right + 3.1, top_edge + 0.4)

# ---- substrate tie under the long second row
tie = pcell("ptap1", w=f"{row2_end - 128.5:.2f}u", l="0.6u")
top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(128.5, 9.2))))


finish(riser_x, riser_y, PORTS, EDGE)
