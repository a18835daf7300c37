"""Tests of the layout rule measurements (LU.b and wide-line space)."""

import math
import os
import sys

import pytest

import klayout.db as db  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rules  # noqa: E402


def write(tmp_path, shapes, name="t.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [((1, 0), (x1, y1, x2, y2)), ((14, 0), (x1, y1, x2, y2))]


def test_tie_distance_known_answer(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1) + [((1, 0), (30, 0, 31, 1))])
    distance, count = rules.tie_distance(*rules.load(path))
    assert count == 1
    assert distance == pytest.approx(30.0, abs=0.01)


def test_tie_distance_takes_the_worst_in_both_orders(tmp_path):
    near, far = ((1, 0), (6, 0, 7, 1)), ((1, 0), (0, 12, 1, 13))
    for order in ((near, far), (far, near)):
        path = write(tmp_path, tie(0, 0, 1, 1) + list(order))
        distance, _ = rules.tie_distance(*rules.load(path))
        assert distance == pytest.approx(12.0, abs=0.01)


def test_nplus_in_a_well_is_not_counted(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1) + [((1, 0), (30, 0, 31, 1)), ((31, 0), (29, -1, 32, 2))])
    assert rules.tie_distance(*rules.load(path)) == (0.0, 0)


def test_no_tie_fails(tmp_path):
    path = write(tmp_path, [((1, 0), (0, 0, 1, 1))])
    assert rules.main([path]) == 1
    assert math.isinf(rules.tie_distance(*rules.load(path))[0])


def test_far_nplus_fails_and_near_passes(tmp_path):
    assert rules.main([write(tmp_path, tie(0, 0, 1, 1) + [((1, 0), (25, 0, 26, 1))], "far.gds")]) == 1
    assert rules.main([write(tmp_path, tie(0, 0, 1, 1) + [((1, 0), (15, 0, 16, 1))], "near.gds")]) == 0


@pytest.mark.parametrize("width, space, run, expected", [
    (0.5, 0.23, 5.0, True),    # wide Metal2 closer than 0.24
    (0.5, 0.25, 5.0, False),   # wide Metal2 at its space
    (0.3, 0.23, 5.0, False),   # narrow lines keep the ordinary space
    (0.5, 0.23, 0.8, False),   # a run under 1 um keeps the ordinary space
    (11.0, 0.5, 12.0, True),   # over 10 um wide and long: 0.6
])
def test_wide_space_metal2(tmp_path, width, space, run, expected):
    path = write(tmp_path, [((10, 0), (0, 0, run, width)), ((10, 0), (0, width + space, run, 2 * width + space))])
    found = rules.wide_space(*rules.load(path))
    assert bool(found) == expected
    if expected:
        assert found[0][3] == pytest.approx(space, abs=0.002)


def test_wide_space_metal1_rule_is_0p22(tmp_path):
    path = write(tmp_path, [((8, 0), (0, 0, 5, 0.5)), ((8, 0), (0, 0.73, 5, 1.23))])
    assert rules.wide_space(*rules.load(path)) == []
    path = write(tmp_path, [((8, 0), (0, 0, 5, 0.5)), ((8, 0), (0, 0.71, 5, 1.21))], "close.gds")
    assert len(rules.wide_space(*rules.load(path))) >= 1


def test_missing_and_garbled_input_fail(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert rules.main([str(garbled)]) == 2
