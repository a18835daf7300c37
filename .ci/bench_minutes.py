#!/usr/bin/env python3
"""Print the minutes each bench run took, from the run folders of a sign-off run."""

import json
import os
import sys


def main(report_path):
    if not os.path.isfile(report_path):
        print(f"no report at {report_path}")
        return 1
    report = json.load(open(report_path))
    print(f"verdict {report.get('verdict')}")
    for name, check in report.get("checks", {}).items():
        print(f"check {name}: {check.get('status')}, {check.get('seconds', 0) / 60:.1f} min")
    spec = os.path.join(os.path.dirname(report_path), "spec")
    if not os.path.isdir(spec):
        return 0
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for run in sorted(os.listdir(folder)):
            deck = os.path.join(folder, run, "run.sp")
            log = os.path.join(folder, run, "run.log")
            if os.path.isfile(deck) and os.path.isfile(log):
                minutes = (os.path.getmtime(log) - os.path.getmtime(deck)) / 60
                print(f"bench {bench} {run}: {minutes:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
