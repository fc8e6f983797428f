# ============================================================================
# test_schematics.py  committed leaf sheets equal their generators' output
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATED = ["bias", "opamp", "level_up", "sample_hold", "comparator"]


@pytest.mark.parametrize("cell", GENERATED)
def test_committed_sheet_is_generator_output(cell, tmp_path):
    written = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem/generate" / f"{cell}.py"), str(written)], check=True,
                   cwd=ROOT / "xschem/generate")
    assert written.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()


def test_sheet_refuses_a_missing_pin():
    sys.path.insert(0, str(ROOT / "xschem/generate"))
    from sheet import Sheet
    with pytest.raises(ValueError):
        Sheet("x.sch", "test").device("nmos", "M1", 0, 0, {"D": "a", "G": "b", "S": "c"}, {"w": 1, "l": 1})
