# ============================================================================
# test_supply_edge.py  edge schedule and figures of the supply_edge bench
# ============================================================================

import numpy as np
import pytest

from benches import measure, supply_edge
from benches.measure import MeasureError
from tests.test_measure import PERIOD, converter_run, write_table

FINE_LSB = 2.34375e-3


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("vdd, first", [(3.0, 3.3), (3.3, 3.6), (3.6, 3.3)])
def test_first_edge_moves_inward(vdd, first):
    points, _ = supply_edge.schedule(vdd, 4e-6, 1.2e-6)
    assert points[0][1] == pytest.approx(vdd)
    assert points[1][1] == pytest.approx(first)


@pytest.mark.parametrize("vdd", [3.0, 3.3, 3.6])
def test_rail_stays_in_range_and_returns(vdd):
    points, cases = supply_edge.schedule(vdd, 4e-6, 1.2e-6)
    times = [moment for moment, _ in points]
    volts = [level for _, level in points]
    assert times == sorted(times)
    assert min(volts) == pytest.approx(3.0) and max(volts) == pytest.approx(3.6)
    assert volts[-1] == pytest.approx(vdd)
    for (start, low), (stop, high) in zip(points[::2], points[1::2]):
        assert stop - start == pytest.approx(1e-9)
    assert {kind for _, _, kind in cases} == {"inward", "return", "full"}


def test_edges_fall_the_set_time_before_the_trip():
    start, trip = 4.3e-6, 1.16e-6
    points, cases = supply_edge.schedule(3.3, start, trip)
    count = 2 * len(supply_edge.BEFORE_TRIP)
    assert len(cases[:count]) == count and {kind for _, _, kind in cases[:count]} == {"inward", "return"}
    for (index, before, _), (moment, _) in zip(cases[:count], points[::2]):
        assert moment == pytest.approx(start + (index - 1) * 3e-6 + trip - before)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
CASES = [(2, 70e-9, "inward"), (3, 70e-9, "return"), (4, 30e-9, "full")]


def rail(time, edges, level=3.3):
    """VDDA with 1 ns edges, each given as (start, volts after it)."""
    vdda = np.full_like(time, level)
    for start, target in edges:
        vdda = np.where(time >= start + 1e-9, target, np.where(time > start, level + (target - level) * (time - start) / 1e-9, vdda))
        level = target
    return vdda


def edge_run(trips, codes, glitches=(), late=0.0, cases=None):
    """Converter run with a fine ramp, extra COMP pulses as (conversion, rise, fall) in
    periods, and VDDA's edges, up and down in turn, at the moments of cases (CASES
    if none), late seconds after them."""
    cases = CASES if cases is None else cases
    columns = converter_run(trips, codes, volts_per_period=FINE_LSB, resolution=0.25e-9)
    time, comp = columns["time"], columns["v(comp)"]
    moments = [index * 300 * PERIOD + 340e-9 + trips[1] * PERIOD - before + late for index, before, _ in cases]
    columns["v(vdda)"] = rail(time, zip(moments, [3.6, 3.3] * len(cases)))
    for index, rise, fall in glitches:
        base = index * 300 * PERIOD + 340e-9
        comp = np.where((time >= base + rise * PERIOD) & (time < base + fall * PERIOD), 1.2, comp)
    columns["v(comp)"] = comp
    return columns


def test_shift_is_read_from_the_edge_that_gave_the_code(tmp_path):
    columns = edge_run([116.0, 116.3, 116.3, 116.9, 116.3], [116, 116, 116, 116, 116],
                       glitches=[(2, 114.0, 115.5)])
    table = measure.read_table(write_table(tmp_path / "supply_edge.dat", columns))
    found = measure.edge_figures(table, CASES, 0)
    assert found["edge_shift_lsb"] == pytest.approx(0.6, abs=0.01)
    assert found["worst_before_ns"] == pytest.approx(70)
    assert found["comp_glitches"] == 1
    assert found["glitch_max_periods"] == pytest.approx(1.5, abs=0.01)
    assert found["code_reference"] == 116


def test_a_glitch_that_the_logic_took_counts(tmp_path):
    columns = edge_run([116.0, 116.3, 116.3, 116.3, 116.3], [116, 116, 112, 116, 116],
                       glitches=[(2, 112.2, 115.0)])
    table = measure.read_table(write_table(tmp_path / "supply_edge.dat", columns))
    found = measure.edge_figures(table, CASES, 0)
    assert found["edge_shift_lsb"] == pytest.approx(4.1, abs=0.03)
    assert found["code_shift_codes"] == 4


@pytest.mark.parametrize("first, second", [(116.6, 117.5), (117.5, 116.6)])
def test_worst_edge_of_either_order(tmp_path, first, second):
    columns = edge_run([116.0, 116.3, first, second, 116.3], [116, 116, int(first), int(second), 116])
    table = measure.read_table(write_table(tmp_path / "supply_edge.dat", columns))
    assert measure.edge_figures(table, CASES, 0)["edge_shift_lsb"] == pytest.approx(1.2, abs=0.01)


