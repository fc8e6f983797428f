# ============================================================================
# test_edge_plot.py  ramp traces of the edge plot
# ============================================================================

import numpy as np
import pytest

from benches import measure
from benches.supply_edge import Case
from benches.measure import MeasureError
from commands import edge_plot
from tests.test_measure import PERIOD, write_table
from tests.test_supply_edge import edge_run


def test_traces_are_the_ramp_less_its_reference_at_the_edges(tmp_path):
    trips = [116.0, 116.3] + [116.3] * 10
    columns = edge_run(trips, [116] * 12, cases=[Case(2, 150e-9, "inward"), Case(3, 150e-9, "return")])
    time, ramp = columns["time"], columns["v(xdut.ramp)"]
    start = 2 * 300 * PERIOD + 340e-9
    edge = start + 116.3 * PERIOD - 150e-9
    columns["v(xdut.ramp)"] = ramp + np.where((time > edge + 2e-9) & (time < edge + 8e-9), 3e-3, 0)
    write_table(tmp_path / "supply_edge.dat", columns)
    moments, traces = edge_plot.kicks(tmp_path, 3.3)
    assert np.max(traces["inward"]) == pytest.approx(3e-3, abs=1e-5)
    high = moments[traces["inward"] > 2.9e-3]
    assert high.min() == pytest.approx(2e-9, abs=0.5e-9) and high.max() == pytest.approx(8e-9, abs=0.5e-9)
    assert np.max(np.abs(traces["return"])) == pytest.approx(0, abs=1e-5)


def test_a_run_too_short_for_its_schedule_fails(tmp_path):
    columns = edge_run([116.0, 116.3, 116.3], [116] * 3, cases=[Case(2, 150e-9, "inward")])
    write_table(tmp_path / "supply_edge.dat", columns)
    with pytest.raises(MeasureError):
        edge_plot.kicks(tmp_path, 3.3)
