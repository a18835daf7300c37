"""The logic bench's edge cases are the model's, and current."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import seq_cases  # noqa: E402
from sequencer import SeqParams, edges  # noqa: E402


def test_committed_file_is_current():
    with open(seq_cases.OUT) as f:
        committed = f.read()
    assert committed == seq_cases.lines(), f"stale: run `{seq_cases.COMMAND}`"


def test_regenerated_file(tmp_path):
    out = tmp_path / "seq_edges.txt"
    seq_cases.main(["seq_cases.py", str(out)])
    assert out.read_text() == seq_cases.lines()


def test_cases_cover_the_rule():
    p = seq_cases.P
    assert (p.t_fire_ns, p.t_dly_ns, p.t_cq_ns) == (0.0, 0.0, 0.0)
    rows = [(cross, dcnt, holdc) for _, cross, dcnt, holdc, _ in seq_cases.CASES]
    assert {0, 1, 7} <= {dcnt for _, dcnt, _ in rows}
    assert any(edges(c, n, p, holdc=bool(h)).timeout for c, n, h in rows)
    assert any(h for _, _, h in rows)
    # crossings stand off every edge, so that the gates' order at an edge does not decide
    for cross, _, _ in rows:
        if cross is not None:
            assert 0 <= cross < 20.0  # inside PHI2 (22.4 ns), which the bench's conversion keeps
            k = round((cross - p.t_edge0_ns) / p.t_clk_ns)
            assert abs(cross - (p.t_edge0_ns + k * p.t_clk_ns)) >= seq_cases.NEAR - 1e-9


def test_a_row():
    line = seq_cases.lines().splitlines()
    row = next(x for x in line if x.startswith("1 3.9000 1 0 "))
    assert row.split()[:7] == ["1", "3.9000", "1", "0", "3.9000", "4.6875", "0"]
    assert edges(3.9, 1, SeqParams(t_fire_ns=0.0, t_dly_ns=0.0)).t_d_ns == 4.6875
