# ---------------------------------------------------------------------------
# test_flow_report.py    Flow figures read from report excerpts
# ---------------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import pytest

from filtamp import flow_report

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def at(corner, name):
    """A report excerpt moved to the given corner."""
    return re.sub(r"(?m)^Corner: \S+$", f"Corner: {corner}", case(name))


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
def test_slack_worst_path_group():
    assert flow_report.slack_ns(case("setup_two_groups.rpt"), "slow") == pytest.approx(3.5326, abs=1e-6)


def test_slack_keeps_sign():
    assert flow_report.slack_ns(case("setup_violated.rpt"), "slow") == pytest.approx(-1.75, abs=1e-6)


@pytest.mark.parametrize("met, violated", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_either_order(met, violated):
    reports = {met: at(met, "setup_two_groups.rpt"), violated: at(violated, "setup_violated.rpt")}
    assert flow_report.worst_slack_ns(reports) == pytest.approx(-1.75, abs=1e-6)


@pytest.mark.parametrize("hold, setup", [("slow", "fast"), ("fast", "slow")])
def test_worst_positive_corner_either_order(hold, setup):
    reports = {hold: at(hold, "hold_met.rpt"), setup: at(setup, "setup_two_groups.rpt")}
    assert flow_report.worst_slack_ns(reports) == pytest.approx(0.1012, abs=1e-6)


@pytest.mark.parametrize("name", ["no_paths.rpt", "slack_garbled.rpt", "slack_sign_mismatch.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.slack_ns(case(name), "slow")


def test_report_from_wrong_corner_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.slack_ns(case("hold_met.rpt"), "slow")


def test_missing_corner_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slack_ns({"slow": case("setup_two_groups.rpt")})


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
def test_drc_count_agrees_with_log():
    assert flow_report.routing_violations(case("drc_three.rpt"), case("route_three.log")) == 3


def test_clean_routing():
    assert flow_report.routing_violations("", case("route_clean.log")) == 0


@pytest.mark.parametrize("report, log", [
    ("drc_three.rpt", "route_clean.log"),
    ("drc_garbled.rpt", "route_three.log"),
    ("drc_three.rpt", "route_stopped.log"),
])
def test_bad_routing_reports_fail(report, log):
    with pytest.raises(flow_report.ReportError):
        flow_report.routing_violations(case(report), case(log))


def test_unrouted_nets():
    assert flow_report.unrouted_nets(case("unrouted_two.rpt")) == 2
    assert flow_report.unrouted_nets(case("unrouted_none.rpt")) == 0
    with pytest.raises(flow_report.ReportError):
        flow_report.unrouted_nets(case("unrouted_partial.rpt"))


# ---------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------
def test_current_known_answer():
    power = flow_report.total_power_w(case("power_typ.rpt"))
    assert flow_report.current_ua(power) == pytest.approx(5.6226, rel=1e-4)


@pytest.mark.parametrize("text", [case("power_bad_sum.rpt"), "", case("power_typ.rpt").replace("Total", "Tot")])
def test_bad_power_report_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.total_power_w(text)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
@pytest.fixture
def measured(tmp_path):
    for corner in flow_report.CORNERS:
        (tmp_path / f"setup_{corner}.rpt").write_text(at(corner, "setup_two_groups.rpt"))
        (tmp_path / f"hold_{corner}.rpt").write_text(at(corner, "hold_met.rpt"))
    shutil.copy(CASES / "power_typ.rpt", tmp_path / "power_typ.rpt")
    shutil.copy(CASES / "unrouted_two.rpt", tmp_path / "unrouted.rpt")
    return tmp_path


def run(measured, capsys, drc="drc_three.rpt", log="route_three.log"):
    status = flow_report.main(["--measure", str(measured), "--drc", str(CASES / drc), "--route-log", str(CASES / log)])
    return status, capsys.readouterr().out


def test_main_prints_figures(measured, capsys):
    status, out = run(measured, capsys)
    assert status == 0
    assert out.splitlines() == [
        "setup_slack_ns = 3.5326",
        "hold_slack_ns = 0.1012",
        "violations = 5",
        "current_ua = 5.6226",
    ]


def test_main_missing_report_fails(measured, capsys):
    (measured / "hold_fast.rpt").unlink()
    status, out = run(measured, capsys)
    assert status != 0 and out == ""


def test_main_garbled_report_fails(measured, capsys):
    (measured / "setup_fast.rpt").write_text(case("slack_garbled.rpt"))
    status, out = run(measured, capsys)
    assert status != 0 and out == ""


def test_main_missing_drc_report_fails(measured, capsys):
    status, out = run(measured, capsys, drc="absent.rpt")
    assert status != 0 and out == ""
