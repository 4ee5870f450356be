#!/usr/bin/env python3
# ===========================================================================
# benches/lockdet_flow.py : logic blocks routed, slack at both corners
# ===========================================================================
"""Runs flow/run.sh in the bench's folder and prints its figures.

With no argument the block is the lock detector; with `acq` the
acquisition logic, which prints route_violations, setup_slack_ns and
hold_slack_ns only (its fb8 domain timed at 225 MHz).

Prints route_violations, setup_slack_ns and hold_slack_ns (worst of the slow
and fast corners, 5% derate) and pulse_width_slack_ns (the least, the tap's
clear pulses at the activity flags among them).
"""

import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sololock.flow_report import ACQ_FIGURES, FIGURES, FlowReportError, read_figures   # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
TOOLS = ("openroad", "yosys", "make")


def main():
    block = sys.argv[1] if sys.argv[1:] else "lockdet"
    if sys.argv[2:] or block not in ("lockdet", "acq"):
        print(f"lockdet_flow: unknown arguments {sys.argv[1:]}", file=sys.stderr)
        return 1
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isabs(flow_home) or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        missing.append("FLOW_HOME (the ORFS flow folder)")
    if missing:
        print(f"lockdet_flow: missing {', '.join(missing)}", file=sys.stderr)
        return 1

    work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build"), "flow")
    result = subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh"), work, block],
                            cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        print(f"lockdet_flow: flow/run.sh exited with {result.returncode}", file=sys.stderr)
        return 1
    try:
        figures = read_figures(result.stdout, ACQ_FIGURES if block == "acq" else FIGURES)
    except FlowReportError as error:
        print(f"lockdet_flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
