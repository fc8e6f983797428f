# ============================================================================
# temperature.py  fine codes over temperature after one trim at 27 C
# ============================================================================
# make temperature runs the trim search at 27 C for each process, holds its
# code, and converts 0.85 V and 1.05 V on transistors (the adc bench) at
# -20, 27 and 110 C. The corners are in commands/review.toml, and the table
# goes to doc/temperature.rst. It is not part of CI.

import argparse
import re
import subprocess
import sys
from pathlib import Path

from commands.crossings import CrossingError, list_table, parse_lines, read_stamp, write_stamp
from commands.make_targets import extracted_words

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "commands/review.toml"

# Process: the corner at 27 C where the trim search runs, then the corners at
# -20, 27 and 110 C
PROCESSES = {
    "tt": ("tt", ("tt_cold", "tt", "tt_hot")),
    "ss": ("ss_room", ("slow_cold", "ss_room", "slow")),
}
ABOUT = {"tt": "tt transistors, typical passives, VDDA 3.3 V", "ss": "ss transistors, wcs passives, VDDA 3.0 V"}
TEMPERATURES = (-20, 27, 110)
INPUTS = (0.85, 1.05)
ROOM = 1
LIMIT_CODES = 1


class TemperatureError(Exception):
    """The runs can't give the table."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def simulate(words, log):
    """One signoff sim call into its log; a failed run shows in the table, not here."""
    command = ["signoff", "sim", CONFIG, *words, "--samples", "0"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    return done.stdout + done.stderr


def trim_codes(text):
    """Trim code of each corner's search, from the log of signoff sim."""
    codes = {}
    for bench, corner, _, found, _ in parse_lines(text)[0]:
        if bench == "trim" and isinstance(found, dict) and "code" in found:
            codes[corner] = int(found["code"])
    return codes


def run(folder):
    write_stamp(folder)
    rooms = [room for room, _ in PROCESSES.values()]
    codes = trim_codes(simulate(["trim", "--corner", ",".join(rooms), "-j", str(len(rooms)),
                                 "--out", "build/signoff/temperature.trim"], folder / "trim.log"))
    missing = [room for room in rooms if room not in codes]
    if missing:
        raise TemperatureError(f"the trim search gave no code at {', '.join(missing)} ({folder / 'trim.log'})")
    for process, (room, corners) in PROCESSES.items():
        simulate(["adc", "--corner", ",".join(corners), "--at", "vin=" + ",".join(str(vin) for vin in INPUTS),
                  "--at", "coarse=0", "--at", f"trim={codes[room]}", "-j", str(len(corners) * len(INPUTS)),
                  "--out", f"build/signoff/temperature.{process}"], folder / f"{process}.log")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def conversions(text):
    """{(corner, vin): figures} of the adc runs in a log, with the trim code they held."""
    found, trims = {}, set()
    for bench, corner, settings, figures, mismatch in parse_lines(text)[0]:
        if bench != "adc" or mismatch:
            continue
        values = dict(re.findall(r"([\w]+)=([^\s]+)", settings))
        if "vin" not in values or "trim" not in values:
            raise TemperatureError(f"an adc run without vin and trim: adc {corner} {settings}")
        trims.add(int(float(values["trim"])))
        found[(corner, round(float(values["vin"]), 4))] = figures
    if len(trims) > 1:
        raise TemperatureError(f"the adc runs of one process held trim codes {sorted(trims)}")
    return found, trims.pop() if trims else None


def process_table(process, text):
    """Lines of one process's table and its worst code move from 27 C."""
    room, corners = PROCESSES[process]
    found, trim = conversions(text)
    lines, worst, misses = [], 0, []
    for corner, temperature in zip(corners, TEMPERATURES):
        line = [corner, str(temperature)]
        for vin in INPUTS:
            here, base = found.get((corner, vin)), found.get((corners[ROOM], vin))
            if not isinstance(here, dict) or "code" not in here:
                misses.append(f"{corner}, {vin} V: {here or 'no run'}")
                line += ["none", "none", "none"]
                continue
            trip = here.get("trip_code", float("nan"))
            line += [f"{int(here['code'])}", f"{trip:.2f}"]
            if isinstance(base, dict) and "code" in base:
                move = int(here["code"]) - int(base["code"])
                worst = max(worst, abs(move))
                line.append(f"{move:+d} ({trip - base.get('trip_code', float('nan')):+.2f})")
            else:
                line.append("none")
        lines.append(line)
    return lines, worst, misses, trim


