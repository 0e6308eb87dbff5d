"""Tests of the reader of the stock flow's slack and violation reports."""

import json
import shutil
from pathlib import Path

import pytest

from vitrogain.flowreport import (FlowReportError, check_derate, flow_figures, main, path_slacks,
                                  routed_violations, sections, worst_path, worst_slacks)

CASES = Path(__file__).parent / "cases" / "flowreport"
SETUP = "finish report_checks -path_delay max"
HOLD = "finish report_checks -path_delay min"


@pytest.fixture
def run(tmp_path):
    """A writable copy of the case run, with reports, logs and results in one folder."""
    for case in CASES.iterdir():
        shutil.copy(case, tmp_path / case.name)
    return tmp_path


def figures(folder):
    return flow_figures(folder, folder, folder, 0.05)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def metrics():
    return json.loads((CASES / "6_report.json").read_text())


# KNOWN ANSWER
# The case run has setup paths of 18.90 ns (fast) and 13.81 ns (slow), hold
# paths of 0.31 ns (slow) and 0.09 ns (fast), and two routed markers.

def test_known_answer():
    result = figures(CASES)
    assert result["setup_slack_ns"] == pytest.approx(13.8128, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.0925799, abs=1e-9)
    assert result["violations"] == 2
    assert (result["setup_corner"], result["hold_corner"]) == ("slow", "fast")


def test_sections_keep_their_paths_apart():
    found = sections((CASES / "6_finish.rpt").read_text())
    assert path_slacks(found[SETUP], SETUP) == [("fast", 18.90), ("slow", 13.81)]
    assert path_slacks(found[HOLD], HOLD) == [("slow", 0.31), ("fast", 0.09)]
    assert worst_path(found["finish report_checks -path_delay max reg to reg"]) == ("slow", 14.38)


# WORST OF TWO, IN BOTH ORDERS

def reversed_paths(body):
    head, *blocks = body.split("Startpoint:")
    return head + "".join("Startpoint:" + block for block in reversed(blocks))


@pytest.mark.parametrize("title, expected", [(SETUP, ("slow", 13.81)), (HOLD, ("fast", 0.09))])
def test_worst_path_in_both_orders(title, expected):
    body = sections((CASES / "6_finish.rpt").read_text())[title]
    assert worst_path(body, title) == expected
    assert worst_path(reversed_paths(body), title) == expected


def test_worst_corner_follows_the_slack(run):
    edit(run / "6_finish.rpt", "18.90   slack (MET)", "12.50   slack (MET)")
    edit(run / "6_report.json", "13.8128", "12.5031")
    result = figures(run)
    assert result["setup_slack_ns"] == pytest.approx(12.5031)
    assert result["setup_corner"] == "fast"


# SIGN AND SCALE

def test_negative_slack_keeps_its_sign(run):
    edit(run / "6_finish.rpt", "0.09   slack (MET)", "-0.09   slack (VIOLATED)")
    edit(run / "6_report.json", "0.0925799", "-0.0925799")
    assert figures(run)["hold_slack_ns"] == pytest.approx(-0.0925799)


@pytest.mark.parametrize("key, value", [("finish__timing__setup__ws", 27.6256),
                                        ("finish__timing__setup__ws", -13.8128),
                                        ("finish__timing__hold__ws", 0.185)])
def test_metric_against_report_disagreement(key, value):
    found = metrics()
    found[key] = value
    with pytest.raises(FlowReportError, match="against"):
        worst_slacks((CASES / "6_finish.rpt").read_text(), found)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("name", ["6_finish.rpt", "6_report.json", "6_final.sdc", "5_route_drc.rpt", "5_2_route.log"])
def test_missing_file_fails(run, name):
    (run / name).unlink()
    with pytest.raises(FlowReportError, match="cannot read"):
        figures(run)


@pytest.mark.parametrize("old, new, message", [
    ("13.81   slack (MET)", "13.8l   slack (MET)", "not a number"),
    ("13.81   slack (MET)", "", "one corner and one slack"),
    ("Corner: slow\n\nFanout", "Corner: typical\n\nFanout", "neither"),
    ("Corner: fast\n\nFanout", "\nFanout", "one corner and one slack"),
    ("Corner: fast\nGroup", "Group", "fast was not loaded"),
    ("finish report_checks -path_delay min\n", "finish report_checks min\n", "no section"),
    ("finish report_power", "finish power", "no report_power"),
])
def test_garbled_report_fails(run, old, new, message):
    edit(run / "6_finish.rpt", old, new)
    with pytest.raises(FlowReportError, match=message):
        figures(run)


def test_section_without_paths_fails():
    with pytest.raises(FlowReportError, match="no timing path"):
        path_slacks("No paths found.\n", SETUP)


@pytest.mark.parametrize("text, message", [("", "Expecting value"), ("[1, 2]", "not a table"),
                                           ('{"finish__timing__setup__ws": 13.8128}', "hold__ws missing"),
                                           ('{"finish__timing__setup__ws": "13.8", '
                                            '"finish__timing__hold__ws": 0.09}', "setup__ws missing")])
def test_garbled_metrics_fail(run, text, message):
    (run / "6_report.json").write_text(text)
    with pytest.raises(FlowReportError, match=message):
        figures(run)


# DERATE

def test_derate_present():
    check_derate((CASES / "6_final.sdc").read_text(), 0.05)


@pytest.mark.parametrize("old, new", [("-early 0.9500", "-early 0.9000"), ("set_timing_derate -late 1.0500\n", "")])
def test_derate_changed_or_dropped_fails(run, old, new):
    edit(run / "6_final.sdc", old, new)
    with pytest.raises(FlowReportError, match="derate"):
        figures(run)


# ROUTED VIOLATIONS

def test_clean_route():
    assert routed_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_report_and_log_disagree():
    log = "[INFO DRT-0199]   Number of violations = 2.\n[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(FlowReportError, match="ends with 0"):
        routed_violations((CASES / "5_route_drc.rpt").read_text(), log)


def test_log_without_count_fails():
    with pytest.raises(FlowReportError, match="no violation count"):
        routed_violations("", "[INFO DRT-0198] Complete detail routing.\n")


# COMMAND

def test_main_prints_figures(capsys):
    folder = str(CASES)
    assert main(["--reports", folder, "--logs", folder, "--results", folder, "--derate", "0.05"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["setup_slack_ns = 13.8128", "hold_slack_ns = 0.0925799", "violations = 2"]


def test_main_fails_on_missing_run(tmp_path, capsys):
    folder = str(tmp_path)
    assert main(["--reports", folder, "--logs", folder, "--results", folder, "--derate", "0.05"]) == 1
    assert "=" not in capsys.readouterr().out
