# ============================================================================
# model_bench.py  linearity, noise and agreement benches of the model
# ============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from benches import measure
from benches.command import TUMBLE_RAMP, fill, prepare, run_ngspice, write_harness
from benches.measure import CLOCK_PERIOD, MeasureError, column, crossings, read_table, value_at
from model import adc_model
from model.adc_model import Blocks, Converter, Ramp

ROOT        = Path(__file__).resolve().parent.parent
BLOCKS_DECK = ROOT / "benches" / "model_blocks.sp"
NOISE_DECK  = ROOT / "benches" / "model_noise.sp"
ADC_DECK    = ROOT / "benches" / "model_adc.sp"

# ----------------------------------------------------------------------------
# Block run schedule
# ----------------------------------------------------------------------------
NOMINAL_TRIM = 7
FIRST_START  = 1e-6
CONVERSION   = 300 * CLOCK_PERIOD
RAMP_TIME    = 258 * CLOCK_PERIOD
INPUT_EDGE   = 1e-9
HOLD_BEFORE  = 1e-9
TRIP_GUARD   = 20e-9
TOP_MARGIN   = 0.01

# Input levels of the comparator and pedestal tables, in volts. The reference
# conversion holds VIN above the ramp's top, so the comparator never decides
# and the ramp is read whole. A conversion that follows a long reset starts
# its ramp about 5 mV lower than one run back to back, because the 340 ns reset
# phase ends on the tail of the previous ramp. A settling conversion at the
# reference level therefore runs first and is left out, so that every table
# comes from back-to-back conversions.
LEVELS    = {0: (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.15), 1: (0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.7)}
REFERENCE = {0: 1.5, 1: 2.3}

# Levels below the ramp's start, where the comparator trips as RESET releases
# it. A level whose trip comes only after the ramp has climbed back above its
# start joins the comparator table instead.
RELEASE       = (0.5, 0.575, 0.588)
RELEASE_BELOW = 0.01

# Rising edges of the converter testbench's oscillator, which gives no analog
# trace of its own: 5 ns after zero and every period after, plus its 1 ps delay
CLOCK_FIRST_EDGE = 5.001e-9

AGREEMENT_VIN  = 0.85
NOISE_LEVEL    = 0.85
VSTART_ROUGH   = 0.59
NOISE_PROBE_HZ = 1e4
RPPD_RATIO     = (0.9, 1.1)

ESTIMATE_NOTE = "noise figures are an estimate from .noise, since ngspice has no periodic noise analysis"


# ----------------------------------------------------------------------------
# Run folder and ngspice
# ----------------------------------------------------------------------------
class Settings:
    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.vdd_logic = float(environment["SIGNOFF_VDD_LOGIC"])
            self.kelvin = float(environment["SIGNOFF_TEMP"]) + 273.15
            self.coarse = int(float(environment.get("SIGNOFF_COARSE", "0")))
            word = environment.get("SIGNOFF_VIN", "")
            self.vin = float(word) if word else None
        except KeyError as error:
            raise MeasureError(f"{error.args[0]} is not set") from None
        except ValueError as error:
            raise MeasureError(f"unreadable setting ({error})") from None
        if self.coarse not in measure.SPAN_VOLTS:
            raise MeasureError(f"SIGNOFF_COARSE must be 0 or 1, not {self.coarse}")


