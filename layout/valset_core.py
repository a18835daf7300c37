#!/usr/bin/env python3
"""valset_core layout: a klayout.db script placing the kit's PCells.

The block is mirrored about the vertical axis x = 0: the p half (s1p, vap, voutp, ...) on the left,
the n half on the right, each half's devices at the same distance u from the axis. The input pair is
a common centroid on the axis, with a dummy on the axis and at each end. Rows, bottom to top:

  channel 0   the summing nodes only (the pair's gates)
  row A       input pair, dummies, tail halves (NMOS)
  channel 1   tail, s1 (pair drains), vbn
  row B       reset and cross-coupled devices, second stage with its cascode, CM sense, tails
  channel 2
  row C       stage-1 loads and cascodes, second-stage sources, CM diodes, reset (PMOS)
  channel 3
  row D       compensation switches and nulling resistors, CLS and output reset switches, Cs
  channel 4
  caps        Cc with the HOLDC Cc above it (their bottom plates, vap or van, merged)

Each pin rises on Metal2 to its net's Metal3 track in the channel above its row; Metal4 columns
(spines) join a net's tracks in several channels. Where a half needs the other half's net (the
cross-coupled gates, the reset switches), that net has its own track and spine in that half, and
one crossover at the axis joins the halves, so both halves stay mirror images.
"""

import os
import sys
from collections import defaultdict

_KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [_KIT, os.path.join(_KIT, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

# ---------------------------------------------------------------- devices
# The schematic's devices (ip/valset_core.spice), one line each: kind, w, l, ng (um) and nets.
# MOS: a takes the outer (even) diffusion stripes, b the inner ones, g the gate. rppd: a at the
# foot, b at the head. cmim: plus is the top plate. A size change is one edit here.
DEV = {
    "XMt":   ("nmos", 80, 1.0, 16, dict(a="vss", g="vbn", b="tail")),
    "XM1a":  ("nmos", 40, 0.4, 8, dict(a="tail", g="vxp", b="s1n")),
    "XM1b":  ("nmos", 40, 0.4, 8, dict(a="tail", g="vxn", b="s1p")),
    "XMla":  ("pmos", 42.4, 0.5, 8, dict(a="vdda", g="vbp", b="pa")),
    "XMlb":  ("pmos", 42.4, 0.5, 8, dict(a="vdda", g="vbp", b="pb")),
    "XMka":  ("pmos", 10, 0.5, 2, dict(a="vdda", g="cmg", b="pa")),
    "XMkb":  ("pmos", 10, 0.5, 2, dict(a="vdda", g="cmg", b="pb")),
    "XMpca": ("pmos", 20, 0.2, 4, dict(a="pa", g="vbcp", b="s1n")),
    "XMpcb": ("pmos", 20, 0.2, 4, dict(a="pb", g="vbcp", b="s1p")),
    "XCsp":  ("cmim", 11.5, 11.5, 1, dict(plus="s1p", minus="vss")),
    "XCsn":  ("cmim", 11.5, 11.5, 1, dict(plus="s1n", minus="vss")),
    "XMxa":  ("nmos", 0.5, 0.5, 1, dict(a="vss", g="s1p", b="s1n")),
    "XMxb":  ("nmos", 0.5, 0.5, 1, dict(a="vss", g="s1n", b="s1p")),
    "XMct1": ("nmos", 2, 1.0, 1, dict(a="vss", g="vbn", b="ct1")),
    "XMct2": ("nmos", 2, 1.0, 1, dict(a="vss", g="vbn", b="ct2")),
    "XMs1":  ("nmos", 4, 0.3, 1, dict(a="ct1", g="s1p", b="cmx")),
    "XMr1":  ("nmos", 4, 0.3, 1, dict(a="ct1", g="vcm1ref", b="cmg")),
    "XMs2":  ("nmos", 4, 0.3, 1, dict(a="ct2", g="s1n", b="cmx")),
    "XMr2":  ("nmos", 4, 0.3, 1, dict(a="ct2", g="vcm1ref", b="cmg")),
    "XMdx":  ("pmos", 4, 0.5, 1, dict(a="vdda", g="cmx", b="cmx")),
    "XMdy":  ("pmos", 1.34, 0.5, 1, dict(a="vdda", g="cmg", b="cmg")),
    "XM2p":  ("nmos", 14, 0.5, 2, dict(a="vss", g="s1p", b="d2p")),
    "XM2n":  ("nmos", 14, 0.5, 2, dict(a="vss", g="s1n", b="d2n")),
    "XM4p":  ("nmos", 28, 0.3, 4, dict(a="d2p", g="vbcn", b="vap")),
    "XM4n":  ("nmos", 28, 0.3, 4, dict(a="d2n", g="vbcn", b="van")),
    "XM3p":  ("pmos", 72, 0.6, 6, dict(a="vdda", g="vcmfb", b="vap")),
    "XM3n":  ("pmos", 72, 0.6, 6, dict(a="vdda", g="vcmfb", b="van")),
    "XMbc":  ("pmos", 5.34, 0.5, 1, dict(a="vdda", g="vbp", b="vbcn")),
    "XMbd":  ("nmos", 1.14, 0.3, 1, dict(a="rbc", g="vbcn", b="vbcn")),
    "XRbc":  ("rppd", 0.5, 60, 1, dict(a="rbc", b="vss")),
    "XScp":  ("nmos", 20, 0.13, 2, dict(a="ccp", g="gcp", b="s1p")),
    "XRzp":  ("rppd", 1.0, 2.4, 1, dict(a="ccp", b="czp")),
    "XCcp":  ("cmim", 22.35, 22.35, 1, dict(plus="czp", minus="vap")),
    "XScn":  ("nmos", 20, 0.13, 2, dict(a="ccn", g="gcn", b="s1n")),
    "XRzn":  ("rppd", 1.0, 2.4, 1, dict(a="ccn", b="czn")),
    "XCcn":  ("cmim", 22.35, 22.35, 1, dict(plus="czn", minus="van")),
    "XShp":  ("nmos", 10, 0.13, 2, dict(a="chp", g="ghp", b="s1p")),
    "XRhp":  ("rppd", 1.0, 2.4, 1, dict(a="chp", b="chzp")),
    "XChp":  ("cmim", 20, 20, 1, dict(plus="chzp", minus="vap")),
    "XShn":  ("nmos", 10, 0.13, 2, dict(a="chn", g="ghn", b="s1n")),
    "XRhn":  ("rppd", 1.0, 2.4, 1, dict(a="chn", b="chzn")),
    "XChn":  ("cmim", 20, 20, 1, dict(plus="chzn", minus="van")),
    "XSr1n": ("nmos", 4, 0.13, 1, dict(a="s1p", g="phi1", b="s1n")),
    "XSr1p": ("pmos", 4, 0.13, 1, dict(a="s1p", g="phi1b", b="s1n")),
    "XSr2n": ("nmos", 10, 0.13, 2, dict(a="vap", g="phi1", b="van")),
    "XSr2p": ("pmos", 10, 0.13, 2, dict(a="vap", g="phi1b", b="van")),
    "XSrpn": ("nmos", 10, 0.13, 2, dict(a="voutp", g="phi1", b="vcm")),
    "XSrpp": ("pmos", 10, 0.13, 2, dict(a="voutp", g="phi1b", b="vcm")),
    "XSrnn": ("nmos", 10, 0.13, 2, dict(a="voutn", g="phi1", b="vcm")),
    "XSrnp": ("pmos", 10, 0.13, 2, dict(a="voutn", g="phi1b", b="vcm")),
    "XSep":  ("nmos", 20, 0.13, 2, dict(a="voutp", g="gep", b="vap")),
    "XSen":  ("nmos", 20, 0.13, 2, dict(a="voutn", g="gen", b="van")),
    "XSbp":  ("nmos", 20, 0.13, 2, dict(a="clsbp", g="glv", b="vcm")),
    "XSbn":  ("nmos", 20, 0.13, 2, dict(a="clsbn", g="glv", b="vcm")),
    "XSlp":  ("nmos", 20, 0.13, 2, dict(a="clsbp", g="glp", b="vap")),
    "XSln":  ("nmos", 20, 0.13, 2, dict(a="clsbn", g="gln", b="van")),
}

# Each half's own nets by role; LEFT is the p half, RIGHT the n half. "vx" is the gate of the pair
# device whose drain is the half's own s1; an x suffix is the other half's net.
LEFT, RIGHT = -1, 1
ROLES = {
    LEFT: dict(s1="s1p", s1x="s1n", va="vap", vax="van", vout="voutp", clsb="clsbp", ld="pb", ct="ct1",
               d2="d2p", cc="ccp", cz="czp", ch="chp", chz="chzp", gc="gcp", gh="ghp", ge="gep", gl="glp",
               vx="vxn", vxx="vxp"),
    RIGHT: dict(s1="s1n", s1x="s1p", va="van", vax="vap", vout="voutn", clsb="clsbn", ld="pa", ct="ct2",
                d2="d2n", cc="ccn", cz="czn", ch="chn", chz="chzn", gc="gcn", gh="ghn", ge="gen", gl="gln",
                vx="vxp", vxx="vxn"),
}
# each half's instance of a mirrored device pair
PAIRS = {
    "pair_own": ("XM1b", "XM1a"), "pair_oth": ("XM1a", "XM1b"), "Ml": ("XMlb", "XMla"),
    "Mk": ("XMkb", "XMka"), "Mpc": ("XMpcb", "XMpca"), "Cs": ("XCsp", "XCsn"), "Mx": ("XMxb", "XMxa"),
    "Mct": ("XMct1", "XMct2"), "Ms": ("XMs1", "XMs2"), "Mr": ("XMr1", "XMr2"), "M2": ("XM2p", "XM2n"),
    "M4": ("XM4p", "XM4n"), "M3": ("XM3p", "XM3n"), "Sc": ("XScp", "XScn"), "Rz": ("XRzp", "XRzn"),
    "Cc": ("XCcp", "XCcn"), "Sh": ("XShp", "XShn"), "Rh": ("XRhp", "XRhn"), "Ch": ("XChp", "XChn"),
    "Sro_n": ("XSrpn", "XSrnn"), "Sro_p": ("XSrpp", "XSrnp"), "Se": ("XSep", "XSen"),
    "Sb": ("XSbp", "XSbn"), "Sl": ("XSlp", "XSln"),
}

# ---------------------------------------------------------------- drawing primitives
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "topvia1": (125, 0),
}
PIN_LAYERS = {"m1": (8, 2, 8, 25), "m2": (10, 2, 10, 25), "m3": (30, 2, 30, 25), "m4": (50, 2, 50, 25),
              "m5": (67, 2, 67, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
UM = 1000
TRACK = 0.6        # channel track pitch: a via pad and a wire clear on Metal3
GAP = 0.9          # between devices in a row: room for the inner gate stub

layout = pya.Layout()
layout.dbu = 1.0 / UM
top = layout.create_cell("valset_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def um(value):
    return round(value * UM)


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


def place(kind, params, x, y, mirror=False):
    cell = layout.create_cell(kind, "SG13_dev", params)
    trans = pya.Trans(pya.Trans.M90, um(x), um(y)) if mirror else pya.Trans(um(x), um(y))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return cell


def label(net, layer, x, y):
    """A port: pin shape and text on metal in the top cell."""
    pin_layer, pin_type, text_layer, text_type = PIN_LAYERS[layer]
    top.shapes(layout.layer(pin_layer, pin_type)).insert(pya.Box(um(x - 0.1), um(y - 0.1), um(x + 0.1), um(y + 0.1)))
    top.shapes(layout.layer(text_layer, text_type)).insert(pya.Text(net, pya.Trans(um(x), um(y))))


# ---------------------------------------------------------------- channels
reach = defaultdict(list)      # (channel, net, y) -> x of everything on that track segment


class Channel:
    """Horizontal Metal3 tracks above a row, bottom to top; a role's net depends on the half."""

    def __init__(self, name, base, roles):
        self.name, self.roles = name, roles
        self.y = {role: base + 0.5 + TRACK * i for i, role in enumerate(roles)}
        self.top = base + 0.5 + TRACK * len(roles)

    def track(self, net, side):
        for role, y in self.y.items():
            if ROLES[side].get(role, role) == net:
                return y
        raise KeyError(f"channel {self.name} has no track for {net} on side {side}")

    def net(self, role, side):
        return ROLES[side].get(role, role)

    def add(self, net, x):
        side = LEFT if x < 0 else RIGHT
        y = self.track(net, side)
        reach[(self.name, net, y)].append(x)
        return y


def stub(channel, net, x, y):
    """Metal2 from a Metal1 point up to its net's track."""
    ytrack = channel.add(net, x)
    via(x, y, "m1", "m2")
    wire("m2", x, y, x, ytrack)
    via(x, ytrack, "m2", "m3")


def crossover(channel, role, xp=-0.6, xn=1.4):
    """Join a half's own net to the same net's track in the other half (the role's x track).

    The p net runs from the left's own track to the right's x track on a Metal4 jog at x = -0.6;
    the n net from the left's x track to the right's own track on Metal2 under it.
    """
    y_own, y_oth = channel.y[role], channel.y[role + "x"]
    pnet, nnet = ROLES[LEFT][role], ROLES[RIGHT][role]
    via(xp, y_own, "m3", "m4")
    via(xp, y_oth, "m3", "m4")
    wire("m4", xp, y_own, xp, y_oth, 0.3)
    reach[(channel.name, pnet, y_own)].append(xp)
    reach[(channel.name, pnet, y_oth)].append(xp)
    ym = y_own + (0.3 if y_oth > y_own else -0.3)
    via(-xn, y_oth, "m2", "m3")
    via(xn, y_own, "m2", "m3")
    wire("m2", -xn, y_oth, -xn, ym)
    wire("m2", -xn, ym, xn, ym)
    wire("m2", xn, ym, xn, y_own)
    reach[(channel.name, nnet, y_oth)].append(-xn)
    reach[(channel.name, nnet, y_own)].append(xn)


def spine(x, net, channels, extra=()):
    """A Metal4 column joining a net's tracks in several channels (and any extra y it must reach)."""
    side = LEFT if x < 0 else RIGHT
    ys = [channel.add(net, x) for channel in channels]
    for y in ys:
        via(x, y, "m3", "m4")
    ys += list(extra)
    wire("m4", x, min(ys), x, max(ys), 0.3)
    return side


def draw_tracks():
    for (name, net, y), xs in sorted(reach.items()):
        wire("m3", min(xs) - 0.1, y, max(xs) + 0.1, y, 0.3)


# ---------------------------------------------------------------- devices
class Mos:
    """A kit transistor in one half (side -1 or 1, u from the axis), or centred on the axis (side 0).

    Its gate is joined by a poly bar above the fingers (or below them, gate="bottom"); the gate
    contact sits at the bar's inner end and its Metal1 runs to a stub point inner of the device.
    Stripes alternate between nets a (even) and b (odd). rail: extend the a stripes down on Metal1
    to the tap strip under the row.
    """

    def __init__(self, name, u, y, side, part=1, nets=None, gate="top", rail_to=None, local_gate=None):
        kind, w, l, ng, dnets = DEV[name]
        nets = dict(dnets, **(nets or {}))
        w, ng = w / part, max(1, ng // part)
        self.name, self.nets, self.side = name, nets, side
        self.finger = round(w / ng, 3)
        cell = layout.create_cell(kind, "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})
        m1, poly = layout.layer(8, 0), layout.layer(5, 0)
        stripes = sorted({s.bbox().center().x / UM for s in cell.shapes(m1).each()
                          if s.bbox().height() >= um(self.finger) * 0.5})
        gates = sorted({(s.bbox().left / UM, s.bbox().right / UM) for s in cell.shapes(poly).each()})
        if len(stripes) != ng + 1 or len(gates) != ng:
            raise RuntimeError(f"{name}: {len(stripes)} stripes, {len(gates)} gates")
        width = stripes[-1] + 0.15
        if side == 0:
            u0, sign, mirror = -width / 2, 1, False
        else:
            u0, sign, mirror = u, side, side < 0
        self.sign = sign
        self.X = lambda local: sign * (u0 + local)
        top.insert(pya.CellInstArray(cell.cell_index(),
                                     pya.Trans(pya.Trans.M90 if mirror else pya.Trans.R0, um(self.X(0)), um(y))))
        self.u0, self.u1 = u0 + stripes[0] - 0.15, u0 + width
        self.y, self.top = y, y + self.finger
        self.stripes = [self.X(s) for s in stripes]
        # gate bar and contact
        g1, g2 = gates[0][0], gates[-1][1]
        if gate == "top":
            yb1, yb2, self.gy = self.top + 0.07, self.top + 0.5, self.top + 0.34
        else:
            yb1, yb2, self.gy = y - 0.5, y - 0.07, y - 0.34
        box("poly", self.X(g1), yb1, self.X(g2), yb2)
        if g2 - g1 >= 0.36:
            gc = g1 + 0.18
        else:
            gc = (g1 + g2) / 2
            box("poly", self.X(gc - 0.18), yb1, self.X(gc + 0.18), yb2)
        box("cont", self.X(gc - 0.08), self.gy - 0.08, self.X(gc + 0.08), self.gy + 0.08)
        box("m1", self.X(gc - 0.18), self.gy - 0.13, self.X(gc + 0.18), self.gy + 0.13)
        self.gc = self.X(gc)
        if local_gate is None:
            self.gx = self.X(stripes[0] - 0.15 - 0.4)
            box("m1", self.gx, self.gy - 0.13, self.gc, self.gy + 0.13)
            box("m1", self.gx - 0.145, self.gy - 0.13, self.gx + 0.145, self.gy + 0.13)
        else:
            # gate tied to one of its own stripes on Metal1 (dummies)
            xs = self.stripes[local_gate]
            box("m1", min(xs, self.gc) - 0.08, self.gy - 0.13, max(xs, self.gc) + 0.08, self.gy + 0.13)
            box("m1", xs - 0.08, self.top - 0.2, xs + 0.08, self.gy)
            self.gx = None
        self.gate_side = gate
        self.rail_to = rail_to
        if rail_to is not None:
            for i, xs in enumerate(self.stripes):
                if i % 2 == 0:
                    box("m1", xs - 0.08, rail_to, xs + 0.08, y + 0.3)

    def pins(self, channel, skip=()):
        """Stub every stripe (at its top) and the gate to the channel above."""
        for i, xs in enumerate(self.stripes):
            role = "a" if i % 2 == 0 else "b"
            if role in skip or (role == "a" and self.rail_to is not None):
                continue
            stub(channel, self.nets[role], xs, self.top - 0.3)
        if self.gx is not None and "g" not in skip and self.gate_side == "top":
            stub(channel, self.nets["g"], self.gx, self.gy)

    def gate_down(self, channel_below):
        """The gate's stub going down to a channel below the row (the input pair)."""
        ytrack = channel_below.add(self.nets["g"], self.gx)
        via(self.gx, self.gy, "m1", "m2")
        wire("m2", self.gx, self.gy, self.gx, ytrack)
        via(self.gx, ytrack, "m2", "m3")


class Res:
    """A kit rppd resistor standing upright, its foot (a) at y; side and u as for Mos."""

    def __init__(self, name, u, y, side):
        kind, w, l, _, nets = DEV[name]
        self.name, self.nets = name, nets
        if side == 0:
            x0 = -w / 2
        else:
            x0 = u if side > 0 else -u - w
        place("rppd", {"w": w * 1e-6, "l": l * 1e-6, "b": 0}, x0, y)
        self.u1 = u + w + 0.2
        self.x0, self.w, self.l, self.y = x0, w, l, y
        self.foot = (x0 + w / 2, y - 0.28)
        self.head = (x0 + w / 2, y + l + 0.28)
        self.top = y + l + 0.43


def tap(kind, x1, x2, y):
    """A tap strip; its Metal1 spans y + 0.03 to y + 0.97."""
    place(kind, {"w": (x2 - x1) * 1e-6, "l": 1e-6}, x1, y)
    return y + 0.97


def both(fn):
    """Draw something once in each half."""
    return {side: fn(side) for side in (LEFT, RIGHT)}


def who(role, side):
    return PAIRS[role][0 if side == LEFT else 1]


def finger(name, part=1):
    _, w, _, ng, _ = DEV[name]
    return round(w / part / max(1, ng // part), 3)


def pack(items, u, y_top, side):
    """Place (name or role, options) from u outward, their tops at y_top (short stubs to the
    channel above); return the devices and the next u."""
    placed = []
    for name, opts in items:
        name = who(name, side) if name in PAIRS else name
        device = Mos(name, u, y_top - finger(name, opts.get("part", 1)), side, **opts)
        placed.append(device)
        u = device.u1 + GAP
    return placed, u


# ================================================================ floorplan
Y_A = 3.0                       # row A: input pair and tails
FINGER_A = 5.0
U_VSS = 33.6                    # the vss columns joining the tap strips, outside every row
HALF = U_VSS + 0.6              # half width of the tap strips

# ---- row A: [tail | dummy | own oth oth own | dummy | own oth oth own | dummy | tail]
# Own units are the half's own-drain device (left: XM1b, drain s1p, gate vxn). Units 0 and 3 own,
# 1 and 2 the other device: each device's centroid is on the axis, and the halves mirror.
UNIT = dict(part=4, gate="bottom")
row_a = {0: [Mos("XM1a", 0, Y_A, 0, part=4, nets=dict(a="tail", g="tail", b="tail"), local_gate=1)]}
Y_TAP_A = Y_A - 1.6
for side in (LEFT, RIGHT):
    units = []
    u = row_a[0][0].u1 + 1.2
    for k, role in enumerate(["pair_own", "pair_oth", "pair_oth", "pair_own"]):
        device = Mos(who(role, side), u, Y_A, side, **UNIT)
        units.append(device)
        u = device.u1 + GAP
    dummy = Mos("XM1a", u, Y_A, side, part=4, nets=dict(a="tail", g="tail", b="tail"), local_gate=1)
    u = dummy.u1 + GAP + 0.3
    tail_start = u
    tail = Mos("XMt", u, Y_A, side, part=2, rail_to=Y_TAP_A + 0.9)
    row_a[side] = units + [dummy, tail]
    tail_end = tail.u1
ptap_a = (tail_start - 0.4, HALF)
for side in (LEFT, RIGHT):
    x1, x2 = sorted((side * ptap_a[0], side * ptap_a[1]))
    tap("ptap1", x1, x2, Y_TAP_A)

# channel 0: summing nodes under the pair
c0_base = Y_A - 0.5 - 0.4 - 0.5 - TRACK * 2 - 0.2
c0 = Channel("c0", c0_base, ["vxx", "vx"])
for side in (LEFT, RIGHT):
    for device in row_a[side][:4]:
        device.gate_down(c0)
crossover(c0, "vx", xp=-0.2, xn=1.0)

# channel 1
c1 = Channel("c1", Y_A + FINGER_A + 0.6, ["tail", "s1", "vbn", "s1x"])
for side in (0, LEFT, RIGHT):
    for device in row_a[side]:
        device.pins(c1)
crossover(c1, "s1")

# ---- row B
Y_TAP_B = c1.top + 0.6
Y_B = Y_TAP_B + 1.5
ptap_b = (-HALF, HALF)
tap("ptap1", ptap_b[0], ptap_b[1], Y_TAP_B)
RAIL_B = Y_TAP_B + 0.9
FINGER_B = finger("XM4n")
row_b = {0: [Mos("XMbd", 0, Y_B + FINGER_B - finger("XMbd"), 0)]}
for side in (LEFT, RIGHT):
    sr1 = dict(part=2, nets=dict(a=ROLES[side]["s1"], b=ROLES[side]["s1x"]))
    sr2 = dict(part=2, nets=dict(a=ROLES[side]["va"], b=ROLES[side]["vax"]))
    row_b[side], end_b = pack([
        ("XSr1n", sr1), ("Mx", dict(rail_to=RAIL_B)), ("XSr2n", sr2), ("M4", {}), ("M2", dict(rail_to=RAIL_B)),
        ("Ms", {}), ("Mr", {}), ("Mct", dict(rail_to=RAIL_B)),
    ], 2.2, Y_B + FINGER_B, side)
c2 = Channel("c2", Y_B + FINGER_B + 0.6,
             ["rbc", "vbcn", "phi1", "vbn", "cmx", "cmg", "s1x", "vcm1ref", "s1", "ct", "va", "d2", "vax"])
for side in (0, LEFT, RIGHT):
    for device in row_b[side]:
        device.pins(c2)
crossover(c2, "s1")
crossover(c2, "va")

# ---- row C (PMOS, one well): CM diodes and the cascode-bias source on the axis
Y_TAP_C = c2.top + 0.9
Y_C = Y_TAP_C + 1.6
RAIL_C = Y_TAP_C + 0.9
FINGER_C = finger("XM3n")
row_c = {0: [Mos("XMbc", 0, Y_C + FINGER_C - finger("XMbc"), 0, rail_to=RAIL_C),
             Mos("XMdx", 2.0, Y_C + FINGER_C - finger("XMdx"), LEFT, rail_to=RAIL_C),
             Mos("XMdy", 2.0, Y_C + FINGER_C - finger("XMdy"), RIGHT, rail_to=RAIL_C)]}
for side in (LEFT, RIGHT):
    sr1 = dict(part=2, nets=dict(a=ROLES[side]["s1"], b=ROLES[side]["s1x"]))
    sr2 = dict(part=2, nets=dict(a=ROLES[side]["va"], b=ROLES[side]["vax"]))
    row_c[side], end_c = pack([
        ("XSr1p", sr1), ("XSr2p", sr2), ("M3", dict(rail_to=RAIL_C)), ("Mpc", {}),
        ("Ml", dict(rail_to=RAIL_C)), ("Mk", dict(rail_to=RAIL_C)), ("Sro_p", {}),
    ], 4.1, Y_C + FINGER_C, side)
c3 = Channel("c3", Y_C + FINGER_C + 0.6,
             ["vbcn", "cmx", "cmg", "vbp", "vcmfb", "vbcp", "ld", "s1x", "phi1b", "s1", "vcm", "va", "vout", "vax"])
for side in (0, LEFT, RIGHT):
    for device in row_c[side]:
        device.pins(c3)
crossover(c3, "s1")
crossover(c3, "va")
HALF_C = HALF
tap("ntap1", -HALF_C, HALF_C, Y_TAP_C)
box("nwell", -HALF_C - 0.6, Y_TAP_C - 0.6, HALF_C + 0.6, Y_C + FINGER_C + 0.6)

# ---- row D: Cs on the inner end, then the compensation, CLS and output reset switches
Y_TAP_D = c3.top + 0.6
Y_D = Y_TAP_D + 1.5
tap("ptap1", -HALF_C, HALF_C, Y_TAP_D)
CS_U = 2.1                                  # Cs's MIM from here outward; its Metal5 reaches 0.6 further
CS_SIZE = DEV["XCsp"][1]
U_S1 = 4.2                                  # s1's spine, which also takes Cs's top plate
Y_CS = Y_D + 0.6
for side in (LEFT, RIGHT):
    x0 = side * CS_U if side > 0 else -CS_U - CS_SIZE
    place("cmim", {"w": CS_SIZE * 1e-6, "l": CS_SIZE * 1e-6}, x0, Y_CS)
    # bottom plate to the tap below: Metal5 tab down to a via stack on the tap's Metal1
    xv = side * 6.3
    box("m5", xv - 0.4, Y_TAP_D + 0.3, xv + 0.4, Y_CS)
    via(xv, Y_TAP_D + 0.5, "m1", "m5")
row_d = {}
Y_TOP_D = Y_CS + CS_SIZE + 3.2           # device tops level with Cs's island
for side in (LEFT, RIGHT):
    u = CS_U + CS_SIZE + 0.6 + 1.2
    items = []
    for role in ("Sc", "Rz", "Sh", "Rh", "Sro_n", "Se", "Sl", "Sb"):
        name = who(role, side)
        if DEV[name][0] == "rppd":
            device = Res(name, u + 0.2, Y_TOP_D - DEV[name][2] - 0.43, side)
            u = device.u1 + GAP
        else:
            device = Mos(name, u, Y_TOP_D - finger(name), side)
            u = device.u1 + GAP
        items.append(device)
    row_d[side] = items
    end_d = u
c4 = Channel("c4", Y_TOP_D + 0.6,
             ["phi1", "vcm", "glv", "clsb", "gl", "ge", "vout", "gh", "ch", "chz", "gc", "cc", "cz", "s1", "va"])
for side in (LEFT, RIGHT):
    for device in row_d[side]:
        if isinstance(device, Res):
            for (x, y), role, dx in ((device.foot, "a", -0.3), (device.head, "b", 0.3)):
                stub(c4, device.nets[role], x + dx * (1 if x > 0 else -1) * (1 if side > 0 else 1), y)
        else:
            device.pins(c4)
    # Cs top plate: TopMetal1 tongue up to a Metal5 island on s1's spine
    xt = side * U_S1
    yt = Y_CS + CS_SIZE
    box("tm1", xt - 0.9, yt - 1.0, xt + 0.9, yt + 2.5)
    box("m5", xt - 0.5, yt + 1.45, xt + 0.5, yt + 3.2)
    box("topvia1", xt - 0.21, yt + 1.58, xt + 0.21, yt + 2.0)
    via(xt, yt + 2.8, "m4", "m5")

# ---- caps: Cc, and the HOLDC Cc above it; their bottom plates (the half's vap or van) merge
Y_CC = c4.top + 3.5
CC_U = 2.1
CC_SIZE, CH_SIZE = DEV["XCcp"][1], DEV["XChp"][1]
Y_CH = Y_CC + CC_SIZE + 1.2
U_CZ = 9.6                  # Cc's top plate comes down here
U_CHZ = CC_U + CC_SIZE + 1.6   # the HOLDC plate comes down outside Cc
for side in (LEFT, RIGHT):
    for size, y, name in ((CC_SIZE, Y_CC, "Cc"), (CH_SIZE, Y_CH, "Ch")):
        x0 = side * CC_U if side > 0 else -CC_U - size
        place("cmim", {"w": size * 1e-6, "l": size * 1e-6}, x0, y)
    # the two bottom plates joined along their inner edge
    xi = side * (CC_U - 0.6)
    box("m5", xi, Y_CC + CC_SIZE, side * (CC_U + 3.0), Y_CH)
    # Cc top plate down to an island over channel 4
    xt = side * U_CZ
    box("tm1", xt - 0.9, Y_CC - 2.5, xt + 0.9, Y_CC + 1.0)
    box("m5", xt - 0.5, Y_CC - 3.2, xt + 0.5, Y_CC - 1.45)
    box("topvia1", xt - 0.21, Y_CC - 2.0, xt + 0.21, Y_CC - 1.58)
    via(xt, Y_CC - 2.8, "m4", "m5")
    spine(xt, ROLES[side]["cz"], [c4], extra=[Y_CC - 2.8])
    # HOLDC top plate: a tongue out of its outer edge, then down outside Cc
    xo = side * U_CHZ
    yc = Y_CH + 3.0
    box("tm1", side * (CC_U + CH_SIZE - 1.0), yc - 0.9, xo + side * 0.9, yc + 0.9)
    box("m5", xo - 0.5, yc - 0.5, xo + 0.5, yc + 0.5)
    box("topvia1", xo - 0.21, yc - 0.21, xo + 0.21, yc + 0.21)
    via(xo, yc, "m4", "m5")
    spine(xo, ROLES[side]["chz"], [c4], extra=[yc])

# ---- XMbd's resistor on the axis: foot on the tap under row D, head up between the caps
rbc = Res("XRbc", 0, Y_D + 0.5, 0)
box("m1", rbc.foot[0] - 0.2, Y_TAP_D + 0.5, rbc.foot[0] + 0.2, rbc.foot[1])
via(rbc.head[0], rbc.head[1], "m1", "m4")
spine(0.0, "rbc", [c2], extra=[rbc.head[1]])

# ---------------------------------------------------------------- spines
SPINES = [                 # u from the axis, role, channels; drawn in both halves
    (1.6, "vbcn", [c2, c3]),
    (U_S1, "s1", [c1, c2, c3, c4]),
    (11.0, "phi1", [c2, c4]),
    (12.2, "cmx", [c2, c3]),
    (13.4, "cmg", [c2, c3]),
    (14.6, "vcm", [c3, c4]),
    (15.8, "vout", [c3, c4]),
    (19.0, "vbn", [c1, c2]),
]
U_VA = 8.4
for side in (LEFT, RIGHT):
    for u, role, channels in SPINES:
        spine(side * u, ROLES[side].get(role, role), channels)
    spine(side * U_VA, ROLES[side]["va"], [c2, c3, c4], extra=[Y_CC - 0.3])
    via(side * U_VA, Y_CC - 0.3, "m4", "m5")
    # s1's spine also reaches Cs's island
    wire("m4", side * U_S1, c4.y["s1"], side * U_S1, Y_CS + CS_SIZE + 2.8, 0.3)

# vss: a Metal4 column each side joins the tap strips under rows A, B and D
for side in (LEFT, RIGHT):
    x = side * U_VSS
    for y in (Y_TAP_A + 0.5, Y_TAP_B + 0.5, Y_TAP_D + 0.5):
        via(x, y, "m1", "m4")
    wire("m4", x, Y_TAP_A + 0.5, x, Y_TAP_D + 0.5, 0.3)

draw_tracks()

# ---------------------------------------------------------------- ports
def port_on_track(channel, net, end):
    """Label a net on its Metal3 track, at the end nearest the edge on that side."""
    best = None
    for (name, n, y), xs in reach.items():
        if name == channel.name and n == net:
            x = min(xs) if end < 0 else max(xs)
            if best is None or (x < best[0] if end < 0 else x > best[0]):
                best = (x, y)
    label(net, "m3", *best)


for side in (LEFT, RIGHT):
    r = ROLES[side]
    port_on_track(c0, r["vxx"], side)
    port_on_track(c2, r["s1"], side)
    port_on_track(c4, r["va"], side)
    for role in ("vout", "clsb", "gc", "gh", "ge", "gl"):
        port_on_track(c4, r[role], side)
for net, channel in (("vcmfb", c3), ("vbn", c1), ("vbp", c3), ("vbcp", c3), ("vcm1ref", c2), ("vcm", c4),
                     ("phi1", c2), ("phi1b", c3), ("glv", c4)):
    port_on_track(channel, net, LEFT)
label("vss", "m1", 0.0, Y_TAP_B + 0.5)
label("vdda", "m1", 0.0, Y_TAP_C + 0.5)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/valset_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
print(f"layout: wrote {out}, {top.bbox().width() / UM:.1f} x {top.bbox().height() / UM:.1f} um")
