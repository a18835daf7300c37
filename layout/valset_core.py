#!/usr/bin/env python3
"""valset_core layout"""

import os
import sys

_KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [_KIT, os.path.join(_KIT, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "topvia1": (125, 0),
    "m3pin": (30, 2), "m3txt": (30, 25),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
UM = 1000
TRACK = 0.6        # channel track pitch: a via pad and a wire clear on Metal3
SPINE = 1.8        # Metal4 spine column pitch: wide, so the long columns couple little
GAP = 0.9          # between devices in a row: room for the left gate stub


def um(value):
    return round(value * UM)


# drawing primitives
layout = pya.Layout()
layout.dbu = 1.0 / UM
top = layout.create_cell("valset_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(index[layer]).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))


def wire(layer, x1, y1, x2, y2, width=0.2):
    half = width / 2
    if x1 != x2 and y1 != y2:
        raise ValueError(f"{layer} strap ({x1}, {y1}) to ({x2}, {y2}) is not straight")
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(x, y, low, high):
    """Single-cut vias from low to high metal; pads run along each metal's direction."""
    for level in range(METALS.index(low), METALS.index(high)):
        box(f"via{level + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in METALS[level:level + 2]:
            if metal == "m1":
                box(metal, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
            elif metal in ("m3", "m5"):
                box(metal, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
            else:
                box(metal, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def place(kind, params, x, y):
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))
    return cell


# devices
class Mos:
    """A kit transistor with its gate joined by a poly bar above the fingers.

    Stripes alternate between the diffusion terminals a (even) and b (odd). The gate contact sits
    on the bar and its Metal1 runs left of the device, where its stub rises clear of the stripes.
    """

    def __init__(self, kind, w, l, ng, x, y, nets):
        cell = place(kind, {"w": w * 1e-6, "l": l * 1e-6, "ng": ng}, x, y)
        self.finger = w / ng
        m1, poly = layout.layer(8, 0), layout.layer(5, 0)
        stripes = sorted({s.bbox().center().x for s in cell.shapes(m1).each()
                          if s.bbox().height() >= um(self.finger) * 0.5})
        gates = sorted({(s.bbox().left, s.bbox().right) for s in cell.shapes(poly).each()})
        if len(stripes) != ng + 1 or len(gates) != ng:
            raise RuntimeError(f"{kind} w={w} l={l} ng={ng}: {len(stripes)} stripes, {len(gates)} gates")
        self.stripes = [x + s / UM for s in stripes]
        self.left, self.right = self.stripes[0] - 0.15, self.stripes[-1] + 0.15
        self.top = y + self.finger
        x1, x2 = x + gates[0][0] / UM, x + gates[-1][1] / UM
        box("poly", x1, self.top + 0.07, x2, self.top + 0.5)
        self.gy = self.top + 0.34
        gx = (x1 + min(x2, x1 + 0.36)) / 2 if x2 - x1 >= 0.36 else (x1 + x2) / 2
        if x2 - x1 < 0.36:
            box("poly", gx - 0.18, self.top + 0.07, gx + 0.18, self.top + 0.5)
        box("cont", gx - 0.08, self.gy - 0.08, gx + 0.08, self.gy + 0.08)
        box("m1", gx - 0.18, self.gy - 0.13, gx + 0.18, self.gy + 0.13)
        self.gx = self.left - 0.4
        box("m1", self.gx - 0.145, self.gy - 0.13, gx, self.gy + 0.13)
        self.pins = [(self.gx, self.gy, nets["g"])]
        for i, stripe in enumerate(self.stripes):
            self.pins.append((stripe, self.top - 0.3, nets["a" if i % 2 == 0 else "b"]))


class Res:
    """A kit rppd resistor standing upright; terminal a at the foot, b at the head."""

    def __init__(self, w, l, x, y, nets):
        place("rppd", {"w": w * 1e-6, "l": l * 1e-6, "b": 0}, x, y)
        self.left, self.right = x - 0.6, x + w + 0.2
        self.top = y + l + 0.43
        self.pins = [(x + 0.2, y - 0.28, nets["a"]), (x + w - 0.2, y + l + 0.28, nets["b"])]


def row(items, x, y):
    """Place a row of devices left to right; return them and the row's right edge."""
    placed = []
    for item in items:
        kind, size, nets = item[0], item[1:-1], item[-1]
        if kind == "rppd":
            device = Res(*size, x + 0.6, y + 0.8, nets)
        else:
            device = Mos(kind, *size, x + 0.55, y, nets)
        placed.append(device)
        x = device.right + GAP
    return placed, x


def stubs(devices, channel):
    """Metal2 from each pin up to its net's track in the channel above the row."""
    for device in devices:
        for x, y, net in device.pins:
            if net is None:
                continue
            track = channel[net]
            via(x, y, "m1", "m2")
            wire("m2", x, y, x, track)
            via(x, track, "m2", "m3")
            reach[(id(channel), net)].append(x)


class Channel(dict):
    """Horizontal Metal3 tracks, one a net, bottom to top."""

    def __init__(self, base, nets):
        super().__init__({net: base + 0.5 + TRACK * i for i, net in enumerate(nets)})
        self.top = base + 0.5 + TRACK * len(nets)


def draw_tracks(channel):
    for net, y in channel.items():
        xs = reach[(id(channel), net)]
        if len(xs) < 1:
            raise RuntimeError(f"track {net} has nothing on it")
        wire("m3", min(xs) - 0.1, y, max(xs) + 0.1, y, 0.3)


def spine(x, net, channels):
    """A Metal4 column joining a net's tracks in several channels."""
    ys = [channel[net] for channel in channels]
    for channel, y in zip(channels, ys):
        via(x, y, "m3", "m4")
        reach[(id(channel), net)].append(x)
    wire("m4", x, min(ys), x, max(ys), 0.3)


def tap(kind, x1, x2, y):
    """A tap strip along a row, joined on Metal1; returns its stub points."""
    place(kind, {"w": (x2 - x1) * 1e-6, "l": 1e-6}, x1, y)
    return [(x1 + 0.5, y + 0.5), (x2 - 0.5, y + 0.5)]


from collections import defaultdict  # noqa: E402

reach = defaultdict(list)

# ---------------------------------------------------------------- rows
# Row N1: tail halves either side of the common-centroid input pair with dummies.
TAIL = ("nmos", 40, 1.0, 8, {"a": "vss", "g": "vbn", "b": "tail"})
DUMMY = ("nmos", 6.65, 0.4, 2, {"a": "vss", "g": "vss", "b": "vss"})
PAIR_A = ("nmos", 13.3, 0.4, 4, {"a": "tail", "g": "vxp", "b": "s1n"})
PAIR_B = ("nmos", 13.3, 0.4, 4, {"a": "tail", "g": "vxn", "b": "s1p"})
Y_N1 = 2.0
n1, n1_right = row([TAIL, DUMMY, PAIR_A, PAIR_B, PAIR_B, PAIR_A, PAIR_A, PAIR_B, PAIR_B, PAIR_A, DUMMY, TAIL],
                   0.0, Y_N1)
# The summing nodes sit beside quiet lines, and the pair outputs are kept apart.
c1 = Channel(Y_N1 + 5.0 + 0.6, ["vxp", "vss", "s1n", "tail", "s1p", "vbn", "vxn"])

# Row N2: stage 2, local CM loop, nulling resistors, Miller, HOLDC, reset and CLS switches.
Y_N2 = c1.top + 2.4
M2P = ("nmos", 7, 0.5, 2, {"a": "vss", "g": "s1p", "b": "vap"})
M2N = ("nmos", 7, 0.5, 2, {"a": "vss", "g": "s1n", "b": "van"})
n2_items = [
    M2P, M2N, M2N, M2P,
    ("nmos", 2, 1.0, 1, {"a": "vss", "g": "vbn", "b": "ct1"}),
    ("nmos", 4, 0.3, 1, {"a": "ct1", "g": "s1p", "b": "cmx"}),
    ("nmos", 4, 0.3, 1, {"a": "ct1", "g": "vcm1ref", "b": "cmg"}),
    ("nmos", 4, 0.3, 1, {"a": "ct2", "g": "vcm1ref", "b": "cmg"}),
    ("nmos", 4, 0.3, 1, {"a": "ct2", "g": "s1n", "b": "cmx"}),
    ("nmos", 2, 1.0, 1, {"a": "vss", "g": "vbn", "b": "ct2"}),
    ("nmos", 20, 0.13, 4, {"a": "s1p", "g": "gcp", "b": "ccp"}),
    ("rppd", 1.0, 2.4, {"a": "ccp", "b": "czp"}),
    ("rppd", 1.0, 2.4, {"a": "ccn", "b": "czn"}),
    ("nmos", 20, 0.13, 4, {"a": "s1n", "g": "gcn", "b": "ccn"}),
    ("nmos", 10, 0.13, 2, {"a": "s1p", "g": "ghp", "b": "chp"}),
    ("rppd", 1.0, 2.4, {"a": "chp", "b": "chzp"}),
    ("rppd", 1.0, 2.4, {"a": "chn", "b": "chzn"}),
    ("nmos", 10, 0.13, 2, {"a": "s1n", "g": "ghn", "b": "chn"}),
    ("nmos", 4, 0.13, 1, {"a": "s1p", "g": "phi1", "b": "s1n"}),
    ("nmos", 10, 0.13, 2, {"a": "vap", "g": "phi1", "b": "van"}),
    ("nmos", 10, 0.13, 2, {"a": "voutp", "g": "phi1", "b": "vcm"}),
    ("nmos", 10, 0.13, 2, {"a": "voutn", "g": "phi1", "b": "vcm"}),
    ("nmos", 20, 0.13, 4, {"a": "voutp", "g": "gep", "b": "vap"}),
    ("nmos", 20, 0.13, 4, {"a": "voutn", "g": "gen", "b": "van"}),
    ("nmos", 20, 0.13, 4, {"a": "clsbp", "g": "glv", "b": "vcm"}),
    ("nmos", 20, 0.13, 4, {"a": "clsbn", "g": "glv", "b": "vcm"}),
    ("nmos", 20, 0.13, 4, {"a": "clsbp", "g": "glp", "b": "vap"}),
    ("nmos", 20, 0.13, 4, {"a": "clsbn", "g": "gln", "b": "van"}),
]
n2, n2_right = row(n2_items, 0.0, Y_N2)
c2 = Channel(Y_N2 + 5.0 + 0.6, [
    "vap", "vss", "van", "phi1", "vbn", "ct1", "s1p", "vcm1ref", "s1n", "ct2", "cmx", "cmg",
    "gcp", "gcn", "ccp", "ccn", "czp", "czn", "ghp", "ghn", "chp", "chn", "chzp", "chzn",
    "voutp", "voutn", "vcm", "gep", "gen", "clsbp", "clsbn", "glv", "glp", "gln"])

# Row P: stage-1 loads and cascodes, CM diodes, stage-2 sources, reset PMOS, in one well.
Y_P = c2.top + 2.4
LA = ("pmos", 21.2, 0.5, 4, {"a": "vdda", "g": "vbp", "b": "pa"})
LB = ("pmos", 21.2, 0.5, 4, {"a": "vdda", "g": "vbp", "b": "pb"})
M3P = ("pmos", 18, 0.3, 4, {"a": "vdda", "g": "vcmfb", "b": "vap"})
M3N = ("pmos", 18, 0.3, 4, {"a": "vdda", "g": "vcmfb", "b": "van"})
p_items = [
    M3P, M3N, M3N, M3P,
    LA, LB, LB, LA,
    ("pmos", 10, 0.5, 2, {"a": "vdda", "g": "cmg", "b": "pa"}),
    ("pmos", 10, 0.5, 2, {"a": "vdda", "g": "cmg", "b": "pb"}),
    ("pmos", 20, 0.2, 4, {"a": "pa", "g": "vbcp", "b": "s1n"}),
    ("pmos", 20, 0.2, 4, {"a": "pb", "g": "vbcp", "b": "s1p"}),
    ("pmos", 4, 0.5, 1, {"a": "vdda", "g": "cmx", "b": "cmx"}),
    ("pmos", 1.34, 0.5, 1, {"a": "vdda", "g": "cmg", "b": "cmg"}),
    ("pmos", 4, 0.13, 1, {"a": "s1p", "g": "phi1b", "b": "s1n"}),
    ("pmos", 10, 0.13, 2, {"a": "vap", "g": "phi1b", "b": "van"}),
    ("pmos", 10, 0.13, 2, {"a": "voutp", "g": "phi1b", "b": "vcm"}),
    ("pmos", 10, 0.13, 2, {"a": "voutn", "g": "phi1b", "b": "vcm"}),
]
p, p_right = row(p_items, 0.0, Y_P)
Y_NTAP = Y_P + 5.3 + 1.2
c3 = Channel(Y_NTAP + 1.0 + 0.5, [
    "voutp", "vcm", "voutn", "phi1b", "vap", "vdda", "van", "vbp", "pa", "vbcp", "pb", "s1n",
    "cmx", "vcmfb", "cmg", "s1p"])
right = max(n1_right, n2_right, p_right)

# ---------------------------------------------------------------- taps and well
for y_tap, channel in ((Y_N1 - 1.6, c1), (Y_N2 - 1.6, c2)):
    for x, y in tap("ptap1", -2.5, right, y_tap)[:1]:
        via(x, y, "m1", "m2")
        wire("m2", x, y, x, channel["vss"])
        via(x, channel["vss"], "m2", "m3")
        reach[(id(channel), "vss")].append(x)
box("nwell", -3.1, Y_P - 1.0, right + 0.6, Y_NTAP + 1.5)
for x, y in tap("ntap1", -2.5, right, Y_NTAP)[:1]:
    via(x, y, "m1", "m2")
    wire("m2", x, y, x, c3["vdda"])
    via(x, c3["vdda"], "m2", "m3")
    reach[(id(c3), "vdda")].append(x)

stubs(n1, c1)
stubs(n2, c2)
stubs(p, c3)

# ---------------------------------------------------------------- caps
# Miller and HOLDC caps: top plate on the resistor side, bottom plate (Metal5) on vap/van.
CAPS = [
    (11.5, "s1p", "vss"), (11.5, "s1n", "vss"),
    (22.35, "czp", "vap"), (22.35, "czn", "van"),
    (20.0, "chzp", "vap"), (20.0, "chzn", "van"),
]
c4 = Channel(c3.top + 0.3, ["s1p", "vss", "s1n", "vap", "czp", "van", "czn", "chzp", "chzn"])
Y_CAP = c4.top + 3.5
x = 1.0
for size, plus, minus in CAPS:
    place("cmim", {"w": size * 1e-6, "l": size * 1e-6}, x, Y_CAP)
    # bottom plate: Metal5 ring edge down to the channel
    xb = x + 0.3
    via(xb, Y_CAP - 0.3, "m4", "m5")
    wire("m4", xb, Y_CAP - 0.3, xb, c4[minus])
    via(xb, c4[minus], "m3", "m4")
    reach[(id(c4), minus)].append(xb)
    # top plate: TopMetal1 tongue to a Metal5 island left of the plate's ring
    xt = x + size / 2
    box("tm1", xt - 0.9, Y_CAP - 2.5, xt + 0.9, Y_CAP + 1.0)
    box("m5", xt - 0.5, Y_CAP - 3.2, xt + 0.5, Y_CAP - 1.45)
    box("topvia1", xt - 0.21, Y_CAP - 2.0, xt + 0.21, Y_CAP - 1.58)
    via(xt, Y_CAP - 2.8, "m4", "m5")
    wire("m4", xt, Y_CAP - 2.8, xt, c4[plus])
    via(xt, c4[plus], "m3", "m4")
    reach[(id(c4), plus)].append(xt)
    x += size + 2.6

# ---------------------------------------------------------------- spine
channels = {"c1": c1, "c2": c2, "c3": c3, "c4": c4}
JOINS = [
    ("cmg", ["c2", "c3"]), ("cmx", ["c2", "c3"]), ("vss", ["c1", "c2", "c4"]), ("vbn", ["c1", "c2"]),
    ("vcm", ["c2", "c3"]), ("s1n", ["c1", "c2", "c3", "c4"]), ("s1p", ["c1", "c2", "c3", "c4"]),
    ("czp", ["c2", "c4"]), ("czn", ["c2", "c4"]), ("chzp", ["c2", "c4"]), ("chzn", ["c2", "c4"]),
    ("vap", ["c2", "c3", "c4"]), ("voutp", ["c2", "c3"]), ("van", ["c2", "c3", "c4"]), ("voutn", ["c2", "c3"]),
]
for k, (net, names) in enumerate(JOINS):
    spine(-3.5 - SPINE * k, net, [channels[name] for name in names])

for channel in (c1, c2, c3, c4):
    draw_tracks(channel)

# ---------------------------------------------------------------- ports
PORTS = {
    "vxp": c1, "vxn": c1, "vap": c2, "van": c2, "voutp": c2, "voutn": c2, "clsbp": c2, "clsbn": c2,
    "s1p": c2, "s1n": c2, "vcmfb": c3, "vbn": c1, "vbp": c3, "vbcp": c3, "vcm1ref": c2, "vcm": c2,
    "phi1": c2, "phi1b": c3, "gcp": c2, "gcn": c2, "ghp": c2, "ghn": c2, "gep": c2, "gen": c2,
    "glv": c2, "glp": c2, "gln": c2, "vdda": c3, "vss": c1,
}
for net, channel in PORTS.items():
    xs = reach[(id(channel), net)]
    top.shapes(index["m3txt"]).insert(pya.Text(net, pya.Trans(um(min(xs)), um(channel[net]))))
    box("m3pin", min(xs) - 0.1, channel[net] - 0.1, min(xs) + 0.1, channel[net] + 0.1)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/valset_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
print(f"layout: wrote {out}, {top.bbox().width() / UM:.1f} x {top.bbox().height() / UM:.1f} um")
