# ============================================================================
# test_flow.py  tests of the flow script's readers
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

import flow  # noqa: E402
from flow import FlowError, count_drc_violations, count_route_violations, read_number, worst  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


# ----------------------------------------------------------------------------
# Detailed router
# ----------------------------------------------------------------------------
def test_route_violations_are_counted():
    assert count_route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 2


def test_clean_route_is_zero():
    assert count_route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_report_and_log_must_agree():
    log = case("flow_route.log").replace("= 2.", "= 4.")
    with pytest.raises(FlowError):
        count_route_violations(case("flow_route_drc.rpt"), log)


def test_log_without_a_count_fails():
    with pytest.raises(FlowError):
        count_route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


# ----------------------------------------------------------------------------
# KLayout DRC
# ----------------------------------------------------------------------------
def test_block_items_are_counted_and_density_left_out():
    counted, left_out = count_drc_violations(case("flow_drc.lyrdb"))
    assert counted == 2
    assert left_out == {"M1.j/k": 1, "GFil.g": 1, "AFil.g2/g3": 1}


def test_rule_of_the_block_is_not_left_out():
    text = case("flow_drc.lyrdb").replace("Global Metal1 density", "Min. Metal1 width")
    counted, left_out = count_drc_violations(text)
    assert counted == 3
    assert "M1.j/k" not in left_out


@pytest.mark.parametrize("text", [
    "",
    "<report-database><items>",
    "<report-database></report-database>",
    "<other><items/></other>",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(FlowError):
        count_drc_violations(text)


def test_item_of_an_unknown_rule_fails():
    text = case("flow_drc.lyrdb").replace("<category>'M1.b'</category>", "<category>'M9.z'</category>", 1)
    with pytest.raises(FlowError):
        count_drc_violations(text)


# ----------------------------------------------------------------------------
# Slack lines and the worst corner
# ----------------------------------------------------------------------------
def test_slack_is_read_with_its_sign():
    log = "worst path\nsetup_slack_ns = 4.7158\nhold_slack_ns = -0.0420\n"
    assert read_number(log, "setup_slack_ns") == pytest.approx(4.7158)
    assert read_number(log, "hold_slack_ns") == pytest.approx(-0.042)


@pytest.mark.parametrize("log", [
    "",
    "setup_slack_ns = \n",
    "setup_slack_ns = INF\n",
    "setup_slack_ns = nan\n",
    "setup_slack_ns = 1e+30\n",
    "setup_slack_ns = 4.7 ns\n",
    "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\n",
])
def test_missing_or_untimed_slack_fails(log):
    with pytest.raises(FlowError):
        read_number(log, "setup_slack_ns")


def test_worst_corner_in_both_orders():
    assert worst({"slow": 0.30, "fast": 0.12}) == (0.12, "fast")
    assert worst({"slow": 0.12, "fast": 0.30}) == (0.12, "slow")
    assert worst({"slow": -0.05, "fast": 0.02}) == (-0.05, "slow")


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst({})


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_missing_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 2


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "absent"))
    assert flow.main(["--out", str(tmp_path)]) == 1
