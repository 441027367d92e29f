# Flow report reader tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_clean_route():
    assert flow.route_violations(case("route_clean.log"), case("route_clean_drc.rpt")) == 0


def test_route_counts_the_last_pass():
    assert flow.route_violations(case("route_three.log"), case("route_three_drc.rpt")) == 3


@pytest.mark.parametrize("log, report", [
    ("route_clean.log", "route_three_drc.rpt"),
    ("route_three.log", "route_clean_drc.rpt"),
])
def test_route_log_and_report_must_agree(log, report):
    with pytest.raises(flow.FlowError, match="lists"):
        flow.route_violations(case(log), case(report))


@pytest.mark.parametrize("log", [
    "",
    "[INFO DRT-0198] Complete detail routing.\n",
    "[INFO DRT-0199]   Number of violations = many.\n",
    "[INFO DRT-0199]   Number of violations = 1.5.\n",
])
def test_route_log_without_a_count_fails(log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, "")


def test_garbled_drc_report_fails():
    report = "3 violations, see the layout\n" + case("route_three_drc.rpt")
    with pytest.raises(flow.FlowError, match="unexpected line"):
        flow.route_violations(case("route_three.log"), report)


def test_known_corners():
    assert flow.corner_figures(case("sta_slow.log")) == {"setup": 8.2854, "hold": 0.2925, "comp_sel": 6.7146}
    assert flow.corner_figures(case("sta_fast.log")) == {"setup": 9.4259, "hold": 0.1235, "comp_sel": 2.8185}


def test_violated_corner_keeps_sign_and_longest_select():
    assert flow.corner_figures(case("sta_violated.log")) == {"setup": -0.3125, "hold": 0.041, "comp_sel": 15.3125}
    rows = case("sta_violated.log").splitlines()
    swapped = "\n".join(rows[:9] + [rows[10], rows[9]] + rows[11:])
    assert flow.corner_figures(swapped)["comp_sel"] == 15.3125


def test_worst_of_both_corners_in_both_orders():
    slow = flow.corner_figures(case("sta_slow.log"))
    fast = flow.corner_figures(case("sta_fast.log"))
    expected = {"setup_slack_ns": 8.2854, "hold_slack_ns": 0.1235, "comp_sel_ns": 6.7146}
    assert flow.worst_of({"slow": slow, "fast": fast}) == expected
    assert flow.worst_of({"fast": fast, "slow": slow}) == expected

    # Put the worse setup at the fast corner and the worse hold at the slow one
    violated = flow.corner_figures(case("sta_violated.log"))
    expected = {"setup_slack_ns": -0.3125, "hold_slack_ns": 0.041, "comp_sel_ns": 6.7146}
    assert flow.worst_of({"slow": slow, "fast": violated}) == expected
    assert flow.worst_of({"fast": violated, "slow": slow}) == expected


def test_worst_of_needs_both_corners():
    with pytest.raises(flow.FlowError, match="corners"):
        flow.worst_of({"slow": flow.corner_figures(case("sta_slow.log"))})


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.2925\n", ""),
    ("worst slack max 8.2854\n", ""),
    ("worst slack min 0.2925\n", "worst slack min 0.2925\nworst slack min 0.3000\n"),
    ("worst slack max 8.2854", "worst slack max INF"),
    ("worst slack max 8.2854", "worst slack max nan"),
    ("worst slack min 0.2925", "worst slack min 0.29.25"),
    ("sel[8] (output)", "sel[8] (out)"),
])
def test_garbled_timing_log_fails(old, new):
    log = case("sta_slow.log")
    assert old in log
    with pytest.raises(flow.FlowError):
        flow.corner_figures(log.replace(old, new))


def test_empty_timing_log_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_figures("")


def test_failed_orfs_run_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    assert "ORFS stopped" in capsys.readouterr().err
