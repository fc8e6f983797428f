#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  Icarus testbench and reset test of ramp_ctrl
# ============================================================================

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = [os.path.join(ROOT, "rtl", "ramp_ctrl.sv")]

# bench name, testbench, figure that it prints
BENCHES = [
    ("sequence", "tb/ramp_ctrl_tb.sv",       "failures"),
    ("reset",    "tb/ramp_ctrl_reset_tb.sv", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def read_figure(text, name):
    """Return the integer that the one line 'name = N' of a log holds."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = pattern.findall(text)
    if not values:
        raise BenchError(f"no line '{name} = N' in the log")
    if len(values) > 1:
        raise BenchError(f"{len(values)} lines '{name} = N' in the log")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def run(command, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    with open(log) as stream:
        text = stream.read()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise BenchError(f"{command[0]} exited with {result.returncode} ({log}):\n{tail}")
    return text


def run_bench(name, testbench, figure, folder, rtl):
    image = os.path.join(folder, f"{name}.vvp")
    run(["iverilog", "-g2012", "-o", image, *rtl, testbench], os.path.join(folder, f"{name}.compile.log"))
    text = run(["vvp", "-n", image], os.path.join(folder, f"{name}.log"))
    if "$finish called" not in text:
        raise BenchError(f"{name} ended without $finish")
    return read_figure(text, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the testbench and reset test of ramp_ctrl.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", nargs="+", default=RTL, help="RTL files")
    parser.add_argument("--strict", action="store_true", help="exit 1 on a failure or unknown output")
    args = parser.parse_args(argv)

    if not args.out:
        print("logic_bench.py: error: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = os.path.abspath(args.out)
    rtl = [os.path.abspath(path) for path in args.rtl]
    os.makedirs(folder, exist_ok=True)

    figures = {}
    try:
        for name, testbench, figure in BENCHES:
            figures[figure] = run_bench(name, testbench, figure, folder, rtl)
    except (BenchError, OSError) as error:
        print(f"logic_bench.py: error: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    if args.strict and any(figures.values()):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
