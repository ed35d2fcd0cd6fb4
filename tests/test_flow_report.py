import subprocess
import sys
from pathlib import Path

import pytest

from flow import flow_report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ["-m", "flow.flow_report"]


def session(name):
    return flow_report.read_session((CASES / name).read_text(), name)


def test_session_figures():
    figures = session("flow_session_slow.log")
    assert figures["corner"] == "slow"
    assert figures["setup_slack_ns"] == pytest.approx(8.80634, abs=1e-5)
    assert figures["hold_slack_ns"] == pytest.approx(0.37073, abs=1e-5)
    assert figures["unrouted_nets"] == 0


def test_negative_slack_stays_negative():
    figures = session("flow_session_negative.log")
    assert figures["setup_slack_ns"] == pytest.approx(-1.25)
    assert figures["hold_slack_ns"] == pytest.approx(-0.031)


def test_worst_setup_slow_hold_fast():
    corners = {"slow": session("flow_session_slow.log"), "fast": session("flow_session_fast.log")}
    result = flow_report.worst(corners)
    assert result["setup_slack_ns"] == pytest.approx(8.80634, abs=1e-5)
    assert result["setup_slack_corner"] == "slow"
    assert result["hold_slack_ns"] == pytest.approx(0.09669, abs=1e-5)
    assert result["hold_slack_corner"] == "fast"


def test_worst_setup_fast_hold_slow():
    corners = {"slow": session("flow_session_fast.log"), "fast": session("flow_session_slow.log")}
    result = flow_report.worst(corners)
    assert result["setup_slack_ns"] == pytest.approx(8.80634, abs=1e-5)
    assert result["setup_slack_corner"] == "fast"
    assert result["hold_slack_ns"] == pytest.approx(0.09669, abs=1e-5)
    assert result["hold_slack_corner"] == "slow"


def test_negative_corner_is_worst_in_either_order():
    negative, slow = session("flow_session_negative.log"), session("flow_session_slow.log")
    for corners in ({"slow": negative, "fast": slow}, {"slow": slow, "fast": negative}):
        result = flow_report.worst(corners)
        assert result["setup_slack_ns"] == pytest.approx(-1.25)
        assert result["hold_slack_ns"] == pytest.approx(-0.031)


@pytest.mark.parametrize("name", ["flow_session_garbled.log", "flow_session_truncated.log",
                                  "flow_session_error.log", "flow_session_no_path.log",
                                  "flow_session_unconstrained.log"])
def test_bad_session_fails(name):
    with pytest.raises(flow_report.FlowReportError):
        session(name)


def test_drc_report_counts():
    assert flow_report.read_drc_report(CASES / "flow_route_drc_two.rpt") == 2
    assert flow_report.read_drc_report(CASES / "flow_route_drc_clean.rpt") == 0


def test_route_violations_add_up():
    corners = {"fast": session("flow_session_fast.log")}
    total = flow_report.route_violations(CASES / "flow_route_drc_two.rpt", CASES / "flow_route_two.json", corners)
    assert total == 2 + 1 + 2


@pytest.mark.parametrize("report, log", [
    ("flow_route_drc_garbled.rpt", "flow_route_two.json"),
    ("flow_route_drc_two.rpt", "flow_route_clean.json"),
    ("flow_route_drc_clean.rpt", "flow_route_no_count.json"),
    ("flow_route_drc_clean.rpt", "flow_session_slow.log"),
    ("no_such_file.rpt", "flow_route_clean.json"),
])
def test_bad_route_record_fails(report, log):
    corners = {"slow": session("flow_session_slow.log")}
    with pytest.raises((flow_report.FlowReportError, OSError)):
        flow_report.route_violations(CASES / report, CASES / log, corners)


def flow_tree(root):
    """A work folder with every file the command reads, none of them real."""
    stage = Path("ihp-sg13g2") / "pb_sar" / "base"
    files = [root / "results" / stage / "6_final.odb", root / "results" / stage / "6_final.spef",
             root / "logs" / stage / "5_2_route.json", root / "reports" / stage / "5_route_drc.rpt",
             root / "flow_home" / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
             root / "flow_home" / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"]
    for path in files:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("x")
    return files


@pytest.mark.parametrize("missing", range(6))
def test_command_fails_on_missing_file(tmp_path, missing):
    files = flow_tree(tmp_path)
    files[missing].unlink()
    environment = {"FLOW_HOME": str(tmp_path / "flow_home"), "PATH": "/usr/bin:/bin"}
    completed = subprocess.run([sys.executable, *SCRIPT, "--work", str(tmp_path), "--out", str(tmp_path / "out")],
                               capture_output=True, text=True, env=environment)
    assert completed.returncode != 0
    assert "missing" in completed.stderr
    assert "slack" not in completed.stdout
