# ============================================================================
# supply_edge.py  command bench of 1 ns VDDA edges before the trip
# ============================================================================

import os
import sys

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
FULL_BEFORE  = 70e-9
AFTER_TRIP   = 400e-9
FIRST_CYCLE  = 1.045e-6
REFERENCE_IN = 2.2e-6


def inward(vdd):
    """The 300 mV edge that keeps the rail within 3.0 to 3.6 V from the corner's value."""
    return EDGE_VOLTS if vdd + EDGE_VOLTS <= RAIL_HIGH + 1e-9 else -EDGE_VOLTS


def schedule(vdd, start, trip):
    """The rail's edges as (time, volts) corners, and the conversions that take them.

    start is the reference conversion's RESET fall and trip its COMP edge, in
    clock periods after it.
    Each moment gets a pair of conversions: the rail steps inward in the first and
    returns in the second, so both edges are taken and the rail is back between
    pairs. The full-range pair first moves the rail to 3.0 V after the trip of the
    conversion before it, then steps to 3.6 V and back, and returns to the
    corner's value after its last trip.
    """
    step = inward(vdd)
    cases, points, level, index = [], [], vdd, 2

    def edge(moment, target):
        nonlocal level
        points.extend([(moment, level), (moment + EDGE_TIME, target)])
        level = target

    def at(conversion, before):
        return start + (conversion - 1) * CONVERSION_TIME + trip - before

    for before in BEFORE_TRIP:
        edge(at(index, before), vdd + step)
        edge(at(index + 1, before), vdd)
        cases += [(index, before, "inward"), (index + 1, before, "return")]
        index += 2

    if vdd != RAIL_LOW:
        edge(at(index - 1, -AFTER_TRIP), RAIL_LOW)
    edge(at(index, FULL_BEFORE), RAIL_HIGH)
    edge(at(index + 1, FULL_BEFORE), RAIL_LOW)
    cases += [(index, FULL_BEFORE, "full"), (index + 1, FULL_BEFORE, "full")]
    if vdd != RAIL_LOW:
        edge(at(index + 1, -AFTER_TRIP), vdd)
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

    # One clean conversion places the edges. A conversion back to back trips
    # within a period of the first after power-up, which is close enough here.
    write_deck(folder, "reference.sp", coarse, [], FIRST_CYCLE + REFERENCE_IN)
    run_ngspice(folder, "reference.sp", DONE_MARK)
    found = measure.ramps(measure.read_table(folder / "reference.dat"))
    if len(found) != 1 or found[0]["trip_code"] != found[0]["trip_code"]:
        raise MeasureError("the placing conversion gave no trip")
    trip = found[0]["trip_code"] * CLOCK_PERIOD

    # Edges, one a conversion
    points, cases = schedule(vdd, found[0]["start"] + CONVERSION_TIME, trip)
    last = max(index for index, _, _ in cases)
    stop = FIRST_CYCLE + (last + 1) * CONVERSION_TIME + 3 * CLOCK_PERIOD
    write_deck(folder, "supply_edge.sp", coarse, points, stop)
    run_ngspice(folder, "supply_edge.sp", DONE_MARK)
    return measure.edge_figures(measure.read_table(folder / "supply_edge.dat"), cases, coarse)


def main():
    return bench_main("supply_edge", run, extra=("VDD",))


if __name__ == "__main__":
    sys.exit(main())
