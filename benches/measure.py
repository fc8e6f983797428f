# ============================================================================
# measure.py  figures of the converter benches from ngspice output
# ============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
CLOCK_PERIOD = 10e-9
SPAN_VOLTS = {0: 0.5, 1: 1.0}
RANGE_BOTTOM = 0.6
RAMP_OVER_RANGE = 1.2
CODES = 256
TEST_INPUTS = (0.65, 0.85, 1.05)

CONVERSION_TIME = 300 * CLOCK_PERIOD
PAUSE = 1e-6

# Ramp levels between which a run's own slope is read, by range
SPAN_LEVELS = {0: (0.7, 1.0), 1: (0.7, 1.4)}

# Start-up: final state against the settled reference
SETTLE_SHARE = 0.01
FOLLOWER_VOLTS = 10e-3
SETTLED_SHARE = 0.25
LIVE_VG12 = 0.3
LIVE_DUMMY = 1e-6


# Log lines by which ngspice gives up on a run
NGSPICE_FAILURE = re.compile(r"(?im)^\s*error\b|simulation interrupted|timestep too small")


class MeasureError(Exception):
    """The output of a run can't give the figure."""


def lsb_volts(coarse):
    """Typical-corner step of the converter in volts."""
    if coarse not in SPAN_VOLTS:
        raise MeasureError(f"coarse must be 0 or 1, not {coarse!r}")
    return RAMP_OVER_RANGE * SPAN_VOLTS[coarse] / CODES


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------
def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = [re.sub(r"[^\w.]", "_", name.lower()).strip("_") for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} column names")
    return dict(zip(names, rows.T))


