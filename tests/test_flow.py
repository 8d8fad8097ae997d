import pytest

from conftest import CASES
from enkflip import MeasurementError
from enkflip.flowreport import annotated_pins, route_violations, total_power, worst, worst_slack


def text(name):
    return (CASES / name).read_text()


def test_slack_read_from_log():
    log = text("sta_slow.log")
    assert worst_slack(log, "max") == 794.3594
    assert worst_slack(log, "min") == 0.7842


def test_negative_slack_stays_negative():
    assert worst_slack(text("sta_negative.log"), "min") == -0.0312


@pytest.mark.parametrize("case, side", [("sta_garbled.log", "min"), ("sta_unconstrained.log", "max"),
                                        ("power_vcd.log", "max")])
def test_unreadable_slack_raises(case, side):
    with pytest.raises(MeasurementError):
        worst_slack(text(case), side)


def test_worst_of_two_in_both_orders():
    assert worst({"setup_slow": 794.36, "hold_fast": 0.31}) == ("hold_fast", 0.31)
    assert worst({"hold_fast": 0.31, "setup_slow": 794.36}) == ("hold_fast", 0.31)
    assert worst({"hold_slow": -0.2, "hold_fast": 0.31}) == ("hold_slow", -0.2)
    assert worst({"hold_fast": 0.31, "hold_slow": -0.2}) == ("hold_slow", -0.2)


def test_no_slack_raises():
    with pytest.raises(MeasurementError):
        worst({})


def test_route_violations_counted():
    assert route_violations(CASES / "route_metrics_three.json", CASES / "route_drc_three.rpt") == 3
    assert route_violations(CASES / "route_metrics_clean.json", CASES / "route_drc_clean.rpt") == 0


@pytest.mark.parametrize("metrics, report", [
    ("route_metrics_three.json", "route_drc_clean.rpt"),
    ("route_metrics_clean.json", "route_drc_three.rpt"),
    ("route_metrics_garbled.json", "route_drc_clean.rpt"),
    ("route_metrics_clean.json", "no_such_report.rpt"),
    ("no_such_metrics.json", "route_drc_clean.rpt"),
    ("sta_slow.log", "route_drc_clean.rpt"),
])
def test_bad_route_report_raises(metrics, report):
    with pytest.raises(MeasurementError):
        route_violations(CASES / metrics, CASES / report)


def test_power_read_from_report():
    log = text("power_vcd.log")
    assert total_power(log) == pytest.approx(11.110e-6, rel=1e-6)
    assert annotated_pins(log) == 3081


def test_garbled_power_raises():
    with pytest.raises(MeasurementError):
        total_power(text("power_garbled.log"))
    with pytest.raises(MeasurementError):
        total_power(text("sta_slow.log"))


def test_pins_without_activity_raise():
    with pytest.raises(MeasurementError):
        annotated_pins(text("power_unannotated.log"))
    with pytest.raises(MeasurementError):
        annotated_pins(text("sta_slow.log"))
