# ----------------------------------------------------------------------------
# test_sar_flow.py       figures read from the flow's reports
# ----------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
spec = importlib.util.spec_from_file_location("sar_flow", ROOT / "flow/sar_flow.py")
sar_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sar_flow)


# ----------------------------------------------------------------------------
# Slack of each corner
# ----------------------------------------------------------------------------

def test_known_corner_slacks():
    slacks = sar_flow.corner_slacks(CASES / "sar_flow_corners.rpt")
    assert slacks == {"slow": pytest.approx(0.885), "fast": pytest.approx(0.282)}


def test_each_corner_keeps_its_own_worst_slow_first():
    slacks = sar_flow.corner_slacks(CASES / "sar_flow_corners_slow_first.rpt")
    assert slacks == {"slow": pytest.approx(0.215), "fast": pytest.approx(0.640)}


def test_each_corner_keeps_its_own_worst_fast_first():
    slacks = sar_flow.corner_slacks(CASES / "sar_flow_corners_fast_first.rpt")
    assert slacks == {"slow": pytest.approx(0.730), "fast": pytest.approx(-0.412)}


@pytest.mark.parametrize("name", ["sar_flow_corners_garbled.rpt",
                                  "sar_flow_corners_slow_only.rpt",
                                  "sar_flow_route_drc.rpt",
                                  "no_such_report.rpt"])
def test_bad_corner_report_fails(name):
    with pytest.raises(sar_flow.FlowReportError):
        sar_flow.corner_slacks(CASES / name)


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_clean_route():
    assert sar_flow.route_violations(CASES / "sar_flow_route_clean.json",
                                     CASES / "no_such_report.rpt") == 0


def test_violations_left():
    assert sar_flow.route_violations(CASES / "sar_flow_route_left.json",
                                     CASES / "no_such_report.rpt") == 1


def test_drc_report_counts_when_larger():
    assert sar_flow.route_violations(CASES / "sar_flow_route_clean.json",
                                     CASES / "sar_flow_route_drc.rpt") == 2


@pytest.mark.parametrize("name", ["sar_flow_route_garbled.json", "no_such_metrics.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(sar_flow.FlowReportError):
        sar_flow.route_violations(CASES / name, CASES / "no_such_report.rpt")


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

def test_written_derate():
    assert sar_flow.derate_pct(CASES / "sar_flow_final.sdc") == pytest.approx(5.0)


def test_smallest_of_split_derates():
    assert sar_flow.derate_pct(CASES / "sar_flow_split.sdc") == pytest.approx(3.0)


def test_late_only_derate_is_none():
    assert sar_flow.derate_pct(CASES / "sar_flow_late_only.sdc") == pytest.approx(0.0)


@pytest.mark.parametrize("name", ["sar_flow_garbled.sdc", "sar_flow_no_derate.sdc",
                                  "no_such_file.sdc"])
def test_bad_derate_fails(name):
    with pytest.raises(sar_flow.FlowReportError):
        sar_flow.derate_pct(CASES / name)


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def flow_folder(tmp_path, corners):
    folders = sar_flow.stage_dirs(tmp_path)
    for folder in folders.values():
        folder.mkdir(parents=True)
    shutil.copy(CASES / "sar_flow_route_clean.json", folders["logs"] / "5_2_route.json")
    shutil.copy(CASES / corners, folders["reports"] / "6_finish_corners.rpt")
    shutil.copy(CASES / "sar_flow_final.sdc", folders["results"] / "6_final.sdc")


def run_reports_only(tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "flow/sar_flow.py"),
                           "--reports-only", "--work", str(tmp_path)],
                          capture_output=True, text=True)


def test_prints_the_four_figures(tmp_path):
    flow_folder(tmp_path, "sar_flow_corners.rpt")
    result = run_reports_only(tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["route_violations = 0", "slack_slow_ns = 0.885",
                                          "slack_fast_ns = 0.282", "derate_pct = 5"]


def test_unread_slack_is_not_printed(tmp_path):
    flow_folder(tmp_path, "sar_flow_corners_garbled.rpt")
    result = run_reports_only(tmp_path)
    assert result.returncode != 0
    assert result.stdout.splitlines() == ["route_violations = 0", "derate_pct = 5"]
