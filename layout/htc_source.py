# htc_source layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from centroid import check  # noqa: E402
from primitives import (L, Mos, channel, finish, gate_line, gate_pad, pcell, pya, rect,  # noqa: E402
                        stack, start, strip_end, stub)

top = start("htc_source")

# pb is carried twice: pbf takes MN2's and MS3's current straight into the diode drains, and
# pb, which carries no current, takes the diode gate line to the output legs' gates.
RISERS = ["VDD", "VSS", "pb", "d", "x", "pbf", "st", "pd"]
riser_x = {net: 0.6 + 0.6 * i for i, net in enumerate(RISERS)}
riser_y = {net: [] for net in RISERS}
PORTS = ["ih1", "ih2", "ih3", "ih4", "pd", "pdb"]
EDGE = 0.0

channel("D", -5.9, ["VSS", "x", "xs"], pitch=-0.56)
channel("B", 1.3, ["ih1", "ih2", "ih3", "ih4", "pch", "st", "VSS", "x", "d", "pb",
                   "h1", "h2", "h3", "h4", "pd", "pdb", "pbf"])
channel("A", 30.4, ["pb", "d", "pbf"])
channel("E", -9.7, ["st", "pd", "d", "pbf"], pitch=-0.56)

# unit maps, checked before anything is drawn
P1_ROW = "DBBBBABBBBD"
P2_ROW = ["D", "h1", "h2", "h3", "h4", "h4", "h3", "h2", "h1", "D"]
check("P1_ROW", P1_ROW, ["A", "B"], counts={"A": 1, "B": 8, "D": 2})
check("P2_ROW", [P2_ROW], ["h1", "h2", "h3", "h4"], counts={"h1": 2, "h2": 2, "h3": 2, "h4": 2})

# ---- 1:8 pair, MPA (A) and diode MPB (B)
P1_TOP = 29.0
units = [Mos("pmos", "8u", "8u", 6.5 + 9.28 * i, P1_TOP) for i in range(len(P1_ROW))]
for kind, dev in zip(P1_ROW, units):
    source, drain = dev.strips
    gx, gy = gate_pad(dev, dev.gates[0])
    rect("Metal1", source.left, 19.6, source.right, source.bottom + 0.2)
    if kind == "D":
        rect("Metal1", source.left, source.top - 0.2, gx, gy)
        rect("Metal1", drain.left, 19.6, drain.right, drain.bottom + 0.2)
    elif kind == "B":
        rect("Metal1", drain.left, drain.top - 0.2, drain.right, gy + 0.17)
        stub(*strip_end(drain, +1), "A", "pbf")
    else:
        stub(*strip_end(drain, +1), "A", "d")
gate_line(units[1].gates[0].center().x, units[-2].strips[1].center().x, P1_TOP)
stub(units[5].gates[0].center().x + 2.0, P1_TOP + 0.53, "A", "pb")

# ---- output legs, mirrored about the centre
P2_TOP = 18.2
units = [Mos("pmos", "8u", "8u", 11.14 + 9.28 * i, P2_TOP) for i in range(len(P2_ROW))]
for net, dev in zip(P2_ROW, units):
    source, drain = dev.strips
    gx, gy = gate_pad(dev, dev.gates[0], -1)
    rect("Metal1", source.left, source.top - 0.2, source.right, 19.6)
    if net == "D":
        rect("Metal1", source.left, source.bottom + 0.2, gx, gy)
        rect("Metal1", drain.left, drain.top - 0.2, drain.right, 19.6)
    else:
        stub(*strip_end(drain, -1), "B", net)
gate_line(units[1].gates[0].center().x, units[-2].gates[0].center().x, P2_TOP - 8.0, -1)
stub(units[5].gates[0].center().x - 2.0, P2_TOP - 8.53, "B", "pb")

# ---- cascodes, bias diode, pull-up MS1
P3_ROW = [("h1", "ih1"), ("h1", "ih1"), ("h2", "ih2"), ("h2", "ih2"),
          ("h3", "ih3"), ("h3", "ih3"), ("h4", "ih4"), ("h4", "ih4")]
x = 6.5
pch = []
for source_net, drain_net in P3_ROW:
    dev = Mos("pmos", "8u", "2u", x, 0.0)
    source, drain = dev.strips
    pch.append(gate_pad(dev, dev.gates[0]))
    stub(*strip_end(source, +1), "B", source_net)
    stub(*strip_end(drain, +1), "B", drain_net)
    x = dev.act.right + 0.6
dev = Mos("pmos", "1u", "10u", x, 0.0)
source, drain = dev.strips
pch.append(gate_pad(dev, dev.gates[0]))
rect("Metal1", drain.left, drain.top - 0.2, drain.right, 0.70)
rect("Metal1", source.center().x - 0.1, -8.95, source.center().x + 0.1, source.top)
gate_line(pch[0][0], drain.center().x, 0.0)
stub(*pch[-1], "B", "pch")
dev = Mos("pmos", "0.15u", "20u", dev.act.right + 0.6, 0.0)
source, drain = dev.strips
rect("Metal1", source.center().x - 0.1, -8.95, source.center().x + 0.1, source.top)
stub(*strip_end(drain, +1), "B", "st")
stub(*gate_pad(dev, dev.gates[0]), "B", "pd")

# power-down clamps of pb and pch
clamp_pads = []
for drain_net in ("pb", "pch"):
    dev = Mos("pmos", "0.15u", "2u", dev.act.right + 0.6, 0.0)
    source, drain = dev.strips
    rect("Metal1", source.center().x - 0.1, -8.95, source.center().x + 0.1, source.top)
    stub(*strip_end(drain, +1), "B", drain_net)
    clamp_pads.append(gate_pad(dev, dev.gates[0]))
