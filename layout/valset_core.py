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
(spines) join a net's tracks in several channels. Where a half needs the other half's net (the pair's
drains, the cross-coupled gates), that net has its own track in that half, and one crossover at the
axis joins the halves, so both halves stay mirror images. The PHI1 reset switches between the halves
take no such track: each part's far stripe goes under its row, across the axis, to the other part
(reset_under), so the two outputs of a stage never run side by side up to a channel. The E and CLS
switches' stripes on the amplifier output join under row D and go straight onto the output's spine,
so the output has no track in channel 4 beside vout and the CLS plate.

Wiring measured by make netcaps (W6): each stage-1 and amplifier output at most 50 fF, the halves
within 2%.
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
    "XMt":   ("nmos", 80, 0.7, 16, dict(a="vss", g="vbn", b="tail")),
    "XM1a":  ("nmos", 40, 0.4, 8, dict(a="tail", g="vxp", b="s1n")),
    "XM1b":  ("nmos", 40, 0.4, 8, dict(a="tail", g="vxn", b="s1p")),
    "XMla":  ("pmos", 42.4, 0.5, 8, dict(a="vdda", g="vbp", b="pa")),
    "XMlb":  ("pmos", 42.4, 0.5, 8, dict(a="vdda", g="vbp", b="pb")),
    "XMka":  ("pmos", 20, 0.5, 2, dict(a="vdda", g="cmg", b="pa")),
    "XMkb":  ("pmos", 20, 0.5, 2, dict(a="vdda", g="cmg", b="pb")),
    "XMpca": ("pmos", 20, 0.2, 4, dict(a="pa", g="vbcp", b="s1n")),
    "XMpcb": ("pmos", 20, 0.2, 4, dict(a="pb", g="vbcp", b="s1p")),
    "XCsp":  ("cmim", 11.5, 11.5, 1, dict(plus="s1p", minus="vss")),
    "XCsn":  ("cmim", 11.5, 11.5, 1, dict(plus="s1n", minus="vss")),
    "XMxa":  ("nmos", 0.5, 0.5, 1, dict(a="vss", g="s1p", b="s1n")),
    "XMxb":  ("nmos", 0.5, 0.5, 1, dict(a="vss", g="s1n", b="s1p")),
    "XMct1": ("nmos", 2, 0.7, 1, dict(a="vss", g="vbn", b="ct1")),
    "XMct2": ("nmos", 2, 0.7, 1, dict(a="vss", g="vbn", b="ct2")),
    "XMs1":  ("nmos", 4, 0.3, 1, dict(a="ct1", g="s1p", b="cmx")),
    "XMr1":  ("nmos", 4, 0.3, 1, dict(a="ct1", g="vcm1ref", b="cmg")),
    "XMs2":  ("nmos", 4, 0.3, 1, dict(a="ct2", g="s1n", b="cmx")),
    "XMr2":  ("nmos", 4, 0.3, 1, dict(a="ct2", g="vcm1ref", b="cmg")),
    "XMdx":  ("pmos", 4, 0.5, 1, dict(a="vdda", g="cmx", b="cmx")),
    "XMdy":  ("pmos", 2.68, 0.5, 1, dict(a="vdda", g="cmg", b="cmg")),
    "XM2p":  ("nmos", 14, 0.7, 2, dict(a="vss", g="s1p", b="d2p")),
    "XM2n":  ("nmos", 14, 0.7, 2, dict(a="vss", g="s1n", b="d2n")),
    "XM4p":  ("nmos", 56, 0.3, 8, dict(a="d2p", g="vbcn", b="vap")),
    "XM4n":  ("nmos", 56, 0.3, 8, dict(a="d2n", g="vbcn", b="van")),
    "XM3p":  ("pmos", 72, 0.6, 6, dict(a="vdda", g="vcmfb", b="vap")),
    "XM3n":  ("pmos", 72, 0.6, 6, dict(a="vdda", g="vcmfb", b="van")),
    "XMbc":  ("pmos", 5.34, 0.5, 1, dict(a="vdda", g="vbp", b="vbcn")),
    "XMbd":  ("nmos", 2.28, 0.3, 1, dict(a="rbc", g="vbcn", b="vbcn")),
    "XRbc":  ("rppd", 0.5, 60, 1, dict(a="rbc", b="vss")),
    "XScp":  ("nmos", 20, 0.13, 2, dict(a="ccp", g="gcp", b="s1p")),
    "XRzp":  ("rppd", 1.0, 3.8, 1, dict(a="ccp", b="czp")),
    "XCcp":  ("cmim", 22.35, 22.35, 1, dict(plus="czp", minus="vap")),
    "XScn":  ("nmos", 20, 0.13, 2, dict(a="ccn", g="gcn", b="s1n")),
    "XRzn":  ("rppd", 1.0, 3.8, 1, dict(a="ccn", b="czn")),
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
        # "-" leaves a track empty, keeping the nets either side of it apart
        self.y = {role: base + 0.5 + TRACK * i for i, role in enumerate(roles) if role != "-"}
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


