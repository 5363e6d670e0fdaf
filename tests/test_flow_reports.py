# ---------------------------------------------------------------------------
# test_flow_reports.py      figures read from the sequencer flow's reports
# ---------------------------------------------------------------------------

import json
import pathlib
import shutil
import subprocess
import tomllib

import pytest

from ruttrimsense import flow_reports
from ruttrimsense.flow_reports import ReportError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

# where each case file lies in a flow run folder
LAYOUT = {
    "corner_slack.rpt": "reports",
    "5_route_drc.rpt": "reports",
    "5_2_route.json": "logs",
    "6_final.sdc": "results",
}


def flow_run(tmp_path, leave_out=None):
    """A flow run folder holding the case reports."""
    for name, kind in LAYOUT.items():
        if name == leave_out:
            continue
        destination = flow_reports.folder(tmp_path, kind)
        destination.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, destination / name)
    return tmp_path


def slack_lines(*entries):
    return "".join(f"{corner} {check} reg/D {slack}\n" for corner, check, slack in entries)


ALL_CHECKS = [("slow", "setup", 1.0), ("slow", "hold", 1.0), ("fast", "setup", 1.0), ("fast", "hold", 1.0)]


# ---------------------------------------------------------------------------
# known answer
# ---------------------------------------------------------------------------
def test_case_run_gives_known_figures(tmp_path):
    figures = flow_reports.figures(flow_run(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(-0.1715, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.1076, abs=1e-9)
    assert figures["route_violations"] == 3


def test_main_prints_exactly_the_three_figures(tmp_path, capsys):
    assert flow_reports.main([str(flow_run(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = -0.1715",
        "hold_slack_ns = 0.1076",
        "route_violations = 3",
    ]


# ---------------------------------------------------------------------------
# worst of several
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(first, second):
    text = slack_lines((first, "setup", 0.30), (first, "hold", 0.02),
                       (second, "setup", -0.25), (second, "hold", 0.40))
    assert flow_reports.worst_slacks(text) == pytest.approx({"setup": -0.25, "hold": 0.02})


@pytest.mark.parametrize("values", [(0.12, 0.05), (0.05, 0.12)])
def test_worst_path_group_in_either_order(values):
    entries = ALL_CHECKS + [("fast", "hold", value) for value in values]
    assert flow_reports.worst_slacks(slack_lines(*entries))["hold"] == pytest.approx(0.05)


# ---------------------------------------------------------------------------
# missing and garbled slack
# ---------------------------------------------------------------------------
def test_a_corner_without_hold_paths_fails():
    text = slack_lines(("slow", "setup", 0.1), ("slow", "hold", 0.1), ("fast", "setup", 0.1))
    with pytest.raises(ReportError, match="hold at fast"):
        flow_reports.worst_slacks(text)


@pytest.mark.parametrize("line", [
    "slow setup reg/D n/a",
    "slow setup reg/D nan",
    "slow setup -0.1",
    "typical setup reg/D 0.1",
    "slow recovery reg/D 0.1",
])
def test_garbled_slack_line_fails(line):
    with pytest.raises(ReportError):
        flow_reports.worst_slacks(slack_lines(*ALL_CHECKS) + line + "\n")


def test_empty_slack_report_fails():
    with pytest.raises(ReportError):
        flow_reports.worst_slacks("# corner check endpoint slack_ns\n")


# ---------------------------------------------------------------------------
# derate
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("edit", [
    ("set_timing_derate -late 1.0500\n", ""),
    ("set_timing_derate -late 1.0500", "set_timing_derate -late 1.0000"),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early -cell_delay 0.9500"),
])
def test_missing_or_partial_derate_fails(edit):
    text = (CASES / "6_final.sdc").read_text()
    assert edit[0] in text
    with pytest.raises(ReportError):
        flow_reports.check_derate(text.replace(*edit))


# ---------------------------------------------------------------------------
# routing
# ---------------------------------------------------------------------------
def route_metrics(count):
    return json.dumps({flow_reports.ROUTE_METRIC: count})


def test_clean_route_reads_zero_only_when_the_router_agrees():
    assert flow_reports.route_violations("", route_metrics(0)) == 0
    with pytest.raises(ReportError):
        flow_reports.route_violations("", route_metrics(2))


@pytest.mark.parametrize("metrics", ["", "{}", "[3]", route_metrics(3.0), route_metrics(True),
                                     route_metrics(-1), route_metrics("3")])
def test_garbled_route_metric_fails(metrics):
    report = (CASES / "5_route_drc.rpt").read_text()
    with pytest.raises(ReportError):
        flow_reports.route_violations(report, metrics)


def test_route_report_without_entries_fails():
    with pytest.raises(ReportError):
        flow_reports.route_violations("Segmentation fault\n", route_metrics(0))


# ---------------------------------------------------------------------------
# missing reports
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", list(LAYOUT))
def test_missing_report_prints_no_figure(tmp_path, capsys, name):
    assert flow_reports.main([str(flow_run(tmp_path, leave_out=name))]) != 0
    output = capsys.readouterr()
    assert "=" not in output.out
    assert name in output.err


# ---------------------------------------------------------------------------
# make target and bench
# ---------------------------------------------------------------------------
def test_bench_runs_the_make_target():
    config = tomllib.loads((ROOT / "signoff" / "ruttrimsense.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "flow")
    assert bench["command"] == "make -s flow"
    assert "cell" not in bench

    recipe = subprocess.run(["make", "-n", "-C", str(ROOT), "flow"], capture_output=True, text=True)
    assert recipe.returncode == 0, recipe.stderr
    assert "bash flow/run.sh" in recipe.stdout
