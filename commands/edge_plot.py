# ============================================================================
# edge_plot.py  ramp under a 1 ns VDDA edge, two supply_edge runs
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

from benches import measure, supply_edge  # noqa: E402
from benches.measure import CLOCK_PERIOD, MeasureError, column, read_table  # noqa: E402

# The 300 mV edges 150 ns before the trip, and the window drawn around them
BEFORE_TRIP = 150e-9
WINDOW = (-5e-9, 60e-9)
LSB = measure.lsb_volts(0)


def kicks(folder, vdd):
    """Ramp less the clean reference ramp around the inward and the return edge of one run."""
    table = read_table(folder / "supply_edge.dat")
    time, ramp, vdda = column(table, "time"), column(table, "ramp"), column(table, "vdda")
    found = measure.ramps(table)
    if len(found) < 2:
        raise MeasureError(f"{folder} holds no reference conversion")
    trip = found[1]["trip_code"] * CLOCK_PERIOD
    _, cases = supply_edge.schedule(vdd, found[1]["start"], trip)
    if len(found) < max(case.conversion for case in cases) + 1:
        raise MeasureError(f"{folder} holds {len(found)} ramps, fewer than its schedule")
    moments = np.linspace(*WINDOW, 651)
    traces = {}
    for case in cases:
        if case.before != BEFORE_TRIP:
            continue
        start, reference_start = found[case.conversion]["start"], found[1]["start"]
        edge = measure.edge_start(time, vdda, start + trip - case.before) - start
        traces[case.kind] = (np.interp(start + edge + moments, time, ramp)
                        - np.interp(reference_start + edge + moments, time, ramp))
    if set(traces) != {"inward", "return"}:
        raise MeasureError(f"{folder} has no pair of edges {BEFORE_TRIP * 1e9:.0f} ns before the trip")
    return moments, traces


def draw(runs, vdd, path):
    canvas, axes = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    for (label, folder), color in zip(runs, ("tab:red", "tab:blue")):
        moments, traces = kicks(Path(folder), vdd)
        for kind, style in (("inward", "-"), ("return", "--")):
            axes.plot(moments * 1e9, traces[kind] * 1e3, style, color=color, linewidth=1,
                      label=f"{label}, {'rise' if kind == 'inward' else 'fall'}")
    axes.axhspan(-LSB * 1e3, LSB * 1e3, color="0.85", zorder=0)
    axes.axvline(10, color="0.5", linewidth=0.6)
    axes.set_xlabel("time after the start of the 1 ns edge (ns)")
    axes.set_ylabel("ramp less clean ramp (mV)")
    axes.set_title("300 mV VDDA edges 150 ns before the trip of 0.85 V, fine, tt")
    axes.legend(fontsize=8)
    canvas.tight_layout()
    canvas.savefig(path, dpi=100, metadata={"Software": None})
    plot.close(canvas)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the ramp under 1 ns VDDA edges from supply_edge runs")
    parser.add_argument("--run", nargs=2, action="append", metavar=("LABEL", "FOLDER"), required=True,
                        help="a label and the run folder of a supply_edge run at tt, fine")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        draw(args.run, args.vdd, args.out)
    except MeasureError as error:
        print(f"Error: edge_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
