# ============================================================================
# test_logic_bench.py  tests of the logic bench runner
# ============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import logic_bench  # noqa: E402
from logic_bench import BenchError, read_figure  # noqa: E402


# ----------------------------------------------------------------------------
# Log lines
# ----------------------------------------------------------------------------
def test_figure_is_read_from_its_line():
    log = "checks = 27180\nfailures = 3\n$finish called at 1 (1ps)\n"
    assert read_figure(log, "failures") == 3
    assert read_figure(log, "checks") == 27180


def test_similar_names_are_not_taken():
    log = "unknown_outputs = 12\noutputs = 4\n"
    assert read_figure(log, "unknown_outputs") == 12
    assert read_figure(log, "outputs") == 4


@pytest.mark.parametrize("log", [
    "",
    "checks = 4\n",
    "failures = \n",
    "failures = x3\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 1\nfailures = 0\n",
])
def test_missing_or_garbled_line_fails(log):
    with pytest.raises(BenchError):
        read_figure(log, "failures")


# ----------------------------------------------------------------------------
# Whole runs
# ----------------------------------------------------------------------------
def test_missing_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) == 2


def test_missing_rtl_fails(tmp_path):
    assert logic_bench.main(["--out", str(tmp_path), "--rtl", str(tmp_path / "absent.sv")]) == 1


def test_design_passes(tmp_path, capsys):
    assert logic_bench.main(["--out", str(tmp_path), "--strict"]) == 0
    printed = capsys.readouterr().out
    assert read_figure(printed, "failures") == 0
    assert read_figure(printed, "unknown_outputs") == 0


@pytest.mark.parametrize("fault", ["logic_one_flop_sync", "logic_first_high"])
def test_planted_fault_is_counted(tmp_path, capsys, fault):
    patch = os.path.join(ROOT, "tests", "faults", f"{fault}.patch")
    faulty = tmp_path / "ramp_ctrl.sv"
    subprocess.run(["patch", "-s", "-o", str(faulty), logic_bench.RTL[0], "-i", patch], check=True)

    assert logic_bench.main(["--out", str(tmp_path), "--rtl", str(faulty)]) == 0
    assert read_figure(capsys.readouterr().out, "failures") > 0
    assert logic_bench.main(["--out", str(tmp_path), "--rtl", str(faulty), "--strict"]) == 1