def read_values(path):
    """Values printed as 'name = number' in an ngspice log; the last one of each name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for name, word in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", path.read_text(errors="replace")):
        try:
            found[name.lower()] = float(word.rstrip(","))
        except ValueError:
            continue
    return found


def column(table, name):
    for key, values in table.items():
        if key == name or key.endswith("." + name) or key.endswith("_" + name):
            return values
    raise MeasureError(f"no column {name} (only {', '.join(table)})")


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def crossings(time, signal, level, rising=True):
    """Interpolated times at which the signal passes the level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = signal[index], signal[index + 1]
    share = (level - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def midway(signal):
    return 0.5 * (float(np.min(signal)) + float(np.max(signal)))


def value_at(time, signal, moment):
    return float(np.interp(moment, time, signal))


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------
def ramps(table):
    """Start and fractional trip code of every ramp in a run, finished or not.

    A ramp starts where RESET falls. Its trip code is the first rising edge of COMP
    before RESET rises again or the run ends, in clock periods after the start
    (nan where none comes).
    """
    time = column(table, "time")
    reset, comp = column(table, "reset"), column(table, "comp")
    starts = crossings(time, reset, midway(reset), rising=False)
    ends = crossings(time, reset, midway(reset), rising=True)
    comp_rises = crossings(time, comp, midway(comp), rising=True)
    found = []
    for start in starts:
        end = next((moment for moment in ends if moment > start), time[-1])
        trip = next((moment for moment in comp_rises if start < moment < end), None)
        found.append({"start": start,
                      "trip_code": (trip - start) / CLOCK_PERIOD if trip is not None else math.nan})
    return found


def conversions(table, bits=8):
    """Code and fractional trip code of every finished conversion in a run.

    A conversion is a ramp with a VALID strobe after its start, and its code is read
    from the bus half a period after that strobe.
    """
    time, valid = column(table, "time"), column(table, "valid")
    strobes = crossings(time, valid, 0.5 * float(np.max(valid)), rising=True)
    found = []
    for ramp in ramps(table):
        strobe = next((moment for moment in strobes if moment > ramp["start"]), None)
        if strobe is None:
            continue
        sample = strobe + CLOCK_PERIOD / 2
        code = sum((value_at(time, column(table, f"code{bit}"), sample) > 0.5) << bit for bit in range(bits))
        found.append({**ramp, "code": code})
    return found


def measured(done, wanted, what="conversions"):
    """The last wanted conversions of a run, after its discarded warm-up."""
    if len(done) < wanted + 1:
        raise MeasureError(f"{len(done)} {what} in the run, not a warm-up and {wanted} more")
    return done[-wanted:]


def convert_figures(codes, trips, coarse):
    """Gain, headroom and mid-point figures of three conversions at 0.65, 0.85 and 1.05 V."""
    if len(codes) != 3 or len(trips) != 3:
        raise MeasureError(f"three conversions are needed, not {len(codes)}")
    low, middle, high = codes
    if high <= low:
        raise MeasureError(f"codes {codes} do not rise with the input")
    lsb = lsb_volts(coarse)
    span_volts = TEST_INPUTS[2] - TEST_INPUTS[0]
    volts_per_code = span_volts / (high - low)
    figures = {
        "span_error_pct": ((high - low) * lsb / span_volts - 1) * 100,
        "headroom_lsb": min(low, CODES - 1 - high),
        "mid_error_lsb": abs(middle - (low + high) / 2) * volts_per_code / lsb,
    }
    if all(math.isfinite(trip) for trip in trips):
        trip_low, trip_middle, trip_high = trips
        trip_volts = span_volts / (trip_high - trip_low)
        figures["mid_error_frac_lsb"] = abs(trip_middle - (trip_low + trip_high) / 2) * trip_volts / lsb
    return figures


def step_figures(before, after, volts_per_code, coarse=0):
    """Shift between the trip codes of two conversions of one input, in typical LSB."""
    if not (math.isfinite(before) and math.isfinite(after)):
        raise MeasureError("a conversion of the pair never tripped")
    if volts_per_code <= 0:
        raise MeasureError("the ramp does not rise")
    return {"code_shift_lsb": abs(after - before) * volts_per_code / lsb_volts(coarse),
            "trip_shift_codes": after - before}


def typical_lsb(trip_code, volts_per_code, coarse=0):
    """A trip code in clock periods as a level in typical-corner LSB above the ramp's start."""
    if volts_per_code <= 0:
        raise MeasureError("the ramp does not rise")
    return trip_code * volts_per_code / lsb_volts(coarse)


def ramp_slope(time, ramp, start, low, high):
    """Volts per second of a rising ramp between two levels, from the first crossings after start."""
    later = time >= start
    first = crossings(time[later], ramp[later], low)
    second = crossings(time[later], ramp[later], high)
    if not len(first) or not len(second) or second[0] <= first[0]:
        raise MeasureError(f"the ramp after {start:.4g} s does not pass {low} V and then {high} V")
    return (high - low) / (second[0] - first[0])


# ----------------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------------
def loop_figures(frequency, loop):
    """DC gain, unity-gain frequency and phase margin of a complex loop gain."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError("the loop gain never falls below one")
    index = below[0]
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError("the loop gain is negative at the lowest frequency, so the feedback is positive")
    share = (0 - np.log(magnitude[index - 1])) / (np.log(magnitude[index]) - np.log(magnitude[index - 1]))
    unity = np.exp(np.log(frequency[index - 1]) + share * (np.log(frequency[index]) - np.log(frequency[index - 1])))
    phase_at_unity = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return {
        "gain_db": 20 * math.log10(magnitude[0]),
        "ugf_mhz": unity / 1e6,
        "pm_deg": 180 + math.degrees(phase_at_unity),
    }


def tian_loop_gain(before, after, probe_current):
    """Loop gain at a cut from a voltage and a current injection run (Middlebrook's double injection).

    The voltage run gives the node voltages on the driving side (before) and the loaded
    side (after) of a unit source placed across the cut. The current run injects a unit
    current into the driving side, and probe_current is the branch current of the same
    source, taken from the loaded side to the driving side as ngspice reports it.
    """
    voltage_ratio = -before / after
    into_load = -probe_current
    current_ratio = (1 - into_load) / into_load
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def least_phase_margin(frequency, loop):
    """Least phase margin over every frequency at which the loop gain falls through one."""
    magnitude = np.abs(loop)
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError("the loop gain is negative at the lowest frequency, so the feedback is positive")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(falls):
        raise MeasureError("the loop gain never falls below one")
    found = []
    for index in falls:
        share = -np.log(magnitude[index]) / (np.log(magnitude[index + 1]) - np.log(magnitude[index]))
        found.append(180 + math.degrees(phase[index] + share * (phase[index + 1] - phase[index])))
    return min(found)


def step_overshoot(time, signal, moments, settle=20e-9):
    """Worst overshoot in percent of the step, over steps applied at the given moments.

    Each step runs from the level just before its moment to the level just before the
    next moment (or the end of the run), each taken as the mean over the settle time.
    """
    ends = list(moments[1:]) + [time[-1]]
    worst = None
    for moment, end in zip(moments, ends):
        before = np.mean(signal[(time > moment - settle) & (time <= moment)])
        window = (time > moment) & (time <= end)
        after = np.mean(signal[(time > end - settle) & (time <= end)])
        size = after - before
        if not np.any(window) or not np.isfinite(size) or abs(size) < 1e-9:
            raise MeasureError(f"no step at {moment:.4g} s")
        excess = max(0.0, float(np.max((signal[window] - after) * np.sign(size))))
        percent = 100 * excess / abs(size)
        worst = percent if worst is None else max(worst, percent)
    return worst


def rejection_db(frequency, response, at):
    """Supply rejection at one frequency from the supply-to-output response."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at} Hz is outside the sweep")
    magnitude = np.exp(np.interp(math.log(at), np.log(frequency), np.log(np.abs(response))))
    return -20 * math.log10(magnitude)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------
def settle_time(time, signal, start, tolerance):
    """Time after start until the signal stays within a share of its final value."""
    final = signal[-1]
    if final == 0:
        raise MeasureError("the signal ends at zero, so it never started")
    outside = np.nonzero(np.abs(signal - final) > tolerance * abs(final))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("the signal is still moving at the end of the run")
    return max(0.0, time[last + 1] - start)


def startup_ends(table):
    """Last values of a start-up table, with the bias current as a magnitude."""
    ends = {name: float(column(table, name)[-1]) for name in ("out", "vstart", "vg12", "dummy")}
    ends["ibias"] = abs(float(column(table, "ibias")[-1]))
    return ends


def settled_reference(table):
    """Last values of the settled run, which must be live and hold still over its second half."""
    ends = startup_ends(table)
    if not (ends["vg12"] >= LIVE_VG12 and ends["dummy"] >= LIVE_DUMMY):
        raise MeasureError(f"the settled reference is dead: vg12 {ends['vg12']:.3g} V and dummy copy "
                           f"{ends['dummy'] * 1e6:.3g} uA, against at least {LIVE_VG12} V and {LIVE_DUMMY * 1e6:g} uA")
    time = column(table, "time")
    later = time >= time[-1] / 2
    for name in ("ibias", "dummy", "vg12"):
        values = np.abs(column(table, name)[later])
        if np.any(np.abs(values - values[-1]) > SETTLE_SHARE * values[-1]):
            raise MeasureError(f"the settled reference's {name} still moves over its second half")
    return ends


def startup_failures(final, settled):
    """Conditions that the final state of a start-up run misses against the settled reference."""
    failures = []
    offset = final["out"] - final["vstart"]
    if not abs(offset) <= FOLLOWER_VOLTS:
        failures.append(f"OUT ends {offset * 1e3:.1f} mV from VSTART (within {FOLLOWER_VOLTS * 1e3:g} mV)")
    for name, label, unit, scale in (("ibias", "bias current", "uA", 1e6),
                                     ("dummy", "dummy copy current", "uA", 1e6),
                                     ("vg12", "vg12", "V", 1)):
        if not abs(final[name] - settled[name]) <= SETTLED_SHARE * abs(settled[name]):
            failures.append(f"{label} ends at {final[name] * scale:.3g} {unit} against {settled[name] * scale:.3g} "
                            f"{unit} settled (within {SETTLED_SHARE:.0%})")
    return failures


# ----------------------------------------------------------------------------
# Bench entries
# ----------------------------------------------------------------------------
def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def coarse_setting():
    word = os.environ.get("SIGNOFF_COARSE", "0")
    try:
        return int(float(word))
    except ValueError:
        raise MeasureError(f"SIGNOFF_COARSE is {word!r}") from None


def bench_adc(folder):
    table = read_table(folder / "adc.dat")
    last, = measured(conversions(table), 1)

    # OVER is read with the code, half a period after its VALID strobe
    time, valid = column(table, "time"), column(table, "valid")
    strobe = next(moment for moment in crossings(time, valid, 0.5 * float(np.max(valid)))
                  if moment > last["start"])
    over = int(value_at(time, column(table, "over"), strobe + CLOCK_PERIOD / 2) > 0.5)

    # The trip in typical LSB, so that a spread of it is one at every corner
    coarse = coarse_setting()
    level = SPAN_LEVELS[coarse]
    slope = ramp_slope(time, column(table, "ramp"), last["start"], *level)
    return {"code": last["code"], "trip_code": typical_lsb(last["trip_code"], slope * CLOCK_PERIOD, coarse),
            "trip_periods": last["trip_code"], "over": over}


def bench_convert(folder):
    done = measured(conversions(read_table(folder / "convert.dat")), 3)
    figures = convert_figures([one["code"] for one in done], [one["trip_code"] for one in done], coarse_setting())
    for index, one in enumerate(done, 1):
        figures[f"code_{index}"], figures[f"trip_code_{index}"] = one["code"], one["trip_code"]
    return figures


def bench_supply_step(folder):
    """The stepped conversion is cut short after its trip, so only the reference has a code."""
    table = read_table(folder / "supply_step.dat")
    before, after = measured(ramps(table), 2, "ramps")
    reference = [one for one in conversions(table) if one["start"] == before["start"]]
    if not reference:
        raise MeasureError("the reference conversion gave no code")
    slope = ramp_slope(column(table, "time"), column(table, "ramp"), before["start"], 0.65, 0.80)
    figures = step_figures(before["trip_code"], after["trip_code"], slope * CLOCK_PERIOD, coarse_setting())
    figures.update({"code_before": reference[0]["code"], "trip_before": before["trip_code"],
                    "trip_after": after["trip_code"]})
    return figures


def comp_pulses(time, comp, start, end):
    """Rising and falling times of COMP's high pulses between start and end.

    A pulse still high at end gets nan as its fall.
    """
    level = 0.5 * float(np.max(comp))
    rises = [moment for moment in crossings(time, comp, level) if start < moment < end]
    falls = [moment for moment in crossings(time, comp, level, rising=False) if start < moment < end]
    return [(rise, next((fall for fall in falls if fall > rise), math.nan)) for rise in rises]


def taken_edge(pulses, start, code):
    """The COMP edge whose count is the code, as a trip code in clock periods.

    The logic counts a trip in the period that it falls in, so the edge taken is
    the one nearest the middle of the code's period. No edge within 1.5 periods
    of it means that the code matches none.
    """
    trips = [(rise - start) / CLOCK_PERIOD for rise, _ in pulses]
    if not trips:
        raise MeasureError(f"code {code} came from a ramp whose COMP never rose")
    nearest = min(trips, key=lambda trip: abs(trip - code - 0.5))
    if abs(nearest - code - 0.5) > 1.5:
        raise MeasureError(f"code {code} matches no COMP edge (edges at {', '.join(f'{t:.2f}' for t in trips)})")
    return nearest


def ramp_error(time, ramp, start, reference_start, begin, finish):
    """Largest deviation in volts of a ramp from the reference ramp, both from their
    own RESET falls, between begin and finish seconds after the fall."""
    moments = np.linspace(begin, finish, max(2, int((finish - begin) / 0.1e-9) + 1))
    deviation = np.interp(start + moments, time, ramp) - np.interp(reference_start + moments, time, ramp)
    return float(deviation[np.argmax(np.abs(deviation))])


def edge_start(time, vdda, estimate, reach=20e-9, edge_time=1e-9):
    """Start of the VDDA edge within reach of estimate, from the rail's own
    waveform: its mid-level crossing less half the edge time."""
    low, high = estimate - reach, estimate + reach
    before, after = np.interp([low, high], time, vdda)
    if abs(after - before) < 0.1:
        raise MeasureError(f"no VDDA edge within {reach * 1e9:.0f} ns of {estimate * 1e9:.1f} ns")
    span = (time >= low) & (time <= high)
    found = crossings(time[span], vdda[span], (before + after) / 2, rising=after > before)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} VDDA edges within {reach * 1e9:.0f} ns of {estimate * 1e9:.1f} ns, not 1")
    return float(found[0]) - edge_time / 2


