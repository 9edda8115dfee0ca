# drawing helpers of the two source layouts
import os

import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = None


def start(name):
    """The top cell that every helper below draws into."""
    global top
    top = ly.create_cell(name)
    return top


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
    """One PCell instance, its active's top-left corner at (x, y), or when turned by 90
    degrees its top-left (anchor "top") or bottom-left corner; strips (S, D, S, ...) and gates."""

    def __init__(self, kind, w, l, x, y, ng=1, rot=0, anchor="top"):
        cell = pcell(kind, w=w, l=l, ng=ng)
        act = cell.dbbox_per_layer(L["Activ"])
        if rot == 90:
            shift = act.left if anchor == "bottom" else act.right
            trans = pya.DTrans(pya.DTrans.R90, pya.DVector(x + act.top, y - shift))
        else:
            trans = pya.DTrans(pya.DVector(x - act.left, y - act.top))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        self.act = act.transformed(trans)
        self.strips = [b for b in shapes_of(cell, "Metal1", trans) if b.overlaps(self.act)]
        self.gates = shapes_of(cell, "GatPoly", trans)
        if rot == 90:
            self.strips.sort(key=lambda b: b.bottom)


def gate_pad(dev, gate, side=+1):
    """Poly tab and contact above (side +1) or below the active; returns the M1 pad centre."""
    x = gate.center().x
    edge = dev.act.top if side > 0 else dev.act.bottom
    rect("GatPoly", x - 0.15, edge, x + 0.15, edge + 0.70 * side)
    rect("Cont", x - 0.08, edge + 0.45 * side, x + 0.08, edge + 0.61 * side)
    rect("Metal1", x - 0.15, edge + 0.36 * side, x + 0.15, edge + 0.70 * side)
    return x, edge + 0.53 * side


def gate_line(x0, x1, edge, side=+1):
    rect("Metal1", x0 - 0.15, edge + 0.36 * side, x1 + 0.15, edge + 0.70 * side)


def strip_end(strip, side):
    x = strip.center().x
    if strip.height() < 0.7:
        return x, strip.center().y
    return x, (strip.top - 0.2) if side > 0 else (strip.bottom + 0.2)


# ---- channels of M3 tracks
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


def finish(riser_x, riser_y, ports, edge):
    """M3 tracks with their M4 risers and port labels, the Metal2 clearance check, the GDS."""
    for (chan, net), (y, xs) in tracks.items():
        if not xs:
            continue
        x0, x1 = min(xs), max(xs)
        if net in riser_x:
            x0 = min(x0, riser_x[net])
            via(3, riser_x[net], y)
            riser_y[net].append(y)
        if net in ports:
            x0 = edge
            rect("Metal3.pin", edge, y - 0.1, edge + 0.4, y + 0.1)
            top.shapes(L["Metal3.pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(edge + 0.2, y))))
        rect("Metal3", x0 - 0.145, y - 0.1, x1 + 0.145, y + 0.1)
    for net, ys in riser_y.items():
        x = riser_x[net]
        rect("Metal4", x - 0.1, min(ys) - 0.5, x + 0.1, max(ys) + 0.5)
        if net in ("VDD", "VSS"):
            rect("Metal4.pin", x - 0.1, max(ys), x + 0.1, max(ys) + 0.5)
            top.shapes(L["Metal4.pin"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, max(ys) + 0.25))))

    # Fail here on Metal2 stubs of different nets closer than 0.21 um rather than in LVS.
    for i, a in enumerate(m2):
        for b in m2[i + 1:]:
            if a[4] != b[4]:
                if a[0] - 0.21 < b[2] and b[0] - 0.21 < a[2] and a[1] - 0.21 < b[3] and b[1] - 0.21 < a[3]:
                    raise RuntimeError(f"Metal2 stubs of {a[4]} and {b[4]} clash near x = {a[0]:.2f}, {b[0]:.2f}")
    os.makedirs("build/layout", exist_ok=True)
    ly.write(f"build/layout/{top.name}.gds")


def chain_gates(units, ym):
    """One gate line along a row whose end units are dummies: poly between the inner units'
    gates with a contact in each gap, and Metal1 over the contacts."""
    for i in range(1, len(units) - 2):
        gap = (units[i].act.right + units[i + 1].act.left) / 2
        rect("GatPoly", units[i].act.right, ym - 0.3, units[i + 1].act.left, ym + 0.3)
        rect("Cont", gap - 0.08, ym - 0.08, gap + 0.08, ym + 0.08)
    rect("Metal1", units[1].act.right + 0.17, ym - 0.13, units[-2].act.left - 0.17, ym + 0.13)


def tie_dummies(units, ym, span):
    """Each end unit's gate and both strips to a Metal1 strap outside it; span(dev) gives the
    strap's (y0, y1), which reaches the rail."""
    for dev, side in ((units[0], -1), (units[-1], +1)):
        edge = dev.act.left if side < 0 else dev.act.right
        outer = edge + 0.3 * side
        rect("GatPoly", edge, ym - 0.3, edge + 0.6 * side, ym + 0.3)
        rect("Cont", outer - 0.08, ym - 0.08, outer + 0.08, ym + 0.08)
        y0, y1 = span(dev)
        rect("Metal1", outer - 0.13, y0, outer + 0.13, y1)
        for strip in dev.strips:
            rect("Metal1", outer, strip.bottom, edge - 0.1 * side, strip.top)
