# ============================================================================
# datasheet.py  datasheet and plots from the last sign-off run
# ============================================================================

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from benches.measure import MeasureError, column, read_table  # noqa: E402
from commands import make_targets as commands  # noqa: E402
from commands import temperature  # noqa: E402
from commands.crossings import CrossingError  # noqa: E402

CORNERS = ("tt", "slow", "slow_cold", "fast")
RANGE_NAMES = {0: "fine", 1: "coarse"}
RANGE_BOTTOM = 0.6
SOURCES = {
    "linearity": "model",
    "noise":     "model, estimate from .noise",
    "agreement": "model against transistors",
    "logic":     "RTL in Icarus",
    "flow":      "OpenROAD flow",
}
TRANSISTORS = "transistors, amplifier and integrator extracted"

# What a row's condition leaves out and a reader needs, by row
CONDITION_NOTES = {
    "supply_step":        "the step's edge 100 ns long",
    "supply_step_coarse": "the step's edge 100 ns long",
}


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sign-off results
# ----------------------------------------------------------------------------
def spec_rows(limits):
    """Locked rows in file order, each with its bench taken from the figure's name."""
    table = tomllib.loads(Path(limits).read_text())
    rows = []
    for row in table.get("spec", []):
        bench = row["figure"].split(".")[0]
        rows.append({**row, "bench": bench})
    if not rows:
        raise DatasheetError(f"{limits} holds no rows")
    return rows


def read_summary(path):
    """Rows of signoff's table.md by their 'about' text."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make test or signoff run first")
    found = {}
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: unreadable line {line!r}")
        entry = dict(zip(header, cells))
        found[entry["Row"]] = entry
    return found


def number(word):
    try:
        return float(word.replace(",", ""))
    except (ValueError, AttributeError):
        return math.nan


def margin(row, worst):
    """Distance of the worst figure from the nearer limit, positive when met."""
    if not math.isfinite(worst):
        return math.nan
    margins = []
    if "min" in row:
        margins.append(worst - row["min"])
    if "max" in row:
        margins.append(row["max"] - worst)
    return min(margins)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def results(rows, summary):
    """One line a row: limit, worst, where, margin, source and status."""
    lines = []
    for row in rows:
        entry = summary.get(row["about"])
        if entry is None:
            raise DatasheetError(f"the sign-off table has no row '{row['about']}' ({row['name']})")
        worst = number(entry.get("Worst"))
        lines.append({
            "name": row["name"],
            "about": row["about"],
            "limit": limit_text(row),
            "worst": entry.get("Worst", ""),
            "where": entry.get("Where", ""),
            "margin": margin(row, worst),
            "unit": row.get("unit", ""),
            "source": SOURCES.get(row["bench"], TRANSISTORS),
            "status": entry.get("Status", ""),
            "stretch": bool(row.get("stretch")),
        })
    return lines


def run_stamp(folder):
    """Commit and date of the run in a sign-off folder, from the checkout that holds it."""
    report = Path(folder) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report} is missing")
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git rev-parse failed in {folder}")
    # doc/ holds what make temperature and make datasheet write, which no run reads
    top = subprocess.run(["git", "rev-parse", "--show-toplevel"], cwd=folder, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                           cwd=top.stdout.strip() or folder, capture_output=True, text=True).stdout.strip()
    stamp = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")
    verdict = re.search(r'"verdict":\s*"(\w+)"', report.read_text())
    return {"commit": done.stdout.strip() + (" with local changes" if dirty else ""),
            "date": stamp, "verdict": verdict[1] if verdict else "unknown"}


def bench_values(folder, bench, corner_like):
    """Figures printed by a command bench's runs, by run folder name."""
    found = {}
    for run in sorted((Path(folder) / "spec" / bench).glob(f"{corner_like}*")):
        text = ""
        for log in ("run.log", "post.log", "command.log"):
            if (run / log).is_file():
                text += (run / log).read_text(errors="replace")
        values = {}
        for name, word in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
            value = number(word)
            if math.isfinite(value):
                values[name] = value
        if values:
            found[run.name] = values
    return found


def nominal_run(folder, bench, corner):
    """Run folder of a bench at a corner without mismatch, or else its mismatch sample 1."""
    base = Path(folder) / "spec" / bench
    for name in (corner, f"{corner}_sample_1"):
        if (base / name).is_dir():
            return base / name
    raise DatasheetError(f"no run of {bench} at {corner} in {base}")


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def figure(size=(6.4, 3.6)):
    canvas, axes = plot.subplots(figsize=size, dpi=100)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return canvas, axes