def edge_figures(table, cases, coarse):
    """Code and ramp figures of conversions that each take one VDDA edge.

    cases are supply_edge.Case entries: the conversion, the seconds before the
    reference trip, the kind and the edge time. Conversion 0 is the warm-up and
    1 the clean reference of the 300 mV edges (inward and return); the full
    steps are read against the conversion of kind clean. A glitch is a COMP
    pulse that falls again while RESET is still low. The ramp figures run from
    each edge's start as the run's VDDA gives it, since the bench places its
    edges from another conversion's trip, up to a period away from this one's:
    the kick over the first 10 ns, and the settled ramp from 10 ns after the
    edge's start to the reference trip, or at 10 ns alone where the trip comes
    sooner. A full step is placed by its middle.
    """
    time, comp, ramp, reset = (column(table, name) for name in ("time", "comp", "ramp", "reset"))
    vdda = column(table, "vdda")
    found = ramps(table)
    codes = [one["code"] for one in conversions(table)]
    wanted = max(case.conversion for case in cases)
    if len(codes) < wanted + 1:
        raise MeasureError(f"{len(codes)} conversions with a code in the run, not {wanted + 1}")
    reset_rises = crossings(time, reset, midway(reset))
    ends = [next((moment for moment in reset_rises if moment > one["start"]), time[-1]) for one in found]

    def clean_trip(index):
        pulses = comp_pulses(time, comp, found[index]["start"], ends[index])
        if len(pulses) != 1:
            raise MeasureError(f"the clean conversion {index} has {len(pulses)} COMP pulses, not 1")
        return taken_edge(pulses, found[index]["start"], codes[index])

    references = {"inward": 1, "return": 1}
    clean = [case.conversion for case in cases if case.kind == "clean"]
    if any(case.kind == "full" for case in cases):
        if len(clean) != 1:
            raise MeasureError(f"{len(clean)} clean conversions for the full steps, not 1")
        references["full"] = clean[0]
    trips = {index: clean_trip(index) for index in set(references.values())}
    volts_per_code = ramp_slope(time, ramp, found[1]["start"], *SPAN_LEVELS[coarse]) * CLOCK_PERIOD
    lsb = lsb_volts(coarse)

    figures = {"edge_shift_lsb": 0.0, "worst_before_ns": 0.0, "code_shift_codes": 0,
               "ramp_kick_mv": 0.0, "ramp_settle_mv": 0.0, "comp_glitches": 0, "glitch_max_periods": 0.0}
    if "full" in references:
        figures.update({"full_edge_shift_lsb": 0.0, "full_worst_before_ns": 0.0, "full_worst_edge_ns": 0.0,
                        "full_ramp_kick_mv": 0.0, "full_ramp_settle_mv": 0.0, "full_code_shift_codes": 0})
    for case in cases:
        if case.kind == "clean":
            continue
        if case.kind not in references:
            raise MeasureError(f"conversion {case.conversion} has an unknown kind {case.kind!r}")
        index, reference = case.conversion, references[case.kind]
        trip, start, code = trips[reference], found[index]["start"], codes[index]
        pulses = comp_pulses(time, comp, start, ends[index])
        shift = abs(taken_edge(pulses, start, code) - trip) * volts_per_code / lsb
        for rise, fall in pulses:
            if math.isfinite(fall):
                figures["comp_glitches"] += 1
                figures["glitch_max_periods"] = max(figures["glitch_max_periods"], (fall - rise) / CLOCK_PERIOD)

        trip_time = trip * CLOCK_PERIOD
        middle = case.edge / 2 if case.kind == "full" else 0.0
        edge = edge_start(time, vdda, start + trip_time - case.before - middle, edge_time=case.edge) - start
        settled = edge + 10e-9
        reference_start = found[reference]["start"]
        after = abs(ramp_error(time, ramp, start, reference_start, settled, max(settled, trip_time))) * 1e3
        during = ramp_error(time, ramp, start, reference_start, edge, edge + 10e-9) * 1e3
        prefix = "full_" if case.kind == "full" else ""
        if shift > figures[prefix + "edge_shift_lsb"]:
            figures[prefix + "edge_shift_lsb"], figures[prefix + "worst_before_ns"] = shift, case.before * 1e9
            if case.kind == "full":
                figures["full_worst_edge_ns"] = case.edge * 1e9
        if abs(during) > abs(figures[prefix + "ramp_kick_mv"]):
            figures[prefix + "ramp_kick_mv"] = during
        figures[prefix + "ramp_settle_mv"] = max(figures[prefix + "ramp_settle_mv"], after)
        figures[prefix + "code_shift_codes"] = max(figures[prefix + "code_shift_codes"], abs(code - codes[reference]))

    figures.update({"code_reference": codes[1], "trip_reference": trips[1]})
    if "full" in references:
        figures.update({"full_code_reference": codes[references["full"]], "full_trip_reference": trips[references["full"]]})
    return figures


