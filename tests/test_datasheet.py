# ============================================================================
# test_datasheet.py  sign-off table reading of the datasheet
# ============================================================================

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

ROWS = [
    {"name": "follower_pm", "about": "Amplifier phase margin as a follower during ramp reset", "min": 60,
     "unit": "deg", "bench": "opamp"},
    {"name": "power", "about": "Average power from VDDA and the 1.2 V rail while converting", "max": 3,
     "unit": "mW", "bench": "power"},
    {"name": "slope_ratio", "about": "Coarse-to-fine ramp slope ratio, with mismatch", "min": 1.98, "max": 2.02,
     "bench": "slope"},
]


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
def test_margin_of_a_lower_limit():
    assert datasheet.margin({"min": 60}, 63.14) == pytest.approx(3.14)
    assert datasheet.margin({"min": 60}, 52.6) == pytest.approx(-7.4)


def test_margin_of_an_upper_limit():
    assert datasheet.margin({"max": 3}, 1.013) == pytest.approx(1.987)
    assert datasheet.margin({"max": 1}, 1.2) == pytest.approx(-0.2)


def test_margin_of_a_window_takes_the_nearer_edge():
    assert datasheet.margin({"min": 1.98, "max": 2.02}, 1.9954) == pytest.approx(0.0154)
    assert datasheet.margin({"min": 1.98, "max": 2.02}, 2.0146) == pytest.approx(0.0054)


def test_margin_of_no_figure_is_not_a_number():
    assert math.isnan(datasheet.margin({"max": 1}, math.nan))


# ----------------------------------------------------------------------------
# Sign-off table
# ----------------------------------------------------------------------------
def test_rows_are_matched_by_their_condition():
    lines = datasheet.results(ROWS, datasheet.read_summary(CASES / "signoff_table.md"))
    found = {line["name"]: line for line in lines}
    assert found["follower_pm"]["where"] == "fast"
    assert found["follower_pm"]["margin"] == pytest.approx(3.14)
    assert found["power"]["margin"] == pytest.approx(1.987)
    assert found["slope_ratio"]["where"] == "slow sample 3"
    assert found["power"]["source"] == datasheet.TRANSISTORS


def test_a_row_missing_from_the_table_fails():
    rows = ROWS + [{"name": "agreement", "about": "Model against transistors, fine code for 0.85 V", "max": 1,
                    "bench": "agreement"}]
    with pytest.raises(datasheet.DatasheetError, match="agreement"):
        datasheet.results(rows, datasheet.read_summary(CASES / "signoff_table.md"))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_summary(tmp_path / "table.md")


def test_a_garbled_line_fails(tmp_path):
    text = (CASES / "signoff_table.md").read_text() + "| cut short | at most 1 |\n"
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.read_summary(tmp_path / "table.md")


def test_limits_read_as_words():
    assert datasheet.limit_text(ROWS[0]) == "at least 60 deg"
    assert datasheet.limit_text(ROWS[1]) == "at most 3 mW"
    assert datasheet.limit_text(ROWS[2]) == "1.98 to 2.02"


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
def test_slow_never_takes_a_slow_cold_run(tmp_path):
    for name in ("slow_cold_sample_1", "slow_sample_10", "slow_sample_1", "tt"):
        (tmp_path / "spec" / "slope" / name).mkdir(parents=True)
    assert datasheet.nominal_run(tmp_path, "slope", "slow").name == "slow_sample_1"
    assert datasheet.nominal_run(tmp_path, "slope", "slow_cold").name == "slow_cold_sample_1"
    assert datasheet.nominal_run(tmp_path, "slope", "tt").name == "tt"


def test_a_corner_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "slope" / "slow_cold_sample_1").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="no run"):
        datasheet.nominal_run(tmp_path, "slope", "slow")


# ----------------------------------------------------------------------------
# Supply edges and gains
# ----------------------------------------------------------------------------
def edge_run(folder, name, shift, kick, full=None):
    run = folder / "spec" / "supply_edge" / name
    run.mkdir(parents=True)
    text = (f"edge_shift_lsb = {shift}\nworst_before_ns = 30\nramp_kick_mv = {kick}\nramp_settle_mv = 1.2\n"
            "comp_glitches = 0\n")
    if full is not None:
        text += (f"full_edge_shift_lsb = {full}\nfull_worst_before_ns = 25\nfull_worst_edge_ns = 1\n"
                 "full_ramp_kick_mv = 3.4\nfull_ramp_settle_mv = 1.9\n")
    (run / "command.log").write_text(text)


def test_edge_lines_list_fine_first_and_every_corner(tmp_path):
    edge_run(tmp_path, "tt_coarse_1.0", 0.35, 4.3)
    edge_run(tmp_path, "slow_cold_coarse_0.0", 0.48, 4.1, full=0.61)
    edge_run(tmp_path, "slow_coarse_0.0", 0.66, -4.4, full=0.65)
    edge_run(tmp_path, "tt_coarse_0.0", 0.44, 4.2, full=0.72)
    lines, full = datasheet.edge_lines(tmp_path)
    assert [line[:2] for line in lines] == [["tt", "fine"], ["slow", "fine"], ["slow_cold", "fine"], ["tt", "coarse"]]
    assert lines[1][2] == "0.66" and lines[1][4] == "-4.4"
    assert [line[:2] for line in full] == [["tt", "0.72"], ["slow", "0.65"], ["slow_cold", "0.61"]]


def test_an_edge_run_without_its_figures_fails(tmp_path):
    edge_run(tmp_path, "tt_coarse_0.0", 0.44, 4.2, full=0.72)
    run = tmp_path / "spec" / "supply_edge" / "fast_coarse_0.0"
    run.mkdir(parents=True)
    (run / "command.log").write_text("edge_shift_lsb = 0.5\n")
    with pytest.raises(datasheet.DatasheetError, match="lacks"):
        datasheet.edge_lines(tmp_path)


def test_a_fine_edge_run_without_full_steps_fails(tmp_path):
    edge_run(tmp_path, "tt_coarse_0.0", 0.44, 4.2)
    with pytest.raises(datasheet.DatasheetError, match="lacks"):
        datasheet.edge_lines(tmp_path)


def test_supply_gains_need_every_corner(tmp_path):
    for corner in ("tt", "slow", "slow_cold"):
        run = tmp_path / "spec" / "opamp" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text("".join(f"supply_gain_{name}_mv_per_v = 3.0\n"
                                                 for name in ("3m5", "30m", "100m", "300m")))
    with pytest.raises(datasheet.DatasheetError, match="fast"):
        datasheet.supply_gain_lines(tmp_path)


# ----------------------------------------------------------------------------
# Untrimmed range
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("slow, cold", [("1.068 / 1.540", "1.079 / 1.561"), ("1.079 / 1.561", "1.068 / 1.540")])
def test_untrimmed_clips_take_the_lowest_slow_corner(slow, cold):
    trims = [["tt", 7, "+0.00", "", "", "1.199 / 1.789"], ["slow", 1, "", "", "", slow],
             ["slow_cold", 1, "", "", "", cold], ["fast", 15, "", "", "", "1.301 / 1.950"]]
    assert datasheet.untrimmed_clips(trims) == ("1.068", "1.540")


def test_untrimmed_clips_need_a_slow_corner():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.untrimmed_clips([["tt", 7, "", "", "", "1.199 / 1.789"]])
