import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim_flow  # noqa: E402
from trim_flow import FlowError  # noqa: E402

CASES = ROOT / "tests/cases/trim_flow"
BUDGETS = {"sck_period": 100.0, "input_setup": 10.0, "input_hold": 10.0, "sdo_valid": 20.0}


def test_last_routing_count_counts():
    assert trim_flow.drc_violations(CASES / "route.log") == 2


def test_routing_without_count_refused(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="no DRT-0199"):
        trim_flow.drc_violations(log)


def test_missing_routing_log_refused(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        trim_flow.drc_violations(tmp_path / "5_2_route.log")


def test_fast_liberty_missing_refused():
    with pytest.raises(FlowError, match="fast corner"):
        trim_flow.liberty_files(CASES / "report_slow_only.log")


def test_slacks_read():
    slacks = trim_flow.read_slacks((CASES / "sta_slow.txt").read_text())
    assert slacks["setup_slack"] == 8.4857
    assert slacks["hold_slack"] == 0.9816
    assert slacks["registers_min"] == 0.981556


def test_slack_missing_refused():
    text = (CASES / "sta_slow.txt").read_text().replace("sdo_min 2.540446\n", "")
    with pytest.raises(FlowError, match="sdo_min"):
        trim_flow.read_slacks(text)


def test_slack_twice_refused():
    text = (CASES / "sta_slow.txt").read_text() + "worst slack min 0.5\n"
    with pytest.raises(FlowError, match="twice"):
        trim_flow.read_slacks(text)


def test_serial_timing_takes_the_worse_corner():
    slow = trim_flow.read_slacks((CASES / "sta_slow.txt").read_text())
    fast = dict(slow, inputs_min=9.5, sdo_max=18.0)
    timing = trim_flow.serial_timing(BUDGETS, {"slow": slow, "fast": fast})
    assert timing["sdi_setup_need_ns"] == pytest.approx(10.0 - 8.485657)
    assert timing["sdi_hold_need_ns"] == pytest.approx(0.5)
    assert timing["sdo_valid_ns"] == pytest.approx(20.0 - 17.137445)
    assert timing["sck_period_need_ns"] == pytest.approx(100.0 - 96.972755)


def test_budgets_read_from_the_constraints():
    budgets = trim_flow.sdc_budgets((ROOT / "flow/constraint.sdc").read_text())
    assert budgets == BUDGETS


def test_constraints_without_a_budget_refused():
    with pytest.raises(FlowError, match="does not set"):
        trim_flow.sdc_budgets("set sck_period 100.0\n")
