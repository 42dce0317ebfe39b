import argparse
import json
import math
import re
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2/cal_sar/base")
CORNERS = ("slow", "fast")
SETUP = "finish report_checks -path_delay max"
HOLD = "finish report_checks -path_delay min"
CORNER = re.compile(r"Corner: (\S+)\s*$")
SLACK = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATION = re.compile(r"violation type: \S.*$")
VIOLATION_DETAIL = re.compile(r"\t(srcs: .*|comment: .*|bbox = \(.*\) - \(.*\) on Layer \S+)$")
# The report prints slack to 10 ps, the metrics in full.
ROUNDING_NS = 0.006


class ReportError(ValueError):
    pass


def section(text, title):
    """Lines of the section of an ORFS report under the heading title, up to the next rule of = signs."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.strip() == title]
    if len(heads) != 1:
        raise ReportError(f"the report has {len(heads)} sections '{title}', not one")
    body = []
    for line in lines[heads[0] + 1:]:
        if line.startswith("====="):
            break
        body.append(line)
    return body


def path_slacks(text, title):
    """(corner, slack in ns, violated) of each path that a report_checks section prints."""
    found, path, corner = [], False, None
    for line in section(text, title) + ["Startpoint: (end of section)"]:
        if line.startswith("Startpoint:"):
            if path:
                raise ReportError(f"a path in '{title}' ends without its slack")
            path, corner = True, None
            continue
        marker = CORNER.match(line)
        if marker:
            corner = marker[1]
            continue
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match or not path:
            raise ReportError(f"unreadable slack line {line!r} in '{title}'")
        if corner not in CORNERS:
            raise ReportError(f"a path in '{title}' is timed at corner {corner}, not at {' or '.join(CORNERS)}")
        if match[1].startswith("-") != (match[2] == "VIOLATED"):
            raise ReportError(f"slack and verdict disagree in {line.strip()!r}")
        found.append((corner, float(match[1]), match[2] == "VIOLATED"))
        path = False
    if not found:
        raise ReportError(f"no path in '{title}'")
    return found


def worst(slacks):
    """The least slack; of two that print alike, the violated one (-0.00 against 0.00)."""
    return min(slacks, key=lambda entry: (entry[1], not entry[2]))


def drc_violations(text):
    """Number of violations in the DRC report of the detailed router; an empty report is a clean route."""
    count, open_entry = 0, False
    for line in text.splitlines():
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if open_entry:
                raise ReportError("a violation without its box")
            count, open_entry = count + 1, True
        elif VIOLATION_DETAIL.match(line) and count:
            if line.startswith("\tbbox"):
                open_entry = False
        else:
            raise ReportError(f"unreadable line {line!r} in the DRC report")
    if open_entry:
        raise ReportError("a violation without its box")
    return count


def metric(metrics, key):
    if key not in metrics:
        raise ReportError(f"no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value) > 1e6:
        raise ReportError(f"metric {key} is {value!r}, not a number")
    return value


def slack_ns(report, metrics, title, key):
    """The flow's worst slack at full precision, checked against the worst path of the report."""
    corner, printed, violated = worst(path_slacks(report, title))
    value = metric(metrics, key)
    if abs(value - printed) > ROUNDING_NS or violated != (value < 0):
        raise ReportError(f"metric {key} = {value} disagrees with the worst path of '{title}' ({printed} ns at {corner})")
    return value, corner


def route_violations(drc_report, metrics):
    count = drc_violations(drc_report)
    recorded = metric(metrics, "detailedroute__route__drc_errors")
    if recorded != count:
        raise ReportError(f"the DRC report lists {count} violations, the metrics {recorded}")
    return count


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is no JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    return metrics


def figures(work):
    """(figure lines, summary) from the reports and metrics of a finished flow under work."""
    reports, logs = Path(work) / "reports" / STAGE, Path(work) / "logs" / STAGE
    finish = read(reports / "6_finish.rpt")
    final = read_metrics(logs / "6_report.json")
    violations = route_violations(read(reports / "5_route_drc.rpt"), read_metrics(logs / "5_2_route.json"))
    setup, setup_corner = slack_ns(finish, final, SETUP, "finish__timing__setup__ws")
    hold, hold_corner = slack_ns(finish, final, HOLD, "finish__timing__hold__ws")
    cells = metric(final, "finish__design__instance__count__stdcell")
    area = metric(final, "finish__design__die__area")
    summary = f"worst setup at {setup_corner}, worst hold at {hold_corner}; {cells:g} cells without fill, die of {area:.0f} um2"
    lines = [f"route_violations = {violations}", f"setup_slack_ns = {setup:.4f}", f"hold_slack_ns = {hold:.4f}"]
    return lines, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="routing and slack figures of a finished ORFS run of cal_sar")
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        lines, summary = figures(args.work)
    except ReportError as error:
        sys.exit(f"flow_report: {error}")
    print(summary)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
