"""Flow bench report readers on routed report excerpts."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_setup_worst_first():
    assert flow.worst_slack(case("flow_setup_slow.rpt"), "max", "slow") == pytest.approx(29.2430, abs=1e-4)


def test_hold_worst_second():
    assert flow.worst_slack(case("flow_hold_fast.rpt"), "min", "fast") == pytest.approx(0.1233, abs=1e-4)


def test_violated_setup_keeps_its_sign():
    assert flow.worst_slack(case("flow_setup_violated.rpt"), "max", "slow") == pytest.approx(-3.2100, abs=1e-4)


def test_paths_in_both_orders():
    for name, kind, corner, worst in (("flow_hold_fast.rpt", "min", "fast", 0.1233),
                                      ("flow_setup_violated.rpt", "max", "slow", -3.2100)):
        paths = ["Startpoint:" + path for path in case(name).split("Startpoint:")[1:]]
        assert len(paths) == 2
        for order in (paths, paths[::-1]):
            assert flow.worst_slack("".join(order), kind, corner) == pytest.approx(worst, abs=1e-4)


def test_dropped_minus_sign_fails():
    text = case("flow_setup_violated.rpt").replace("-3.2100   slack (VIOLATED)", " 3.2100   slack (VIOLATED)")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max", "slow")


def test_slack_off_its_times_fails():
    text = case("flow_setup_slow.rpt").replace("29.2430   slack (MET)", "58.4860   slack (MET)")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max", "slow")


def test_wrong_corner_or_type_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_setup_slow.rpt"), "max", "fast")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_hold_fast.rpt"), "max", "fast")


def test_missing_or_cut_timing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("", "max", "slow")
    cut = case("flow_setup_slow.rpt").split("slack (MET)")[0]
    with pytest.raises(flow.FlowError):
        flow.worst_slack(cut, "max", "slow")
    with pytest.raises(flow.FlowError):
        flow.read_file(CASES / "flow_missing.rpt")


def test_route_violations_clean_and_left():
    assert flow.route_violations(case("flow_route_clean.log"), "") == 0
    assert flow.route_violations(case("flow_route_five.log"), case("flow_route_five_drc.rpt")) == 5


def test_route_count_against_markers_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_five.log"), "")
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_clean.log"), case("flow_route_five_drc.rpt"))


def test_route_log_without_count_or_end_fails():
    text = case("flow_route_clean.log")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text.replace("Number of violations", "violations"), "")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text.split("Elapsed time")[0], "")


def test_power_known_answer():
    assert flow.total_power_mw(case("flow_power_typ.rpt")) == pytest.approx(0.03261614, rel=1e-6)


def test_power_partly_annotated_or_garbled_fails():
    text = case("flow_power_typ.rpt")
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(text.replace("unannotated     0", "unannotated    12"))
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(text.replace("3.261614e-05", "6.523228e-05"))
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(text.split("Total  ")[0])


def test_check_setup_must_be_empty():
    flow.check_setup_clean("\n")
    with pytest.raises(flow.FlowError):
        flow.check_setup_clean("Warning: There are 2 unconstrained endpoints.\n")


def test_worst_corner_in_both_orders():
    assert flow.worst_corner({"slow": 0.4, "fast": 0.1}) == ("fast", 0.1)
    assert flow.worst_corner({"fast": 0.1, "slow": 0.4}) == ("fast", 0.1)
    assert flow.worst_corner({"slow": -0.2, "fast": 0.1}) == ("slow", -0.2)


def test_worst_corner_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_corner({})


def test_hold_at_the_slow_corner_and_setup_at_the_fast_one():
    assert flow.worst_slack(case("flow_hold_slow.rpt"), "min", "slow") == pytest.approx(0.3724, abs=1e-4)
    assert flow.worst_slack(case("flow_setup_fast.rpt"), "max", "fast") == pytest.approx(29.5893, abs=1e-4)
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_hold_slow.rpt"), "min", "fast")