def bench_history(folder):
    """Trip of a back-to-back conversion against the first one after a pause.

    The pause must be exactly as long as set in the deck: 1 us from the end of
    the second conversion to the start of the third.
    """
    table = read_table(folder / "history.dat")
    back_to_back, after_pause = measured(ramps(table), 2, "ramps")
    gap = after_pause["start"] - back_to_back["start"] - CONVERSION_TIME
    if abs(gap - PAUSE) > CLOCK_PERIOD / 2:
        raise MeasureError(f"the third conversion started {gap * 1e9:.0f} ns after the second ended, "
                           f"not {PAUSE * 1e9:.0f} ns")
    coarse = coarse_setting()
    time = column(table, "time")
    slope = ramp_slope(time, column(table, "ramp"), back_to_back["start"], *SPAN_LEVELS[coarse])
    shift = typical_lsb(after_pause["trip_code"] - back_to_back["trip_code"], slope * CLOCK_PERIOD, coarse)
    if not math.isfinite(shift):
        raise MeasureError("a conversion of the pair never tripped")
    return {"history_shift_lsb": shift, "trip_back_to_back": back_to_back["trip_code"],
            "trip_after_pause": after_pause["trip_code"]}


def bench_hold_droop(folder):
    table = read_table(folder / "hold_droop.dat")
    held, dropped = measured(conversions(table), 2)
    return droop_figures(table, held, dropped)


