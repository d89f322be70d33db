import json
from pathlib import Path

import pytest

from sugel.flow import (FlowError, activity_annotation, antenna_nets, fill_typical, labelled,
                        power_groups_mw, printed_counts, route_violations, sdf_problems,
                        total_power_mw, unannotated_drivers, worst_over_corners, worst_slack)

CASES = Path(__file__).parent / "cases"
GOOD = (CASES / "flow_sta_typical.txt").read_text()
GARBLED = (CASES / "flow_sta_garbled.txt").read_text()
LOCK = (CASES / "flow_lock_power.txt").read_text()


def test_slacks_from_a_known_report():
    assert worst_slack(GOOD, "setup") == pytest.approx(4.0357, abs=1e-9)
    assert worst_slack(GOOD, "hold") == pytest.approx(0.1854, abs=1e-9)


def test_negative_slack_keeps_its_sign():
    assert worst_slack("worst slack max -0.0420\n", "setup") == pytest.approx(-0.042)
    assert worst_slack("worst slack min -1.5e-02\n", "hold") == pytest.approx(-0.015)


def test_garbled_slacks_fail():
    # INF means no constrained path, and two hold lines are ambiguous
    with pytest.raises(FlowError):
        worst_slack(GARBLED, "setup")
    with pytest.raises(FlowError):
        worst_slack(GARBLED, "hold")
    with pytest.raises(FlowError):
        worst_slack("", "setup")


def test_power_total_in_milliwatts():
    assert total_power_mw(GOOD) == pytest.approx(6.783061, rel=1e-6)


def test_power_without_table_or_total_fails():
    with pytest.raises(FlowError):
        total_power_mw(GARBLED)
    with pytest.raises(FlowError):
        total_power_mw(GOOD.replace("Group ", "Grp "))
    # a total that is not the sum of its parts is a misread column
    with pytest.raises(FlowError):
        total_power_mw(GOOD.replace("6.783061e-03 100.0%", "1.165114e-03 100.0%"))


def test_labelled_areas_and_count():
    assert labelled(GOOD, "cell count") == 5381
    assert labelled(GOOD, "cell area") == pytest.approx(77255.3)
    assert labelled(GOOD, "core area") == pytest.approx(183704.0)
    assert labelled(GOOD, "die area") == pytest.approx(221243.0)


def test_labelled_garbled_or_missing_fails():
    with pytest.raises(FlowError):
        labelled(GARBLED, "cell count")
    with pytest.raises(FlowError):
        labelled(GARBLED, "core area")
    with pytest.raises(FlowError):
        labelled(GARBLED, "die area")


def test_unannotated_drivers():
    assert unannotated_drivers(GOOD) == 0
    assert unannotated_drivers(GARBLED) == 12
    with pytest.raises(FlowError):
        unannotated_drivers("Found some unannotated drivers.\n")


def test_route_counts_from_metrics():
    metrics = (CASES / "flow_route.json").read_text()
    assert route_violations(metrics) == 3
    assert antenna_nets(metrics) == 1


@pytest.mark.parametrize("text", [
    "{\"detailedroute__route__wirelength\": 1}",
    "{\"detailedroute__route__drc_errors\": \"0\"}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "{\"detailedroute__route__drc_errors\": 0",
    "",
])
def test_route_metrics_missing_or_garbled_fail(text):
    with pytest.raises(FlowError):
        route_violations(text)
    with pytest.raises(FlowError):
        antenna_nets(text)


def test_worst_corner_in_both_orders():
    assert worst_over_corners({"slow": -0.2, "fast": 0.3}) == (-0.2, "slow")
    assert worst_over_corners({"slow": 0.3, "fast": -0.2}) == (-0.2, "fast")
    assert worst_over_corners({"slow": 0.05, "fast": 0.04}) == (0.04, "fast")
    with pytest.raises(FlowError):
        worst_over_corners({})


def test_power_groups_from_a_lock_report():
    groups = power_groups_mw(LOCK)
    assert groups["sequential"] == pytest.approx(3.206424, rel=1e-6)
    assert groups["combinational"] == pytest.approx(0.1481673, rel=1e-6)
    assert groups["clock"] == pytest.approx(3.903666, rel=1e-6)
    assert total_power_mw(LOCK) == pytest.approx(7.258252, rel=1e-6)


def test_power_groups_that_miss_the_total_fail():
    with pytest.raises(FlowError):
        power_groups_mw(LOCK.replace("Clock                2.825934e-03 1.077471e-03 2.615878e-07 3.903666e-03",
                                     "Clock                0.825934e-03 1.077471e-03 2.615878e-07 1.903666e-03"))
    with pytest.raises(FlowError):
        power_groups_mw(LOCK.replace("Sequential ", "Registers "))


def test_activity_annotation_counts():
    assert activity_annotation(LOCK) == (17733, 0)
    assert activity_annotation("vcd 12\nunannotated 3\n") == (12, 3)
    assert activity_annotation("unannotated 3\nvcd 12\n") == (12, 3)
    with pytest.raises(FlowError):
        activity_annotation("Annotated 17733 pin activities.\n")
    with pytest.raises(FlowError):
        activity_annotation("vcd 12\nunannotated some\n")


def test_printed_counts_each_once():
    text = "lock_after_cycles = 8641\nwindow_ps = 10240000\nlock_drops = 0\n"
    assert printed_counts(text, ["window_ps", "lock_drops"]) == {"window_ps": 10240000, "lock_drops": 0}
    with pytest.raises(FlowError):
        printed_counts(text, ["window_fdiv_edges"])
    with pytest.raises(FlowError):
        printed_counts(text + "lock_drops = 2\n", ["lock_drops"])
    with pytest.raises(FlowError):
        printed_counts("window_ps = 1.5e7\n", ["window_ps"])


def test_sdf_messages_other_than_timing_checks_count():
    quiet = "SDF WARNING: a.sdf:68215: TIMINGCHECK not supported.\nlock_drops = 0\n"
    assert sdf_problems(quiet) == []
    loud = quiet + "SDF ERROR: a.sdf:11: Chosen value not defined.\n"
    assert sdf_problems(loud) == ["SDF ERROR: a.sdf:11: Chosen value not defined."]
    assert len(sdf_problems("SDF WARNING: a.sdf:9: Unknown cell.\n")) == 1


def test_sdf_header_gets_its_typical_value():
    header = '(VOLTAGE 1.200::1.200)\n(PROCESS "1.000::1.000")\n(TEMPERATURE 25.000::25.000)\n'
    filled = fill_typical(header)
    assert "(VOLTAGE 1.200:1.200:1.200)" in filled
    assert "(TEMPERATURE 25.000:25.000:25.000)" in filled
    assert '(PROCESS "1.000::1.000")' in filled
    with pytest.raises(FlowError):
        fill_typical(header.replace("1.200::1.200", "1.080::1.320"))
    with pytest.raises(FlowError):
        fill_typical("(VOLTAGE 1.200::1.200)\n")