def crossover(channel, role, flip=1, jog=0.6, under=1.4):
    """Join a half's own net to the same net's track in the other half (the role's x track).

    One net jogs on Metal4 at x = -jog from one track to the other; the other net passes under it on
    Metal2 from x = -under to under. flip = -1 draws the mirror image, where the nets change places, so
    that successive crossovers give each net the same wiring.
    """
    y_own, y_oth = channel.y[role], channel.y[role + "x"]
    pnet, nnet = ROLES[LEFT][role], ROLES[RIGHT][role]
    m4net, m2net = (pnet, nnet) if flip > 0 else (nnet, pnet)
    xp, xn = -jog * flip, under * flip
    via(xp, y_own, "m3", "m4")
    via(xp, y_oth, "m3", "m4")
    wire("m4", xp, y_own, xp, y_oth, 0.3)
    reach[(channel.name, m4net, y_own)].append(xp)
    reach[(channel.name, m4net, y_oth)].append(xp)
    ym = y_own + (0.3 if y_oth > y_own else -0.3)
    via(-xn, y_oth, "m2", "m3")
    via(xn, y_own, "m2", "m3")
    wire("m2", -xn, y_oth, -xn, ym)
    wire("m2", -xn, ym, xn, ym)
    wire("m2", xn, ym, xn, y_own)
    reach[(channel.name, m2net, y_oth)].append(-xn)
    reach[(channel.name, m2net, y_own)].append(xn)


def reset_under(row, name, low):
    """Join each half's part of a PHI1 reset switch (between s1p and s1n, or vap and van) to the other
    half's part, under the row.

    Each part's near stripe (its own output) rises to its own track; its far stripe (the other
    half's output) goes down and across the axis to the other part's near stripe, so neither output
    has a track or a stub in the other half. The two joins cross: one runs on Metal2 (low), the other
    on Metal3 0.9 um higher; low alternates between the rows so that both outputs get the same wiring.
    """
    left, right = ([d for d in row[side] if d.name == name][0] for side in (LEFT, RIGHT))
    foot = left.y + 0.3
    y_high = left.y - 0.45
    y_low = y_high - 0.9
    # (far stripe, near stripe of the other part): left far (the n output) first
    joins = [(left.stripes[1], right.stripes[0]), (right.stripes[1], left.stripes[0])]
    if low == "m3":
        joins.reverse()
    for (x1, x2), y, metal in zip(joins, (y_low, y_high), ("m2", "m3")):
        for x in (x1, x2):
            via(x, foot, "m1", "m2")
            wire("m2", x, foot, x, y)
            if metal == "m3":
                via(x, y, "m2", "m3")
        wire(metal, x1, y, x2, y, 0.2 if metal == "m2" else 0.3)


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
    Stripes alternate between nets a (even) and b (odd). rail_to: extend the a stripes down on Metal1
    to the tap strip under the row; strap: the role whose stripes join a strap under the row.
    """

    def __init__(self, name, u, y, side, part=1, nets=None, gate="top", rail_to=None, local_gate=None,
                 strap=None):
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
        self.strap = strap
        self.rail_to = rail_to
        if rail_to is not None:
            for i, xs in enumerate(self.stripes):
                if i % 2 == 0:
                    box("m1", xs - 0.08, rail_to, xs + 0.08, y + 0.3)

    def pins(self, channel, skip=()):
        """Stub every stripe (at its top) and the gate to the channel above."""
        for i, xs in enumerate(self.stripes):
            role = "a" if i % 2 == 0 else "b"
            if role in skip or role == self.strap or (role == "a" and self.rail_to is not None):
                continue
            stub(channel, self.nets[role], xs, self.top - 0.3)
        if self.gx is not None and "g" not in skip and self.gate_side == "top":
            stub(channel, self.nets["g"], self.gx, self.gy)

    def bottom(self, role):
        """Metal1 points at the foot of a role's stripes, for a strap under the row."""
        return [(xs, self.y + 0.3) for i, xs in enumerate(self.stripes) if (i % 2 == 0) == (role == "a")]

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


