# ============================================================================
# test_slope_bench.py  deck of the slope command bench
# ============================================================================

import pytest

from benches import slope_bench


@pytest.mark.parametrize("sample", [True, False])
def test_samples_leave_out_the_trim_ramps(tmp_path, sample):
    slope_bench.write_deck(tmp_path, sample)
    deck = (tmp_path / "slope.sp").read_text()
    assert str(slope_bench.RAMP_GEN) in deck and "{ramp_gen}" not in deck
    assert "wrdata slope.dat" in deck and deck.rstrip().endswith(".end")
    assert ("foreach code 0 15" in deck) is not sample
    assert f"echo {slope_bench.DONE_MARK}" in deck


def test_deck_without_its_sample_mark_fails(tmp_path, monkeypatch):
    template = tmp_path / "slope.sp"
    template.write_text("* slope\n.include {ramp_gen}\n.control\ntran 5n 7.2u\n.endc\n.end\n")
    monkeypatch.setattr(slope_bench, "DECK", template)
    out = tmp_path / "run"
    out.mkdir()
    with pytest.raises(slope_bench.MeasureError):
        slope_bench.write_deck(out, True)


@pytest.mark.parametrize("seed, trims", [("", True), ("1", True), ("2", False), ("10", False)])
def test_trim_ramps_run_in_the_nominal_run_and_the_first_sample(tmp_path, monkeypatch, seed, trims):
    seen = {}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setattr(slope_bench, "prepare", lambda *args: None)
    monkeypatch.setattr(slope_bench, "run_ngspice", lambda *args: "")
    monkeypatch.setattr(slope_bench.measure, "bench_slope",
                        lambda folder, trims, deviations: seen.update(trims=trims, deviations=deviations) or {"ratio": 2.0})
    assert slope_bench.main() == 0
    assert seen["trims"] is trims and seen["deviations"] is trims
    deck = (tmp_path / "slope.sp").read_text()
    assert ("foreach code 0 15" in deck) is trims
    assert ("tran 5n 7.2u" in deck) is trims and ("tran 5n 4.9u" in deck) is not trims
