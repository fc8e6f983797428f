# ============================================================================
# voltages.py  worst terminal voltages of every hv device
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
GROUND = ("0", "gnd")

# A value is marked once it prints above VDDA, so solver noise of a few uV on a
# node held at the rail is not marked.
RESOLUTION = 0.5e-3


class VoltageError(Exception):
    """The run folder can't give the listing."""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def logical_lines(text):
    """Lower-case statements with continuations joined and comments and .control blocks dropped."""
    lines = []
    in_control = False
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            in_control = True
            continue
        if line.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if line.startswith("+"):
            if not lines:
                raise VoltageError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def node_words(words):
    """Words ahead of the first parameter, which name nodes and, last, the subcircuit."""
    found = []
    for word in words:
        if "=" in word or word == "params:":
            break
        found.append(word)
    return found


def parse_netlist(text):
    """Subcircuits as name -> (ports, instances), and the top level's instances, each (name, nodes, model)."""
    subcircuits = {}
    top, current, global_nodes = [], None, set(GROUND)
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise VoltageError(f"subcircuit {words[1]} opens inside {current[0]}")
            if len(words) < 2:
                raise VoltageError("a .subckt line has no name")
            current = (words[1], node_words(words[2:]), [])
        elif words[0] == ".ends":
            if current is None:
                raise VoltageError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif words[0] == ".global":
            global_nodes.update(words[1:])
        elif words[0].startswith("x"):
            nodes = node_words(words[1:])
            if len(nodes) < 2:
                raise VoltageError(f"instance {words[0]} names no nodes and subcircuit")
            (current[2] if current is not None else top).append((words[0], nodes[:-1], nodes[-1]))
    if current is not None:
        raise VoltageError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top, global_nodes


def hv_devices(text):
    """Every hv MOS of the flattened netlist as (path, model, drain, gate, source, body) with full node names."""
    subcircuits, top, global_nodes = parse_netlist(text)
    devices = []

    def walk(instances, prefix, nets, depth):
        if depth > 50:
            raise VoltageError("the hierarchy is deeper than 50 levels, so it is recursive")
        for name, nodes, model in instances:
            full = [nets.get(node, node if node in global_nodes else prefix + node) for node in nodes]
            path = prefix + name
            if model in HV_MODELS:
                if len(full) != 4:
                    raise VoltageError(f"{path} has {len(full)} nodes, not drain, gate, source and body")
                devices.append((path, model, *full))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(full):
                    raise VoltageError(f"{path} gives {len(full)} nodes to {model}, which has {len(ports)} ports")
                walk(body, path + ".", dict(zip(ports, full)), depth + 1)

    walk(top, "", {}, 0)
    return devices


def corner_vdda(text):
    """The last top-level value of the parameter vdd, which is the corner's VDDA."""
    found, depth = None, 0
    for line in logical_lines(text):
        depth += line.startswith(".subckt") - line.startswith(".ends")
        if depth == 0 and line.startswith(".param"):
            for name, word in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line):
                if name == "vdd":
                    try:
                        found = float(word)
                    except ValueError:
                        raise VoltageError(f"vdd = {word!r} is not a number") from None
    if found is None:
        raise VoltageError("the netlist sets no parameter vdd")
    return found


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
def read_raw(path):
    """Vectors of a real binary ngspice raw file, by lower-case name without v()."""
    path = Path(path)
    if not path.is_file():
        raise VoltageError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise VoltageError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise VoltageError(f"{path}: unreadable variable line {line!r}")
            names.append(words[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", "").lower():
        raise VoltageError(f"{path} holds complex data, not a transient")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise VoltageError(f"{path}: the header lacks the variable or point count") from None
    if count != len(names) or count < 2 or points < 1:
        raise VoltageError(f"{path}: {len(names)} variables listed, {count} counted, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * points * 8:
        raise VoltageError(f"{path}: {len(body)} bytes of data, not {count * points * 8}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise VoltageError(f"{path} holds values that are not finite")
    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match[1] if match else name] = values[:, index]
    if "time" not in vectors or names[0] != "time":
        raise VoltageError(f"{path} has no time axis first")
    if np.any(np.diff(vectors["time"]) < 0):
        raise VoltageError(f"{path}: time runs backwards")
    return vectors


# ----------------------------------------------------------------------------
# Listing
# ----------------------------------------------------------------------------
def worst(difference, time):
    index = int(np.argmax(np.abs(difference)))
    return float(abs(difference[index])), float(time[index])


def device_voltages(devices, vectors):
    """Worst |Vds|, |Vgs| and |Vgd| of each device with their times, worst device first."""
    time = vectors["time"]
    zero = np.zeros_like(time)

    def voltage(node):
        if node in GROUND:
            return zero
        if node not in vectors:
            raise VoltageError(f"the waveforms lack node {node}")
        return vectors[node]

    rows = []
    for path, model, drain, gate, source, _body in devices:
        d, g, s = voltage(drain), voltage(gate), voltage(source)
        rows.append({"device": path, "model": model,
                     "vds": worst(d - s, time), "vgs": worst(g - s, time), "vgd": worst(g - d, time)})
    rows.sort(key=lambda row: -max(row["vds"][0], row["vgs"][0], row["vgd"][0]))
    return rows


def above(value, vdda):
    return value >= vdda + RESOLUTION


def is_above(row, vdda):
    return any(above(row[key][0], vdda) for key in ("vds", "vgs", "vgd"))


def listing(rows, vdda, top=None):
    lines = [f"Worst terminal voltages of {len(rows)} hv devices, VDDA {vdda:g} V, * above VDDA",
             f"{'device':40} {'model':5} {'|Vds| V':>8} {'at ns':>9} {'|Vgs| V':>8} {'at ns':>9} {'|Vgd| V':>8} {'at ns':>9}"]
    for row in rows[:top]:
        cells = []
        for key in ("vds", "vgs", "vgd"):
            value, moment = row[key]
            cells.append(f"{value:7.3f}{'*' if above(value, vdda) else ' '} {moment * 1e9:9.2f}")
        lines.append(f"{row['device']:40} {row['model'][-4:]:5} " + " ".join(cells))
    count = sum(is_above(row, vdda) for row in rows)
    lines.append(f"{count} of {len(rows)} devices above VDDA")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="List the worst device voltages of a voltages run")
    parser.add_argument("folder", help="run folder holding run.sp, cells.spice and voltages.raw")
    parser.add_argument("--vdda", type=float, help="VDDA to mark against (default: the run's vdd)")
    parser.add_argument("--top", type=int, help="print only this many devices")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        netlists = [folder / "run.sp", folder / "cells.spice"]
        for path in netlists:
            if not path.is_file():
                raise VoltageError(f"{path} is missing")
        run_text = netlists[0].read_text()
        devices = hv_devices(netlists[1].read_text() + "\n" + run_text)
        if not devices:
            raise VoltageError("the netlist holds no hv device")
        vdda = args.vdda if args.vdda is not None else corner_vdda(run_text)
        rows = device_voltages(devices, read_raw(folder / "voltages.raw"))
    except VoltageError as error:
        print(f"Error: voltages: {error}", file=sys.stderr)
        return 1
    print(listing(rows, vdda, args.top))
    return 0


if __name__ == "__main__":
    sys.exit(main())