def strap(points, y):
    """A local net joined under its devices: Metal2 down from each foot to a Metal2 strap at y."""
    for x, yp in points:
        via(x, yp, "m1", "m2")
        wire("m2", x, yp, x, y)
    xs = [x for x, _ in points]
    wire("m2", min(xs), y, max(xs), y)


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
FINGER_A = finger("XM1a", 4)
U_VSS = 33.6                    # the vss columns joining the tap strips, outside every row
HALF = U_VSS + 0.6              # half width of the tap strips and the well

# ---- row A: [tail | dummy | own oth oth own | dummy | own oth oth own | dummy | tail]
# Own units are the half's own-drain device (left: XM1b, drain s1p, gate vxn). Units 0 and 3 own,
# 1 and 2 the other device: each device's centroid is on the axis, and the halves mirror. The
# dummies (all terminals on the tail) match the pair's fingers.
DUMMY = dict(part=4, nets=dict(a="tail", g="tail", b="tail"), local_gate=1)
row_a = {0: [Mos("XM1a", 0, Y_A, 0, **DUMMY)]}
Y_TAP_A = Y_A - 1.6
for side in (LEFT, RIGHT):
    units = []
    u = row_a[0][0].u1 + 1.2
    for role in ["pair_own", "pair_oth", "pair_oth", "pair_own"]:
        device = Mos(who(role, side), u, Y_A, side, part=4, gate="bottom")
        units.append(device)
        u = device.u1 + GAP
    dummy = Mos("XM1a", u, Y_A, side, **DUMMY)
    u = dummy.u1 + GAP + 0.3
    tail_start = u
    tail = Mos("XMt", u, Y_A, side, part=2, rail_to=Y_TAP_A + 0.9)
    row_a[side] = units + [dummy, tail]
for side in (LEFT, RIGHT):
    x1, x2 = sorted((side * (tail_start - 0.4), side * HALF))
    tap("ptap1", x1, x2, Y_TAP_A)

# channel 0: the summing nodes alone, under the pair
c0 = Channel("c0", Y_A - 0.9 - 0.5 - TRACK * 3 - 0.2, ["vxx", "-", "vx"])
for side in (LEFT, RIGHT):
    for device in row_a[side][:4]:
        device.gate_down(c0)
crossover(c0, "vx", jog=0.2, under=1.0)

# channel 1: pair drains (own s1 low, the other half's higher), tail, vbn
c1 = Channel("c1", Y_A + FINGER_A + 0.6, ["tail", "s1", "-", "s1x", "vbn"])
for side in (0, LEFT, RIGHT):
    for device in row_a[side]:
        device.pins(c1)
crossover(c1, "s1", flip=1)

# ---- row B: reset switch halves, cross-coupled device, CM sense with its tails, second stage
Y_TAP_B = c1.top + 0.6
Y_B = Y_TAP_B + 1.5
tap("ptap1", -HALF, HALF, Y_TAP_B)
RAIL_B = Y_TAP_B + 0.9
FINGER_B = finger("XM4n")
TOP_B = Y_B + FINGER_B
row_b = {}
for side in (LEFT, RIGHT):
    sr1 = dict(part=2, nets=dict(a=ROLES[side]["s1"], b=ROLES[side]["s1x"]), strap="b")
    sr2 = dict(part=2, nets=dict(a=ROLES[side]["va"], b=ROLES[side]["vax"]), strap="b")
    row_b[side], end_b = pack([
        ("XSr1n", sr1), ("XSr2n", sr2), ("Mx", dict(rail_to=RAIL_B)), ("Ms", dict(strap="a")),
        ("Mr", dict(strap="a")), ("Mct", dict(rail_to=RAIL_B, strap="b")), ("M2", dict(rail_to=RAIL_B, strap="b")),
        ("M4", dict(strap="a")),
    ], 2.6, TOP_B, side)
