# ============================================================================
# test_history.py  table of the reset-history runs
# ============================================================================

import pytest

from commands import history
from commands.crossings import CrossingError


def log(corner, shifts):
    lines = [f"history {corner} coarse={coarse:.1f} vin={vin}: history_shift_lsb={shift}, trip_back_to_back=116.3"
             for (coarse, vin), shift in shifts.items()]
    return "\n".join(lines + [f"Not a sign-off. runs in build/signoff/history.{corner}/spec"]) + "\n"


def write_logs(folder, shifts):
    for corner in history.CORNERS:
        (folder / f"{corner}.log").write_text(log(corner, shifts))


def test_table_gives_each_shift_and_lists_the_large_ones(tmp_path):
    write_logs(tmp_path, {(0, 0.85): 0.04, (1, 0.6): -0.31})
    text = history.document(tmp_path, "abc1234")
    assert "   * - fine, 0.85 V" in text and "     - +0.040" in text
    assert "coarse 0.6 V at slow: -0.310 LSB" in text
    assert "fine 0.85 V at tt" not in text


def test_small_shifts_of_either_sign_pass(tmp_path):
    write_logs(tmp_path, {(0, 0.85): 0.2, (0, 0.6): -0.2})
    assert "none moved by more than 0.25 LSB" in history.document(tmp_path, "abc1234")


def test_run_without_a_figure_is_a_miss(tmp_path):
    write_logs(tmp_path, {(0, 0.85): 0.04})
    (tmp_path / "fast.log").write_text("history fast coarse=0.0 vin=0.85: the deck failed\n")
    assert "fine 0.85 V at fast: no figure (the deck failed)" in history.document(tmp_path, "abc1234")


@pytest.mark.parametrize("text", ["", "history tt coarse=2.0 vin=0.6: history_shift_lsb=0.1\n",
                                  "history tt vin=0.6: history_shift_lsb=0.1\n",
                                  "adc tt coarse=0.0 vin=0.6: code=3\n"])
def test_garbled_or_foreign_log_fails(tmp_path, text):
    write_logs(tmp_path, {(0, 0.85): 0.04})
    (tmp_path / "tt.log").write_text(text)
    with pytest.raises(CrossingError):
        history.document(tmp_path, "abc1234")


def test_missing_corner_fails(tmp_path):
    write_logs(tmp_path, {(0, 0.85): 0.04})
    (tmp_path / "slow_cold.log").unlink()
    with pytest.raises(CrossingError):
        history.document(tmp_path, "abc1234")
