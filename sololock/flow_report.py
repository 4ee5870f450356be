# ===========================================================================
# sololock/flow_report.py : routed logic blocks' figures from flow reports
# ===========================================================================
"""Figures of a logic block's flow (the lock detector's or the acquisition
logic's), read from OpenROAD's reports.

The flow leaves, under its work folder, the detailed router's metrics and
violation report and, for each timing corner, the reports that flow/timing.tcl
writes. Every reader raises FlowReportError rather than return a figure it
could not read, so the bench never prints a stale or made-up value.
"""

import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
DESIGNS = {"lockdet": "sololock_lockdet", "acq": "sololock_acq"}
CLEARED = ("seen_high", "seen_low")

NUMBER = r"-?\d+(?:\.\d+)?"


class FlowReportError(ValueError):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def checked_slack(value, verdict, where):
    """A slack whose sign agrees with OpenSTA's MET or VIOLATED."""
    slack = float(value)
    if not math.isfinite(slack) or (slack < 0) != (verdict == "VIOLATED"):
        raise FlowReportError(f"{where}: slack {value} does not agree with {verdict}")
    return slack


# ---------------------------------------------------------------------------
# routing
# ---------------------------------------------------------------------------

def route_violations(metrics_text, drc_text):
    """Violations left by the detailed router: DRC plus antenna nets.

    The metrics' DRC count must match the entries of the router's violation
    report, so a report that is cut short or stale is caught.
    """
    try:
        metrics = json.loads(metrics_text)
    except ValueError:
        raise FlowReportError("route metrics are not JSON") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowReportError(f"route metrics lack a count for {key}")
        counts[key] = value
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != counts["detailedroute__route__drc_errors"]:
        raise FlowReportError(f"route metrics give {counts['detailedroute__route__drc_errors']} "
                              f"DRC errors, the violation report lists {listed}")
    return sum(counts.values())


# ---------------------------------------------------------------------------
# timing at one corner
# ---------------------------------------------------------------------------

def worst_slack(text, side):
    """Worst slack of one side ("max" or "min") from report_worst_slack."""
    found = re.findall(rf"^worst slack {side} ({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"{len(found)} 'worst slack {side}' lines, expected one")
    return float(found[0])


def pulse_width_slack(text):
    """Least slack of report_check_types -min_pulse_width.

    The tap's clear pulses at the RESET_B of each flag in CLEARED must be
    among the checks: an exception from clk120 silently drops them.
    """
    rows = re.findall(rf"^(\S+) \((?:high|low)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)\s*$",
                      text, re.MULTILINE)
    if not rows:
        raise FlowReportError("no pulse-width check in the report")
    missing = [flag for flag in CLEARED
               if not any(re.match(rf"^{flag}[^/]*/RESET_B$", pin) for pin, *_ in rows)]
    if missing:
        raise FlowReportError(f"no pulse-width check of the tap's clear at {', '.join(missing)}")
    return min(checked_slack(slack, verdict, "pulse width") for _, _, _, slack, verdict in rows)


def corner_figures(reports, pulse_width=True):
    """Figures of one corner from the folder that flow/timing.tcl wrote;
    the tap's clear pulses only for the lock detector."""
    worst = read_text(os.path.join(reports, "worst.rpt"))
    figures = {"setup": worst_slack(worst, "max"), "hold": worst_slack(worst, "min")}
    if pulse_width:
        figures["pulse_width"] = pulse_width_slack(read_text(os.path.join(reports, "pulse_width.rpt")))
    return figures


# ---------------------------------------------------------------------------
# the whole flow
# ---------------------------------------------------------------------------

def flow_figures(work, block="lockdet"):
    """Worst figures over both corners, as the bench prints them."""
    if block not in DESIGNS:
        raise FlowReportError(f"unknown block {block}")
    results = os.path.join("sky130hd", DESIGNS[block], "base")
    route = os.path.join(work, "reports", results)
    metrics = os.path.join(work, "logs", results, "5_2_route.json")
    violations = route_violations(read_text(metrics), read_text(os.path.join(route, "5_route_drc.rpt")))
    lockdet = block == "lockdet"
    corners = {name: corner_figures(os.path.join(work, "timing", name), lockdet) for name in CORNERS}
    worst = lambda key: min(figures[key] for figures in corners.values())   # noqa: E731
    figures = {"route_violations": violations, "setup_slack_ns": worst("setup"), "hold_slack_ns": worst("hold")}
    if lockdet:
        figures["pulse_width_slack_ns"] = worst("pulse_width")
    return figures


FIGURES = ("route_violations", "setup_slack_ns", "hold_slack_ns", "pulse_width_slack_ns")
ACQ_FIGURES = ("route_violations", "setup_slack_ns", "hold_slack_ns")


def read_figures(text, names=FIGURES):
    """The figures that main printed, each exactly once and a number."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^(\w+) = ({NUMBER})$", line.strip())
        if not match:
            continue
        if match.group(1) in found:
            raise FlowReportError(f"{match.group(1)} printed twice")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowReportError(f"the flow printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m sololock.flow_report WORK [lockdet|acq]", file=sys.stderr)
        return 2
    try:
        figures = flow_figures(argv[1], *argv[2:])
    except FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
