"""Phase sequencer timing: LS and D edges as rtl/valset_seq.sv makes them.

Times are in ns from PHI2 rising. The gated CLK320 rises for the k-th time (k = 1, 2, ...) at

    t_edge(k) = t_edge0 + (k - 1) * t_clk

LS   the detector's crossing sets LS through the gates, t_ls = t_cross + t_fire. With no crossing
     before the TMO-th edge, the count forces LS on that edge (timeout). HOLDC: LS on the
     HOLD_LS-th edge; the detector is off.
D    an edge counts for D only if LS was already high before it: the count flop samples LS on
     the edge, so the edge on which LS rises (the timeout's, HOLDC's, or one that coincides
     with a crossing) is not counted. With a the first counted edge:
       DCNT = 0   D = t_ls + t_dly (the kit delay cell, no clock)
       DCNT = n   D on edge min(a + n - 1, clamp_edge), the n-th counted edge, clamped
     and in every case never before t_ls + t_dly, since D is the delayed LS gated by the count.
     In the circuit a crossing inside the flop's setup and hold window may count either way;
     the logic bench keeps its crossings 0.05 ns off every edge.
COMP is D during PHI2; with HOLDC it is high throughout (t_d = 0).

Clamp: the count is W = 10 - TMO bits of thermometer code, filled with 5 - TMO ones on the first
edge and one more on each edge, so its top bit, which forces D, is set on edge W - (4 - TMO) = 6
for any TMO. With LS seen, the count jumps so that the top bit comes on the DCNT-th counted edge.
"""

import math
import numbers
from dataclasses import dataclass

DCNT_MAX = 7  # DCNT[2:0]


@dataclass
class SeqParams:
    t_clk_ns: float = 3.125  # CLK320 period
    t_edge0_ns: float = 1.5625  # first gated CLK320 rising edge after PHI2 rises
    tmo: int = 4  # RTL parameter TMO: timeout edge
    hold_ls: int = 3  # RTL parameter HOLD_LS: HOLDC's LS edge
    clamp_edge: int = 6  # top bit of the RTL's count: D by this edge
    t_fire_ns: float = 0.16  # zcd rise to LS, seq bench at tt: 0.158 ns (a fall adds an inverter)
    t_dly_ns: float = 0.4  # kit delay cell: LS to D at DCNT = 0
    t_cq_ns: float = 0.0  # gated edge to a counted LS or D through the flops; 0 as in the Verilog


@dataclass(frozen=True)
class Edges:
    t_ls_ns: float
    t_d_ns: float
    timeout: bool


def t_edge(k, p):
    """Time of the k-th gated CLK320 rising edge after PHI2 rises (k >= 1)."""
    return p.t_edge0_ns + (k - 1) * p.t_clk_ns


def first_edge_after(t, p):
    """Index of the first gated edge strictly later than t: one that LS was high before."""
    k = 1
    while t_edge(k, p) <= t:
        k += 1
    return k


def _time(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TypeError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be finite and >= 0, not {value!r}")
    return float(value)


def _check(p):
    for name in ("t_clk_ns", "t_edge0_ns", "t_fire_ns", "t_dly_ns", "t_cq_ns"):
        _time(name, getattr(p, name))
    if p.t_clk_ns <= 0:
        raise ValueError("t_clk_ns must be > 0")
    for name, lo, hi in (("tmo", 1, 4), ("hold_ls", 1, 4), ("clamp_edge", 1, 64)):
        value = getattr(p, name)
        whole = isinstance(value, numbers.Integral) and not isinstance(value, bool)
        if not whole or not lo <= value <= hi:
            raise ValueError(f"{name} must be an integer in {lo}..{hi}, not {value!r}")


def edges(t_cross_ns, dcnt, p, holdc=False):
    """LS and D edges of one conversion; t_cross_ns None: the detector never crosses."""
    _check(p)
    whole = isinstance(dcnt, numbers.Integral) and not isinstance(dcnt, bool)
    if not whole or not 0 <= dcnt <= DCNT_MAX:
        raise ValueError(f"dcnt must be an integer in 0..{DCNT_MAX}, not {dcnt!r}")
    if not isinstance(holdc, bool) and holdc not in (0, 1):
        raise ValueError(f"holdc must be a bool, not {holdc!r}")
    if t_cross_ns is not None:
        t_cross_ns = _time("t_cross_ns", t_cross_ns)

    # HOLDC: LS on a fixed edge, COMP high throughout
    if holdc:
        return Edges(t_edge(p.hold_ls, p) + p.t_cq_ns, 0.0, False)

    # LS: the crossing, or the count on the TMO-th edge, whichever comes first
    t_tmo = t_edge(p.tmo, p) + p.t_cq_ns
    if t_cross_ns is not None and t_cross_ns + p.t_fire_ns < t_tmo:
        t_ls, timeout = t_cross_ns + p.t_fire_ns, False
        a = first_edge_after(t_ls, p)
    else:
        t_ls, timeout = t_tmo, True
        a = p.tmo + 1  # the timeout's own edge is not counted

    # D: the delay cell at DCNT = 0, else the DCNT-th counted edge, clamped
    t_d = t_ls + p.t_dly_ns
    if dcnt >= 1:
        k = min(a + dcnt - 1, p.clamp_edge)
        t_d = max(t_d, t_edge(k, p) + p.t_cq_ns)
    return Edges(t_ls, t_d, timeout)
