# ============================================================================
# slope_bench.py  command bench of the fine and coarse ramps
# ============================================================================

import os
import sys

from benches import measure
from benches.command import ROOT, bench_main, fill, prepare, run_ngspice
from benches.measure import MeasureError

DECK       = ROOT / "benches" / "slope.sp"
RAMP_GEN   = ROOT / "spice" / "ramp_gen.spice"
SAMPLE_END = "* Fine ramps at trim codes 0 and 15, which mismatch samples after the first leave out"
DONE_MARK  = "slope done"

# Mismatch samples after the first run only the fine and coarse ramps at the
# deck's own code, which the slope ratio reads. The ramps at codes 0 and 15
# give the deviation at the ends of the trim range, which the nominal run and
# the first sample of each corner show, at a third of a sample's time each.
FULL_SEEDS = ("", "1")


# Ramp timing: the whole ramps, which the deviation figures read, and the
# short ones of later samples, which pass 1.0 V at slow with 0.2 us to spare
WHOLE = {"fine_end": "3.2u", "coarse_at": "3.4u", "coarse_start": "4.2u", "stop": "7.2u"}
SHORT = {"fine_end": "2.6u", "coarse_at": "2.8u", "coarse_start": "3.6u", "stop": "4.9u"}


def write_deck(folder, short):
    text = fill(DECK, {"ramp_gen": RAMP_GEN, **(SHORT if short else WHOLE)})
    if short:
        if SAMPLE_END not in text:
            raise MeasureError(f"{DECK.name} has no line '{SAMPLE_END}'")
        text = text[:text.index(SAMPLE_END)] + f"echo {DONE_MARK}\n.endc\n.end\n"
    (folder / "slope.sp").write_text(text)


def run(folder, header, netlist):
    trims = os.environ.get("SIGNOFF_SEED", "") in FULL_SEEDS
    prepare(folder, header, netlist)
    write_deck(folder, not trims)
    run_ngspice(folder, "slope.sp", DONE_MARK)
    return measure.bench_slope(folder, trims=trims, deviations=trims)


def main():
    return bench_main("slope", run)


if __name__ == "__main__":
    sys.exit(main())