def droop_figures(table, held, dropped):
    """Code change and held-voltage change between a conversion of a still input and
    one whose input fell during the hold.

    The held voltage and the input are compared one clock period before the held
    conversion's trip, at the same time after each conversion's start.
    """
    for name, one in (("held", held), ("dropped", dropped)):
        if not math.isfinite(one["trip_code"]):
            raise MeasureError(f"the {name} conversion never tripped and read {one['code']}")
    time = column(table, "time")
    offset = (held["trip_code"] - 1) * CLOCK_PERIOD
    vhold, vin = column(table, "vhold"), column(table, "vin")
    return {
        "code_held": held["code"],
        "code_dropped": dropped["code"],
        "code_difference": dropped["code"] - held["code"],
        "trip_shift_codes": dropped["trip_code"] - held["trip_code"],
        "vhold_shift_mv": (value_at(time, vhold, dropped["start"] + offset)
                           - value_at(time, vhold, held["start"] + offset)) * 1e3,
        "input_shift_v": value_at(time, vin, dropped["start"] + offset) - value_at(time, vin, held["start"] + offset),
    }


def ramp_deviation(time, ramp, start, bottom, top, fit_from):
    """Worst distance in volts of a ramp from its straight line, between its first
    crossings of bottom and top after start. The line is fitted from fit_from to top."""
    later = time >= start
    time, ramp = time[later], ramp[later]
    begin, end, fit = (crossings(time, ramp, level) for level in (bottom, top, fit_from))
    if not len(begin) or not len(end) or not len(fit) or end[0] <= fit[0]:
        raise MeasureError(f"the ramp after {start:.4g} s does not pass {bottom} V, {fit_from} V and then {top} V")
    fitted = (time >= fit[0]) & (time <= end[0])
    slope, intercept = np.polyfit(time[fitted], ramp[fitted], 1)
    span = (time >= begin[0]) & (time <= end[0])
    return float(np.max(np.abs(ramp[span] - (slope * time[span] + intercept))))


