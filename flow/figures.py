"""Sequencer flow figures: violations and worst slack from the flow's own reports.

violations     = detailed-routing DRC markers + antenna-violating nets after routing
                 + KLayout DRC markers of the kit's deck (chip-level density rules aside)
setup_slack_ns = worst setup slack over every corner (and the flow's all-corner metric)
hold_slack_ns  = worst hold slack, likewise

Anything missing, unread or unconstrained raises FlowError: it is never a zero.
"""

import json
import math
import re
import xml.etree.ElementTree as ET
from pathlib import Path

CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
# OpenSTA writes about 1e30 for a check with no constrained path
UNCONSTRAINED = 1e29
# the kit deck's chip-level rules: global density and 800 x 800 um coverage windows
DENSITY = re.compile(r"\bdensity\b|coverage ratio", re.IGNORECASE)


class FlowError(Exception):
    """A figure that cannot be read."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text(errors="replace")


def read_metrics(text, name):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise FlowError(f"{name}: not JSON ({err})") from err
    if not isinstance(data, dict):
        raise FlowError(f"{name}: not a metrics object")
    return data


def metric(data, key, name, kind=float):
    if key not in data:
        raise FlowError(f"{name}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{name}: {key} is not a number: {value!r}")
    if kind is int:
        if value != int(value) or value < 0:
            raise FlowError(f"{name}: {key} is not a count: {value!r}")
        return int(value)
    if not math.isfinite(value):
        raise FlowError(f"{name}: {key} is not finite: {value!r}")
    return float(value)


def route_markers(text):
    """Markers in the detailed router's DRC report (empty when clean)."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError("route DRC report: text but no 'violation type:' marker")
    return count


def route_violations(rpt_text, metrics):
    """Routing DRC markers (report and metric, the larger) plus antenna-violating nets."""
    markers = route_markers(rpt_text)
    errors = metric(metrics, "detailedroute__route__drc_errors", "route metrics", int)
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", "route metrics", int)
    return max(markers, errors) + antenna


def klayout_violations(lyrdb_text):
    """(counted, density) markers of a KLayout report database."""
    try:
        root = ET.fromstring(lyrdb_text)
    except ET.ParseError as err:
        raise FlowError(f"KLayout DRC report: not XML ({err})") from err
    if root.tag != "report-database":
        raise FlowError(f"KLayout DRC report: root is {root.tag}, not report-database")
    cats = root.find("categories")
    items = root.find("items")
    if cats is None or items is None:
        raise FlowError("KLayout DRC report: no categories or items")
    described = {}
    for cat in cats.iter("category"):
        name = cat.findtext("name")
        if name:
            described[name.strip()] = cat.findtext("description") or ""
    if not described:
        raise FlowError("KLayout DRC report: no rule categories")
    counted = density = 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in described:
            raise FlowError(f"KLayout DRC report: marker of unknown rule {name!r}")
        if DENSITY.search(described[name]):
            density += 1
        else:
            counted += 1
    return counted, density


def corner_slacks(text, corners=CORNERS):
    """{(corner, 'setup'|'hold'): ns} from lines 'CORNER CHECK slack_ns VALUE'."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4 or fields[1] not in ("setup", "hold") or fields[2] != "slack_ns":
            raise FlowError(f"corner slack report, line {number}: unread: {line!r}")
        try:
            value = float(fields[3])
        except ValueError as err:
            raise FlowError(f"corner slack report, line {number}: {fields[3]!r}") from err
        found[(fields[0], fields[1])] = value
    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in found:
                raise FlowError(f"corner slack report: no {check} slack at {corner}")
    return found


def worst(values, name):
    """The least of slack values; each must be a constrained, finite number."""
    values = list(values)
    if not values:
        raise FlowError(f"{name}: no value")
    for value in values:
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise FlowError(f"{name}: unconstrained or not finite: {value}")
    return min(values)


def check_derate(sdc_text):
    """The final SDC holds the 5% derate, early and late."""
    for kind, value in DERATE.items():
        pattern = rf"^\s*set_timing_derate\s+-{kind}\s+([0-9.]+)\s*$"
        got = [float(v) for v in re.findall(pattern, sdc_text, re.MULTILINE)]
        if not got or any(abs(v - value) > 1e-6 for v in got):
            raise FlowError(f"final SDC: {kind} derate {got or 'missing'}, not {value}")


def collect(work, design="valset_seq", platform="ihp-sg13g2", variant="base"):
    """The three figures of a finished run under WORK_HOME = work, with notes."""
    work = Path(work)
    logs = work / "logs" / platform / design / variant
    reports = work / "reports" / platform / design / variant
    results = work / "results" / platform / design / variant

    check_derate(read_text(results / "6_final.sdc"))

    route = route_violations(read_text(reports / "5_route_drc.rpt"),
                             read_metrics(read_text(logs / "5_2_route.json"), "route metrics"))
    klayout, density = klayout_violations(read_text(reports / "6_drc.lyrdb"))

    final = read_metrics(read_text(logs / "6_report.json"), "final metrics")
    corners = corner_slacks(read_text(reports / "6_corner_slack.rpt"))
    setup = worst([metric(final, "finish__timing__setup__ws", "final metrics")]
                  + [v for (c, k), v in corners.items() if k == "setup"], "setup slack")
    hold = worst([metric(final, "finish__timing__hold__ws", "final metrics")]
                 + [v for (c, k), v in corners.items() if k == "hold"], "hold slack")

    figures = {"violations": route + klayout, "setup_slack_ns": setup, "hold_slack_ns": hold}
    notes = {"route": route, "klayout": klayout, "density_left_to_chip": density,
             "corners": corners}
    return figures, notes
