# ============================================================================
# supply_path.py  command bench of the VDDA entries into the ramp
# ============================================================================

import re
import sys

import numpy as np

from benches.command import ROOT, bench_main, fill, prepare, run_ngspice
from benches.measure import MeasureError, coarse_setting

DECK      = ROOT / "benches" / "supply_path.sp"
DONE_MARK = "supply path done"

FREQUENCIES = {"3m5": 3.5e6, "10m": 10e6, "30m": 30e6, "100m": 100e6, "300m": 300e6}
SHOWN_SHARE = 0.02
SERVO_TOLERANCE = 1e-3

# The ramp's nodes in each cell and the instance that holds the cell
HELD      = {"opamp": ("OUT", "INN"), "integrator": ("OUT", "N", "X"), "comparator": ("INP",)}
INSTANCES = {"opamp": "xopamp", "integrator": "xintegrator", "comparator": "xcompare"}
MODELS    = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "cap_cmim": "cap", "rppd": "res", "rhigh": "res",
             "cparasitic": "wire load"}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def element(words):
    """Kind and nets of an element line, or None for a line that is no element."""
    name = words[0].lower()
    if name.startswith("c") and len(words) >= 4:
        return "wiring", words[1:3]
    if not name.startswith("x"):
        return None
    for index, word in enumerate(words[1:], 1):
        if word.lower() in MODELS:
            return MODELS[word.lower()], words[1:index]
        if "=" in word:
            return None
    return None


def entry_group(cell, kind, nets, held):
    """The name under which an element's current into the ramp is summed.

    Names come from the element's model and nets alone, so that an extracted
    cell, whose devices are renumbered, groups as its schematic does.
    """
    lower = [net.lower() for net in nets]
    others = [net for net in nets if net.lower() != held.lower()]
    if cell == "comparator":
        return "comparator input"
    if kind == "wiring":
        return f"wiring to {others[0] if others else held}"
    if kind == "wire load":
        return "estimated wire loads"
    if cell == "opamp":
        if kind in ("nmos", "pmos"):
            gate = lower[1]
            return {"vc14": "M14", "vc13": "M13", "inn": "input pair"}.get(gate, f"amplifier device on {nets[1]}")
        if kind == "cap" and "f3" in lower:
            return "CC"
        return f"amplifier {kind}"
    channel = {lower[0], lower[2]} if kind in ("nmos", "pmos") else set(lower[:2])
    if kind in ("nmos", "pmos"):
        switches = {("nmos", frozenset({"out", "x"})): "MFINEN", ("pmos", frozenset({"out", "x"})): "MFINEP",
                    ("nmos", frozenset({"x", "n"})): "MTIE", ("nmos", frozenset({"out", "n"})): "MRST",
                    ("nmos", frozenset({"n"})): "MRSTD"}
        return switches.get((kind, frozenset(channel)), f"integrator {kind}")
    if kind == "cap":
        caps = {frozenset({"n", "out"}): "C1", frozenset({"n", "x"}): "C2", frozenset({"out", "vss"}): "COUT"}
        return caps.get(frozenset(channel), "integrator capacitor")
    if kind == "res":
        return {"n": "R_int", "out": "pre-bias string"}.get(held.lower(), "integrator resistor")
    return f"integrator {kind}"