TRIM_CODES_FINE = (0, 15)
TRIM_WINDOW = (RANGE_BOTTOM, 0.7, 0.8)   # deviation from 0.60 V to 0.80 V, line fitted from 0.70 V


def fine_ramp_start(table):
    """Time RESET falls before the one fine ramp of a trim step."""
    time, reset = column(table, "time"), column(table, "reset")
    starts = crossings(time, reset, midway(reset), rising=False)
    if not len(starts):
        raise MeasureError("no ramp started")
    return starts[0]


def trim_figures(table, start, code):
    """Worst deviation of a fine ramp from its line over TRIM_WINDOW, in LSB, and its slope."""
    time, ramp = column(table, "time"), column(table, "ramp")
    bottom, fit_from, top = TRIM_WINDOW
    return {f"fine_deviation_trim{code}_lsb": ramp_deviation(time, ramp, start, bottom, top, fit_from) / lsb_volts(0),
            f"fine_v_per_us_trim{code}": ramp_slope(time, ramp, start, fit_from, top) / 1e6}


def ramp_pair(table, deviations=True):
    """Slope ratio of the first fine and coarse ramps of a run, each slope read between
    0.7 V and 1.0 V, with their deviations from their lines where asked. Returns the
    figures and the time that the fine ramp starts."""
    time, ramp, coarse = column(table, "time"), column(table, "ramp"), column(table, "coarse")
    starts = crossings(time, column(table, "reset"), midway(column(table, "reset")), rising=False)
    if len(starts) < 2:
        raise MeasureError(f"{len(starts)} ramps started, not 2")
    slopes, found, fine_start = {}, {}, None
    for start in starts[:2]:
        mode = int(value_at(time, coarse, start) > midway(coarse))
        slopes[mode] = ramp_slope(time, ramp, start, 0.7, 1.0)
        if deviations:
            top = RANGE_BOTTOM + SPAN_VOLTS[mode]
            found[mode] = ramp_deviation(time, ramp, start, RANGE_BOTTOM, top, 0.7) / lsb_volts(mode)
        if mode == 0:
            fine_start = start
    if set(slopes) != {0, 1}:
        raise MeasureError("the run holds no fine and coarse ramp pair")
    figures = {"ratio": slopes[1] / slopes[0], "fine_v_per_us": slopes[0] / 1e6, "coarse_v_per_us": slopes[1] / 1e6}
    if deviations:
        figures.update(fine_deviation_lsb=found[0], coarse_deviation_lsb=found[1])
    return figures, fine_start


