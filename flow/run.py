#!/usr/bin/env python3
"""Sequencer flow: the kit's stock OpenROAD flow on valset_seq, then its three figures.

Runs `make finish drc` in $FLOW_HOME with WORK_HOME under build/flow/ (nothing is written
under $FLOW_HOME), on two OpenROAD threads, and prints

    violations = N
    setup_slack_ns = X
    hold_slack_ns = Y

It exits non-zero when the flow fails, runs out of time or a figure cannot be read.
"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
THREADS = 2
TIMEOUT_S = 540  # under the bench's 10 minutes


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("ERROR: FLOW_HOME does not point at the flow", file=sys.stderr)
        return 2

    # fresh run: no earlier result may stand in for this one
    WORK.mkdir(parents=True, exist_ok=True)
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / sub, ignore_errors=True)

    cmd = ["make", "-C", flow_home,
           f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
           f"WORK_HOME={WORK}", "FLOW_VARIANT=base", f"NUM_CORES={THREADS}",
           "finish", "drc"]
    log_path = WORK / "make.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        try:
            proc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=TIMEOUT_S, check=False)
        except subprocess.TimeoutExpired:
            print(f"ERROR: flow timed out after {TIMEOUT_S} s; log {log_path}", file=sys.stderr)
            return 1
    minutes = (time.monotonic() - start) / 60
    if proc.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"ERROR: flow failed (exit {proc.returncode}); log {log_path}", file=sys.stderr)
        return 1

    try:
        figs, notes = figures.collect(WORK)
    except figures.FlowError as err:
        print(f"ERROR: {err}", file=sys.stderr)
        return 1

    corners = ", ".join(f"{c} {k} {v:.4f}" for (c, k), v in sorted(notes["corners"].items()))
    print(f"flow: {minutes:.1f} min on {THREADS} threads; routing {notes['route']}, "
          f"KLayout {notes['klayout']} violations; {notes['density_left_to_chip']} "
          f"chip-level density markers left to the chip; slack ns: {corners}",
          file=sys.stderr)
    print(f"violations = {figs['violations']}")
    print(f"setup_slack_ns = {figs['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figs['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
