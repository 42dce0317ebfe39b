import json
import shutil
from pathlib import Path

import pytest

from anstil.flow_report import (
    HOLD, SETUP, STAGE, ReportError, drc_violations, figures, main, path_slacks, route_violations, slack_ns, worst,
)

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def metrics(name):
    return json.loads(read(name))


def work_tree(folder, finish="flow_finish.rpt", final="flow_report.json", drc="flow_drc.rpt", route="flow_route.json"):
    """An ORFS work folder holding the given cases under the names that the flow writes."""
    reports, logs = folder / "reports" / STAGE, folder / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, target in ((finish, reports / "6_finish.rpt"), (drc, reports / "5_route_drc.rpt"),
                         (final, logs / "6_report.json"), (route, logs / "5_2_route.json")):
        if name:
            shutil.copy(CASES / name, target)
    return folder


# SLACK
def test_paths_of_each_section_with_their_corners():
    assert path_slacks(read("flow_finish.rpt"), SETUP) == [("slow", 48.42, False), ("slow", 4.63, False), ("slow", 3.84, False)]
    assert path_slacks(read("flow_finish.rpt"), HOLD) == [("fast", 0.19, False), ("fast", 0.13, False)]


def test_known_slacks_at_full_precision():
    assert slack_ns(read("flow_finish.rpt"), metrics("flow_report.json"), SETUP, "finish__timing__setup__ws") == (3.84127, "slow")
    assert slack_ns(read("flow_finish.rpt"), metrics("flow_report.json"), HOLD, "finish__timing__hold__ws") == (0.128018, "fast")


def test_worst_path_first_and_negative_slack_with_its_sign():
    report, final = read("flow_finish_violated.rpt"), metrics("flow_report_violated.json")
    assert worst(path_slacks(report, SETUP)) == ("fast", 1.25, False)
    assert worst(path_slacks(report, HOLD)) == ("slow", -0.21, True)
    assert slack_ns(report, final, HOLD, "finish__timing__hold__ws") == (-0.210544, "slow")


def test_worst_of_unequal_slacks_in_both_orders():
    paths = [("slow", 0.42, False), ("fast", 0.17, False)]
    assert worst(paths) == ("fast", 0.17, False)
    assert worst(paths[::-1]) == ("fast", 0.17, False)
    assert worst([("fast", 0.0, False), ("slow", -0.0, True)]) == ("slow", -0.0, True)


def test_metric_that_disagrees_with_the_report_fails():
    final = metrics("flow_report.json") | {"finish__timing__setup__ws": 7.68254}
    with pytest.raises(ReportError, match="disagrees"):
        slack_ns(read("flow_finish.rpt"), final, SETUP, "finish__timing__setup__ws")
    final = metrics("flow_report.json") | {"finish__timing__hold__ws": -0.128018}
    with pytest.raises(ReportError, match="disagrees"):
        slack_ns(read("flow_finish.rpt"), final, HOLD, "finish__timing__hold__ws")


def test_truncated_or_garbled_timing_report_fails():
    with pytest.raises(ReportError, match="without its slack"):
        path_slacks(read("flow_finish_truncated.rpt"), SETUP)
    with pytest.raises(ReportError, match="unreadable slack"):
        path_slacks(read("flow_finish.rpt").replace("3.84   slack", "3.8a   slack"), SETUP)
    with pytest.raises(ReportError, match="corner typical"):
        path_slacks(read("flow_finish.rpt").replace("Corner: fast", "Corner: typical"), HOLD)
    with pytest.raises(ReportError, match="0 sections"):
        path_slacks(read("flow_drc.rpt"), HOLD)


# ROUTING
def test_known_violation_count():
    assert drc_violations(read("flow_drc.rpt")) == 3
    assert route_violations(read("flow_drc.rpt"), metrics("flow_route.json")) == 3


def test_clean_route_needs_the_metric_to_agree():
    assert route_violations("", {"detailedroute__route__drc_errors": 0}) == 0
    with pytest.raises(ReportError, match="lists 0 violations, the metrics 3"):
        route_violations("", metrics("flow_route.json"))


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        drc_violations(read("flow_drc_garbled.rpt"))
    with pytest.raises(ReportError, match="unreadable line"):
        drc_violations("[INFO DRT-0199]   Number of violations = 0.\n")


# WHOLE RUN
def test_three_figure_lines_from_a_work_folder(tmp_path, capsys):
    main([str(work_tree(tmp_path))])
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if " = " in line] == [
        "route_violations = 3", "setup_slack_ns = 3.8413", "hold_slack_ns = 0.1280",
    ]


def test_missing_report_or_metric_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        figures(work_tree(tmp_path / "no_drc", drc=None))
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "nothing")])
    assert stop.value.code not in (None, 0)
    folder = work_tree(tmp_path / "no_hold")
    final = metrics("flow_report.json")
    del final["finish__timing__hold__ws"]
    (folder / "logs" / STAGE / "6_report.json").write_text(json.dumps(final))
    with pytest.raises(ReportError, match="no metric finish__timing__hold__ws"):
        figures(folder)
    (folder / "logs" / STAGE / "6_report.json").write_text('{"finish__timing__setup__ws": "N/A"')
    with pytest.raises(ReportError, match="no JSON"):
        figures(folder)
