import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ROUTING
def test_route_violations_reads_the_last_count():
    assert report.route_violations(case("route.log")) == 0


def test_route_violations_reads_the_count_after_the_last_iteration():
    assert report.route_violations(case("route_left.log")) == 3


def test_route_violations_refuses_an_unfinished_route():
    with pytest.raises(report.ReportError):
        report.route_violations(case("route_unfinished.log"))


def test_route_violations_refuses_a_log_without_a_count():
    with pytest.raises(report.ReportError):
        report.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# SLACK AND PERIOD
def test_slacks_in_ns_from_a_ps_report():
    slow = case("timing_slow.rpt")
    assert report.worst_slack_ns(slow, "max") == pytest.approx(0.0125)
    assert report.worst_slack_ns(slow, "min") == pytest.approx(0.03125)


def test_slow_and_fast_reports_keep_their_own_figures():
    slow, fast = case("timing_slow.rpt"), case("timing_fast.rpt")
    assert report.worst_slack_ns(fast, "max") == pytest.approx(0.25)
    assert report.worst_slack_ns(fast, "min") == pytest.approx(0.0075)
    assert report.worst_slack_ns(slow, "max") < report.worst_slack_ns(fast, "max")
    assert report.worst_slack_ns(slow, "min") > report.worst_slack_ns(fast, "min")


def test_slacks_and_period_follow_the_reported_unit():
    ns = case("timing_slow_ns.rpt")
    assert report.worst_slack_ns(ns, "max") == pytest.approx(0.0125)
    assert report.period_ns(ns, "ref") == pytest.approx(3.2)


def test_period_of_each_clock():
    slow = case("timing_slow.rpt")
    assert report.period_ns(slow, "ref") == pytest.approx(3.2)
    assert report.period_ns(slow, "div") == pytest.approx(1.33)
    with pytest.raises(report.ReportError):
        report.period_ns(slow, "vco")


@pytest.mark.parametrize("name, side", [("timing_no_hold.rpt", "min"), ("timing_garbled.rpt", "max")])
def test_missing_or_garbled_slack_fails(name, side):
    with pytest.raises(report.ReportError):
        report.worst_slack_ns(case(name), side)


def test_report_without_unit_fails():
    text = "\n".join(line for line in case("timing_slow.rpt").splitlines() if "time 1" not in line)
    with pytest.raises(report.ReportError):
        report.worst_slack_ns(text, "max")


# DERATE
def test_late_derate_from_a_path_with_and_without_it():
    assert report.derate_pct(case("derate_late.rpt"), case("derate_late_none.rpt"), "late") == pytest.approx(5.0, abs=0.01)


def test_early_derate_from_a_path_with_and_without_it():
    assert report.derate_pct(case("derate_early.rpt"), case("derate_early_none.rpt"), "early") == pytest.approx(5.0, abs=0.01)


def test_swapped_reports_give_a_negative_derate():
    assert report.derate_pct(case("derate_late_none.rpt"), case("derate_late.rpt"), "late") < 0


def test_derate_of_a_path_launched_on_the_falling_edge_counts_from_that_edge():
    assert report.derate_pct(case("derate_fall.rpt"), case("derate_fall_none.rpt"), "late") == pytest.approx(5.0, abs=0.01)


def test_path_from_a_port_fails():
    text = case("derate_late.rpt").replace("clock source latency", "input external delay")
    with pytest.raises(report.ReportError):
        report.derate_pct(text, case("derate_late_none.rpt"), "late")


def test_path_without_arrival_fails():
    text = "\n".join(line for line in case("derate_late.rpt").splitlines() if "data arrival" not in line)
    with pytest.raises(report.ReportError):
        report.derate_pct(text, case("derate_late_none.rpt"), "late")


# POWER
def test_total_power_in_mw():
    assert report.total_power_mw(case("power_typical.rpt")) == pytest.approx(1.549906)


def test_power_report_without_total_fails():
    with pytest.raises(report.ReportError):
        report.total_power_mw(case("power_no_total.rpt"))


def test_annotation_counts_the_pins_from_the_vcd():
    assert report.check_annotation(case("power_typical.rpt")) == 33937


def test_power_with_only_the_ports_annotated_fails():
    with pytest.raises(report.ReportError):
        report.check_annotation(case("power_few_annotated.rpt"))


def test_power_report_without_annotation_fails():
    with pytest.raises(report.ReportError):
        report.check_annotation(case("power_no_total.rpt"))