def test_full_range_edges_have_their_own_figure(tmp_path):
    columns = edge_run([116.0, 116.3, 116.3, 116.3, 118.3], [116, 116, 116, 116, 118])
    table = measure.read_table(write_table(tmp_path / "supply_edge.dat", columns))
    found = measure.edge_figures(table, CASES, 0)
    assert found["edge_shift_lsb"] == pytest.approx(0, abs=0.01)
    assert found["full_edge_shift_lsb"] == pytest.approx(2.0, abs=0.01)


def test_shift_is_in_typical_lsb_at_the_corner_slope(tmp_path):
    columns = edge_run([116.0, 116.3, 117.3, 116.3, 116.3], [116, 116, 117, 116, 116])
    columns["v(xdut.ramp)"] = 0.59 + (columns["v(xdut.ramp)"] - 0.59) * 2
    table = measure.read_table(write_table(tmp_path / "supply_edge.dat", columns))
    assert measure.edge_figures(table, CASES, 0)["edge_shift_lsb"] == pytest.approx(2.0, abs=0.01)
    assert measure.edge_figures(table, CASES, 1)["edge_shift_lsb"] == pytest.approx(1.0, abs=0.01)


def test_code_that_matches_no_edge_fails(tmp_path):
    columns = edge_run([116.0, 116.3, 116.3, 116.3, 116.3], [116, 116, 110, 116, 116])
    table = measure.read_table(write_table(tmp_path / "supply_edge.dat", columns))
    with pytest.raises(MeasureError):
        measure.edge_figures(table, CASES, 0)


def test_a_missing_conversion_fails(tmp_path):
    columns = edge_run([116.0, 116.3, 116.3, 116.3], [116, 116, 116, 116])
    table = measure.read_table(write_table(tmp_path / "supply_edge.dat", columns))
    with pytest.raises(MeasureError):
        measure.edge_figures(table, CASES, 0)


def test_a_glitch_in_the_reference_fails(tmp_path):
    columns = edge_run([116.0, 116.3, 116.3, 116.3, 116.3], [116] * 5, glitches=[(1, 100.0, 101.0)])
    table = measure.read_table(write_table(tmp_path / "supply_edge.dat", columns))
    with pytest.raises(MeasureError):
        measure.edge_figures(table, CASES, 0)


def test_ramp_kick_and_its_settling_against_the_reference(tmp_path):
    columns = edge_run([116.0, 116.3, 116.3, 116.3, 116.3], [116] * 5)
    time, ramp = columns["time"], columns["v(xdut.ramp)"]
    edge = 2 * 300 * PERIOD + 340e-9 + 116.3 * PERIOD - 70e-9
    ramp = ramp + np.where((time > edge) & (time < edge + 5e-9), -5e-3, 0)
    ramp = ramp + np.where((time > edge + 12e-9) & (time < edge + 20e-9), 1.5e-3, 0)
    columns["v(xdut.ramp)"] = ramp
    table = measure.read_table(write_table(tmp_path / "supply_edge.dat", columns))
    found = measure.edge_figures(table, CASES, 0)
    assert found["ramp_kick_mv"] == pytest.approx(-5, abs=0.01)
    assert found["ramp_settle_mv"] == pytest.approx(1.5, abs=0.01)
    assert found["full_ramp_settle_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("late", [0.0, 4e-9, -6e-9])
def test_edge_start_is_read_from_the_rail(late):
    time = np.arange(0, 400e-9, 0.05e-9)
    vdda = rail(time, [(200e-9 + late, 3.0)])
    assert measure.edge_start(time, vdda, 200e-9) == pytest.approx(200e-9 + late, abs=0.06e-9)


def test_a_rail_without_an_edge_fails():
    time = np.arange(0, 400e-9, 0.05e-9)
    with pytest.raises(MeasureError):
        measure.edge_start(time, np.full_like(time, 3.3), 200e-9)


@pytest.mark.parametrize("before", [70e-9, 10e-9])
def test_ramp_figures_run_from_the_edge_the_rail_gives(tmp_path, before):
    """A kick of 3 mV that decays over 12 ns from the actual edge, which comes 4 ns
    after the moment that the reference trip gives: from 10 ns after the edge the
    ramp is within 0.5 mV, but 6 ns after it, where the reference trip would put
    the window, it is not. An edge 10 ns before the trip is read at 10 ns after
    its start alone."""
    trips, codes = [116.0, 116.3, 116.3, 116.3, 116.3], [116] * 5
    cases = [(2, before, "inward"), (3, before, "return"), (4, 30e-9, "full")]
    columns = edge_run(trips, codes, late=4e-9, cases=cases)
    time, ramp = columns["time"], columns["v(xdut.ramp)"]
    for index, before, _ in cases[:2]:
        edge = index * 300 * PERIOD + 340e-9 + trips[1] * PERIOD - before + 4e-9
        after = time - edge
        ramp = ramp + np.where((after > 0) & (after < 12e-9), 3e-3 * (1 - after / 12e-9), 0.0)
    columns["v(xdut.ramp)"] = ramp
    found = measure.edge_figures(measure.read_table(write_table(tmp_path / "supply_edge.dat", columns)), cases, 0)
    assert found["ramp_settle_mv"] == pytest.approx(0.5, abs=0.05)
    assert abs(found["ramp_kick_mv"]) == pytest.approx(3.0, abs=0.1)
