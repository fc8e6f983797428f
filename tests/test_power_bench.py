# ============================================================================
# test_power_bench.py  power bench from its two runs
# ============================================================================

import re
import tomllib
from pathlib import Path

import pytest

from benches import measure, power_bench
from benches.measure import MeasureError
from test_measure import converter_run, write_table

ROOT = Path(__file__).resolve().parent.parent


def test_supply_watts_of_both_rails():
    values = {"ivdda_avg": -4e-4, "vdda_avg": 3.3, "ivdd_avg": -1e-4, "vdd_avg": 1.2}
    pairs = (("ivdda_avg", "vdda_avg"), ("ivdd_avg", "vdd_avg"))
    assert power_bench.supply_watts(values, pairs) == pytest.approx(1.44e-3)


def test_supply_watts_needs_every_value():
    with pytest.raises(MeasureError):
        power_bench.supply_watts({"ivdda_avg": -4e-4, "vdda_avg": 3.3}, (("ivdda_avg", "vdda_avg"), ("ivdd_avg", "vdd_avg")))


def test_comp_edges_of_the_measured_conversion(tmp_path, monkeypatch):
    monkeypatch.setattr(power_bench, "CONVERTER_START", 3e-6)
    columns = converter_run([100.0, 116.3], [100, 116])
    table = measure.read_table(write_table(tmp_path / "converter.dat", columns))
    rise, fall = power_bench.comp_edges(table)
    assert rise == pytest.approx(340e-9 + 116.3 * measure.CLOCK_PERIOD, abs=0.2e-9)
    assert fall == pytest.approx(3e-6 + 1e-9, abs=0.2e-9)


def test_comp_edges_need_the_warm_up(tmp_path):
    table = measure.read_table(write_table(tmp_path / "converter.dat", converter_run([116.3], [116])))
    with pytest.raises(MeasureError):
        power_bench.comp_edges(table)


def test_power_bench_lists_every_cell_of_the_gate_netlist():
    gates = power_bench.GATES.read_text()
    used = set(re.findall(r"\b(sg13g2_\w+)", gates))
    config = tomllib.loads((ROOT / "signoff" / "adc.toml").read_text())
    bench, = [bench for bench in config["bench"] if bench["name"] == "power"]
    assert used and used <= set(bench["cell"])
