"""Known answers for the sequencer flow's figures (hand-typed report excerpts)."""

import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402
from figures import FlowError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def metrics(name):
    return figures.read_metrics(text(name), name)


# violations

def test_route_violations_known_answer():
    # two router markers (metric agrees) plus one antenna-violating net
    assert figures.route_violations(text("route_drc_two.rpt"), metrics("route_metrics.json")) == 3


def test_route_clean_report_is_zero():
    clean = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    assert figures.route_violations("", clean) == 0


def test_route_metric_larger_than_report_wins():
    more = {"detailedroute__route__drc_errors": 5, "detailedroute__antenna__violating__nets": 0}
    assert figures.route_violations(text("route_drc_two.rpt"), more) == 5


def test_route_report_without_markers_fails():
    with pytest.raises(FlowError):
        figures.route_markers("Number of violations = 2\n")


def test_route_metric_missing_fails():
    with pytest.raises(FlowError):
        figures.route_violations("", {"detailedroute__antenna__violating__nets": 0})


def test_klayout_counts_rules_and_sets_density_apart():
    # Act.b once, M2.b twice; the global density and 800 um window markers apart
    assert figures.klayout_violations(text("drc_mixed.lyrdb")) == (3, 2)


def test_klayout_truncated_report_fails():
    with pytest.raises(FlowError):
        figures.klayout_violations(text("drc_truncated.lyrdb"))


def test_klayout_unknown_rule_fails():
    garbled = text("drc_mixed.lyrdb").replace("<category>'M2.b'</category>",
                                               "<category>'M9.z'</category>", 1)
    with pytest.raises(FlowError):
        figures.klayout_violations(garbled)


# slack

def test_corner_slacks_known_answer():
    got = figures.corner_slacks(text("corner_slack.rpt"))
    assert got[("slow", "setup")] == pytest.approx(0.7983, abs=1e-9)
    assert got[("fast", "hold")] == pytest.approx(0.1205, abs=1e-9)
    assert figures.worst([v for (c, k), v in got.items() if k == "hold"], "hold") == \
        pytest.approx(0.1205, abs=1e-9)


def test_worst_picks_least_in_both_orders():
    assert figures.worst([0.41, -0.25], "setup") == pytest.approx(-0.25)
    assert figures.worst([-0.25, 0.41], "setup") == pytest.approx(-0.25)
    assert figures.worst([0.03, 0.22], "hold") == pytest.approx(0.03)
    assert figures.worst([0.22, 0.03], "hold") == pytest.approx(0.03)


def test_worst_corner_either_way():
    # slow worse for hold, fast worse (and negative) for setup
    got = figures.corner_slacks(text("corner_slack_fast_worse.rpt"))
    setup = figures.worst([v for (c, k), v in got.items() if k == "setup"], "setup")
    hold = figures.worst([v for (c, k), v in got.items() if k == "hold"], "hold")
    assert setup == pytest.approx(-0.25)
    assert hold == pytest.approx(0.03)


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        figures.corner_slacks(text("corner_slack_slow_only.rpt"))


def test_garbled_slack_line_fails():
    with pytest.raises(FlowError):
        figures.corner_slacks(text("corner_slack_garbled.rpt"))


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError):
        figures.worst([0.5, 1e30], "setup")


def test_derate_read_and_missing_derate_fails():
    figures.check_derate(text("final.sdc"))
    with pytest.raises(FlowError):
        figures.check_derate(text("final.sdc").replace("-late 1.0500", "-late 1.0000"))
    with pytest.raises(FlowError):
        figures.check_derate("create_clock -name CLK320 -period 3.1250\n")


# a whole run's folder

def run_tree(tmp_path, corner="corner_slack.rpt", drc="drc_mixed.lyrdb"):
    sub = Path("ihp-sg13g2") / "valset_seq" / "base"
    logs, reports, results = (tmp_path / d / sub for d in ("logs", "reports", "results"))
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / "route_metrics.json", logs / "5_2_route.json")
    shutil.copy(CASES / "final_metrics.json", logs / "6_report.json")
    shutil.copy(CASES / "route_drc_two.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / drc, reports / "6_drc.lyrdb")
    shutil.copy(CASES / corner, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "final.sdc", results / "6_final.sdc")
    return reports


def test_collect_known_answer(tmp_path):
    run_tree(tmp_path)
    figs, notes = figures.collect(tmp_path)
    # 2 router markers + 1 antenna net + 3 KLayout markers
    assert figs["violations"] == 6
    assert notes["density_left_to_chip"] == 2
    # setup: the slow corner's 0.7983 is below the all-corner metric's 0.798349;
    # hold: the metric's 0.120489 is below the fast corner's rounded 0.1205
    assert figs["setup_slack_ns"] == pytest.approx(0.7983, abs=1e-9)
    assert figs["hold_slack_ns"] == pytest.approx(0.120489, abs=1e-9)


def test_collect_missing_report_fails(tmp_path):
    reports = run_tree(tmp_path)
    (reports / "6_drc.lyrdb").unlink()
    with pytest.raises(FlowError):
        figures.collect(tmp_path)


def test_collect_empty_folder_fails(tmp_path):
    with pytest.raises(FlowError):
        figures.collect(tmp_path)
