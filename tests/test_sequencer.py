"""Known answers for the sequencer's LS and D edges."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
from sequencer import SeqParams, edges, t_edge  # noqa: E402

P = SeqParams()  # t_fire 0.16, t_dly 0.4
P0 = SeqParams(t_fire_ns=0.0, t_dly_ns=0.0)  # gates without delay, as in Icarus
E = {k: 1.5625 + (k - 1) * 3.125 for k in range(1, 8)}  # gated CLK320 edges


def near(a, b):
    return math.isclose(a, b, abs_tol=1e-9)


def test_edges_of_the_clock():
    assert [t_edge(k, P) for k in (1, 2, 4, 6)] == [1.5625, 4.6875, 10.9375, 17.1875]


@pytest.mark.parametrize(
    "cross, dcnt, ls, d",
    [
        (3.0, 0, 3.16, 3.56),  # DCNT 0: delay cell after LS
        (3.0, 1, 3.16, E[2]),  # next edge after LS
        (4.2, 1, 4.36, 4.76),  # edge comes before the delay cell: D waits for it
        (2.0, 2, 2.16, E[3]),  # second edge after LS
        (1.0, 3, 1.16, E[3]),
        (0.4, 4, 0.56, E[4]),
        (0.5, 5, 0.66, E[5]),
        (2.0, 5, 2.16, E[6]),  # would be edge 6 unclamped too
        (7.0, 4, 7.16, E[6]),  # edge 6 by count and by clamp
        (7.0, 3, 7.16, E[5]),
        (0.5, 6, 0.66, E[6]),
        (1.6, 6, 1.76, E[6]),  # edge 7: clamped
        (0.5, 7, 0.66, E[6]),  # edge 7: clamped
        (9.0, 7, 9.16, E[6]),  # edge 10: clamped
    ],
)
def test_crossing(cross, dcnt, ls, d):
    r = edges(cross, dcnt, P)
    assert near(r.t_ls_ns, ls) and near(r.t_d_ns, d) and not r.timeout


@pytest.mark.parametrize(
    "cross, dcnt, d",
    [
        (E[2] - 0.01, 1, E[2]),  # just before an edge: that edge counts
        (E[2] + 0.01, 1, E[3]),  # just after: the next one
        (E[2], 1, E[3]),  # coinciding: not counted
        (E[2] - 0.01, 2, E[3]),
        (E[2] + 0.01, 2, E[4]),
        (E[2], 3, E[5]),
    ],
)
def test_crossing_beside_an_edge(cross, dcnt, d):
    r = edges(cross, dcnt, P0)
    assert near(r.t_ls_ns, cross) and near(r.t_d_ns, d)


def test_fire_delay_moves_the_counted_edge():
    # 0.1 ns before edge 2, LS comes 0.06 ns after it once the gates' delay is added
    assert near(edges(E[2] - 0.1, 1, P0).t_d_ns, E[2])
    assert near(edges(E[2] - 0.1, 1, SeqParams(t_fire_ns=0.16, t_dly_ns=0.0)).t_d_ns, E[3])


@pytest.mark.parametrize("dcnt, d", [(0, E[4] + 0.4), (1, E[5]), (2, E[6]), (3, E[6]), (7, E[6])])
def test_timeout(dcnt, d):
    r = edges(None, dcnt, P)
    assert near(r.t_ls_ns, E[4]) and near(r.t_d_ns, d) and r.timeout


def test_crossing_beside_the_timeout():
    before = edges(E[4] - 0.17, 1, P)  # LS 0.01 ns before the 4th edge
    after = edges(E[4] - 0.15, 1, P)  # LS would come 0.01 ns after it
    # edge 4 counts, and the delay cell is the later of the two
    assert near(before.t_ls_ns, E[4] - 0.01) and near(before.t_d_ns, E[4] + 0.39)
    assert not before.timeout
    assert near(after.t_ls_ns, E[4]) and near(after.t_d_ns, E[5]) and after.timeout
    assert edges(30.0, 0, P).timeout


def test_timeout_parameter():
    r = edges(None, 1, SeqParams(tmo=2))
    assert near(r.t_ls_ns, E[2]) and near(r.t_d_ns, E[3]) and r.timeout


@pytest.mark.parametrize("cross", [None, 1.0, 9.0])
@pytest.mark.parametrize("dcnt", [0, 5])
def test_holdc(cross, dcnt):
    r = edges(cross, dcnt, P, holdc=True)
    assert near(r.t_ls_ns, E[3]) and r.t_d_ns == 0.0 and not r.timeout
    assert near(edges(cross, dcnt, SeqParams(hold_ls=2), holdc=True).t_ls_ns, E[2])


def rtl_count_edge(a, dcnt, tmo):
    """Edge on which the RTL's D term rises, the count copied bit for bit; LS high before edge a."""
    w = 10 - tmo
    cnt, ls_s = 0, False
    jump = sum(1 << i for i in range(2, w) if dcnt >= 2 and dcnt <= 11 - tmo - i)
    for k in range(1, 20):
        nxt = ((cnt << 1) | 1 | ((1 << (5 - tmo)) - 1)) & ((1 << w) - 1)
        if ls_s:
            nxt |= jump
        cnt, ls_s = nxt, ls_s or k >= a
        if (dcnt == 1 and ls_s) or cnt >> (w - 1):
            return k
    raise AssertionError("no D")


@pytest.mark.parametrize("tmo", [1, 2, 3, 4])
@pytest.mark.parametrize("dcnt", range(1, 8))
def test_closed_form_is_the_rtl_count(tmo, dcnt):
    p = SeqParams(tmo=tmo, t_fire_ns=0.0, t_dly_ns=0.0)
    for a in range(1, tmo + 2):
        cross = None if a == tmo + 1 else t_edge(a, p) - 1.0
        assert near(edges(cross, dcnt, p).t_d_ns, t_edge(rtl_count_edge(a, dcnt, tmo), p))


@pytest.mark.parametrize("dcnt", [-1, 8, 1.0, True, "3", None])
def test_bad_dcnt(dcnt):
    with pytest.raises((ValueError, TypeError)):
        edges(3.0, dcnt, P)


@pytest.mark.parametrize("cross", [-0.1, float("nan"), float("inf"), "3.0", True])
def test_bad_crossing(cross):
    with pytest.raises((ValueError, TypeError)):
        edges(cross, 1, P)


@pytest.mark.parametrize(
    "p",
    [
        SeqParams(tmo=0),
        SeqParams(tmo=5),
        SeqParams(hold_ls=0),
        SeqParams(clamp_edge=0),
        SeqParams(t_clk_ns=0.0),
        SeqParams(t_dly_ns=-0.4),
        SeqParams(t_fire_ns=float("nan")),
    ],
)
def test_bad_params(p):
    with pytest.raises((ValueError, TypeError)):
        edges(3.0, 1, p)


def test_bad_holdc():
    with pytest.raises(ValueError):
        edges(3.0, 1, P, holdc=2)
