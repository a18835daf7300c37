#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings and record every result in runs/crossings.md."""

import argparse
import concurrent.futures
import datetime
import re
import subprocess
import sys

CONFIG = "crossings/valset_crossings.toml"
CORNERS = ["ff_hot_lowv", "ff_hot_highv", "ss_cold_highv", "ss_bcs_hot", "ff_wcs_cold"]
BENCHES = ["zcd", "subadc", "seq", "loop", "noise", "settle"]
# benches that run at some crossings only: the residue row at the fast, hot crossings
SOME = {"residue_crossing": ["ff_hot_highv", "ff_hot_lowv"]}


def run(bench, corner):
    # each run in its own folder: signoff refuses two runs of a bench in one
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", f"build/crossings/{bench}_{corner}"]
    started = datetime.datetime.now()
    result = subprocess.run(command, capture_output=True, text=True)
    minutes = (datetime.datetime.now() - started).total_seconds() / 60
    lines = result.stdout.splitlines()
    figures = next((line.split(":", 1)[1].strip() for line in lines if line.startswith(f"{bench} {corner}:")), None)
    rows = [line for line in lines if line.startswith("row ")]
    if result.returncode != 0 or figures is None:
        tail = (result.stderr.strip().splitlines() or lines or ["no output"])[-1]
        return bench, corner, minutes, f"run failed: {tail}", rows, False
    missed = any(re.match(r"row \S+, missed", row) for row in rows)
    return bench, corner, minutes, figures, rows, not missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="runs/crossings.md")
    parser.add_argument("--benches", nargs="*", default=list(SOME) + BENCHES)
    args = parser.parse_args()

    # run every bench at each of its crossings, a fixed number at once
    jobs = [(bench, corner) for bench in args.benches for corner in SOME.get(bench, CORNERS)]
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for result in pool.map(lambda job: run(*job), jobs):
            bench, corner, minutes, figures, rows, ok = result
            print(f"crossings: {bench} at {corner}: {'ok' if ok else 'FAILED OR MISSED'} ({minutes:.1f} min)", flush=True)
            results.append(result)

    # record all of it, failures too
    today = datetime.date.today().isoformat()
    with open(args.out, "w") as out:
        out.write("# Crossings\n\n")
        out.write(f"Run on {today} by `make crossings` at {args.jobs} jobs (`signoff sim {CONFIG} BENCH --corner C` for each bench\n")
        out.write("and crossing), with the core extracted from its layout and the other blocks as schematics. The\n")
        out.write("corners are defined in the crossings configuration.\n")
        out.write("A bench's rows are judged by signoff against the locked limits; 'missed' and 'run failed' are\n")
        out.write("kept as they came. A block bench with no row reads 'ok' when it ran and printed its figures.\n\n")
        out.write("| Bench | Crossing | Minutes | State | Figures and rows |\n|---|---|---|---|---|\n")
        for bench, corner, minutes, figures, rows, ok in results:
            state = "ok" if ok else ("missed" if not figures.startswith("run failed") else "failed")
            detail = figures + ("; " + "; ".join(rows) if rows else "")
            out.write(f"| {bench} | {corner} | {minutes:.1f} | {state} | {detail} |\n")
    print(f"crossings: wrote {args.out}")
    return 0 if all(result[5] for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
