# ============================================================================
# test_bench_main.py  entry of the command benches
# ============================================================================

import pytest

from benches.command import bench_main
from benches.measure import MeasureError


@pytest.fixture
def settings(monkeypatch, tmp_path):
    for name, value in (("DIR", str(tmp_path)), ("HEADER", "header.spice"), ("NETLIST", "cells.spice"),
                        ("VDD_LOGIC", "1.08")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    return tmp_path


def test_figures_are_printed_from_the_work(settings, capsys):
    seen = []
    assert bench_main("slope", lambda *args: seen.append(args) or {"ratio": 1.99654321}, ("VDD_LOGIC",)) == 0
    assert seen[0][1:] == ("header.spice", "cells.spice", "1.08") and seen[0][0] == settings
    assert capsys.readouterr().out == "ratio = 1.99654\n"


def test_a_missing_setting_fails_before_the_work(settings, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert bench_main("slope", lambda *args: pytest.fail("ran without its netlist")) == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


def test_a_failed_run_prints_no_figure(settings, capsys):
    def work(*args):
        raise MeasureError("ngspice failed")
    assert bench_main("power", work) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "Error: power: ngspice failed" in printed.err