# ----------------------------------------------------------------------------
# Block run: conversions under bench control
# ----------------------------------------------------------------------------
def input_steps(levels):
    """PWL points of VIN, each level held for one conversion."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], 1):
        start = FIRST_START + index * CONVERSION
        points += [(start, levels[index - 1]), (start + INPUT_EDGE, level)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def schedule(coarse):
    """Input levels in run order: a settling conversion, the reference, then the table levels."""
    return [REFERENCE[coarse], REFERENCE[coarse]] + list(RELEASE) + list(LEVELS[coarse])


def write_blocks_deck(folder, trim, coarse):
    levels = schedule(coarse)
    stop = FIRST_START + len(levels) * CONVERSION
    text = fill(BLOCKS_DECK, {"trim_code": trim, "coarse_level": coarse, "vin_steps": input_steps(levels),
                              "stop": f"{stop:.6g}", "tumble_ramp": TUMBLE_RAMP})
    (folder / "model_blocks.sp").write_text(text)
    return levels


def read_blocks(table, levels, coarse, vdd_logic):
    """Block results of a run of conversions, the first being the reference."""
    time = column(table, "time")
    mid = vdd_logic / 2
    starts = crossings(time, column(table, "reset_logic"), mid, rising=False)
    if len(starts) < len(levels):
        raise MeasureError(f"{len(starts)} ramps started, not {len(levels)}")
    reset, comp, comp_logic = column(table, "reset"), column(table, "comp"), column(table, "comp_logic")
    ramp, vhold, vin = column(table, "ramp"), column(table, "vhold"), column(table, "vin")
    reset_falls = crossings(time, reset, mid, rising=False)
    comp_rises = crossings(time, comp, mid)
    logic_rises = crossings(time, comp_logic, mid)

    found = []
    for start, level in zip(starts, levels):
        end = start + RAMP_TIME
        at_macro = next((moment for moment in reset_falls if moment > start), math.nan)
        trip = next((moment for moment in comp_rises if start < moment < end), None)
        arrival = next((moment for moment in logic_rises if trip is not None and moment > trip), math.nan)
        span = (time >= start) & (time <= end)
        found.append({"level": level, "start": start, "reset_delay": at_macro - start,
                      "trip": None if trip is None else trip - start,
                      "comp_delay": math.nan if trip is None else arrival - trip,
                      "vin": value_at(time, vin, start), "vhold": value_at(time, vhold, start - HOLD_BEFORE),
                      "ramp": Ramp(time[span] - start, ramp[span])})

    settling, reference, tripped = found[0], found[1], found[2:]
    if settling["trip"] is not None:
        raise MeasureError(f"the settling conversion tripped the comparator at {settling['vhold']:.4g} V")
    if reference["trip"] is not None:
        raise MeasureError(f"the reference ramp tripped the comparator at {reference['vhold']:.4g} V")
    ramp_ref = reference["ramp"]

    # Levels above the untrimmed ramp's top are left out, but only those
    top = float(np.max(ramp_ref.volts))
    missing = [f"{one['level']:g} V" for one in tripped if one["trip"] is None and one["vhold"] < top - TOP_MARGIN]
    if missing:
        raise MeasureError(f"the comparator never tripped at {', '.join(missing)}")
    tripped = [one for one in tripped if one["trip"] is not None]

    # Release trips: before the ramp first climbs back above its start level
    start_level = float(ramp_ref.volts[0])
    lowest = int(np.argmin(ramp_ref.volts[ramp_ref.time < 0.5 * RAMP_TIME]))
    back = np.nonzero(ramp_ref.volts[lowest:] > start_level)[0]
    if not len(back):
        raise MeasureError("the reference ramp never climbs above its start")
    back_time = ramp_ref.time[lowest + back[0]]
    at_release = [one["trip"] < back_time or one["vhold"] < start_level - RELEASE_BELOW for one in tripped]
    released = [one for one, flag in zip(tripped, at_release) if flag]
    tripped = sorted((one for one, flag in zip(tripped, at_release) if not flag), key=lambda one: one["vhold"])
    if len(tripped) < 2 or not released:
        raise MeasureError(f"{len(tripped)} levels crossed the ramp and {len(released)} tripped at release, "
                           "not 2 and 1 or more")
    comparator = [value_at(ramp_ref.time, ramp_ref.volts, one["trip"]) - one["vhold"] for one in tripped]

    # Every ramp must follow the reference up to its own decision
    repeat = 0.0
    for one in tripped:
        early = one["ramp"].time <= one["trip"] - TRIP_GUARD
        if not np.any(early):
            continue
        reference_volts = np.interp(one["ramp"].time[early], ramp_ref.time, ramp_ref.volts)
        repeat = max(repeat, float(np.max(np.abs(one["ramp"].volts[early] - reference_volts))))

    blocks = Blocks(ramp=ramp_ref,
                    vin=np.array([one["vin"] for one in tripped]),
                    pedestal=np.array([one["vhold"] - one["vin"] for one in tripped]),
                    vhold=np.array([one["vhold"] for one in tripped]),
                    comparator=np.array(comparator),
                    reset_delay=float(np.median([one["reset_delay"] for one in found[1:]])),
                    comp_delay=float(np.median([one["comp_delay"] for one in tripped])),
                    coarse=coarse,
                    release_vhold=np.array([one["vhold"] for one in released]),
                    release_time=np.array([one["trip"] for one in released]))
    adc_model.check_blocks(blocks)
    return blocks, {"ramp_repeat_lsb": repeat / measure.lsb_volts(coarse)}


def block_run(folder, settings, trim, coarse):
    prepare(folder, settings.header, settings.netlist)
    levels = write_blocks_deck(folder, trim, coarse)
    run_ngspice(folder, "model_blocks.sp", "blocks done")
    return read_blocks(read_table(folder / "blocks.dat"), levels, coarse, settings.vdd_logic)


def block_figures(converter, checks):
    lsb = converter.lsb
    blocks = converter.blocks
    return {
        "slope_v_per_us": converter.slope / 1e6,
        "intercept_v": converter.intercept,
        "bend_bottom_lsb": float(converter.bend(0.6)) / lsb,
        "bend_worst_lsb": float(np.max(np.abs(converter.bend_table[converter.levels >= 0.6]))) / lsb,
        "pedestal_mv": float(np.mean(blocks.pedestal)) * 1e3,
        "pedestal_change_mv": float(np.ptp(blocks.pedestal)) * 1e3,
        "comparator_mv": float(np.mean(blocks.comparator)) * 1e3,
        "comparator_change_mv": float(np.ptp(blocks.comparator)) * 1e3,
        "reset_delay_ps": blocks.reset_delay * 1e12,
        "comp_delay_ps": blocks.comp_delay * 1e12,
        **checks,
    }


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def bench_linearity(settings):
    from benches import trim

    coarse = settings.coarse
    search_folder = settings.folder / "trim"
    search_folder.mkdir(parents=True, exist_ok=True)
    found = trim.search(search_folder, str(settings.header), str(settings.netlist), settings.vdd_logic)
    code = int(found["code"])

    blocks, checks = block_run(settings.folder / "blocks", settings, code, coarse)
    converter = Converter(blocks)
    top = float(blocks.vhold[-1]) + 0.5 * measure.SPAN_VOLTS[coarse]
    levels = adc_model.transition_levels(converter, top)
    figures = adc_model.level_figures(levels, converter.lsb)
    np.savetxt(settings.folder / "transitions.dat", np.column_stack([np.arange(1, len(levels) + 1), levels]),
               fmt=["%d", "%.7f"], header="code vin", comments="")
    figures = {"trim_code": code, "trim_slope_error_pct": found["slope_error_pct"], **figures,
               **block_figures(converter, checks)}
    if settings.vin is not None:
        figures["vin_code"] = int(converter.code(settings.vin))
        figures["vin_trip_code"] = float(converter.trip_code(settings.vin))
    return figures


def bench_agreement(settings):
    blocks, checks = block_run(settings.folder / "blocks", settings, NOMINAL_TRIM, 0)
    converter = Converter(blocks)
    model_code = int(converter.code(AGREEMENT_VIN))
    model_trip = float(converter.trip_code(AGREEMENT_VIN))

    folder = settings.folder / "adc"
    prepare(folder, settings.header, settings.netlist)
    write_harness(folder)
    (folder / "model_adc.sp").write_text(fill(ADC_DECK, {"input_level": AGREEMENT_VIN, "trim_code": NOMINAL_TRIM}))
    run_ngspice(folder, "model_adc.sp", "conversion done")
    table = read_table(folder / "adc.dat")
    last, = measure.measured(measure.conversions(table), 1)
    if not math.isfinite(last["trip_code"]):
        raise MeasureError("the transistor conversion gave no trip")
    code, trip = last["code"], last["trip_code"]
    edge = clock_edge_before(last["start"])

    # The model's code rule, applied to the transistors' own trip code
    relation = int(adc_model.code_from_count(
        adc_model.count_argument(trip, blocks.reset_delay, blocks.comp_delay)))
    volts_per_code = converter.slope * CLOCK_PERIOD
    return {
        "code_error_lsb": abs(model_code - code),
        "trip_error_lsb": (model_trip - trip) * volts_per_code / converter.lsb,
        "model_code": model_code, "model_trip_code": model_trip,
        "transistor_code": code, "transistor_trip_code": trip,
        "code_rule_error": abs(relation - code),
        "transistor_reset_latency_ps": (last["start"] - edge) * 1e12,
        "model_reset_latency_ps": (adc_model.LOGIC_LEAD + blocks.reset_delay) * 1e12,
        **block_figures(converter, checks),
    }


def clock_edge_before(moment):
    """The testbench oscillator's last rising edge before a moment."""
    if moment <= CLOCK_FIRST_EDGE:
        raise MeasureError(f"no clock edge comes before {moment:.4g} s")
    return CLOCK_FIRST_EDGE + (math.ceil((moment - CLOCK_FIRST_EDGE) / CLOCK_PERIOD) - 1) * CLOCK_PERIOD


