# ============================================================================
# test_crossings.py  table of the corner-crossing runs
# ============================================================================

import pytest

from commands import crossings
from commands.crossings import CrossingError

BLOCKS = """opamp ss_bcs: gain_db=78.27, pm_deg=51.53
startup ss_bcs ramp_us=1: settle_us=0.677
startup ss_bcs ramp_us=100: settle_us=0
row follower_pm, missed on the schematic: 51.5264 deg (at least 60) at ss_bcs
row startup, met on the schematic: 0.677 us (at most 5) at ss_bcs ramp_us=1
Not a sign-off. Schematic of bias; runs in build/signoff/crossings.ss_bcs/spec
"""


def test_log_gives_figures_and_signoffs_verdicts():
    runs, rows = crossings.parse_log(BLOCKS, "ss_bcs")
    assert runs[("opamp", "")] == {"gain_db": 78.27, "pm_deg": 51.53}
    assert runs[("startup", "ramp_us=100")] == {"settle_us": 0.0}
    assert [(name, verdict) for name, verdict, _ in rows] == [("follower_pm", "missed on the schematic"),
                                                              ("startup", "met on the schematic")]


def test_run_without_figures_keeps_its_message():
    runs, _ = crossings.parse_log("opamp ss_bcs: the command of bench opamp exited with 1\n", "ss_bcs")
    assert runs[("opamp", "")] == "the command of bench opamp exited with 1"


@pytest.mark.parametrize("text", ["", "nothing of use\n", "opamp fast: gain_db=70\n", "opamp ss_bcs: gain_db=7x0\n"])
def test_empty_foreign_or_garbled_log_fails(text):
    with pytest.raises(CrossingError):
        crossings.parse_log(text, "ss_bcs")


def test_table_lists_misses_and_fails_on_a_missing_log(tmp_path):
    for kind in crossings.KINDS:
        (tmp_path / f"ss_bcs.{kind}.log").write_text(BLOCKS)
    text = crossings.document(tmp_path, ["ss_bcs"], "abc1234")
    assert "row follower_pm at ss_bcs: missed on the schematic" in text
    assert "     - 51.53" in text and "abc1234" in text
    (tmp_path / "ss_bcs.fine.log").unlink()
    with pytest.raises(CrossingError):
        crossings.document(tmp_path, ["ss_bcs"], "abc1234")
