import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ctrl_flow"
sys.path.insert(0, str(ROOT / "benches"))

import ctrl_flow  # noqa: E402
from ctrl_flow import FlowError  # noqa: E402


def variant(tmp_path, case, old, new, name="variant.log"):
    text = (CASES / case).read_text()
    assert old in text, f"{old!r} not in {case}"
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def clean_measure(sta_logs):
    return ctrl_flow.measure(sta_logs, CASES / "drc_clean.rpt", CASES / "route_clean.log")


# known answers
def test_worst_over_corners():
    figures = clean_measure({"slow": CASES / "sta_slow.log", "fast": CASES / "sta_fast.log"})
    assert figures["setup_slack_ns"] == pytest.approx(4.1086, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.1675, abs=1e-9)
    assert figures["drc"] == 0
    assert figures["antenna_nets"] == 2
    assert figures["violations"] == 2


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_both_orders(order):
    # setup is worst in one corner and hold in the other, whichever comes first
    logs = {"slow": CASES / "sta_slow.log", "fast": CASES / "sta_fast.log"}
    figures = clean_measure({corner: logs[corner] for corner in order})
    swapped = clean_measure({"slow": logs["fast"], "fast": logs["slow"]})
    for result in (figures, swapped):
        assert result["setup_slack_ns"] == pytest.approx(4.1086, abs=1e-9)
        assert result["hold_slack_ns"] == pytest.approx(0.1675, abs=1e-9)


@pytest.mark.parametrize("order", [("slow", "violated"), ("violated", "slow")])
def test_negative_slack_keeps_its_sign(order):
    logs = {"slow": CASES / "sta_slow.log", "violated": CASES / "sta_violated.log"}
    figures = clean_measure({corner: logs[corner] for corner in order})
    assert figures["setup_slack_ns"] == pytest.approx(-0.25, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(-0.04, abs=1e-9)


def test_routing_and_antenna_violations_add():
    figures = ctrl_flow.measure({"fast": CASES / "sta_fast.log"}, CASES / "drc_three.rpt",
                                CASES / "route_three.log")
    assert figures["drc"] == 3
    assert figures["violations"] == 5


def test_printed_figures():
    lines = ctrl_flow.figure_lines({"setup_slack_ns": 4.1086, "hold_slack_ns": -0.04, "violations": 3})
    assert lines == ["setup_slack_ns = 4.1086", "hold_slack_ns = -0.0400", "violations = 3"]


# swapped signs
@pytest.mark.parametrize("old, new", [
    ("worst slack max -0.2500", "worst slack max 0.2500"),
    ("-0.2500   slack (VIOLATED)", " 0.2500   slack (VIOLATED)"),
    ("-0.0400   slack (VIOLATED)", "-0.0400   slack (MET)"),
])
def test_swapped_sign_fails(tmp_path, old, new):
    with pytest.raises(FlowError):
        clean_measure({"slow": variant(tmp_path, "sta_violated.log", old, new)})


# missing or garbled reports
def test_missing_timing_log_fails(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        clean_measure({"slow": CASES / "sta_slow.log", "fast": tmp_path / "sta_fast.log"})


def test_no_corner_fails():
    with pytest.raises(FlowError):
        clean_measure({})


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.3980\n", ""),
    ("worst slack max 4.1086", "worst slack max 4.1O86"),
    ("worst slack max 4.1086", "worst slack max INF"),
    ("worst slack max 4.1086", "worst slack max 4.2086"),
    ("Found 0 unannotated drivers.", "Found 2 unannotated drivers."),
    ("Found 0 partially unannotated drivers.\n", ""),
    ("check_setup begin\n", "check_setup begin\nWarning: There is 1 output port missing set_output_delay.\n"),
    ("check_setup end\n", ""),
    ("[INFO ANT-0002] Found 0 net violations.", "[INFO ANT-0002] Found some net violations."),
    ("[INFO ANT-0002] Found 0 net violations.\n", ""),
    ("Path Type: min", "Path Type: typ"),
])
def test_garbled_timing_log_fails(tmp_path, old, new):
    with pytest.raises(FlowError):
        clean_measure({"slow": variant(tmp_path, "sta_slow.log", old, new), "fast": CASES / "sta_fast.log"})


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        ctrl_flow.measure({"slow": CASES / "sta_slow.log"}, tmp_path / "5_route_drc.rpt", CASES / "route_clean.log")


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        ctrl_flow.measure({"slow": CASES / "sta_slow.log"}, CASES / "drc_clean.rpt", tmp_path / "5_2_route.log")


@pytest.mark.parametrize("old, new", [
    ("\tbbox = (108.0400, 75.4550) - (108.4400, 75.7450) on Layer Metal2\n", ""),
    ("violation type: Short\n", ""),
    ("violation type: Short", "Short"),
    ("violation type: Recheck", "violation type: Recheck\nsegmentation fault"),
])
def test_garbled_drc_report_fails(tmp_path, old, new):
    drc = variant(tmp_path, "drc_three.rpt", old, new, "drc.rpt")
    with pytest.raises(FlowError):
        ctrl_flow.measure({"slow": CASES / "sta_slow.log"}, drc, CASES / "route_three.log")


@pytest.mark.parametrize("drc, route", [("drc_three.rpt", "route_clean.log"), ("drc_clean.rpt", "route_three.log")])
def test_drc_report_disagreeing_with_router_fails(drc, route):
    with pytest.raises(FlowError, match="router"):
        ctrl_flow.measure({"slow": CASES / "sta_slow.log"}, CASES / drc, CASES / route)


def test_route_log_without_count_fails(tmp_path):
    route = variant(tmp_path, "route_clean.log", "Number of violations", "violations", "route.log")
    with pytest.raises(FlowError):
        ctrl_flow.measure({"slow": CASES / "sta_slow.log"}, CASES / "drc_clean.rpt", route)
