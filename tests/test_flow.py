import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sutmix import flow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SETUP = "report_checks -path_delay max"
HOLD = "report_checks -path_delay min"


def work_folder(tmp_path, report="finish.rpt", route="route.json"):
    """A flow work folder laid out as ORFS leaves it, with the named excerpts."""
    for folder, case, name in (("reports", report, "6_finish.rpt"), ("logs", route, "5_2_route.json")):
        target = tmp_path / folder / flow.RUN / name
        target.parent.mkdir(parents=True)
        if case:
            shutil.copy(CASES / case, target)
    return tmp_path


def run(work):
    return subprocess.run([sys.executable, "-m", "sutmix.flow", str(work)], cwd=ROOT,
                          capture_output=True, text=True)


def test_prints_the_three_figures(tmp_path):
    result = run(work_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 5.37", "hold_slack_ns = 0.21", "route_violations = 3"]


def test_violated_slacks_keep_their_sign(tmp_path):
    found = flow.read(work_folder(tmp_path, report="finish_violated.rpt"))
    assert found == {"setup_slack_ns": -0.42, "hold_slack_ns": -0.07, "route_violations": 3}


@pytest.mark.parametrize("title, corner", [(SETUP, "slow"), (HOLD, "fast")])
def test_worst_path_at_the_other_corner_fails(title, corner):
    report = (CASES / "finish_wrong_corner.rpt").read_text()
    with pytest.raises(flow.FlowError, match="lies at corner"):
        flow.worst_slack(report, title, corner)


@pytest.mark.parametrize("report, route", [(None, "route.json"), ("finish.rpt", None)])
def test_missing_report_fails(tmp_path, report, route):
    result = run(work_folder(tmp_path, report=report, route=route))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "No such file" in result.stderr


@pytest.mark.parametrize("report, route", [("finish_truncated.rpt", "route.json"), ("finish.rpt", "route_garbled.json")])
def test_garbled_report_fails(tmp_path, report, route):
    result = run(work_folder(tmp_path, report=report, route=route))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("sutmix.flow: ")


def test_route_log_that_is_not_json_fails(tmp_path):
    work = work_folder(tmp_path)
    route = work / "logs" / flow.RUN / "5_2_route.json"
    route.write_text(route.read_text()[:60])
    assert run(work).returncode != 0
