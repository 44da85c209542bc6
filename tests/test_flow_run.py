import importlib.util
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases", "flow")
spec = importlib.util.spec_from_file_location("flow_run", os.path.join(HERE, "..", "flow", "run.py"))
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# slack

def test_slack_worst_at_slow():
    slack = flow_run.parse_corner_slack(case("slack_slow_worse.rpt"))
    assert slack[("slow", "max")] == pytest.approx(29.40)
    assert slack[("fast", "min")] == pytest.approx(0.12)
    assert flow_run.worst_slack(slack) == pytest.approx((29.40, 0.12))


def test_slack_worst_at_fast():
    slack = flow_run.parse_corner_slack(case("slack_fast_worse.rpt"))
    assert slack[("slow", "max")] == pytest.approx(88.20)
    assert flow_run.worst_slack(slack) == pytest.approx((29.40, 0.12))


def test_negative_slack_is_the_worst():
    text = case("slack_slow_worse.rpt").replace("29.4000", "-3.2500")
    assert flow_run.worst_slack(flow_run.parse_corner_slack(text))[0] == pytest.approx(-3.25)


@pytest.mark.parametrize("name", ["slack_missing_corner.rpt", "slack_garbled.rpt",
                                  "slack_no_paths.rpt"])
def test_slack_bad_report_fails(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_corner_slack(case(name))


def test_slack_empty_report_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_corner_slack("")


# violations

def test_drc_counts_violations():
    assert flow_run.parse_drc(case("drc_three.rpt")) == 3
    assert flow_run.parse_drc(case("drc_clean.rpt")) == 0


def test_drc_garbled_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_drc(case("drc_garbled.rpt"))


def test_antenna_takes_last_check():
    assert flow_run.parse_antenna(case("route_antenna.log")) == 1


def test_antenna_missing_check_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_antenna(case("route_no_antenna.log"))


# power

def test_power_total_and_current():
    text = case("power_slow.rpt")
    flow_run.check_annotation(text)
    watts = flow_run.parse_power(text)
    assert watts == pytest.approx(9.00e-6)
    assert flow_run.current_ua(watts) == pytest.approx(5.0)


@pytest.mark.parametrize("name", ["power_garbled.rpt", "power_no_total.rpt"])
def test_power_bad_report_fails(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_power(case(name))


def test_power_two_totals_fail():
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_power(case("power_slow.rpt") * 2)


def test_unannotated_pins_fail():
    with pytest.raises(flow_run.FlowError):
        flow_run.check_annotation(case("power_unannotated.rpt"))
    with pytest.raises(flow_run.FlowError):
        flow_run.check_annotation("")


# activity window

def test_activity_slow_window():
    assert flow_run.check_activity(case("activity_slow.log"), "slow") == 40


def test_activity_wrong_mode_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.check_activity(case("activity_slow.log"), "fast")


def test_activity_unsettled_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.check_activity(case("activity_unsettled.log"), "fast")


def test_activity_missing_summary_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.check_activity("VCD info: dumpfile slow.vcd opened for output.\n", "slow")


# failed steps and missing reports

def test_failed_step_fails(tmp_path):
    with pytest.raises(flow_run.FlowError):
        flow_run.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "step.log", tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError):
        flow_run.read_report(tmp_path / "6_corner_slack.rpt")


def test_antenna_diode_pins_pass_other_pins_fail():
    text = case("power_diodes.rpt")
    flow_run.check_annotation(text)
    with pytest.raises(flow_run.FlowError):
        flow_run.check_annotation(text.replace("ANTENNA_2/DIODE", "_123_/A"))
    with pytest.raises(flow_run.FlowError):
        flow_run.check_annotation(text.replace(" ANTENNA_2/DIODE\n", ""))