# the cascode bias on the right end (one device, its resistor beyond the taps)
row_b[RIGHT].append(Mos("XMbd", end_b, TOP_B - finger("XMbd"), RIGHT))
c2 = Channel("c2", TOP_B + 0.6,
             ["phi1", "s1x", "-", "s1", "-", "va", "-", "vcm1ref", "cmx", "cmg", "vbn", "vbcn", "rbc"])
for side in (LEFT, RIGHT):
    devices = {d.name: d for d in row_b[side]}
    for device in row_b[side]:
        device.pins(c2)
    ms, mr, mct, m2, m4 = (devices[who(r, side)] for r in ("Ms", "Mr", "Mct", "M2", "M4"))
    strap(ms.bottom("a") + mr.bottom("a") + mct.bottom("b"), min(ms.y, mct.y) - 0.45)
    strap(m2.bottom("b") + m4.bottom("a"), Y_B - 0.45)
crossover(c2, "s1", flip=-1)
reset_under(row_b, "XSr1n", low="m3")
reset_under(row_b, "XSr2n", low="m2")

# ---- row C (PMOS, one well): reset halves, stage-1 cascode and loads, second-stage source
Y_TAP_C = c2.top + 0.9
Y_C = Y_TAP_C + 1.6
RAIL_C = Y_TAP_C + 0.9
FINGER_C = finger("XM3n")
TOP_C = Y_C + FINGER_C
row_c = {}
for side in (LEFT, RIGHT):
    sr1 = dict(part=2, nets=dict(a=ROLES[side]["s1"], b=ROLES[side]["s1x"]), strap="b")
    sr2 = dict(part=2, nets=dict(a=ROLES[side]["va"], b=ROLES[side]["vax"]), strap="b")
    row_c[side], end_c = pack([
        ("XSr1p", sr1), ("XSr2p", sr2), ("Mpc", dict(strap="a")), ("Ml", dict(rail_to=RAIL_C, strap="b")),
        ("Mk", dict(rail_to=RAIL_C, strap="b")), ("M3", dict(rail_to=RAIL_C)), ("Sro_p", {}),
    ], 2.6, TOP_C, side)
# the CM diodes on the left end, the cascode-bias source on the right
row_c[LEFT] += [Mos("XMdx", end_c, TOP_C - finger("XMdx"), LEFT, rail_to=RAIL_C)]
row_c[LEFT] += [Mos("XMdy", row_c[LEFT][-1].u1 + GAP, TOP_C - finger("XMdy"), LEFT, rail_to=RAIL_C)]
row_c[RIGHT] += [Mos("XMbc", end_c, TOP_C - finger("XMbc"), RIGHT, rail_to=RAIL_C)]
c3 = Channel("c3", TOP_C + 0.6,
             ["phi1b", "s1", "-", "va", "-", "vbcp", "vbp", "cmx", "cmg", "vcm", "vcmfb", "vout",
              "vbcn"])
for side in (LEFT, RIGHT):
    devices = {d.name: d for d in row_c[side]}
    for device in row_c[side]:
        device.pins(c3)
    mpc, ml, mk = (devices[who(r, side)] for r in ("Mpc", "Ml", "Mk"))
    strap(mpc.bottom("a") + ml.bottom("b") + mk.bottom("b"), min(mpc.y, ml.y, mk.y) - 0.45)
reset_under(row_c, "XSr1p", low="m2")
reset_under(row_c, "XSr2p", low="m3")
tap("ntap1", -HALF, HALF, Y_TAP_C)
box("nwell", -HALF - 0.6, Y_TAP_C - 0.6, HALF + 0.6, TOP_C + 0.6)