def save(canvas, path):
    canvas.tight_layout()
    canvas.savefig(path, dpi=100, metadata={"Software": None})
    plot.close(canvas)


def plot_ramps(folder, path):
    canvas, axes = figure()
    for corner in CORNERS:
        table = read_table(nominal_run(folder, "slope", corner) / "slope.dat")
        time, ramp = column(table, "time"), column(table, "ramp")
        starts = measure.crossings(time, column(table, "reset"), measure.midway(column(table, "reset")), rising=False)
        if len(starts) < 2:
            raise DatasheetError(f"the slope run at {corner} holds {len(starts)} ramps, not 2")
        color = None
        for start, style in zip(starts[:2], ("-", "--")):
            span = (time >= start - 0.1e-6) & (time <= start + 2.8e-6)
            line, = axes.plot((time[span] - start) * 1e6, ramp[span], style, linewidth=1, color=color,
                              label=f"{corner}" if style == "-" else None)
            color = line.get_color()
    axes.set_xlabel("time after RESET falls (us)")
    axes.set_ylabel("ramp (V)")
    axes.set_title("Fine (solid) and coarse (dashed) ramps, TRIM = 7")
    axes.legend(fontsize=8)
    save(canvas, path)


def plot_transfer(transfers, path):
    canvas, (upper, lower) = plot.subplots(2, 1, figsize=(6.4, 5.2), dpi=100)
    for coarse, (codes, levels, inl, dnl) in sorted(transfers.items()):
        upper.plot(levels, codes, linewidth=1, label=RANGE_NAMES[coarse])
        lower.plot(codes, inl, linewidth=1, label=f"INL, {RANGE_NAMES[coarse]}")
        lower.plot(codes[:-1], dnl, linewidth=0.6, alpha=0.7, label=f"DNL, {RANGE_NAMES[coarse]}")
    upper.set_xlabel("input (V)")
    upper.set_ylabel("code transition")
    upper.set_title("Model transfer curve at slow after trim, from 0.6 V")
    lower.set_xlabel("code")
    lower.set_ylabel("error (typical LSB)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.4, alpha=0.6)
        axes.legend(fontsize=8)
    save(canvas, path)


def read_transfers(folder):
    """Model transitions at slow, fine and coarse, from 0.6 V up, with their endpoint-fit INL and DNL."""
    transfers = {}
    for coarse in (0, 1):
        run = Path(folder) / "spec" / "linearity" / f"slow_coarse_{coarse}"
        table = read_table(run / "transitions.dat")
        codes, levels = column(table, "code"), column(table, "vin")
        if len(levels) != 255 or np.any(np.diff(levels) < 0):
            raise DatasheetError(f"{run}/transitions.dat does not hold 255 rising transitions")
        first = int(np.searchsorted(levels, RANGE_BOTTOM))
        codes, levels = codes[first:], levels[first:]
        lsb = measure.lsb_volts(coarse)
        step = (levels[-1] - levels[0]) / (len(levels) - 1)
        inl = (levels - levels[0] - step * np.arange(len(levels))) / lsb
        dnl = (np.diff(levels) - step) / lsb
        transfers[coarse] = (codes, levels, inl, dnl)
    return transfers


def plot_psrr(folder, path):
    canvas, axes = figure()
    for corner in CORNERS:
        table = read_table(nominal_run(folder, "amplifier", corner) / "supply.dat")
        response = (column(table, "out_re") + 1j * column(table, "out_im")) / (
            column(table, "vdda_re") + 1j * column(table, "vdda_im"))
        axes.semilogx(column(table, "frequency"), -20 * np.log10(np.abs(response)), linewidth=1, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Extracted amplifier as a follower in ramp reset")
    axes.legend(fontsize=8)
    save(canvas, path)


def plot_startup(folder, path):
    canvas, axes = figure()
    current = axes.twinx()
    for corner in CORNERS:
        table = read_table(nominal_run(folder, "startup", f"{corner}_ramp_us_1") / "startup.dat")
        time = column(table, "time") * 1e6
        line, = axes.plot(time, column(table, "out"), linewidth=1, label=f"OUT, {corner}")
        current.plot(time, np.abs(column(table, "ibias")) * 1e6, ":", linewidth=1, color=line.get_color())
    axes.set_xlim(0, 4)
    axes.set_xlabel("time (us), VDDA ramp of 1 us from 0")
    axes.set_ylabel("amplifier output (V)")
    current.set_ylabel("bias current (uA), dotted")
    axes.set_title("Start-up in ramp reset")
    axes.legend(fontsize=8, loc="lower right")
    save(canvas, path)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
def table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        for index, cell in enumerate(line):
            text.append(("   * - " if index == 0 else "     - ") + (str(cell) if str(cell) else " "))
    return "\n".join(text) + "\n"


def format_margin(value, unit):
    if not math.isfinite(value):
        return "none"
    return f"{value:+.3g} {unit}".rstrip()


def pending_rows(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def trim_lines():
    """Trim search at every corner, run here through signoff sim since no row reads it."""
    lines = []
    for corner in CORNERS:
        try:
            values, _ = commands.simulate("trim", corner)
            values = {name: float(word) for name, word in values.items()}
        except (RuntimeError, ValueError) as error:
            raise DatasheetError(f"trim search at {corner}: {error}") from None
        lines.append([corner, int(values["code"]), f"{values['slope_error_pct']:+.2f}",
                      f"{values['fine_low_v']:.3f} to {values['fine_high_v']:.3f}",
                      f"{values['coarse_low_v']:.3f} to {values['coarse_high_v']:.3f}",
                      f"{values['fine_clip_untrimmed_v']:.3f} / {values['coarse_clip_untrimmed_v']:.3f}"])
    return lines


def untrimmed_clips(trims):
    """The lowest inputs that read 255 before trim, fine and coarse, over the slow corners."""
    slow = [line[-1].split(" / ") for line in trims if line[0].startswith("slow")]
    if not slow:
        raise DatasheetError("the trim search has no slow corner")
    return tuple(min((pair[k] for pair in slow), key=float) for k in (0, 1))


def drift_lines(folder):
    """Gain change over temperature with one trim at 27 C, from the logs of make temperature."""
    stamp = folder / "commit"
    if not stamp.is_file():
        raise DatasheetError(f"{stamp} is missing; run make temperature")
    lines = []
    for process, (trim, changes) in temperature.gain_drift(folder).items():
        lines.append([temperature.ABOUT[process], str(trim)] + [f"{changes[degrees]:+.2f}" for degrees in (-20, 110)])
    return stamp.read_text().strip(), lines


def noise_lines(folder):
    runs = bench_values(folder, "noise", "")
    lines = []
    for corner in CORNERS:
        values = runs.get(corner)
        if values is None or "input_noise_lsb" not in values:
            raise DatasheetError(f"no noise estimate at {corner} in {folder}/spec/noise")
        lines.append([corner, f"{values['input_noise_lsb']:.3f}"])
    return lines


def drawn_figures(folder, cell):
    """Area and extracted wiring capacitance of a drawn cell, from its sign-off run."""
    report = Path(folder) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report} is missing")
    text = report.read_text()
    area = re.search(rf'"{cell}\.area_um2":\s*([\d.]+)', text)
    wiring = re.search(rf'"{cell}\.wiring_fF":\s*([\d.]+)', text)
    if not area or not wiring:
        raise DatasheetError(f"{report} gives no area or wiring of the {cell}")
    return float(area[1]), float(wiring[1])


SUPPLY_GAINS = (("3m5", "3.5 MHz"), ("30m", "30 MHz"), ("100m", "100 MHz"), ("300m", "300 MHz"))


def supply_gain_lines(folder):
    """VDDA-to-OUT gain while ramping, from the opamp bench's nominal run at each corner."""
    runs = bench_values(folder, "opamp", "")
    lines = []
    for corner in CORNERS:
        values = runs.get(corner)
        names = [f"supply_gain_{name}_mv_per_v" for name, _ in SUPPLY_GAINS]
        if values is None or any(name not in values for name in names):
            raise DatasheetError(f"no supply gains of the opamp bench at {corner} in {folder}/spec/opamp")
        lines.append([corner] + [f"{values[name]:.2f}" for name in names])
    return lines


EDGE_FIGURES = ("edge_shift_lsb", "worst_before_ns", "ramp_kick_mv", "ramp_settle_mv", "comp_glitches")
FULL_FIGURES = ("full_edge_shift_lsb", "full_worst_before_ns", "full_worst_edge_ns", "full_ramp_kick_mv",
                "full_ramp_settle_mv")


def edge_lines(folder):
    """supply_edge figures of each run: the 300 mV edges, fine at every corner and
    coarse where it ran, and the full steps of the fine runs."""
    lines, full = [], []
    for name, values in sorted(bench_values(folder, "supply_edge", "").items()):
        found = re.fullmatch(r"(\w+?)_coarse_([01])(?:\.0)?", name)
        if not found or found[1] not in CORNERS:
            continue
        fine = found[2] == "0"
        if any(figure not in values for figure in EDGE_FIGURES + (FULL_FIGURES if fine else ())):
            raise DatasheetError(f"the supply_edge run {name} lacks a figure")
        lines.append([found[1], RANGE_NAMES[int(found[2])]] + [
            f"{values['edge_shift_lsb']:.2f}", f"{values['worst_before_ns']:.0f}", f"{values['ramp_kick_mv']:+.1f}",
            f"{values['ramp_settle_mv']:.2f}", f"{values['comp_glitches']:.0f}"])
        if fine:
            full.append([found[1], f"{values['full_edge_shift_lsb']:.2f}", f"{values['full_worst_before_ns']:.0f}",
                         f"{values['full_worst_edge_ns']:.0f}", f"{values['full_ramp_kick_mv']:+.1f}",
                         f"{values['full_ramp_settle_mv']:.2f}"])
    if not full:
        raise DatasheetError(f"no fine supply_edge run in {folder}/spec/supply_edge")
    lines.sort(key=lambda line: (line[1] != "fine", CORNERS.index(line[0])))
    full.sort(key=lambda line: CORNERS.index(line[0]))
    return lines, full


def document(stamps, lines, own, trims, noises, drawn, gains, edges, pending, drifts):
    stamp, opamp_stamp, integrator_stamp = stamps["adc"], stamps["opamp"], stamps["integrator"]
    run = f"the sign-off run of commit {stamp['commit']} on {stamp['date']}"
    opamp_run = f"the sign-off run of commit {opamp_stamp['commit']} on {opamp_stamp['date']}"
    integrator_run = f"the sign-off run of commit {integrator_stamp['commit']} on {integrator_stamp['date']}"
    verdicts = (f"That run gave SIGNOFF {stamp['verdict']} on signoff/adc.toml, SIGNOFF {opamp_stamp['verdict']} "
                f"on signoff/opamp.toml and SIGNOFF {integrator_stamp['verdict']} on signoff/integrator.toml.")
    binding = [line for line in lines if not line["stretch"]]
    stretch = [line for line in lines if line["stretch"]]
    (opamp_area, opamp_wiring), (integrator_area, integrator_wiring), ramp_row = drawn
    clips = untrimmed_clips(trims)

    def row_cells(line):
        about = ", ".join(filter(None, (line["about"], CONDITION_NOTES.get(line["name"]))))
        return [line["name"], about, line["limit"], f"{line['worst']} {line['unit']}".strip(),
                line["where"], format_margin(line["margin"], line["unit"]), line["source"], line["status"]]

    header = ["Row", "Condition", "Limit", "Worst", "Corner", "Margin", "Source", "Status"]
    text = f""".. ===========================================================================
.. datasheet.rst  tumble-ramp datasheet
.. ===========================================================================
.. Generated by doc/datasheet.py (make datasheet) from {run}. Do not edit.

=====================================================
tumble-ramp 8-bit single-slope supply monitor ADC
=====================================================

1. Description
==============

tumble-ramp converts a processor's supply rail into an 8-bit code on IHP SG13G2. The input is sampled onto an 8 pF hold capacitor, a Miller integrator ramps up from VSTART, and a continuous-time comparator stops a 100 MHz counter when the ramp passes the held input. One conversion takes 300 clock cycles (3.00 us). The RANGE pin selects 0.6 to 1.1 V (fine) or 0.6 to 1.6 V (coarse), ranges that hold once the 4-bit slope trim of the integrator resistor is set for the part (section 6). The integrator amplifier is a two-stage cascode op-amp with mirror biasing, which keeps the ramp's supply gain low, and the code holds within 1 LSB under the VDDA steps that section 5 lists. The control logic (ramp_ctrl) is synthesised onto the kit's standard cells.

2. Ports
========

The analog macro tumble_ramp has the ports below. Every logic signal is a 1.2 V level at its edge.

{table(["Port", "Direction", "Description"], [
    ["VDDA", "supply", "3.0 to 3.6 V analog rail"],
    ["VDD", "supply", "1.08 to 1.32 V logic rail"],
    ["VSS", "ground", "one ground for the whole IP"],
    ["VIN", "in", "rail under test, 0.6 to 1.1 V (fine) or 0.6 to 1.6 V (coarse) once TRIM is set for the part; "
                   f"untrimmed, a part at the slow corners reads 255 from {clips[0]} V (fine) and {clips[1]} V (coarse)"],
    ["VREF", "in", "1.20 V reference, 4 uA"],
    ["SAMPLE, RESET, COARSE", "in", "from ramp_ctrl, lifted to VDDA inside"],
    ["TRIM[3:0]", "in", "static slope trim, R_int = (0.79 + 0.03 TRIM) times nominal, nominal code 7"],
    ["COMP", "out", "high once the ramp passes the held input"],
])}
The control block ramp_ctrl has the ports below.

{table(["Port", "Direction", "Description"], [
    ["CLK", "in", "100 MHz clock"],
    ["RST_N", "in", "asynchronous reset, released through two flip-flops"],
    ["ENABLE", "in", "free-running conversions while high"],
    ["RANGE", "in", "range select (1 = coarse), registered at cycle 0"],
    ["COMP", "in", "comparator output, through a two-flop synchroniser"],
    ["SAMPLE, RESET, COARSE", "out", "to tumble_ramp"],
    ["CODE[7:0]", "out", "last code, held until the next update"],
    ["VALID", "out", "one-cycle strobe when CODE is updated"],
    ["OVER", "out", "the window ended without a trip, CODE is 255"],
])}
3. Conversion timing
====================

A conversion is 300 cycles of CLK. The sequence below repeats while ENABLE is high. While RST_N or ENABLE is low, RESET is high and SAMPLE is low.

{table(["Cycle", "Event"], [
    ["0", "SAMPLE rises, RANGE is registered into COARSE, RESET is high"],
    ["32", "SAMPLE falls, the input is held"],
    ["34", "RESET falls, the ramp leaves VSTART"],
    ["36 to 291", "256 counts, the first of three synchronised high COMP samples latches the count"],
    ["292", "RESET rises as the counting window closes, the ramp returns to VSTART"],
    ["299", "CODE, OVER and VALID are updated"],
])}
The count starts two cycles after RESET falls, which is the synchroniser's latency, so the count at the synchronised edge is the code. A trip needs COMP high in three consecutive synchronised samples, and the code is the count of the first of them, so a COMP pulse of one or two periods leaves the count running. A COMP already high when counting starts gives code 0, and a window without a trip gives 255 with OVER set. RESET rises at cycle 292 rather than at the next cycle 0, so every ramp is reset for at least 42 cycles, and a conversion after a pause reads as one run back to back.

4. Transfer function
====================

The code is floor((VIN - Vz) / LSB), clamped to 0 and 255, where Vz (about 0.58 V) is VSTART plus the sag of the summing node, the offsets and the comparator delay. The ramp spans 1.2 times the input range in 256 cycles at typical, so one LSB is 2.344 mV (fine) and 4.688 mV (coarse). Every figure in LSB below is in typical-corner LSB. Every row is judged before trim, at TRIM = 7.

5. Electrical characteristics
=============================

The table below holds every row of the specification with its worst figure over the corners and mismatch samples that the row names, from {run}. The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, 110 C, rppd and cmim wcs), slow_cold (ss, 3.0 V, -20 C, wcs) and fast (ff, 3.6 V, -20 C, bcs), with VDD at 1.2, 1.08, 1.08 and 1.32 V. Transistor rows simulate the extracted amplifier and integrator and the other four blocks' schematics, with ramp_ctrl in Icarus. signoff marks these rows met on the schematic because the comparator, the sample-and-hold, the bias and the level shifters stay schematic. {verdicts}

{table(header, [row_cells(line) for line in binding], widths=[10, 24, 10, 10, 10, 8, 14, 14])}
The stretch rows below are printed and gate nothing.

{table(header, [row_cells(line) for line in stretch], widths=[10, 24, 10, 10, 10, 8, 14, 14])}
The rows below are the project's own. They hold the code under 1 ns VDDA edges of 300 mV and over the whole rail, and the coarse range under the VDDA step, which the specification does not lock.

{table(header, [row_cells(line) for line in own], widths=[10, 24, 10, 10, 10, 8, 14, 14])}
The supply_edge bench steps VDDA by 300 mV in 1 ns, inward from the corner's value in one conversion and back in the next, 150, 50 and 10 ns before the trip of 0.85 V. The table below gives its figures in each run of {run}: the worst shift of the trip that gave the code, in typical LSB, the moment of that edge, the ramp's largest deviation from a clean conversion's during the 10 ns from the edge's start, as the run's VDDA gives it, and from then to the trip, and the COMP glitches seen in all of the run's conversions.

{table(["Corner", "Range", "Shift (LSB)", "Before trip (ns)", "Ramp, first 10 ns (mV)", "Ramp, after (mV)", "Glitches"], edges[0])}
In the fine range the bench then steps VDDA over the whole rail, from 3.0 V to 3.6 V, in 1 ns with the edge half done 15, 20, 25, 30 and 35 ns before the trip of a clean conversion at 3.0 V, and in 10 ns 30 ns before it, one step a conversion, and returns the rail to 3.0 V 400 ns after each trip. Those are the moments at which the ramp's kick can carry it past the held input ahead of its trip. No row takes a full-rail fall before the trip, since each step returns only after it. The table below gives, for each fine run of {run}, the worst shift against the clean conversion at 3.0 V, the moment and edge time of that step, and the ramp figures as above.

{table(["Corner", "Shift (LSB)", "Before trip (ns)", "Edge (ns)", "Ramp, first 10 ns (mV)", "Ramp, after (mV)"], edges[1])}
The ramp's gain from VDDA while integrating, with OUT held near 0.85 V in the fine range, is given below from the amplifier bench's runs without mismatch in {run}. 3.5 MHz is the band of a 100 ns step and 30 to 300 MHz that of a 1 ns edge.

{table(["Corner"] + [f"Gain at {label} (mV/V)" for _, label in SUPPLY_GAINS], gains)}
.. figure:: datasheet_edge.png

   The ramp less a clean conversion's under 300 mV, 1 ns VDDA edges 150 ns before the trip at tt, fine, before and after the output stage was resized for full-rail steps (commands/edge_plot.py, whose legend names the run of each curve: a supply_edge run outside CI on the circuit before the change, and the tt run of a CI sign-off run). The shaded band is one fine LSB. The larger load on OUT takes the kick from about 4 mV to under 2 mV, and the ramp drifts further over the next 60 ns, as the larger gain at 3.5 MHz gives.

The gain holds over temperature. With the trim search's code at 27 C held, the span of the fine trip from 0.85 V to 1.05 V changes from its value at 27 C as the table below gives, from transistor conversions by make temperature on commit {drifts[0]} (doc/temperature.rst).

{table(["Process and supply", "Trim code", "Gain change at -20 C (%)", "Gain change at 110 C (%)"], drifts[1])}
The drawn amplifier and integrator alone give the figures below, from {opamp_run} and {integrator_run}.

{table(["Figure", "Amplifier", "Integrator"], [
    ["area (bounding box)", f"{opamp_area:,.0f} um2", f"{integrator_area:,.0f} um2"],
    ["extracted wiring capacitance", f"{opamp_wiring:,.0f} fF", f"{integrator_wiring:,.0f} fF"],
    ["DRC (kit's KLayout deck), LVS", f"SIGNOFF {opamp_stamp['verdict']}", f"SIGNOFF {integrator_stamp['verdict']}"],
    [ramp_row["about"], "", f"{ramp_row['worst']} at {ramp_row['where']} ({ramp_row['limit']})"],
])}
.. figure:: datasheet_ramps.png

   Fine and coarse ramps at each corner, mismatch sample 1 (slope bench, {run}).

.. figure:: datasheet_transfer.png

   Model transfer curve, INL and DNL at slow after the trim search, both ranges, over the transitions from 0.6 V up (linearity bench, {run}).

.. figure:: datasheet_psrr.png

   PSRR from VDDA of the extracted amplifier at each corner, mismatch sample 1 (amplifier bench, {opamp_run}).

.. figure:: datasheet_startup.png

   Amplifier output and bias current after a 1 us VDDA ramp (startup bench, {run}).

6. Slope trim
=============

TRIM[3:0] shorts binary segments at the VSS end of R_int, so the slope moves by about 3% a step. Every segment, like the rest of R_int, is rppd in series with a 7.8% share of rhigh, whose temperature coefficient is opposite, so the gain holds over temperature at every code. The trim search finds the code whose fine slope is nearest the typical one at each corner, and gives the input ranges that read neither 0 nor 255 after trim, as the table below shows. On a part, whose corner is unknown, TRIM is set to the code whose fine codes for two known inputs, 0.65 V and 1.05 V, lie nearest 170.7 codes apart (0.4 V at 2.344 mV a code), which is the same criterion. The last column gives the first input that reads 255 before trim (TRIM = 7). These figures come from the trim bench, run at each corner without mismatch by make datasheet on commit {stamp['commit']}.

{table(["Corner", "Code", "Fine slope error (%)", "Fine range after trim (V)", "Coarse range after trim (V)", "255 before trim, fine / coarse (V)"], trims)}
7. Noise
========

The input-referred noise below is an estimate from .noise of the amplifier and integrator into the ramp, the comparator's input, the hold capacitor's kT/C and the rppd resistors. ngspice has no periodic noise analysis, so it is not a transient figure. The figures come from the noise bench in {run}.

{table(["Corner", "Input-referred noise, fine (LSB rms, estimate from .noise)"], noises)}
8. Layout
=========

The amplifier core and the integrator are drawn by layout/opamp.py and layout/integrator.py with the kit's PCells and simulated from their extracted netlists (C only). The integrator holds C1 and C2 in one common-centroid array of unit MIMs with C2's small unit at its centre, a ring of dummy units and a VSS shield above, and R_int, its trim segments and the pre-bias string in one array of 1 um units with shared end dummies. The other blocks are simulated from their schematics.

.. figure:: opamp_layout.png

   Drawn amplifier (make layout_png).

.. figure:: integrator_layout.png

   Drawn integrator (make layout_png).

9. Open items
=============

The items below stand in signoff/pending at this commit.

{table(["Item", "Reason"], [list(row) for row in pending] or [["none", "every row is met"]])}"""
    return text


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py")
    parser.add_argument("--adc", default=str(ROOT / "build" / "signoff" / "adc"))
    parser.add_argument("--opamp", default=str(ROOT / "build" / "signoff" / "opamp"))
    parser.add_argument("--integrator", default=str(ROOT / "build" / "signoff" / "integrator"))
    parser.add_argument("--temperature", default=str(ROOT / "build" / "temperature"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        rows = spec_rows(ROOT / "signoff" / "adc.limits.toml")
        lines = results(rows, read_summary(Path(arguments.adc) / "spec" / "table.md"))
        own = results(spec_rows(ROOT / "signoff" / "adc.toml"), read_summary(Path(arguments.adc) / "spec" / "table.md"))
        stamps = {name: run_stamp(getattr(arguments, name)) for name in ("adc", "opamp", "integrator")}
        trims, noises = trim_lines(), noise_lines(arguments.adc)
        drifts = drift_lines(Path(arguments.temperature))
        ramp_row, = results(spec_rows(ROOT / "signoff" / "integrator.limits.toml")[:1],
                            read_summary(Path(arguments.integrator) / "spec" / "table.md"))
        drawn = (drawn_figures(arguments.opamp, "opamp"), drawn_figures(arguments.integrator, "integrator"), ramp_row)
        gains, edges = supply_gain_lines(arguments.adc), edge_lines(arguments.adc)
        plot_ramps(arguments.adc, out / "datasheet_ramps.png")
        plot_transfer(read_transfers(arguments.adc), out / "datasheet_transfer.png")
        plot_psrr(arguments.opamp, out / "datasheet_psrr.png")
        plot_startup(arguments.adc, out / "datasheet_startup.png")
        if not (out / "datasheet_edge.png").is_file():
            raise DatasheetError(f"{out / 'datasheet_edge.png'} is missing; run make edge_plot")
        text = document(stamps, lines, own, trims, noises, drawn, gains, edges, pending_rows(ROOT / "signoff" / "pending"),
                        drifts)
    except (DatasheetError, MeasureError, KeyError, CrossingError, temperature.TemperatureError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    (out / "datasheet.rst").write_text(text)
    print(f"wrote {out / 'datasheet.rst'} and four plots from {stamps['adc']['commit']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
