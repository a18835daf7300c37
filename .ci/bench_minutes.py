#!/usr/bin/env python3
"""Print the minutes each bench run took and the run's total core-minutes, from a sign-off run."""

import json
import os
import sys

LONGEST_RUN = 20.0
BUDGET = 200.0


def run_minutes(folder):
    """Every simulation run under folder (benches and planted faults): (bench, run, minutes).

    A run is one ngspice thread from its deck's writing to its log's last line; a command bench's
    run (the model, the flow, the logic) from its command line's writing to its log's last line.
    """
    found = []
    for path, _, files in sorted(os.walk(folder)):
        for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
            if start not in files or end not in files:
                continue
            minutes = (os.path.getmtime(os.path.join(path, end)) - os.path.getmtime(os.path.join(path, start))) / 60
            parts = os.path.relpath(path, folder).split(os.sep)
            bench = parts[-2] if len(parts) > 1 else parts[0]
            if parts[0] == "faults":
                bench = f"fault {parts[1]}: {bench}"
            found.append((bench, parts[-1], minutes))
            break
    return found


def main(report_path):
    if not os.path.isfile(report_path):
        print(f"no report at {report_path}")
        return 1
    report = json.load(open(report_path))
    print(f"verdict {report.get('verdict')}")
    for name, check in report.get("checks", {}).items():
        print(f"check {name}: {check.get('status')}, {check.get('seconds', 0) / 60:.1f} min")
    # each run, then each bench's sum
    runs = run_minutes(os.path.dirname(report_path))
    totals = {}
    for bench, run, minutes in runs:
        flag = f"  over {LONGEST_RUN:.0f} minutes" if minutes > LONGEST_RUN else ""
        print(f"bench {bench} {run}: {minutes:.1f} min{flag}")
        totals[bench] = totals.get(bench, 0.0) + minutes
    for bench, minutes in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"bench {bench}: {minutes:.1f} core-minutes")
    total = sum(totals.values())
    print(f"total {total:.1f} core-minutes (budget {BUDGET:.0f}), longest run "
          f"{max((m for _, _, m in runs), default=0):.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
