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
Case = supply_edge.Case


@pytest.mark.parametrize("vdd, first", [(3.0, 3.3), (3.3, 3.6), (3.6, 3.3)])
def test_first_edge_moves_inward(vdd, first):
    points, _ = supply_edge.schedule(vdd, 4e-6, 1.2e-6, 1.21e-6)
    assert points[0][1] == pytest.approx(vdd)
    assert points[1][1] == pytest.approx(first)


@pytest.mark.parametrize("vdd", [3.0, 3.3, 3.6])
def test_rail_stays_in_range_and_ends_at_the_low_rail(vdd):
    points, cases = supply_edge.schedule(vdd, 4e-6, 1.2e-6, 1.21e-6)
    times = [moment for moment, _ in points]
    volts = [level for _, level in points]
    assert times == sorted(times)
    assert min(volts) == pytest.approx(3.0) and max(volts) == pytest.approx(3.6)
    assert volts[-1] == pytest.approx(3.0)
    edges = sorted(round((stop - start) * 1e9, 3) for (start, _), (stop, _) in zip(points[::2], points[1::2]))
    assert edges[:-1] == [1.0] * (len(edges) - 1) and edges[-1] == 10.0
    assert [case.kind for case in cases].count("clean") == 1
    assert {case.kind for case in cases} == {"inward", "return", "clean", "full"}


@pytest.mark.parametrize("vdd", [3.0, 3.3])
def test_without_a_low_trip_only_the_300_mv_edges_run(vdd):
    points, cases = supply_edge.schedule(vdd, 4e-6, 1.2e-6)
    assert {case.kind for case in cases} == {"inward", "return"}
    assert points[-1][1] == pytest.approx(vdd)


def test_edges_fall_the_set_time_before_the_trip():
    start, trip = 4.3e-6, 1.16e-6
    points, cases = supply_edge.schedule(3.3, start, trip, 1.19e-6)
    count = 2 * len(supply_edge.BEFORE_TRIP)
    assert {case.kind for case in cases[:count]} == {"inward", "return"}
    for case, (moment, _) in zip(cases[:count], points[::2]):
        assert moment == pytest.approx(start + (case.conversion - 1) * 3e-6 + trip - case.before)


def test_full_steps_are_placed_by_their_middle_from_the_low_trip():
    """Each full step rises 3.0 V to 3.6 V with its middle the set time before the
    trip at 3.0 V, and falls back 400 ns after that trip; the clean conversion
    before them runs at 3.0 V throughout."""
    start, trip, low_trip = 4.3e-6, 1.16e-6, 1.19e-6
    points, cases = supply_edge.schedule(3.3, start, trip, low_trip)
    full = [case for case in cases if case.kind == "full"]
    clean = next(case for case in cases if case.kind == "clean")
    assert [(case.before, case.edge) for case in full] == list(supply_edge.FULL_STEPS)
    assert [case.conversion for case in full] == list(range(clean.conversion + 1, clean.conversion + 7))
    pairs = list(zip(points[::2], points[1::2]))
    for case in full:
        trip_at = start + (case.conversion - 1) * 3e-6 + low_trip
        rise = next(pair for pair in pairs if abs((pair[0][0] + pair[1][0]) / 2 - (trip_at - case.before)) < 1e-12)
        assert (rise[0][1], rise[1][1]) == pytest.approx((3.0, 3.6))
        assert rise[1][0] - rise[0][0] == pytest.approx(case.edge)
        fall = next(pair for pair in pairs if abs(pair[0][0] - (trip_at + 400e-9)) < 1e-12)
        assert fall[1][1] == pytest.approx(3.0)
    clean_start = start + (clean.conversion - 1) * 3e-6
    level = 3.3
    for moment, volts in points:
        if clean_start <= moment < clean_start + 3e-6:
            assert level == pytest.approx(3.0)
        level = volts


