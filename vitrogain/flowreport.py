"""Worst slack and routed violations from a run of the stock OpenROAD flow."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SECTIONS = {"setup": "finish report_checks -path_delay max", "hold": "finish report_checks -path_delay min"}
METRICS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
AGREEMENT_NS = 0.006  # the report prints two decimals

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER_LINE = re.compile(r"^Corner:\s*(\S+)\s*$")
VIOLATION_COUNT = re.compile(r"Number of violations = (\d+)\.")


class FlowReportError(ValueError):
    pass


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: cannot read ({error.strerror})") from None


# REPORT SECTIONS

def sections(text):
    """Split an OpenROAD report into its titled sections, each opened by a
    line of '=', its title and a line of '-'."""
    lines = text.splitlines()
    starts = [index for index in range(len(lines) - 2)
              if lines[index].startswith("====") and lines[index + 2].startswith("----")]
    found = {}
    for number, start in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else len(lines)
        title = lines[start + 1].strip()
        if title in found:
            raise FlowReportError(f"section {title!r} given twice")
        found[title] = "\n".join(lines[start + 3:end])
    return found


def path_slacks(body, title="section"):
    """(corner, slack) of every path in a report_checks section."""
    blocks = body.split("Startpoint:")[1:]
    if not blocks:
        raise FlowReportError(f"{title}: no timing path")
    paths = []
    for number, block in enumerate(blocks, 1):
        corners = [match.group(1) for line in block.splitlines() if (match := CORNER_LINE.match(line))]
        slacks = [match.group(1) for line in block.splitlines() if (match := SLACK_LINE.match(line))]
        if len(corners) != 1 or len(slacks) != 1:
            raise FlowReportError(f"{title}, path {number}: expected one corner and one slack line")
        corner = corners[0]
        if corner not in CORNERS:
            raise FlowReportError(f"{title}, path {number}: corner {corner!r} is neither of {CORNERS}")
        try:
            slack = float(slacks[0])
        except ValueError:
            raise FlowReportError(f"{title}, path {number}: slack {slacks[0]!r} is not a number") from None
        if not math.isfinite(slack):
            raise FlowReportError(f"{title}, path {number}: slack is not finite")
        paths.append((corner, slack))
    return paths


def worst_path(body, title="section"):
    return min(path_slacks(body, title), key=lambda path: path[1])


# TIMING

def worst_slacks(report_text, metrics, report_name="report"):
    """Worst setup and hold slack in ns over the slow and fast corners.

    The figure is the flow's own metric, which must agree with the worst path
    of the finish report. Both corners must have been loaded."""
    found = sections(report_text)
    power = found.get("finish report_power")
    if power is None:
        raise FlowReportError(f"{report_name}: no report_power section")
    loaded = {match.group(1) for line in power.splitlines() if (match := CORNER_LINE.match(line))}
    missing = [corner for corner in CORNERS if corner not in loaded]
    if missing:
        raise FlowReportError(f"{report_name}: corner {', '.join(missing)} was not loaded")

    figures = {}
    for check, title in SECTIONS.items():
        if title not in found:
            raise FlowReportError(f"{report_name}: no section {title!r}")
        corner, slack = worst_path(found[title], title)
        metric = metrics.get(METRICS[check])
        if not isinstance(metric, (int, float)) or isinstance(metric, bool) or not math.isfinite(metric):
            raise FlowReportError(f"metrics: {METRICS[check]} missing or not a number")
        if abs(metric - slack) > AGREEMENT_NS:
            raise FlowReportError(
                f"{check} slack {metric} in the metrics against {slack} in the report ({corner})")
        figures[check] = (float(metric), corner)
    return figures


def check_derate(sdc_text, derate):
    """The written SDC must still carry the on-chip derate, early and late."""
    for edge, factor in (("early", 1 - derate), ("late", 1 + derate)):
        pattern = re.compile(rf"^set_timing_derate\s+-{edge}\s+([0-9.]+)\s*$", re.MULTILINE)
        values = [float(value) for value in pattern.findall(sdc_text)]
        if not values:
            raise FlowReportError(f"final SDC: no {edge} derate")
        if any(abs(value - factor) > 1e-6 for value in values):
            raise FlowReportError(f"final SDC: {edge} derate {values} is not {factor:.4f}")


# ROUTING

def routed_violations(drc_text, route_log):
    """Markers in the detailed router's report, which must match the last
    count in its log."""
    markers = sum(1 for line in drc_text.splitlines() if line.strip().startswith("violation type:"))
    counts = VIOLATION_COUNT.findall(route_log)
    if not counts:
        raise FlowReportError("route log: no violation count")
    if int(counts[-1]) != markers:
        raise FlowReportError(f"route log ends with {counts[-1]} violations, the report holds {markers}")
    return markers


# RUN FOLDERS

def flow_figures(reports, logs, results, derate):
    reports, logs, results = Path(reports), Path(logs), Path(results)
    metrics_text = read_text(logs / "6_report.json")
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{logs / '6_report.json'}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{logs / '6_report.json'}: not a table of metrics")

    timing = worst_slacks(read_text(reports / "6_finish.rpt"), metrics, "6_finish.rpt")
    check_derate(read_text(results / "6_final.sdc"), derate)
    violations = routed_violations(read_text(reports / "5_route_drc.rpt"), read_text(logs / "5_2_route.log"))
    return {
        "setup_slack_ns": timing["setup"][0],
        "hold_slack_ns": timing["hold"][0],
        "violations": violations,
        "setup_corner": timing["setup"][1],
        "hold_corner": timing["hold"][1],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", required=True)
    parser.add_argument("--logs", required=True)
    parser.add_argument("--results", required=True)
    parser.add_argument("--derate", type=float, required=True, help="on-chip derate, 0.05 for 5%%")
    args = parser.parse_args(argv)
    try:
        figures = flow_figures(args.reports, args.logs, args.results, args.derate)
    except FlowReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.6g}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.6g}")
    print(f"violations = {figures['violations']}")
    print(f"worst setup at the {figures['setup_corner']} corner, worst hold at the {figures['hold_corner']} corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