def tap(text):
    """The cells with every connection to a held node made through a 0 V source.

    Returns the new text and, for each source, its ngspice vector and group.
    """
    lines, probes, cell = [], [], None
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    out = []
    for line in lines:
        found = re.match(r"(?i)\.subckt\s+(\S+)", line)
        if found:
            cell = found.group(1).lower()
            out.append(line)
            continue
        if re.match(r"(?i)\.ends", line):
            if cell == "integrator":
                out.append("chold_x X VSS 1e-15")
            cell = None
            out.append(line)
            continue
        words = line.split()
        parsed = element(words) if cell in HELD and words and not line.startswith("*") else None
        if parsed is None:
            out.append(line)
            continue
        kind, nets = parsed
        extra = []
        for index, net in enumerate(nets):
            if net.upper() not in HELD[cell]:
                continue
            source = f"vtap_{words[0]}_{index}"
            words[1 + index] = f"tap_{words[0]}_{index}"
            extra.append(f"{source} {words[1 + index]} {net} 0")
            probes.append((f"i(v.{INSTANCES[cell]}.{source})".lower(), entry_group(cell, kind, nets, net)))
        out.append(" ".join(words))
        out.extend(extra)
    for cell in HELD:
        if not any(vector.startswith(f"i(v.{INSTANCES[cell]}.") for vector, _ in probes):
            raise MeasureError(f"the netlist holds no element of {cell} on its ramp nodes")
    return "\n".join(out) + "\n", probes


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def read_complex(path):
    """Frequency and complex columns of a wrdata file of complex vectors, by name."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(rows) < 2:
        raise MeasureError(f"{path} holds no complex table")
    columns = {}
    for index in range(1, len(names) - 1, 2):
        if names[index] != names[index + 1]:
            raise MeasureError(f"{path}: column {names[index]} has no imaginary part")
        columns[names[index]] = rows[:, index] + 1j * rows[:, index + 1]
    return rows[:, 0], columns


def at(frequency, values, wanted):
    """Complex value at one frequency, interpolated on a log scale."""
    if not frequency[0] <= wanted <= frequency[-1]:
        raise MeasureError(f"{wanted} Hz is outside the sweep")
    grid = np.log(frequency)
    return complex(np.interp(np.log(wanted), grid, values.real), np.interp(np.log(wanted), grid, values.imag))


def shares(currents):
    """Each group's share of the total current: the part of it in phase with the total.

    The shares add up to 1, and a group that works against the total is negative.
    """
    total = sum(currents.values())
    if abs(total) == 0:
        raise MeasureError("no current enters the ramp")
    return total, {group: (current * total.conjugate()).real / abs(total) ** 2 for group, current in currents.items()}


def path_figures(gain, entries, probes):
    """Supply gain, total entry current and each group's share at every frequency."""
    frequency, gains = gain
    figures, table = {}, {}
    for name, wanted in FREQUENCIES.items():
        if "v(out)" not in gains:
            raise MeasureError("the supply sweep has no column v(out)")
        figures[f"supply_gain_{name}_mv_per_v"] = abs(at(frequency, gains["v(out)"], wanted)) * 1e3
    frequency, columns = entries
    for name, wanted in FREQUENCIES.items():
        currents = {}
        for vector, group in probes:
            if vector not in columns:
                raise MeasureError(f"no column {vector} in the entry sweep")
            currents[group] = currents.get(group, 0) + at(frequency, columns[vector], wanted)
        total, found = shares(currents)
        figures[f"entry_current_{name}_ua_per_v"] = abs(total) * 1e6
        table[name] = found
    return figures, table


def share_text(table):
    groups = sorted({group for found in table.values() for group in found},
                    key=lambda group: -max(abs(found.get(group, 0)) for found in table.values()))
    lines = [f"{'entry':28}" + "".join(f"{name:>9}" for name in table)]
    for group in groups:
        if max(abs(found.get(group, 0)) for found in table.values()) >= SHOWN_SHARE:
            lines.append(f"{group:28}" + "".join(f"{100 * found.get(group, 0):8.1f}%" for found in table.values()))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def run(folder, header, netlist):
    coarse = coarse_setting()
    prepare(folder, header, netlist)
    cells, probes = tap((folder / "cells.spice").read_text())
    (folder / "cells.spice").write_text(cells)
    vectors = " ".join(dict.fromkeys(vector for vector, _ in probes))
    (folder / "supply_path.sp").write_text(fill(DECK, {"coarse": coarse, "entries": vectors}))
    log = run_ngspice(folder, "supply_path.sp", DONE_MARK)
    errors = [float(word) for word in re.findall(r"(?m)^servo_error\s*=\s*(\S+)", log)]
    if len(errors) != 2 or max(abs(error) for error in errors) > SERVO_TOLERANCE:
        raise MeasureError(f"the operating point missed the servo's level ({errors} V off)")
    figures, table = path_figures(read_complex(folder / "supply_gain.dat"), read_complex(folder / "entries.dat"),
                                  probes)
    (folder / "shares.txt").write_text(share_text(table))
    print(share_text(table), file=sys.stderr)
    return figures


def main():
    return bench_main("supply_path", run)


if __name__ == "__main__":
    sys.exit(main())
