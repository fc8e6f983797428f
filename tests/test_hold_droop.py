# ============================================================================
# test_hold_droop.py  table of the falling-input review runs
# ============================================================================

import pytest

from commands import hold_droop

FINE = """hold_droop slow coarse=0.0 vin=1.05: code_held=247, code_dropped=226, code_difference=-21, trip_shift_codes=-20.6, vhold_shift_mv=-39.2, input_shift_v=-0.5
hold_droop tt coarse=0.0 vin=1.05: code_held=200, code_dropped=200, code_difference=0, trip_shift_codes=-0.02, vhold_shift_mv=-0.35, input_shift_v=-0.5
Not a sign-off. Schematic of bias; runs in /tmp/spec
"""
COARSE = """hold_droop tt coarse=1.0 vin=1.55: code_held=207, code_dropped=207, code_difference=0, trip_shift_codes=0.01, vhold_shift_mv=0.02, input_shift_v=-0.5
hold_droop slow coarse=1.0 trim=1.0 vin=1.55: code_held=252, code_dropped=241, code_difference=-11, trip_shift_codes=-11.2, vhold_shift_mv=-38.9, input_shift_v=-0.5
"""


def state(folder, commit, fine=FINE, coarse=COARSE):
    folder.mkdir()
    (folder / "commit").write_text(commit + "\n")
    (folder / "fine.log").write_text(fine)
    (folder / "coarse.log").write_text(coarse)
    return folder


def test_log_gives_each_run():
    runs = hold_droop.parse_log(FINE)
    assert runs[("slow", "0", 1.05, 7)]["code_difference"] == -21
    assert runs[("tt", "0", 1.05, 7)]["vhold_shift_mv"] == pytest.approx(-0.35)
    assert len(runs) == 2
    assert ("slow", "1", 1.55, 1) in hold_droop.parse_log(COARSE)


def test_table_keeps_both_states_apart(tmp_path):
    before = hold_droop.read_state(state(tmp_path / "before", "1566d64"))
    after = hold_droop.read_state(state(tmp_path / "after", "abcdef1", FINE.replace("code_dropped=226, code_difference=-21",
                                                                                   "code_dropped=247, code_difference=0")))
    text = hold_droop.document(before, after)
    rows = text.split("   * - ")[1:]
    slow_fine = [row for row in rows if row.startswith("slow\n") and "- fine" in row]
    assert "1566d64" in slow_fine[0] and "- -21" in slow_fine[0]
    assert "abcdef1" in slow_fine[1] and "     - 0\n" in slow_fine[1]
    assert rows[1].startswith("tt\n") and "- fine" in rows[1]


def test_signed_figures():
    assert hold_droop.signed(-0.0004, 3) == "0"
    assert hold_droop.signed(-0.0024, 3) == "-0.002"
    assert hold_droop.signed(6, 0) == "+6"


def test_run_without_a_figure_fails():
    with pytest.raises(hold_droop.DroopError):
        hold_droop.parse_log(FINE.replace(", code_difference=-21", ""))


def test_garbled_figure_fails():
    with pytest.raises(hold_droop.DroopError):
        hold_droop.parse_log(FINE.replace("code_held=247", "code_held=x47"))


def test_log_of_a_failed_run_fails():
    with pytest.raises(hold_droop.DroopError):
        hold_droop.parse_log("hold_droop slow coarse=0.0 vin=1.05: ngspice failed\n")


def test_missing_log_fails(tmp_path):
    folder = state(tmp_path / "before", "1566d64")
    (folder / "coarse.log").unlink()
    with pytest.raises(hold_droop.DroopError):
        hold_droop.read_state(folder)


def test_state_without_a_range_fails(tmp_path):
    with pytest.raises(hold_droop.DroopError):
        hold_droop.read_state(state(tmp_path / "before", "1566d64", coarse=FINE.replace("tt coarse", "slow_cold coarse")))


def test_run_in_two_logs_fails(tmp_path):
    with pytest.raises(hold_droop.DroopError):
        hold_droop.read_state(state(tmp_path / "before", "1566d64", coarse=COARSE + FINE))


def test_states_with_other_runs_fail(tmp_path):
    before = hold_droop.read_state(state(tmp_path / "before", "1566d64"))
    after = hold_droop.read_state(state(tmp_path / "after", "abcdef1", fine=FINE.splitlines()[0] + "\n"))
    with pytest.raises(hold_droop.DroopError):
        hold_droop.document(before, after)