def gain_drift(folder):
    """{process: (trim code, {temperature: gain change in % from 27 C})}, the gain being
    the span of the trip from 0.85 V to 1.05 V, from the logs of make temperature."""
    drifts = {}
    for process, (_, corners) in PROCESSES.items():
        path = folder / f"{process}.log"
        if not path.is_file():
            raise TemperatureError(f"{path} is missing")
        found, trim = conversions(path.read_text())
        spans = {}
        for corner, temperature in zip(corners, TEMPERATURES):
            trips = [found.get((corner, vin)) for vin in INPUTS]
            if not all(isinstance(one, dict) and "trip_code" in one for one in trips):
                raise TemperatureError(f"{process}: no trip at {corner} for every input")
            spans[temperature] = trips[1]["trip_code"] - trips[0]["trip_code"]
        room = spans[TEMPERATURES[ROOM]]
        drifts[process] = (trim, {temperature: (span / room - 1) * 100 for temperature, span in spans.items()})
    return drifts


def document(folder, commit):
    out = [".. " + "=" * 75,
           ".. temperature.rst  generated by commands/temperature.py (make temperature)",
           ".. " + "=" * 75, "",
           "=" * 34, "tumble-ramp codes over temperature", "=" * 34, "",
           "The trim search ran once at 27 C for each process, and its code was then held while one transistor "
           "conversion of 0.85 V and one of 1.05 V in the fine range (the adc bench, whole converter with ramp_ctrl "
           f"in Icarus, {extracted_words(ROOT / CONFIG)}) ran at -20, 27 and 110 C, on commit {commit}. "
           "Each conversion follows a discarded warm-up conversion, as the adc bench runs it. The move is the code's "
           "change from 27 C, with the change of the fractional trip code in brackets, and the review's test "
           f"(finding R16) holds each move to {LIMIT_CODES} LSB or less. commands/review.toml defines the corners, "
           "and these runs are not part of CI.", ""]
    section, overall, misses = 1, 0, []
    for process in PROCESSES:
        path = folder / f"{process}.log"
        if not path.is_file():
            raise TemperatureError(f"{path} is missing")
        lines, worst, missed, trim = process_table(process, path.read_text())
        overall = max(overall, worst)
        misses += [f"{process}: {text}" for text in missed]
        title = f"{section}. {ABOUT[process]}, trim code {trim if trim is not None else 'none'}"
        out += [title, "=" * len(title), ""]
        header = ["Corner", "Temperature (C)"]
        for vin in INPUTS:
            header += [f"Code at {vin} V", "Trip (typical LSB)", "Move"]
        out += list_table(header, lines)
        out += [f"The worst move from 27 C is {worst} LSB.", ""]
        section += 1
    title = f"{section}. Verdict"
    out += [title, "=" * len(title), ""]
    if misses:
        out += ["The runs below gave no code:", ""] + [f"- {text}" for text in misses] + [""]
    verdict = "met" if overall <= LIMIT_CODES and not misses else "missed"
    out += [f"The worst move over both processes is {overall} LSB, so the test is {verdict}.", "",
            f"The commit {commit} is the short hash of the checked-out commit, and a trailing + marks a tree "
            "with uncommitted changes.", ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run or tabulate the codes over temperature")
    sub = parser.add_subparsers(dest="command", required=True)
    runs = sub.add_parser("run", help="run the trim search and the conversions, then write the table")
    runs.add_argument("folder")
    runs.add_argument("--out", required=True)
    table = sub.add_parser("table", help="write the table from the logs of an earlier run")
    table.add_argument("folder")
    table.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        if args.command == "run":
            run(folder)
        text = document(folder, read_stamp(folder))
    except (TemperatureError, CrossingError) as error:
        print(f"Error: temperature: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text.rsplit("Verdict", 1)[1].split("\n\n")[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