def test_at_a_3_0_v_corner_the_reference_is_the_clean_conversion():
    points, cases = supply_edge.schedule(3.0, 4e-6, 1.2e-6, 1.2e-6)
    clean = [case for case in cases if case.kind == "clean"]
    full = [case.conversion for case in cases if case.kind == "full"]
    pairs = 2 * len(supply_edge.BEFORE_TRIP)
    assert [case.conversion for case in clean] == [1]
    assert full == list(range(2 + pairs, 2 + pairs + len(supply_edge.FULL_STEPS)))
    assert len(points) == 2 * (pairs + 2 * len(supply_edge.FULL_STEPS))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
CASES = [Case(2, 70e-9, "inward"), Case(3, 70e-9, "return"), Case(4, 0.0, "clean"), Case(5, 30e-9, "full")]


def rail(time, edges, level=3.3):
    """VDDA with linear edges, each given as (start, volts after it, edge time)."""
    vdda = np.full_like(time, level)
    for start, target, span in edges:
        vdda = np.where(time >= start + span, target,
                        np.where(time > start, level + (target - level) * (time - start) / span, vdda))
        level = target
    return vdda


def edge_run(trips, codes, glitches=(), late=0.0, cases=None):
    """Converter run with a fine ramp, extra COMP pulses as (conversion, rise, fall) in
    periods, and VDDA's edges at the moments of cases (CASES if none), late seconds
    after them: 300 mV edges up and down in turn from their start, and full steps
    from 3.0 V by their middle, against the trip of the clean conversion."""
    cases = CASES if cases is None else cases
    columns = converter_run(trips, codes, volts_per_period=FINE_LSB, resolution=0.25e-9)
    time, comp = columns["time"], columns["v(comp)"]
    clean = next((case.conversion for case in cases if case.kind == "clean"), None)
    edges, level = [], 3.3
    for case in cases:
        base = case.conversion * 300 * PERIOD + 340e-9
        if case.kind == "clean":
            edges.append((base - 200e-9, 3.0, 1e-9))
            level = 3.0
        elif case.kind == "full":
            middle = base + trips[clean] * PERIOD - case.before + late
            edges += [(middle - case.edge / 2, 3.6, case.edge), (base + trips[clean] * PERIOD + 400e-9, 3.0, 1e-9)]
        else:
            level = 3.6 if level == 3.3 else 3.3
            edges.append((base + trips[1] * PERIOD - case.before + late, level, 1e-9))
    columns["v(vdda)"] = rail(time, edges)
    for index, rise, fall in glitches:
        base = index * 300 * PERIOD + 340e-9
        comp = np.where((time >= base + rise * PERIOD) & (time < base + fall * PERIOD), 1.2, comp)
    columns["v(comp)"] = comp
    return columns


def figures_of(tmp_path, columns, cases=CASES, coarse=0):
    table = measure.read_table(write_table(tmp_path / "supply_edge.dat", columns))
    return measure.edge_figures(table, cases, coarse)


def test_shift_is_read_from_the_edge_that_gave_the_code(tmp_path):
    found = figures_of(tmp_path, edge_run([116.0, 116.3, 116.3, 116.9, 116.0, 116.0], [116] * 6,
                                          glitches=[(2, 114.0, 115.5)]))
    assert found["edge_shift_lsb"] == pytest.approx(0.6, abs=0.01)
    assert found["worst_before_ns"] == pytest.approx(70)
    assert found["comp_glitches"] == 1
    assert found["glitch_max_periods"] == pytest.approx(1.5, abs=0.01)
    assert found["code_reference"] == 116


def test_a_glitch_that_the_logic_took_counts(tmp_path):
    found = figures_of(tmp_path, edge_run([116.0, 116.3, 116.3, 116.3, 116.0, 116.0], [116, 116, 112, 116, 116, 116],
                                          glitches=[(2, 112.2, 115.0)]))
    assert found["edge_shift_lsb"] == pytest.approx(4.1, abs=0.03)
    assert found["code_shift_codes"] == 4


