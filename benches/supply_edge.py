# ============================================================================
# supply_edge.py  command bench of 1 ns VDDA edges before the trip
# ============================================================================

import sys
from typing import NamedTuple

from benches import measure
from benches.command import ROOT, bench_main, fill, prepare, run_ngspice, write_harness
from benches.measure import CLOCK_PERIOD, CONVERSION_TIME, MeasureError

DECK      = ROOT / "benches" / "supply_edge.sp"
DONE_MARK = "edges done"

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
RAIL_LOW, RAIL_HIGH = 3.0, 3.6
EDGE_VOLTS   = 0.3
EDGE_TIME    = 1e-9
BEFORE_TRIP  = (150e-9, 50e-9, 10e-9)
AFTER_TRIP   = 400e-9
FIRST_CYCLE  = 1.045e-6
REFERENCE_IN = 2.2e-6

# Steps over the whole rail, 3.0 V to 3.6 V, each placed by its middle and
# returned to 3.0 V after the trip (seconds before the trip, edge time)
FULL_STEPS   = ((15e-9, 1e-9), (20e-9, 1e-9), (25e-9, 1e-9), (30e-9, 1e-9), (35e-9, 1e-9), (30e-9, 10e-9))


class Case(NamedTuple):
    """A conversion of the run and the rail edge that it takes. kind is inward or
    return for the 300 mV edges, full for the steps over the whole rail, and clean
    for the conversion at 3.0 V that the full steps are read against."""
    conversion: int
    before: float
    kind: str
    edge: float = EDGE_TIME


def inward(vdd):
    """The 300 mV edge that keeps the rail within 3.0 to 3.6 V from the corner's value."""
    return EDGE_VOLTS if vdd + EDGE_VOLTS <= RAIL_HIGH + 1e-9 else -EDGE_VOLTS


def schedule(vdd, start, trip, low_trip=None):
    """The rail's edges as (time, volts) corners, and the conversions that take them.

    start is the reference conversion's RESET fall, trip its COMP edge in
    clock periods after it, and low_trip the same edge of a clean conversion
    at 3.0 V, from which the full steps are placed; without it the run takes
    no full steps.
    Each moment of the 300 mV edges gets a pair of conversions: the rail steps
    inward in the first and returns in the second, so both edges are taken and
    the rail is back between pairs. The full steps then move the rail to 3.0 V
    after a trip, convert once clean there, and step to 3.6 V and back once a
    conversion. Where the corner's VDDA is 3.0 V already, the reference
    conversion is the clean one. The run ends at 3.0 V.
    """
    step = inward(vdd)
    cases, points, level, index = [], [], vdd, 2

    def edge(moment, target, time=EDGE_TIME):
        nonlocal level
        points.extend([(moment, level), (moment + time, target)])
        level = target

    def at(conversion, before, reference=trip):
        return start + (conversion - 1) * CONVERSION_TIME + reference - before

    for before in BEFORE_TRIP:
        edge(at(index, before), vdd + step)
        edge(at(index + 1, before), vdd)
        cases += [Case(index, before, "inward"), Case(index + 1, before, "return")]
        index += 2
    if low_trip is None:
        return points, cases

    if vdd == RAIL_LOW:
        cases.append(Case(1, 0.0, "clean"))
    else:
        edge(at(index - 1, -AFTER_TRIP), RAIL_LOW)
        cases.append(Case(index, 0.0, "clean"))
        index += 1
    for before, time in FULL_STEPS:
        edge(at(index, before, low_trip) - time / 2, RAIL_HIGH, time)
        edge(at(index, -AFTER_TRIP, low_trip), RAIL_LOW)
        cases.append(Case(index, before, "full", time))
        index += 1
    return points, cases


def pwl_text(points):
    return "".join(f" {moment * 1e9:.4f}n {volts:.4f}" for moment, volts in points)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def write_deck(folder, name, coarse, points, stop):
    text = fill(DECK, {"coarse": coarse, "vdda_edges": pwl_text(points), "stop": f"{stop * 1e9:.0f}n"})
    (folder / name).write_text(text.replace("supply_edge.dat", name.replace(".sp", ".dat")))


def run(folder, header, netlist, vdd):
    coarse = measure.coarse_setting()
    vdd = float(vdd)
    prepare(folder, header, netlist)
    write_harness(folder)

    # Clean conversions place the edges: the first after power-up at the
    # corner's VDDA for the 300 mV edges, and in the fine range one at 3.0 V
    # for the full steps, after the rail has moved there. A conversion back to
    # back trips within a period of the first after power-up, which is close
    # enough here. The coarse range takes no full steps, since its LSB is twice
    # the fine one against the same kick.
    full = coarse == 0
    moved = FIRST_CYCLE + REFERENCE_IN
    move = [(moved, vdd), (moved + 100e-9, RAIL_LOW)] if full and vdd != RAIL_LOW else []
    stop = moved + (CONVERSION_TIME if move else 0.0)
    write_deck(folder, "reference.sp", coarse, move, stop)
    run_ngspice(folder, "reference.sp", DONE_MARK)
    found = measure.ramps(measure.read_table(folder / "reference.dat"))
    trips = [one["trip_code"] * CLOCK_PERIOD for one in found]
    if len(trips) != (2 if move else 1) or any(trip != trip for trip in trips):
        raise MeasureError("a placing conversion gave no trip")
    low_trip = trips[-1] if full else None

    # Edges, one a conversion
    points, cases = schedule(vdd, found[0]["start"] + CONVERSION_TIME, trips[0], low_trip)
    last = max(case.conversion for case in cases)
    stop = FIRST_CYCLE + (last + 1) * CONVERSION_TIME + 3 * CLOCK_PERIOD
    write_deck(folder, "supply_edge.sp", coarse, points, stop)
    run_ngspice(folder, "supply_edge.sp", DONE_MARK)
    return measure.edge_figures(measure.read_table(folder / "supply_edge.dat"), cases, coarse)


def main():
    return bench_main("supply_edge", run, extra=("VDD",))


if __name__ == "__main__":
    sys.exit(main())
