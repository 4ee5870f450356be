# ===========================================================================
# sololock/flow_report.py : routed lock detector's figures from flow reports
# ===========================================================================
"""Figures of the lock detector's flow, read from OpenROAD's reports.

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
RESULTS = os.path.join("sky130hd", "sololock_lockdet", "base")
STROBE = "tap_strobe_delay"
SAMPLER = "tap_sample"
CLOCK = "clk_ref8"
CLEARED = ("seen_high", "seen_low")

NUMBER = r"-?\d+(?:\.\d+)?"
PATH_LINE = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+(.*)$")
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")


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


def tap_path(text):
    """Slack and strobe latency of the one path into tap_sample/D.

    The capture clock must run from the clk_ref8 pin to tap_sample/CLK
    through the strobe's own cells only, never through a tree buffer.
    Returns a dict: slack, latency (from the pin to the flop's clock pin)
    and stages (the instances between them).
    """
    lines = text.splitlines()
    verdicts = [match for match in map(SLACK_LINE.match, lines) if match]
    if len(verdicts) != 1:
        raise FlowReportError(f"{len(verdicts)} slack lines in the tap path report, expected one")
    if not re.search(rf"^Endpoint: {SAMPLER}\S*\s*$", text, re.MULTILINE):
        raise FlowReportError(f"the tap path report does not end at {SAMPLER}")
    slack = checked_slack(verdicts[0].group(1), verdicts[0].group(2), "tap path")

    capture = [index for index, line in enumerate(lines) if re.search(rf"\bclock {CLOCK} \((rise|fall) edge\)\s*$", line)]
    if len(capture) != 1:
        raise FlowReportError(f"no single {CLOCK} edge in the tap path report")
    edge = pin_time = None
    stages = []
    for line in lines[capture[0]:]:
        match = PATH_LINE.match(line)
        if not match:
            continue
        time, description = float(match.group(2)), match.group(3).strip()
        if edge is None:
            edge = time
            continue
        pin = re.match(r"^[v^] (\S+) \((\S+)\)$", description)
        if not pin:
            continue
        name = pin.group(1)
        if name == CLOCK:
            pin_time = time
        elif re.match(rf"^{SAMPLER}[^/]*/CLK$", name):
            if pin_time is None:
                break
            return {"slack": slack, "latency": time - pin_time, "stages": stages}
        elif pin_time is not None:
            instance = name.rsplit("/", 1)[0]
            if not instance.startswith(STROBE):
                raise FlowReportError(f"{SAMPLER}'s clock passes {instance}, which is not the strobe's own cell")
            stages.append(instance)
    raise FlowReportError(f"no clock path from the {CLOCK} pin to {SAMPLER}/CLK in the tap path report")


def corner_figures(reports):
    """Figures of one corner from the folder that flow/timing.tcl wrote."""
    worst = read_text(os.path.join(reports, "worst.rpt"))
    setup = tap_path(read_text(os.path.join(reports, "tap_setup.rpt")))
    hold = tap_path(read_text(os.path.join(reports, "tap_hold.rpt")))
    if not setup["stages"] or setup["stages"] != hold["stages"]:
        raise FlowReportError(f"{reports}: the strobe's cells differ between the setup and hold paths")
    return {
        "setup": worst_slack(worst, "max"),
        "hold": worst_slack(worst, "min"),
        "pulse_width": pulse_width_slack(read_text(os.path.join(reports, "pulse_width.rpt"))),
        "tap_setup": setup["slack"],
        "tap_hold": hold["slack"],
        # the setup check takes the strobe early, the hold check late
        "strobe_early": setup["latency"],
        "strobe_late": hold["latency"],
    }


# ---------------------------------------------------------------------------
# the whole flow
# ---------------------------------------------------------------------------

def flow_figures(work):
    """Worst figures over both corners, as the bench prints them."""
    route = os.path.join(work, "reports", RESULTS)
    metrics = os.path.join(work, "logs", RESULTS, "5_2_route.json")
    violations = route_violations(read_text(metrics), read_text(os.path.join(route, "5_route_drc.rpt")))
    corners = {name: corner_figures(os.path.join(work, "timing", name)) for name in CORNERS}
    worst = lambda key: min(figures[key] for figures in corners.values())   # noqa: E731
    return {
        "route_violations": violations,
        "setup_slack_ns": worst("setup"),
        "hold_slack_ns": worst("hold"),
        "pulse_width_slack_ns": worst("pulse_width"),
        "tap_window_setup_ns": worst("tap_setup"),
        "tap_window_hold_ns": worst("tap_hold"),
        "tap_strobe_min_ns": min(figures["strobe_early"] for figures in corners.values()),
        "tap_strobe_max_ns": max(figures["strobe_late"] for figures in corners.values()),
    }


FIGURES = ("route_violations", "setup_slack_ns", "hold_slack_ns", "pulse_width_slack_ns",
           "tap_window_setup_ns", "tap_window_hold_ns", "tap_strobe_min_ns", "tap_strobe_max_ns")


def read_figures(text):
    """The figures that main printed, each exactly once and a number."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^(\w+) = ({NUMBER})$", line.strip())
        if not match:
            continue
        if match.group(1) in found:
            raise FlowReportError(f"{match.group(1)} printed twice")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FlowReportError(f"the flow printed no {', '.join(missing)}")
    return {name: found[name] for name in FIGURES}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m sololock.flow_report WORK", file=sys.stderr)
        return 2
    try:
        figures = flow_figures(argv[1])
    except FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