# ---- row D: compensation switches and nulling resistors, CLS switches, Cs, output reset
Y_TAP_D = c3.top + 0.6
Y_D = Y_TAP_D + 1.5
tap("ptap1", -HALF, HALF, Y_TAP_D)
CS_SIZE = DEV["XCsp"][1]
U_VA = 15.6                             # the amplifier output's spine, from channel 2 up to Cc
Y_CS = Y_D + 0.6
TOP_D = Y_CS + CS_SIZE + 3.2            # device tops level with Cs's island
row_d = {}
cs_u = {}
for side in (LEFT, RIGHT):
    u, items = 2.6, []
    for role in ("Sc", "Rz", "Sh", "Rh", "Se", "Sl", "Cs", "Sb", "Sro_n"):
        name = who(role, side)
        if role == "Cs":
            cs_u[side] = u + 0.6
            u = u + 0.6 + CS_SIZE + 0.6 + GAP
            continue
        if DEV[name][0] == "rppd":
            device = Res(name, u + 0.2, TOP_D - DEV[name][2] - 0.43, side)
            u = device.u1 + GAP
        else:
            # the compensation switches' stripes on the Cc side, and the E and CLS switches' stripes
            # on the amplifier output, join a strap under the row instead of the channel
            strapped = "a" if role in ("Sc", "Sh") else "b" if role in ("Se", "Sl") else None
            device = Mos(name, u, TOP_D - finger(name), side, strap=strapped)
            u = device.u1 + GAP
        items.append(device)
    row_d[side] = items
c4 = Channel("c4", TOP_D + 0.6,
             ["gc", "gh", "s1", "-", "cz", "chz", "-", "ge", "gl", "clsb", "glv", "vout", "vcm", "phi1"])
for side in (LEFT, RIGHT):
    devices = {d.name: d for d in row_d[side]}
    for device in row_d[side]:
        if isinstance(device, Res):
            x, y = device.head
            stub(c4, device.nets["b"], x + 0.3 * side, y)
        else:
            device.pins(c4)
    sc, rz, sh, rh = (devices[who(r, side)] for r in ("Sc", "Rz", "Sh", "Rh"))
    foot = lambda r: [(r.foot[0] - 0.3 * side, r.foot[1])]
    strap(sc.bottom("a") + foot(rz), min(sc.y, rz.foot[1] - 0.3) - 0.45)
    strap(sh.bottom("a") + foot(rh), min(sh.y, rh.foot[1] - 0.3) - 0.45)
    # the amplifier output of the E and CLS switches: a strap under them out to the output's spine,
    # so the output has no track in channel 4 and no stub beside vout's and clsb's
    se, sl = (devices[who(r, side)] for r in ("Se", "Sl"))
    y_va = min(se.y, sl.y) - 0.45
    strap(se.bottom("b") + sl.bottom("b"), y_va)
    wire("m2", sl.stripes[1], y_va, side * U_VA, y_va)
    via(side * U_VA, y_va, "m2", "m4")
    # Cs: bottom plate down to the tap, top plate up to an island joined to channel 4's s1
    x0 = side * cs_u[side] if side > 0 else -cs_u[side] - CS_SIZE
    place("cmim", {"w": CS_SIZE * 1e-6, "l": CS_SIZE * 1e-6}, x0, Y_CS)
    xv = side * (cs_u[side] + CS_SIZE / 2)
    box("m5", xv - 0.4, Y_TAP_D + 0.3, xv + 0.4, Y_CS)
    via(xv, Y_TAP_D + 0.5, "m1", "m5")
    xt, yt = side * (cs_u[side] + 1.0), Y_CS + CS_SIZE
    box("tm1", xt - 0.9, yt - 1.0, xt + 0.9, yt + 2.5)
    box("m5", xt - 0.5, yt + 1.45, xt + 0.5, yt + 3.2)
    box("topvia1", xt - 0.21, yt + 1.58, xt + 0.21, yt + 2.0)
    via(xt, yt + 2.8, "m4", "m5")
    spine(xt, ROLES[side]["s1"], [c4], extra=[yt + 2.8])

# ---- caps: Cc, and the HOLDC Cc above it; their bottom plates (the half's vap or van) merge
Y_CC = c4.top + 3.5
CC_U = 2.1
CC_SIZE, CH_SIZE = DEV["XCcp"][1], DEV["XChp"][1]
Y_CH = Y_CC + CC_SIZE + 1.2
U_CHZ = CC_U + CC_SIZE + 8.0   # the HOLDC plate comes down outside Cc, clear of its bottom plate (vap)
cz_u = {}
for side in (LEFT, RIGHT):
    for size, y in ((CC_SIZE, Y_CC), (CH_SIZE, Y_CH)):
        x0 = side * CC_U if side > 0 else -CC_U - size
        place("cmim", {"w": size * 1e-6, "l": size * 1e-6}, x0, y)
    # the two bottom plates joined along their inner edge
    box("m5", side * (CC_U - 0.6), Y_CC + CC_SIZE, side * (CC_U + 3.0), Y_CH)
    # Cc top plate down to an island over channel 4, above its nulling resistor
    rz = [d for d in row_d[side] if d.name == who("Rz", side)][0]
    xt = rz.head[0] + 0.3 * side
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

