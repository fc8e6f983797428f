# ============================================================================
# command.py  run folders and ngspice for the command benches
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from benches.measure import NGSPICE_FAILURE, MeasureError, print_figures

ROOT        = Path(__file__).resolve().parent.parent
HARNESS     = ROOT / "benches" / "converter_harness.spice"
TRIM_BITS   = ROOT / "benches" / "trim_bits.spice"
TUMBLE_RAMP = ROOT / "spice" / "tumble_ramp.spice"
FAILURE     = re.compile(NGSPICE_FAILURE.pattern + "|doanalyses")


def prepare(folder, header, netlist):
    """The corner's header, the cells and the TRIM sources, copied into a run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for source, name in ((Path(header), "header.spice"), (Path(netlist), "cells.spice"),
                         (TRIM_BITS, "trim_bits.spice")):
        if not source.is_file():
            raise MeasureError(f"{source} is missing")
        if source.resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)


def write_harness(folder):
    """The converter testbench's harness, with its project paths made absolute."""
    text = HARNESS.read_text()
    for old, new in (("$ROOT", str(ROOT)), ("../spice/tumble_ramp.spice", str(TUMBLE_RAMP))):
        if old not in text:
            raise MeasureError(f"{HARNESS.name} no longer holds {old}")
        text = text.replace(old, new)
    (folder / HARNESS.name).write_text(text)


def fill(template, fields):
    text = template.read_text()
    for name, value in fields.items():
        key = "{" + name + "}"
        if key not in text:
            raise MeasureError(f"{template.name} has no field {key}")
        text = text.replace(key, str(value))
    return text


def run_ngspice(folder, deck, done):
    """Run a deck in its folder. A failure, a message of ngspice's or a missing done mark raises."""
    log_path = folder / (Path(deck).stem + ".log")
    with open(log_path, "w") as log:
        finished = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if finished.returncode != 0 or FAILURE.search(text) or done not in text:
        raise MeasureError(f"ngspice failed in {log_path}")
    return text


def bench_main(name, work, extra=()):
    """Entry of a command bench. work(folder, header, netlist, *extra) gives its figures,
    extra naming further SIGNOFF_ variables that must be set. A failure exits with 1."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        values = [os.environ[f"SIGNOFF_{key}"] for key in extra]
    except KeyError as error:
        print(f"Error: {name}: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        found = work(folder, header, netlist, *values)
    except MeasureError as error:
        print(f"Error: {name}: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0