def bench_slope(folder, trims=True, deviations=True):
    """Slope ratio and deviations of a fine and a coarse ramp, and with trims the fine ramps
    at the ends of the trim range from their own tables. Without deviations the ramps need
    only pass 1.0 V, and the slopes and their ratio are read."""
    table = read_table(folder / "slope.dat")
    figures, fine_start = ramp_pair(table, deviations)
    if not deviations:
        return figures

    # The deck's own code (7 unless the run sets trim) and the fine ramps at codes 0 and 15
    deck_code = int(float(os.environ.get("SIGNOFF_TRIM", "7")))
    figures.update(trim_figures(table, fine_start, deck_code))
    for code in TRIM_CODES_FINE if trims else ():
        if code == deck_code:
            continue
        step = read_table(folder / f"slope_trim{code}.dat")
        figures.update(trim_figures(step, fine_ramp_start(step), code))
    return figures


def bench_ramp(folder):
    """Slope ratio of the drawn integrator's fine and coarse ramps, read as the slope bench reads it."""
    figures, _ = ramp_pair(read_table(folder / "ramp.dat"), deviations=False)
    return figures


def bench_amplifier(folder):
    supply = read_table(folder / "supply.dat")
    response = (column(supply, "out_re") + 1j * column(supply, "out_im")) / (column(supply, "vdda_re") + 1j * column(supply, "vdda_im"))
    return {"psrr_1k_db": rejection_db(column(supply, "frequency"), response, 1e3)}


