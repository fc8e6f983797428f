# ============================================================================
# opamp_bench.py  command bench of the integrator amplifier
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import measure
from benches.command import bench_main
from benches.measure import MeasureError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "opamp.sp"
TRIM_BITS = ROOT / "benches" / "trim_bits.spice"

# Output devices by gate and channel nets, so that the extracted netlist's
# renumbered units are found too. Extraction may swap drain and source.
OUTPUT_DEVICES = {
    "m15": ("pmos", "n5", {"o15", "vdda"}),
    "m14": ("pmos", "vc14", {"out", "o15"}),
    "m13": ("nmos", "vc13", {"out", "o12"}),
    "m12": ("nmos", "vg12", {"o12", "vss"}),
}
PROBE = ("vtian n5g n5 dc 0 ac {tian_v}", "itian 0 n5 dc 0 ac {tian_i}")
SAMPLE_END = "* Loops, headroom and transients, which mismatch samples leave out"
RAMP_TOP_CYCLES = 258
CLOCK_PERIOD = 10e-9
RAMP_START = 20e-9

# Supply gain from VDDA to OUT in the integrating connection: 3.5 MHz is the
# band of a 100 ns step, 30 to 300 MHz that of a 1 ns edge
SUPPLY_GAINS = {"3m5": 3.5e6, "30m": 30e6, "100m": 100e6, "300m": 300e6}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def join_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def probe_amplifier(text):
    """The netlist with the gate of M15 cut from node 5 and a loop probe across the cut,
    and the instance names of each output device's units."""
    lines = join_lines(text)
    start = next((index for index, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+opamp\s", line)), None)
    if start is None:
        raise MeasureError("the netlist holds no subcircuit opamp")
    end = next((index for index in range(start, len(lines)) if re.match(r"(?i)\.ends", lines[index])), None)
    if end is None:
        raise MeasureError("the subcircuit opamp has no .ends")
    units = {name: [] for name in OUTPUT_DEVICES}
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6:
            continue
        model = next((word.lower() for word in words[5:] if word.lower().startswith("sg13_hv_")), None)
        if model is None:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        for name, (kind, gate_net, channel) in OUTPUT_DEVICES.items():
            if model.endswith(kind) and gate == gate_net and {drain, source} == channel:
                units[name].append((words[0].lower(), kind))
                if name == "m15":
                    words[2] = "n5g"
                    lines[index] = " ".join(words)
    missing = [name.upper() for name, found in units.items() if not found]
    if missing:
        raise MeasureError(f"no unit of {', '.join(missing)} in the subcircuit opamp")
    lines[end:end] = list(PROBE)
    return "\n".join(lines) + "\n", units


def margin_vectors(units):
    """ngspice vectors of drain voltage and saturation voltage of every output unit."""
    vectors = []
    for found in units.values():
        for instance, kind in found:
            device = f"@n.xopamp.{instance}.nsg13_hv_{kind}"
            vectors += [f"{device}[vds]", f"{device}[vdss]"]
    return vectors


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def margins(table, units, row=-1):
    """Least |Vds| - |Vdsat| over each output device's units, at one row of a table."""
    found = {}
    for name, unit_list in units.items():
        values = []
        for instance, kind in unit_list:
            stem = f"n.xopamp.{instance}.nsg13_hv_{kind}"
            vds = column(table, f"{stem}_vds")[row]
            vdss = column(table, f"{stem}_vdss")[row]
            values.append(abs(vds) - abs(vdss))
        found[name] = min(values)
    return found


def run_deck(folder, header, netlist, logic, sample):
    cells, units = probe_amplifier(Path(netlist).read_text())
    (folder / "cells.spice").write_text(cells)
    (folder / "header.spice").write_text(Path(header).read_text())
    (folder / "trim_bits.spice").write_text(TRIM_BITS.read_text())
    deck = DECK.read_text().replace("{margins}", " ".join(margin_vectors(units))).replace("{logic}", logic)
    if sample:
        if SAMPLE_END not in deck:
            raise MeasureError(f"{DECK} has no line '{SAMPLE_END}'")
        deck = deck[:deck.index(SAMPLE_END)] + ".endc\n.end\n"
    (folder / "opamp.sp").write_text(deck)
    with open(folder / "opamp.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "opamp.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "opamp.log").read_text(errors="replace")
    if done.returncode != 0 or measure.NGSPICE_FAILURE.search(text):
        raise MeasureError(f"ngspice failed in {folder / 'opamp.log'}")
    return units, measure.read_values(folder / "opamp.log")


def figures(folder, units, values, sample):
    if "reset_offset_mv" not in values:
        raise MeasureError("opamp.log lacks reset_offset_mv")
    found = {"reset_offset_mv": values["reset_offset_mv"]}
    found.update(measure.bench_amplifier(folder))
    if sample:
        return found

    loop = read_table(folder / "loop.dat")
    gain = -(column(loop, "nmid_re") + 1j * column(loop, "nmid_im")) / (column(loop, "inn_re") + 1j * column(loop, "inn_im"))
    found.update(measure.loop_figures(column(loop, "frequency"), gain))

    ramp = read_table(folder / "supply_ramp.dat")
    gain = column(ramp, "gain_re") + 1j * column(ramp, "gain_im")
    for name, frequency in SUPPLY_GAINS.items():
        found[f"supply_gain_{name}_mv_per_v"] = 1e3 * 10 ** (-measure.rejection_db(column(ramp, "frequency"), gain, frequency) / 20)

    voltage, current = read_table(folder / "tian_v.dat"), read_table(folder / "tian_i.dat")
    local = measure.tian_loop_gain(
        column(voltage, "probe_a_re") + 1j * column(voltage, "probe_a_im"),
        column(voltage, "probe_b_re") + 1j * column(voltage, "probe_b_im"),
        column(current, "probe_i_re") + 1j * column(current, "probe_i_im"))
    found["local_pm_deg"] = measure.least_phase_margin(column(voltage, "frequency"), local)

    step = read_table(folder / "step.dat")
    found["overshoot_pct"] = measure.step_overshoot(column(step, "time"), column(step, "out"), (100e-9, 601e-9))

    low = margins(read_table(folder / "margins_low.dat"), units, row=0)
    table = read_table(folder / "margins_ramp.dat")
    top_time = RAMP_START + RAMP_TOP_CYCLES * CLOCK_PERIOD
    row = int(np.argmin(np.abs(column(table, "time") - top_time)))
    found["ramp_top_v"] = float(column(table, "out")[row])
    top = margins(table, units, row=row)
    for name in OUTPUT_DEVICES:
        found[f"sat_{name}_low_v"] = low[name]
        found[f"sat_{name}_top_v"] = top[name]
    return found


def run(folder, header, netlist, logic):
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    units, values = run_deck(folder, header, netlist, logic, sample)
    return figures(folder, units, values, sample)


def main():
    return bench_main("opamp", run, extra=("VDD_LOGIC",))


if __name__ == "__main__":
    sys.exit(main())
