# ===========================================================================
# tests/test_flow_report.py : known-answer tests of the flow report reader
# ===========================================================================
import os
import shutil

import pytest

from sololock import flow_report
from sololock.flow_report import FlowReportError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# routing

def test_route_violations_add_drc_and_antenna():
    assert flow_report.route_violations(case("flow_route_metrics.json"), case("flow_route_drc.rpt")) == 3


def test_clean_route_has_no_violation():
    assert flow_report.route_violations(case("flow_route_clean.json"), "") == 0


@pytest.mark.parametrize("metrics, drc", [
    ("flow_route_metrics.json", "flow_route_clean.json"),   # report lists fewer than the metrics
    ("flow_route_clean.json", "flow_route_drc.rpt"),        # report lists more
    ("flow_route_no_antenna.json", "flow_route_clean.json"),
    ("flow_route_cut.json", "flow_route_clean.json"),
])
def test_route_reports_that_disagree_or_are_broken_fail(metrics, drc):
    with pytest.raises(FlowReportError):
        flow_report.route_violations(case(metrics), case(drc) if drc.endswith(".rpt") else "")


# worst slack and pulse width

def test_worst_slack_of_each_side():
    text = case("flow_worst.rpt")
    assert flow_report.worst_slack(text, "max") == pytest.approx(-0.2150)
    assert flow_report.worst_slack(text, "min") == pytest.approx(0.0480)


@pytest.mark.parametrize("name", ["flow_worst_no_min.rpt", "flow_worst_garbled.rpt"])
def test_missing_or_garbled_worst_slack_fails(name):
    with pytest.raises(FlowReportError):
        flow_report.worst_slack(case(name), "min")


@pytest.mark.parametrize("name", ["flow_pulse_width.rpt", "flow_pulse_width_reversed.rpt"])
def test_pulse_width_takes_the_least_slack_in_either_order(name):
    assert flow_report.pulse_width_slack(case(name)) == pytest.approx(-0.0500)


@pytest.mark.parametrize("name", ["flow_pulse_width_empty.rpt", "flow_pulse_width_no_clear.rpt"])
def test_empty_pulse_width_report_or_one_without_a_clear_fails(name):
    with pytest.raises(FlowReportError):
        flow_report.pulse_width_slack(case(name))


# both corners

def lay_out(work, worst_slow, worst_fast, pulse_slow="flow_pulse_width.rpt",
            pulse_fast="flow_pulse_width.rpt", design="sololock_lockdet"):
    results = os.path.join("sky130hd", design, "base")
    logs = os.path.join(work, "logs", results)
    reports = os.path.join(work, "reports", results)
    os.makedirs(logs)
    os.makedirs(reports)
    shutil.copy(os.path.join(CASES, "flow_route_clean.json"), os.path.join(logs, "5_2_route.json"))
    open(os.path.join(reports, "5_route_drc.rpt"), "w").close()
    for corner, worst, pulse in (("slow", worst_slow, pulse_slow), ("fast", worst_fast, pulse_fast)):
        folder = os.path.join(work, "timing", corner)
        os.makedirs(folder)
        shutil.copy(os.path.join(CASES, worst), os.path.join(folder, "worst.rpt"))
        shutil.copy(os.path.join(CASES, pulse), os.path.join(folder, "pulse_width.rpt"))


@pytest.mark.parametrize("order", [("flow_worst.rpt", "flow_worst_fast.rpt"), ("flow_worst_fast.rpt", "flow_worst.rpt")])
def test_flow_figures_take_the_worst_corner_in_either_order(tmp_path, order):
    lay_out(str(tmp_path), *order)
    figures = flow_report.flow_figures(str(tmp_path))
    assert figures == {"route_violations": 0, "setup_slack_ns": pytest.approx(-0.2150),
                       "hold_slack_ns": pytest.approx(0.0480), "pulse_width_slack_ns": pytest.approx(-0.0500)}


@pytest.mark.parametrize("order", [("flow_pulse_width.rpt", "flow_pulse_width_met.rpt"),
                                   ("flow_pulse_width_met.rpt", "flow_pulse_width.rpt")])
def test_pulse_width_takes_the_worst_corner_in_either_order(tmp_path, order):
    lay_out(str(tmp_path), "flow_worst.rpt", "flow_worst_fast.rpt", *order)
    assert flow_report.flow_figures(str(tmp_path))["pulse_width_slack_ns"] == pytest.approx(-0.0500)


def test_pulse_width_of_both_met_corners_is_the_least(tmp_path):
    lay_out(str(tmp_path), "flow_worst.rpt", "flow_worst_fast.rpt", "flow_pulse_width_met.rpt",
            "flow_pulse_width_met.rpt")
    assert flow_report.flow_figures(str(tmp_path))["pulse_width_slack_ns"] == pytest.approx(0.0600)


@pytest.mark.parametrize("order", [("flow_worst.rpt", "flow_worst_fast.rpt"), ("flow_worst_fast.rpt", "flow_worst.rpt")])
def test_acq_figures_worst_corner_without_the_tap(tmp_path, order):
    lay_out(str(tmp_path), *order, design="sololock_acq")
    for corner in ("slow", "fast"):
        os.remove(os.path.join(str(tmp_path), "timing", corner, "pulse_width.rpt"))
    figures = flow_report.flow_figures(str(tmp_path), "acq")
    assert figures == {"route_violations": 0, "setup_slack_ns": pytest.approx(-0.2150),
                       "hold_slack_ns": pytest.approx(0.0480)}


def test_acq_figures_need_the_acq_results(tmp_path):
    lay_out(str(tmp_path), "flow_worst.rpt", "flow_worst_fast.rpt")
    with pytest.raises(FlowReportError):
        flow_report.flow_figures(str(tmp_path), "acq")
    with pytest.raises(FlowReportError):
        flow_report.flow_figures(str(tmp_path), "nodesign")


def test_missing_corner_report_fails(tmp_path):
    lay_out(str(tmp_path), "flow_worst.rpt", "flow_worst_fast.rpt")
    os.remove(os.path.join(str(tmp_path), "timing", "fast", "pulse_width.rpt"))
    with pytest.raises(FlowReportError):
        flow_report.flow_figures(str(tmp_path))


def test_main_prints_no_figure_on_failure(tmp_path, capsys):
    assert flow_report.main(["flow_report", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


# the bench's reading of the script's output

PRINTED = """route_violations = 0
setup_slack_ns = -1.1388
hold_slack_ns = 0.0627
pulse_width_slack_ns = -0.1495
"""


def test_printed_figures_read_back():
    figures = flow_report.read_figures(PRINTED)
    assert list(figures) == list(flow_report.FIGURES)
    assert figures["setup_slack_ns"] == pytest.approx(-1.1388)
    assert figures["pulse_width_slack_ns"] == pytest.approx(-0.1495)


@pytest.mark.parametrize("text", [
    PRINTED.replace("hold_slack_ns = 0.0627\n", ""),
    PRINTED.replace("hold_slack_ns = 0.0627", "hold_slack_ns = nan"),
    PRINTED + "setup_slack_ns = 0.5\n",
    "",
])
def test_missing_garbled_or_repeated_figures_fail(text):
    with pytest.raises(FlowReportError):
        flow_report.read_figures(text)


def test_flow_figures_are_the_printed_set(tmp_path):
    lay_out(str(tmp_path), "flow_worst.rpt", "flow_worst_fast.rpt")
    assert list(flow_report.flow_figures(str(tmp_path))) == list(flow_report.FIGURES)