gate_line(clamp_pads[0][0], clamp_pads[1][0], 0.0)
stub(*clamp_pads[0], "B", "pdb")
P3_RIGHT = dev.act.right

# ---- NMOS row, 3.5 um clear of the cascode row's n-well so that MN1 sees no well proximity
N_LEFT = P3_RIGHT + 0.7 + 3.5
# MNS, the follower's power-down switch, takes its drain down to channel D with its source
N_ROW = [("3u", "4u", "x", "d", "B", "VSS"), ("3u", "4u", "x", "pch", "B", "VSS"),
         ("4u", "0.5u", "pdb", "xs", "D", "x"), ("2u", "0.5u", "d", "st", "B", "VSS")]
x = N_LEFT
pads = {}
for w, l, gate, drain_net, drain_channel, source_net in N_ROW:
    dev = Mos("nmos", w, l, x, 0.0)
    source, drain = dev.strips
    pads.setdefault(gate, []).append(gate_pad(dev, dev.gates[0]))
    stub(*strip_end(drain, +1 if drain_channel == "B" else -1), drain_channel, drain_net)
    stub(*strip_end(source, -1), "D", source_net)
    x = dev.act.right + 0.6
gate_line(pads["x"][0][0], pads["x"][1][0], 0.0)
stub(*pads["x"][0], "B", "x")
stub(*pads["pdb"][0], "B", "pdb")

# follower MN2, one finger on its side
dev = Mos("nmos", "20u", "1u", x + 0.2, 0.0, rot=90)
source, drain = dev.strips
stub(*strip_end(drain, +1), "B", "pbf")
stub(*strip_end(source, -1), "D", "xs")
y = dev.gates[0].center().y
rect("GatPoly", dev.act.left - 0.7, y - 0.25, dev.act.left, y + 0.25)
rect("Cont", dev.act.left - 0.53, y - 0.08, dev.act.left - 0.37, y + 0.08)
rect("Metal1", dev.act.left - 0.6, y - 0.16, dev.act.left - 0.3, 0.70)
gate_line(pads["d"][0][0], dev.act.left - 0.45, 0.0)
stub(dev.act.left - 0.45, y, "B", "d")

# ---- start-up kick MS3 and the d and st clamps, a second row between channels D and E
N2_TOP = -8.3
N2_ROW = [("0.3u", "20u", "pd", "st", "VSS"), ("0.15u", "2u", "pd", "d", "x"),
          ("0.15u", "20u", "st", "pbf", "x")]
x = N_LEFT + 1.0
pads = {}
for w, l, gate, drain_net, source_net in N2_ROW:
    dev = Mos("nmos", w, l, x, N2_TOP)
    source, drain = dev.strips
    pads.setdefault(gate, []).append(gate_pad(dev, dev.gates[0], -1))
    stub(*strip_end(drain, -1), "E", drain_net)
    stub(*strip_end(source, +1), "D", source_net)
    x = dev.act.right + 0.6
stub(*pads["pd"][0], "E", "pd")
stub(*pads["pd"][1], "E", "pd")
stub(*pads["st"][0], "E", "st")

# ---- substrate tie
tie = pcell("ptap1", w="101u", l="0.6u")
top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(8.0, -11.6))))
stub(90.0, -11.3, "D", "VSS")

# ---- rsil, 24 segments and four dummies
# b = 23 is drawn as 24 straight 100u segments joined in Metal1, because the kit's rsil PCell
# draws no bends. Each dummy strip is shorted and tied to VSS so that LVS drops it.
RES_Y = -32.85
res = pcell("rsil", w="0.5u", l="100u", NumberOfSegments=24, SegmentConnection="Serial",
            SegmentSpacing="0.8u")
top.insert(pya.DCellInstArray(res.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(108.0, RES_Y))))
dummy = pcell("rsil", w="0.5u", l="100u", NumberOfSegments=1)
for j in (-2, -1, 24, 25):
    y = RES_Y + 0.8 * j
    top.insert(pya.DCellInstArray(dummy.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(108.0, y))))
    rect("Metal1", 7.67, y + 0.15, 108.33, y + 0.35)
    rect("Metal1", 108.2, y + 0.15, 109.3, y + 0.35)
rect("Metal1", 108.2, RES_Y + 0.12, 109.3, RES_Y + 0.38)
rect("Metal1", 109.1, RES_Y - 1.6 + 0.15, 109.3, RES_Y + 0.8 * 25 + 0.35)
stub(109.2, RES_Y + 0.8 * 25 + 0.25, "D", "VSS")
stub(108.2, RES_Y + 0.8 * 23 + 0.25, "D", "x")

# ---- VDD buses, n-wells and their ties
rect("Metal1", riser_x["VDD"] - 0.145, 19.35, 108.2, 19.85)
rect("Metal1", riser_x["VDD"] - 0.145, -9.2, P3_RIGHT, -8.7)
for y in (19.6, -8.95):
    stack(riser_x["VDD"], y)
    riser_y["VDD"].append(y)
for k in range(0, 11, 2):
    x = 8.5 + 9.28 * k
    tap = pcell("ntap1", w="1u", l="1u")
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(x, 19.1))))
for x in range(8, 64, 13):
    tap = pcell("ntap1", w="1u", l="1u")
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(x, -10.0))))
rect("NWell", 5.8, 9.8, 108.8, 29.4)
rect("NWell", 5.8, -10.5, P3_RIGHT + 0.7, 0.4)
rect("pSD", 6.32, 20.7, 108.16, 29.3)
rect("pSD", 10.96, 9.9, 103.52, 18.5)
rect("pSD", 6.32, -8.3, P3_RIGHT + 0.18, 0.3)


finish(riser_x, riser_y, PORTS, EDGE)
