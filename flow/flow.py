#!/usr/bin/env python3
# ============================================================================
# flow.py  ramp_ctrl through the kit's OpenROAD flow
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "orfs", "config.mk")
TIMING = os.path.join(ROOT, "flow", "orfs", "timing.tcl")
SDC = os.path.join(ROOT, "flow", "ramp_ctrl.sdc")
PLATFORM = "ihp-sg13g2"
DESIGN = "ramp_ctrl"

# corner, Liberty file of the platform
CORNERS = [
    ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
    ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
]
SLACKS = ("setup_slack_ns", "hold_slack_ns", "recovery_slack_ns", "removal_slack_ns")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_number(text, name):
    """Return the number on the one line 'name = X' of a log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = pattern.findall(text)
    if len(values) != 1:
        raise FlowError(f"{len(values)} lines '{name} = X' in the log, expected 1")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"'{name} = {values[0]}' is not a number") from None
    if value != value or abs(value) >= 1e6:
        raise FlowError(f"'{name} = {values[0]}' is not a timed slack")
    return value


def count_route_violations(report, log):
    """Violations left by the detailed router, from its report and its log.

    The report lists each violation under a 'violation type:' line. The log's
    last 'Number of violations' line must give the same count.
    """
    reported = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log)
    if not counts:
        raise FlowError("the detailed router's log gives no number of violations")
    if int(counts[-1]) != reported:
        raise FlowError(f"the router's log gives {counts[-1]} violations and its report {reported}")
    return reported


def is_chip_level(description):
    """Density rules that the deck states for the whole chip or an 800 um window.

    The block alone cannot meet them (it has no Activ or GatPoly fill), so
    they are judged on the assembled and filled chip.
    """
    words = description.lower()
    return ("global" in words and "density" in words) or "chip area" in words


def count_drc_violations(text):
    """KLayout DRC items of the block, and the chip-level density items left out.

    Returns (block items, {rule: count} of chip-level items).
    """
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC report cannot be read: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the KLayout DRC report has no item list")

    rules = {}
    for category in root.iter("category"):
        name = category.find("name")
        if name is not None:
            rules[name.text] = category.findtext("description", default="")

    counted = 0
    left_out = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise FlowError(f"the KLayout DRC report has an item of unknown rule '{rule}'")
        if is_chip_level(rules[rule]):
            left_out[rule] = left_out.get(rule, 0) + 1
        else:
            counted += 1
    return counted, left_out


def worst(values):
    """The worst (lowest) slack of the corners, with the corner it is from."""
    if not values:
        raise FlowError("no corner was timed")
    corner = min(values, key=lambda name: values[name])
    return values[corner], corner


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT)
    with open(log) as stream:
        text = stream.read()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-8:])
        raise FlowError(f"{command[0]} exited with {result.returncode} ({log}):\n{tail}")
    return text


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    with open(path) as stream:
        return stream.read()


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")

    # make would reuse the results of an earlier run
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)

    env = dict(os.environ, RAMP_CTRL_ROOT=ROOT, TMPDIR="/tmp")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    run(make + ["finish"], os.path.join(work, "flow.log"), env)
    run(make + ["drc"], os.path.join(work, "drc.log"), env)
    return flow_home


def time_corner(work, flow_home, corner, library):
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    env = dict(os.environ,
               FLOW_ODB=os.path.join(results, "6_final.odb"),
               FLOW_SPEF=os.path.join(results, "6_final.spef"),
               FLOW_SDC=SDC,
               FLOW_LIB=os.path.join(flow_home, "platforms", PLATFORM, "lib", library))
    for name in ("FLOW_ODB", "FLOW_SPEF", "FLOW_LIB"):
        if not os.path.isfile(env[name]):
            raise FlowError(f"{env[name]} is missing")
    text = run(["openroad", "-no_init", "-exit", TIMING], os.path.join(work, f"timing_{corner}.log"), env)
    return {name: read_number(text, name) for name in SLACKS}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run ramp_ctrl through the OpenROAD flow and time it.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    if not args.out:
        print("flow.py: error: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = os.path.abspath(args.out)
    os.makedirs(work, exist_ok=True)

    try:
        flow_home = run_flow(work)

        reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
        logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
        routed = count_route_violations(read(os.path.join(reports, "5_route_drc.rpt")),
                                        read(os.path.join(logs, "5_2_route.log")))
        drawn, chip_level = count_drc_violations(read(os.path.join(reports, "6_drc.lyrdb")))

        slacks = {corner: time_corner(work, flow_home, corner, library) for corner, library in CORNERS}
    except (FlowError, OSError) as error:
        print(f"flow.py: error: {error}", file=sys.stderr)
        return 1

    for corner, values in slacks.items():
        print(f"{corner}: " + ", ".join(f"{name} {value:.3f}" for name, value in values.items()))
    print(f"detailed router: {routed} violations, KLayout DRC: {drawn} violations")
    if chip_level:
        print("KLayout DRC items not counted, as their rules hold for the whole chip: "
              + ", ".join(f"{rule} {count}" for rule, count in sorted(chip_level.items())))
    print(f"route_violations = {routed + drawn}")
    for name in SLACKS:
        value, corner = worst({corner: values[name] for corner, values in slacks.items()})
        print(f"{name} = {value:.4f}")
        print(f"{name} is from the {corner} corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