def bench_startup(folder):
    """Settling after the VDDA ramp, and the final state against the settled reference.

    A run that ends outside its settled state never settled in the time observed, so its
    settle_us is that whole time after VDDA's top, which fails the row as a figure, and
    settled is 0. The missed conditions are printed on standard error.
    """
    table = read_table(folder / "startup.dat")
    settled = settled_reference(read_table(folder / "settled.dat"))
    final = startup_ends(table)
    failures = startup_failures(final, settled)

    time, supply = column(table, "time"), column(table, "vdda")
    top = crossings(time, supply, 0.999 * supply[-1])
    if not len(top):
        raise MeasureError("VDDA never reaches its final value")
    state = {"out_offset_mv": (final["out"] - final["vstart"]) * 1e3,
             "bias_ua": final["ibias"] * 1e6, "settled_bias_ua": settled["ibias"] * 1e6,
             "dummy_copy_ua": final["dummy"] * 1e6, "settled_dummy_copy_ua": settled["dummy"] * 1e6,
             "vg12_v": final["vg12"], "settled_vg12_v": settled["vg12"]}
    if failures:
        print("Wrong final state: " + "; ".join(failures), file=sys.stderr)
        return {"settle_us": (time[-1] - top[0]) * 1e6, "settled": 0, **state}

    current = settle_time(time, np.abs(column(table, "ibias")), top[0], SETTLE_SHARE)
    amplifier = settle_time(time, np.abs(column(table, "iamp")), top[0], SETTLE_SHARE)
    output = settle_time(time, column(table, "out"), top[0], SETTLE_SHARE)
    return {"settle_us": max(current, amplifier, output) * 1e6, "settled": 1, "bias_settle_us": current * 1e6,
            "amp_settle_us": amplifier * 1e6, "out_settle_us": output * 1e6, **state}


def print_figures(figures):
    """A bench's figures as signoff reads them, one 'name = number' a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


BENCHES = {name[len("bench_"):]: function for name, function in globals().items() if name.startswith("bench_")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's figures from its run folder")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](Path(args.folder) if args.folder else _folder())
    except MeasureError as error:
        print(f"Error: {args.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