def bench_noise(settings):
    folder = settings.folder
    prepare(folder, settings.header, settings.netlist)
    text = fill(NOISE_DECK, {"trim_code": NOMINAL_TRIM, "input_level": NOISE_LEVEL,
                             "servo_v": f"{NOISE_LEVEL - VSTART_ROUGH:.4g}"})
    (folder / "model_noise.sp").write_text(text)
    run_ngspice(folder, "model_noise.sp", "noise done")
    values = measure.read_values(folder / "model_noise.log")
    missing = [name for name in ("lone_ohm", "ramp_out_v") if name not in values]
    if missing:
        raise MeasureError(f"model_noise.log lacks {', '.join(missing)}")
    if abs(values["ramp_out_v"] - NOISE_LEVEL) > 0.05:
        raise MeasureError(f"the integrating ramp sits at {values['ramp_out_v']:.4g} V, not near {NOISE_LEVEL} V")

    lone = read_table(folder / "noise_lone.dat")
    density = float(np.interp(NOISE_PROBE_HZ, column(lone, "frequency"), column(lone, "onoise_spectrum")))
    ratio = adc_model.thermal_ratio(density, values["lone_ohm"], settings.kelvin)
    if not RPPD_RATIO[0] <= ratio <= RPPD_RATIO[1]:
        raise MeasureError(f"a lone rppd gives {ratio:.3g} times 4kTR, so the poly resistors' noise is not modelled")

    hold = read_table(folder / "noise_hold.dat")
    hold_v = math.sqrt(adc_model.integrate(column(hold, "frequency"), column(hold, "onoise_spectrum")))

    ramp = read_table(folder / "noise_ramp.dat")
    ramp_v = adc_model.ramp_noise(column(ramp, "frequency"), column(ramp, "onoise_spectrum"),
                                  (adc_model.LAST_CODE + 1) * CLOCK_PERIOD)

    comp = read_table(folder / "noise_comp.dat")
    comp_v = adc_model.referred_noise(column(comp, "frequency"), column(comp, "onoise_spectrum"),
                                      column(comp, "inoise_spectrum"))

    lsb = measure.lsb_volts(0)
    return {"input_noise_lsb": adc_model.total_noise((ramp_v, comp_v, hold_v)) / lsb,
            "ramp_noise_lsb": ramp_v / lsb, "comparator_noise_lsb": comp_v / lsb, "hold_noise_lsb": hold_v / lsb,
            "rppd_noise_ratio": ratio}


BENCHES = {"linearity": bench_linearity, "agreement": bench_agreement, "noise": bench_noise}
SOURCES = {
    "linearity": "model, from block runs at this corner",
    "agreement": "model against transistors, block runs and one conversion at this corner",
    "noise": "model, " + ESTIMATE_NOTE,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model benches: figures from block runs at one corner")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        settings = Settings()
        figures = BENCHES[args.bench](settings)
    except MeasureError as error:
        print(f"Error: {args.bench}: {error}", file=sys.stderr)
        return 1
    print(f"* source: {SOURCES[args.bench]}")
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