@pytest.mark.parametrize("first, second", [(116.6, 117.5), (117.5, 116.6)])
def test_worst_edge_of_either_order(tmp_path, first, second):
    found = figures_of(tmp_path, edge_run([116.0, 116.3, first, second, 116.0, 116.0],
                                          [116, 116, int(first), int(second), 116, 116]))
    assert found["edge_shift_lsb"] == pytest.approx(1.2, abs=0.01)


def test_full_steps_are_read_against_the_clean_conversion(tmp_path):
    """The clean conversion at 3.0 V trips a period after the reference at 3.3 V, so a
    full step read against the reference would show 1.5 LSB, and against its own
    clean conversion shows 0.5."""
    found = figures_of(tmp_path, edge_run([116.0, 116.3, 116.3, 116.3, 117.3, 117.8], [116, 116, 116, 116, 117, 117]))
    assert found["edge_shift_lsb"] == pytest.approx(0, abs=0.01)
    assert found["full_edge_shift_lsb"] == pytest.approx(0.5, abs=0.01)
    assert found["full_worst_before_ns"] == pytest.approx(30)
    assert found["full_code_reference"] == 117


@pytest.mark.parametrize("first, second", [(114.4, 116.8), (116.8, 114.4)])
def test_worst_full_step_of_either_order(tmp_path, first, second):
    cases = [Case(2, 70e-9, "inward"), Case(3, 0.0, "clean"), Case(4, 20e-9, "full"), Case(5, 30e-9, "full", 10e-9)]
    found = figures_of(tmp_path, edge_run([116.0, 116.3, 116.3, 116.1, first, second],
                                          [116, 116, 116, 116, int(first), int(second)], cases=cases), cases)
    assert found["full_edge_shift_lsb"] == pytest.approx(1.7, abs=0.01)
    worst = cases[2] if first < second else cases[3]
    assert found["full_worst_before_ns"] == pytest.approx(worst.before * 1e9)
    assert found["full_worst_edge_ns"] == pytest.approx(worst.edge * 1e9)


def test_a_run_without_full_steps_prints_no_full_figures(tmp_path):
    cases = CASES[:2]
    found = figures_of(tmp_path, edge_run([116.0, 116.3, 116.3, 116.3], [116] * 4, cases=cases), cases)
    assert "full_edge_shift_lsb" not in found and "full_code_reference" not in found


def test_full_steps_without_a_clean_conversion_fail(tmp_path):
    cases = [Case(2, 70e-9, "inward"), Case(3, 70e-9, "return"), Case(4, 30e-9, "full")]
    columns = edge_run([116.0, 116.3, 116.3, 116.3, 116.3], [116] * 5, cases=cases[:2])
    with pytest.raises(MeasureError):
        figures_of(tmp_path, columns, cases)


def test_shift_is_in_typical_lsb_at_the_corner_slope(tmp_path):
    columns = edge_run([116.0, 116.3, 117.3, 116.3, 116.0, 116.0], [116, 116, 117, 116, 116, 116])
    columns["v(xdut.ramp)"] = 0.59 + (columns["v(xdut.ramp)"] - 0.59) * 2
    assert figures_of(tmp_path, columns)["edge_shift_lsb"] == pytest.approx(2.0, abs=0.01)
    assert figures_of(tmp_path, columns, coarse=1)["edge_shift_lsb"] == pytest.approx(1.0, abs=0.01)


def test_code_that_matches_no_edge_fails(tmp_path):
    columns = edge_run([116.0, 116.3, 116.3, 116.3, 116.0, 116.0], [116, 116, 110, 116, 116, 116])
    with pytest.raises(MeasureError):
        figures_of(tmp_path, columns)


def test_a_missing_conversion_fails(tmp_path):
    columns = edge_run([116.0, 116.3, 116.3, 116.3, 116.0], [116] * 5, cases=CASES[:3])
    with pytest.raises(MeasureError):
        figures_of(tmp_path, columns)


