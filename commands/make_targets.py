# ============================================================================
# make_targets.py  make adc, make opamp, make trim and make linearity
# ============================================================================

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/adc.toml"
LIMITS = ROOT / "signoff" / "adc.limits.toml"
RANGES = {"fine": 0, "coarse": 1}
TRIM_CODES = range(16)


class UsageError(Exception):
    pass


def corners():
    """Corner name to VDDA, from the locked limits."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: float(corner["vdd"]) for corner in table["corner"]}


def check_corner(name):
    known = corners()
    if name not in known:
        raise UsageError(f"CORNER={name!r} is unknown; use one of {', '.join(known)}")
    return known[name]


def check_range(name):
    if name not in RANGES:
        raise UsageError(f"RANGE={name!r} is unknown; use fine (0.6 to 1.1 V) or coarse (0.6 to 1.6 V)")
    return RANGES[name]


def check_vin(word, vdda):
    try:
        volts = float(word)
    except ValueError:
        raise UsageError(f"VIN={word!r} is not a number of volts") from None
    if not 0 <= volts <= vdda:
        raise UsageError(f"VIN={volts:g} V is outside 0 V to VDDA ({vdda:g} V at this corner)")
    return volts


def check_trim(word):
    try:
        code = int(word)
    except ValueError:
        raise UsageError(f"TRIM={word!r} is not a whole number") from None
    if code not in TRIM_CODES:
        raise UsageError(f"TRIM={code} is outside 0 to 15 (7 is nominal)")
    return code


def simulate(bench, corner, settings=()):
    """Run one bench at one corner through signoff sim; return its figures and the netlists used."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    for name, value in settings:
        command += ["--at", f"{name}={value}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    line = next((line for line in text.splitlines() if line.startswith(f"{bench} ")), "")
    figures = dict(re.findall(r"(\w+)=([^,\s]+)", line.partition(": ")[2]))
    source = re.search(r"(?m)^Not a sign-off\. (.*?);", text)
    if not figures or not source:
        sys.stderr.write(text)
        raise RuntimeError(f"the {bench} bench did not finish at {corner}")
    return figures, source[1]


def config_tables(config):
    """A configuration's table and those of the files it includes, paths from the project's root."""
    table = tomllib.loads(Path(config).read_text())
    included = table.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        yield from config_tables(ROOT / path)
    yield table


def netlist_of(cell, config=None):
    """Whether signoff simulates the cell's schematic or its extracted layout: in a configuration of kind
    models, only a layout, extracted, parasitics or netlist key on the cell asks for the latter."""
    keys = {"layout", "extracted", "parasitics", "netlist"}
    entries = [entry for table in config_tables(config or ROOT / CONFIG)
               for entry in [table.get("library", {})] + [one for one in table.get("cell", []) if one.get("name") == cell]]
    drawn = any(entry.get(key) for entry in entries for key in keys)
    return "extracted layout" if drawn else "schematic"


# The drawn blocks, by cell and by the name that the printed source gives them
DRAWN_BLOCKS = (("opamp", "amplifier"), ("integrator", "integrator"))


def extracted_words(config=None):
    """Which drawn blocks a configuration simulates from their extracted layouts, in words."""
    names = [name for cell, name in DRAWN_BLOCKS if netlist_of(cell, config) == "extracted layout"]
    if not names:
        return "every block from its schematic"
    if len(names) == 1:
        return f"the {names[0]} from its extracted layout"
    return "the " + " and the ".join(names) + " from their extracted layouts"


def run_adc(arguments):
    vdda = check_corner(arguments.corner)
    coarse = check_range(arguments.range)
    vin = check_vin(arguments.vin, vdda)
    trim = check_trim(arguments.trim)
    figures, source = simulate("adc", arguments.corner, [("vin", vin), ("coarse", coarse), ("trim", trim)])
    periods, level = figures.get("trip_periods", "none"), figures.get("trip_code", "none")
    trip = ("none, no trip in the window" if periods in ("none", "nan")
            else f"{periods} periods, {level} typical LSB")
    if "over" not in figures:
        raise RuntimeError("the adc bench printed no over figure")
    try:
        over = " OVER" if float(figures["over"]) > 0.5 else ""
    except ValueError:
        raise RuntimeError(f"the adc bench printed over = {figures['over']!r}") from None
    print(f"code {figures.get('code', 'none')}{over} (trip code {trip}) for VIN {vin:g} V, "
          f"{arguments.range} range, TRIM {trim}, corner {arguments.corner}")
    print(f"source: transistors, {extracted_words()} ({source})")


def run_opamp(arguments):
    check_corner(arguments.corner)
    figures, source = simulate("opamp", arguments.corner)
    print(f"integrator amplifier at corner {arguments.corner}, from the {netlist_of('opamp')}:")
    for name, label, unit in (("gain_db", "gain", "dB"), ("pm_deg", "phase margin as a follower", "deg"),
                              ("psrr_1k_db", "PSRR from VDDA at 1 kHz", "dB"), ("ugf_mhz", "unity-gain frequency", "MHz"),
                              ("local_pm_deg", "phase margin at the M15 gate", "deg"),
                              ("overshoot_pct", "follower step overshoot", "%"),
                              ("supply_gain_3m5_mv_per_v", "supply gain at 3.5 MHz, ramping", "mV/V"),
                              ("supply_gain_30m_mv_per_v", "supply gain at 30 MHz, ramping", "mV/V"),
                              ("supply_gain_100m_mv_per_v", "supply gain at 100 MHz, ramping", "mV/V"),
                              ("supply_gain_300m_mv_per_v", "supply gain at 300 MHz, ramping", "mV/V")):
        print(f"  {label:34} {figures.get(name, 'none'):>10} {unit}")


def run_trim(arguments):
    check_corner(arguments.corner)
    figures, source = simulate("trim", arguments.corner)
    print(f"slope trim at corner {arguments.corner}, amplifier from its {netlist_of('opamp')}:")
    print(f"  {'code':34} {figures.get('code', 'none'):>10}")
    for name, label, unit in (("slope_error_pct", "fine slope error after trim", "%"),
                              ("fine_v_per_us", "fine slope", "V/us"), ("coarse_v_per_us", "coarse slope", "V/us"),
                              ("fine_low_v", "fine range without clipping, from", "V"), ("fine_high_v", "  to", "V"),
                              ("coarse_low_v", "coarse range without clipping, from", "V"),
                              ("coarse_high_v", "  to", "V"),
                              ("fine_clip_untrimmed_v", "first fine input at 255, TRIM 7", "V"),
                              ("coarse_clip_untrimmed_v", "first coarse input at 255, TRIM 7", "V"),
                              ("switch_source_max_v", "highest trim switch source", "V")):
        print(f"  {label:34} {figures.get(name, 'none'):>10} {unit}")


def run_linearity(arguments):
    vdda = check_corner(arguments.corner)
    coarse = check_range(arguments.range)
    settings = [("coarse", coarse)]
    vin = check_vin(arguments.vin, vdda) if arguments.vin else None
    if vin is not None:
        settings.append(("vin", vin))
    figures, source = simulate("linearity", arguments.corner, settings)
    print(f"model of the {arguments.range} range at corner {arguments.corner}, TRIM {figures.get('trim_code', 'none')} "
          f"from the trim search, block runs with the amplifier from its {netlist_of('opamp')} ({source}):")
    first = figures.get("first_code_in_range", "none")
    for name, label, unit in (("inl_lsb", f"INL, endpoint fit of transitions {first} to 255", "LSB"),
                              ("dnl_lsb", f"DNL, transitions {first} to 255", "LSB"),
                              ("inl_worst_code", "code of the worst INL", ""),
                              ("inl_codes_lsb", "INL, endpoint fit of transitions 1 to 255", "LSB"),
                              ("dnl_codes_lsb", "DNL, transitions 1 to 255", "LSB"),
                              ("missing_codes", "missing codes", ""),
                              ("first_255_v", "first input that reads 255", "V")):
        print(f"  {label:44} {figures.get(name, 'none'):>10} {unit}")
    print(f"  Transition {first} is the first at or above the range's bottom of 0.6 V, and the row's figure "
          "is the INL from it.")
    if vin is not None:
        print(f"  {'code for VIN ' + format(vin, 'g') + ' V':44} {figures.get('vin_code', 'none'):>10}")
        print(f"  {'fractional trip code':44} {figures.get('vin_trip_code', 'none'):>10}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m commands.make_targets")
    sub = parser.add_subparsers(dest="command", required=True)
    adc = sub.add_parser("adc")
    adc.add_argument("--range", default="fine")
    adc.add_argument("--vin", default="0.85")
    adc.add_argument("--corner", default="tt")
    adc.add_argument("--trim", default="7")
    opamp = sub.add_parser("opamp")
    opamp.add_argument("--corner", default="tt")
    trim = sub.add_parser("trim")
    trim.add_argument("--corner", default="tt")
    linearity = sub.add_parser("linearity")
    linearity.add_argument("--range", default="fine")
    linearity.add_argument("--vin", default="")
    linearity.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        {"adc": run_adc, "opamp": run_opamp, "trim": run_trim,
         "linearity": run_linearity}[arguments.command](arguments)
    except UsageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