# ---- XMbd's resistor, upright beyond the right end: foot (rbc) level with row B, head on vss
rbc = Res("XRbc", HALF + 1.4, Y_B, RIGHT)
stub(c2, "rbc", rbc.foot[0], rbc.foot[1])
via(rbc.head[0], rbc.head[1], "m1", "m4")
wire("m4", U_VSS, rbc.head[1], rbc.head[0], rbc.head[1], 0.3)

# ---------------------------------------------------------------- spines
# Metal4 columns joining a net's tracks in several channels, in both halves (u from the axis)
SPINES = [
    (2.2, "phi1", [c2, c4]),
    (7.5, "s1", [c1, c2, c3, c4]),
    (13.5, "vbn", [c1, c2]),
    (28.4, "vout", [c3, c4]),
    (29.6, "vcm", [c3, c4]),
]
for side in (LEFT, RIGHT):
    for u, role, channels in SPINES:
        spine(side * u, ROLES[side].get(role, role), channels)
    # the amplifier output up to its Cc and HOLDC plates
    spine(side * U_VA, ROLES[side]["va"], [c2, c3], extra=[Y_CC - 0.3])
    via(side * U_VA, Y_CC - 0.3, "m4", "m5")
# CM diodes on the left end, the cascode-bias pair on the right end
spine(-28.9, "cmx", [c2, c3])
spine(-30.1, "cmg", [c2, c3])
spine(30.5, "vbcn", [c2, c3])

# vss: a Metal4 column each side joins the tap strips under rows A, B and D; the right one also
# takes the head of XMbd's resistor
for side in (LEFT, RIGHT):
    x = side * U_VSS
    for y in (Y_TAP_A + 0.5, Y_TAP_B + 0.5, Y_TAP_D + 0.5):
        via(x, y, "m1", "m4")
    wire("m4", x, Y_TAP_A + 0.5, x, Y_TAP_D + 0.5 if side < 0 else rbc.head[1], 0.3)

# ---------------------------------------------------------------- ports
# Each port on its metal at the block's edge nearest its devices: the summing nodes at the bottom
# (under the pair), each half's outputs and switch gates at its outer edge, the amplifier outputs on
# their Cc plates at the top. Shared lines reach both outer edges; their label is on the left.
EDGE = HALF + 0.4


def track_end(channel, net, side):
    """The y and outer end of a net's track segment in a channel, on one side."""
    best = None
    for (name, n, y), xs in reach.items():
        if name == channel.name and n == net:
            x = min(xs) if side < 0 else max(xs)
            if best is None or side * x > side * best[0]:
                best = (x, y)
    if best is None:
        raise KeyError(f"{net} has no track in {channel.name}")
    return best


def to_edge(channel, net, side):
    x, y = track_end(channel, net, side)
    reach[(channel.name, net, y)].append(side * EDGE)
    return side * EDGE, y


for side in (LEFT, RIGHT):
    r = ROLES[side]
    label(r["vxx"], "m3", *track_end(c0, r["vxx"], side))
    label(r["s1"], "m3", *track_end(c4, r["s1"], side))
    for role in ("vout", "clsb", "gc", "gh", "ge", "gl"):
        label(r[role], "m3", *to_edge(c4, r[role], side))
    label(r["va"], "m5", side * (CC_U + CH_SIZE / 2), Y_CH + CH_SIZE + 0.4)
for net, channel in (("vbn", c1), ("vcm1ref", c2), ("phi1", c2), ("vcmfb", c3), ("vbp", c3), ("vbcp", c3),
                     ("phi1b", c3), ("vcm", c4), ("glv", c4)):
    to_edge(channel, net, RIGHT)
    label(net, "m3", *to_edge(channel, net, LEFT))
label("vss", "m1", -HALF + 0.5, Y_TAP_B + 0.5)
label("vdda", "m1", -HALF + 0.5, Y_TAP_C + 0.5)

draw_tracks()

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/valset_core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
print(f"layout: wrote {out}, {top.bbox().width() / UM:.1f} x {top.bbox().height() / UM:.1f} um")