@pytest.mark.parametrize("index", [1, 4])
def test_a_glitch_in_a_clean_conversion_fails(tmp_path, index):
    columns = edge_run([116.0, 116.3, 116.3, 116.3, 116.0, 116.0], [116] * 6, glitches=[(index, 100.0, 101.0)])
    with pytest.raises(MeasureError):
        figures_of(tmp_path, columns)


def test_ramp_kick_and_its_settling_against_the_reference(tmp_path):
    columns = edge_run([116.0, 116.3, 116.3, 116.3, 116.0, 116.0], [116] * 6)
    time, ramp = columns["time"], columns["v(xdut.ramp)"]
    edge = 2 * 300 * PERIOD + 340e-9 + 116.3 * PERIOD - 70e-9
    ramp = ramp + np.where((time > edge) & (time < edge + 5e-9), -5e-3, 0)
    ramp = ramp + np.where((time > edge + 12e-9) & (time < edge + 20e-9), 1.5e-3, 0)
    columns["v(xdut.ramp)"] = ramp
    found = figures_of(tmp_path, columns)
    assert found["ramp_kick_mv"] == pytest.approx(-5, abs=0.01)
    assert found["ramp_settle_mv"] == pytest.approx(1.5, abs=0.01)
    assert found["full_ramp_settle_mv"] == pytest.approx(0, abs=0.01)
    assert found["full_ramp_kick_mv"] == pytest.approx(0, abs=0.01)


def test_full_step_kick_runs_from_the_start_of_a_10_ns_edge(tmp_path):
    """A 10 ns step 30 ns before the trip starts 35 ns before it; a 4 mV kick from
    2 to 8 ns after that start is the kick, and 1 mV from 12 to 16 ns the settled ramp."""
    cases = [Case(2, 70e-9, "inward"), Case(3, 0.0, "clean"), Case(4, 30e-9, "full", 10e-9)]
    columns = edge_run([116.0, 116.3, 116.3, 116.0, 116.0], [116] * 5, cases=cases)
    time, ramp = columns["time"], columns["v(xdut.ramp)"]
    start = 4 * 300 * PERIOD + 340e-9 + 116.0 * PERIOD - 35e-9
    ramp = ramp + np.where((time > start + 2e-9) & (time < start + 8e-9), 4e-3, 0)
    ramp = ramp + np.where((time > start + 12e-9) & (time < start + 16e-9), 1e-3, 0)
    columns["v(xdut.ramp)"] = ramp
    found = figures_of(tmp_path, columns, cases)
    assert found["full_ramp_kick_mv"] == pytest.approx(4, abs=0.01)
    assert found["full_ramp_settle_mv"] == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("late", [0.0, 4e-9, -6e-9])
def test_edge_start_is_read_from_the_rail(late):
    time = np.arange(0, 400e-9, 0.05e-9)
    vdda = rail(time, [(200e-9 + late, 3.0, 1e-9)])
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
    trips, codes = [116.0, 116.3, 116.3, 116.3], [116] * 4
    cases = [Case(2, before, "inward"), Case(3, before, "return")]
    columns = edge_run(trips, codes, late=4e-9, cases=cases)
    time, ramp = columns["time"], columns["v(xdut.ramp)"]
    for case in cases:
        edge = case.conversion * 300 * PERIOD + 340e-9 + trips[1] * PERIOD - case.before + 4e-9
        after = time - edge
        ramp = ramp + np.where((after > 0) & (after < 12e-9), 3e-3 * (1 - after / 12e-9), 0.0)
    columns["v(xdut.ramp)"] = ramp
    found = figures_of(tmp_path, columns, cases)
    assert found["ramp_settle_mv"] == pytest.approx(0.5, abs=0.05)
    assert abs(found["ramp_kick_mv"]) == pytest.approx(3.0, abs=0.1)
