# ============================================================================
# power_bench.py  converter power from both rails while converting
# ============================================================================

import math
import sys

from benches import measure
from benches.command import ROOT, bench_main, fill, prepare, run_ngspice, write_harness
from benches.measure import MeasureError, read_table

CONVERTER_DECK = ROOT / "benches" / "power_converter.sp"
LOGIC_DECK     = ROOT / "benches" / "power_logic.sp"
GATES          = ROOT / "build" / "ramp_ctrl" / "ramp_ctrl.cdl"

# Cycle 0 of the measured conversion in each run: the converter run's
# oscillator edge, and the logic run's clock at mid-level
CONVERTER_START = 4.045001e-6
LOGIC_START     = 0.0851e-6
COMP_EDGE       = 0.2e-9

# The two runs split the circuit at ramp_ctrl's pins. The macro and the kit
# buffers draw from both rails in a converter run with ramp_ctrl in Icarus,
# after a warm-up conversion. ramp_ctrl's gates draw from the 1.2 V rail in a
# run of their own, with COMP's edges placed in its cycle as the converter
# gave them, since the logic's activity does not depend on the analog history
# and one conversion of it costs as much as the rest of the converter's three.


def comp_edges(table):
    """COMP's rise and fall in the measured conversion, from its cycle 0."""
    last, = measure.measured(measure.ramps(table), 1, "ramps")
    if not math.isfinite(last["trip_code"]):
        raise MeasureError("the measured conversion never tripped")
    time, comp = measure.column(table, "time"), measure.column(table, "comp")
    rise = last["start"] + last["trip_code"] * measure.CLOCK_PERIOD
    falls = measure.crossings(time, comp, measure.midway(comp), rising=False)
    falls = falls[falls > rise]
    if not len(falls):
        raise MeasureError("COMP never falls after the measured trip")
    return rise - CONVERTER_START, falls[0] - CONVERTER_START


def supply_watts(values, pairs):
    missing = [name for pair in pairs for name in pair if name not in values]
    if missing:
        raise MeasureError(f"the run's log lacks {', '.join(missing)}")
    return sum(abs(values[current]) * values[volts] for current, volts in pairs)


def run(folder, header, netlist):
    converter = folder / "converter"
    prepare(converter, header, netlist)
    write_harness(converter)
    (converter / "power_converter.sp").write_text(CONVERTER_DECK.read_text())
    run_ngspice(converter, "power_converter.sp", "converter done")
    converter_watts = supply_watts(measure.read_values(converter / "power_converter.log"),
                                   (("ivdda_avg", "vdda_avg"), ("ivdd_avg", "vdd_avg")))
    rise, fall = comp_edges(read_table(converter / "converter.dat"))

    logic = folder / "logic"
    prepare(logic, header, netlist)
    if not GATES.is_file():
        raise MeasureError(f"{GATES} is missing")
    times = {"comp_rise": LOGIC_START + rise, "comp_fall": LOGIC_START + fall}
    times |= {f"{name}_end": moment + COMP_EDGE for name, moment in times.items()}
    fields = {name: f"{moment:.6g}" for name, moment in times.items()} | {"gates": GATES}
    (logic / "power_logic.sp").write_text(fill(LOGIC_DECK, fields))
    run_ngspice(logic, "power_logic.sp", "logic done")
    logic_watts = supply_watts(measure.read_values(logic / "power_logic.log"), (("ivdd_avg", "vdd_avg"),))
    return {"power_mw": (converter_watts + logic_watts) * 1e3, "converter_mw": converter_watts * 1e3,
            "logic_mw": logic_watts * 1e3, "comp_rise_ns": rise * 1e9}


def main():
    return bench_main("power", run)


if __name__ == "__main__":
    sys.exit(main())
