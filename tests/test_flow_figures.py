import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "flow_figures.py"

specification = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow_figures)


def text(name):
    return (CASES / name).read_text()


def run(**reports):
    arguments = [sys.executable, SCRIPT]
    for option, name in reports.items():
        arguments += [f"--{option.replace('_', '-')}", CASES / name]
    return subprocess.run(arguments, capture_output=True, text=True, timeout=60)


# Route DRC report

def test_drc_entries_counted():
    assert flow_figures.route_drc_count(text("flow_drc_three.rpt")) == 3


def test_clean_drc_report_is_zero():
    assert flow_figures.route_drc_count(text("flow_drc_clean.rpt")) == 0


@pytest.mark.parametrize("case", ["flow_drc_garbled.rpt", "flow_drc_truncated.rpt"])
def test_bad_drc_report_fails(case):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_drc_count(text(case))


def test_last_router_pass_counts():
    assert flow_figures.route_log_count(text("flow_route.log")) == 3


def test_route_log_without_router_count_fails():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_log_count(text("flow_finish.rpt"))


# Antenna and electrical counts

def test_last_antenna_check_counts():
    assert flow_figures.antenna_count(text("flow_route.log")) == 1


def test_route_log_without_antenna_check_fails():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.antenna_count(text("flow_route_no_antenna.log"))


def test_electrical_counts_add_up():
    assert flow_figures.electrical_count(text("flow_finish.rpt")) == 3


def test_missing_capacitance_count_fails():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.electrical_count(text("flow_finish_no_cap.rpt"))


# Corner slack

def test_setup_worse_than_hold():
    assert flow_figures.worst_slacks(text("flow_slack_setup_worst.rpt")) == pytest.approx((0.35, 0.6358))
    assert flow_figures.corner_slack(text("flow_slack_setup_worst.rpt")) == pytest.approx(0.35)


def test_hold_worse_than_setup():
    assert flow_figures.worst_slacks(text("flow_slack_hold_worst.rpt")) == pytest.approx((19.7255, 0.1672))
    assert flow_figures.corner_slack(text("flow_slack_hold_worst.rpt")) == pytest.approx(0.1672)


def test_negative_slack_stays_negative():
    assert flow_figures.corner_slack(text("flow_slack_negative.rpt")) == pytest.approx(-0.042)


@pytest.mark.parametrize("case", ["flow_slack_no_hold.rpt", "flow_slack_garbled.rpt"])
def test_bad_slack_report_fails(case):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_slack(text(case))


def test_slack_against_its_delays():
    swapped = text("flow_slack_hold_worst.rpt").replace("0.3703    0.5375", "0.5375    0.3703")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_slack(swapped)


# Command line

REPORTS = dict(drc="flow_drc_three.rpt", route_log="flow_route.log", finish="flow_finish.rpt",
               slow="flow_slack_setup_worst.rpt", fast="flow_slack_negative.rpt")


def test_figures_printed():
    result = run(**REPORTS)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 7",
        "slack_slow_ns = 0.3500",
        "slack_fast_ns = -0.0420",
    ]


@pytest.mark.parametrize("report, case", [
    ("slow", "flow_missing.rpt"),
    ("drc", "flow_drc_clean.rpt"),
    ("fast", "flow_slack_garbled.rpt"),
    ("drc", "flow_drc_garbled.rpt"),
])
def test_bad_report_prints_no_figure(report, case):
    result = run(**{**REPORTS, report: case})
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr != ""
