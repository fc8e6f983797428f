# ============================================================================
# test_model.py  converter model and its block-run reader
# ============================================================================

import math
from dataclasses import replace

import numpy as np
import pytest

from benches import command
from benches.measure import CLOCK_PERIOD, MeasureError
from model import adc_model, model_bench
from model.adc_model import Blocks, Converter, Ramp

LSB_FINE = 2.34375e-3
SLOPE    = LSB_FINE / CLOCK_PERIOD
START    = 0.58
LEVELS   = np.array([0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.15])


# ----------------------------------------------------------------------------
# Synthetic block results
# ----------------------------------------------------------------------------
def ideal_ramp(slope=SLOPE, bow=0.0, start=START):
    """A straight ramp, or one with a parabolic bow of the given height between
    the times of transitions 1 and 255."""
    time = np.linspace(0, 266 * CLOCK_PERIOD, 5321)
    volts = start + slope * time
    if bow:
        first, last = 1 * CLOCK_PERIOD, 255 * CLOCK_PERIOD
        share = np.clip((time - first) / (last - first), 0, 1)
        volts = volts + 4 * bow * share * (1 - share)
    return Ramp(time, volts)


def blocks(ramp=None, pedestal=0.0, comparator=0.0, coarse=0):
    return Blocks(ramp=ramp or ideal_ramp(), vin=LEVELS.copy(), pedestal=np.full(len(LEVELS), pedestal),
                  vhold=LEVELS + pedestal, comparator=np.full(len(LEVELS), comparator),
                  reset_delay=0.0, comp_delay=0.0, coarse=coarse)


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------
def test_trip_code_of_an_ideal_ramp():
    model = Converter(blocks())
    assert model.trip_code(0.85) == pytest.approx(115.2, abs=1e-6)
    assert model.slope == pytest.approx(SLOPE, rel=1e-9)
    assert model.intercept == pytest.approx(START, abs=1e-9)


def test_double_slope_halves_the_trip_code():
    model = Converter(blocks(ramp=ideal_ramp(slope=2 * SLOPE)))
    assert model.trip_code(0.85) == pytest.approx(57.6, abs=1e-6)


def test_pedestal_and_comparator_delay_the_trip():
    base = Converter(blocks()).trip_code(0.85)
    raised = Converter(blocks(pedestal=1e-3)).trip_code(0.85)
    late = Converter(blocks(comparator=2e-3)).trip_code(0.85)
    assert raised - base == pytest.approx(1e-3 / LSB_FINE, abs=1e-6)
    assert late - base == pytest.approx(2e-3 / LSB_FINE, abs=1e-6)


def test_release_floors_the_trip_below_the_ramp_start():
    model = Converter(replace(blocks(), release_vhold=np.array([0.5, 0.57]),
                              release_time=np.array([5e-9, 8e-9])))
    assert model.trip_time(0.4) == pytest.approx(5e-9)
    assert model.trip_time(0.57) == pytest.approx(8e-9)
    assert model.trip_code(0.85) == pytest.approx(115.2, abs=1e-6)
    assert model.code(0.4) == 0


def test_garbled_release_table_fails():
    with pytest.raises(MeasureError):
        Converter(replace(blocks(), release_vhold=np.array([0.57, 0.5]), release_time=np.array([5e-9, 8e-9])))
    with pytest.raises(MeasureError):
        Converter(replace(blocks(), release_vhold=np.array([0.5]), release_time=None))


def test_reset_delay_moves_the_trip_code_not_the_code():
    early = Converter(blocks())
    late = Converter(replace(blocks(), reset_delay=2e-9))
    assert early.trip_code(0.85) - late.trip_code(0.85) == pytest.approx(0.2, abs=1e-6)
    assert early.code(0.85) == late.code(0.85) == 115


# ----------------------------------------------------------------------------
# Code rule of ramp_ctrl
# ----------------------------------------------------------------------------
def test_code_is_the_floor_of_the_count_argument():
    argument = adc_model.count_argument(np.array([115.98, -0.4, 0.2, 254.99, 256.3, 300.0]), 100e-12, 100e-12)
    lead = (200e-12 + adc_model.LOGIC_LEAD + adc_model.COMP_BRIDGE_LAG) / CLOCK_PERIOD
    assert argument[0] == pytest.approx(115.98 + lead)
    assert list(adc_model.code_from_count(argument)) == [116, 0, 0, 255, 255, 255]


@pytest.mark.parametrize("trip, reset_delay, comp_delay, code", [
    (116.33, 128.8e-12, 99.7e-12, 116),     # agreement bench at tt
    (93.9395, 95.0e-12, 58.2e-12, 94),      # adc bench at fast with the analog clock, 0.06 code below the edge
])
def test_code_rule_matches_transistor_conversions(trip, reset_delay, comp_delay, code):
    argument = adc_model.count_argument(trip, reset_delay, comp_delay)
    assert int(adc_model.code_from_count(argument)) == code


def test_code_rule_fails_on_nan():
    with pytest.raises(MeasureError):
        adc_model.code_from_count(np.array([1.0, math.nan]))


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------
def linearity_of(model):
    return adc_model.linearity_figures(model, 1.3)


def test_ideal_ramp_has_no_inl():
    figures = linearity_of(Converter(blocks()))
    assert figures["inl_lsb"] < 0.01
    assert figures["dnl_lsb"] < 0.01
    lead = (adc_model.LOGIC_LEAD + adc_model.COMP_BRIDGE_LAG) / CLOCK_PERIOD
    assert figures["first_255_v"] == pytest.approx(START + (255 - lead) * LSB_FINE, abs=1e-6)


def test_swallowed_low_codes_are_counted():
    # A ramp that starts 5 LSB above its line and dips back onto it swallows the first codes
    ramp = ideal_ramp()
    start = ramp.time < 60e-9
    ramp.volts[start] = np.maximum(ramp.volts[start], START + 5 * LSB_FINE - SLOPE * ramp.time[start])
    figures = linearity_of(Converter(blocks(ramp=ramp)))
    assert figures["missing_codes"] >= 3
    assert figures["inl_codes_lsb"] > 2
    assert figures["inl_lsb"] < 0.05
    assert figures["first_code_in_range"] > 5


def test_known_bow_gives_its_inl():
    figures = linearity_of(Converter(blocks(ramp=ideal_ramp(bow=1.5 * LSB_FINE))))
    assert figures["inl_codes_lsb"] == pytest.approx(1.5, abs=0.03)
    assert 120 <= figures["inl_worst_code"] <= 140

    # the chord from the first code at 0.6 V cuts the parabola's peak by the square of the span left
    span = 1 - (figures["first_code_in_range"] - 1) / 254
    assert figures["inl_lsb"] == pytest.approx(1.5 * span ** 2, abs=0.03)


def test_coarse_lsb_halves_the_inl_of_the_same_bow():
    ramp = ideal_ramp(slope=2 * SLOPE, bow=3e-3)
    fine = adc_model.linearity_figures(Converter(blocks(ramp=ramp)), 2.0)
    coarse = adc_model.linearity_figures(Converter(blocks(ramp=ramp, coarse=1)), 2.0)
    assert fine["inl_codes_lsb"] == pytest.approx(3e-3 / LSB_FINE, abs=0.03)
    assert coarse["inl_codes_lsb"] == pytest.approx(fine["inl_codes_lsb"] / 2, abs=0.02)


def test_linearity_picks_the_worst_in_either_order():
    levels = START + LSB_FINE * np.arange(1, 256, dtype=float)
    small, large = levels.copy(), levels.copy()
    small[50] += 0.5 * LSB_FINE
    small[200] -= 1.2 * LSB_FINE
    large[50] += 1.2 * LSB_FINE
    large[200] -= 0.5 * LSB_FINE
    assert adc_model.linearity(small, LSB_FINE)["inl_lsb"] == pytest.approx(1.2, abs=1e-9)
    assert adc_model.linearity(large, LSB_FINE)["inl_lsb"] == pytest.approx(1.2, abs=1e-9)
    assert adc_model.linearity(small, LSB_FINE)["inl_worst_code"] == 201
    assert adc_model.linearity(large, LSB_FINE)["inl_worst_code"] == 51


def test_unreached_top_code_fails():
    model = Converter(blocks())
    with pytest.raises(MeasureError):
        adc_model.linearity_figures(model, 1.0)


# ----------------------------------------------------------------------------
# Missing or garbled block results
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    {"comparator": np.array([1e-3, math.nan, 0, 0, 0, 0, 0])},
    {"pedestal": np.zeros(3)},
    {"vin": LEVELS[::-1].copy()},
    {"vhold": np.array([0.6])},
    {"ramp": Ramp(np.zeros(100), np.linspace(0.6, 1.2, 100))},
    {"ramp": Ramp(np.linspace(0, 1e-6, 100), np.linspace(1.2, 0.6, 100))},
    {"comp_delay": 20e-9},
    {"reset_delay": math.nan},
    {"coarse": 2},
])
def test_garbled_blocks_fail(change):
    with pytest.raises(MeasureError):
        Converter(replace(blocks(), **change))


# ----------------------------------------------------------------------------
# Block-run reader
# ----------------------------------------------------------------------------
RUN_START = 0.56


def run_table(levels, trip_offset=2e-3, skip=None):
    """A run as the block deck writes it: ideal ramps, a comparator that trips
    trip_offset above VHOLD and no sooner than 5 ns after RESET, 1 ns buffers."""
    step = 1e-9
    stop = model_bench.FIRST_START + len(levels) * model_bench.CONVERSION
    time = np.arange(0, stop, step)
    vin = np.full_like(time, levels[0])
    reset_logic = np.full_like(time, 1.2)
    ramp = np.full_like(time, RUN_START)
    comp = np.zeros_like(time)
    for index, level in enumerate(levels):
        begin = model_bench.FIRST_START + index * model_bench.CONVERSION
        fall = begin + 340e-9
        span = (time >= begin) & (time < begin + model_bench.CONVERSION)
        vin[span] = level
        reset_logic[(time >= fall) & (time < begin + model_bench.CONVERSION)] = 0
        rising = (time >= fall) & span
        ramp[rising] = RUN_START + SLOPE * (time[rising] - fall)
        if index != skip:
            comp[rising & (ramp > level + trip_offset) & (time >= fall + 5e-9)] = 1.2
    shifted = int(round(100e-12 / step)) or 1
    return {"time": time, "vin": vin, "reset_logic": reset_logic, "reset": np.roll(reset_logic, shifted),
            "comp": comp, "comp_logic": np.roll(comp, shifted), "ramp": ramp, "vhold": vin.copy()}


def test_reader_finds_the_comparator_term():
    levels = model_bench.schedule(0)
    found, checks = model_bench.read_blocks(run_table(levels), levels, 0, 1.2)
    assert np.allclose(found.vin, list(model_bench.RELEASE[1:]) + list(LEVELS))
    assert np.allclose(found.pedestal, 0, atol=1e-9)
    assert np.allclose(found.comparator, 2e-3, atol=SLOPE * 1.2e-9)
    assert checks["ramp_repeat_lsb"] < 0.01
    assert np.allclose(found.release_vhold, [0.5])
    assert found.release_time[0] == pytest.approx(5e-9, abs=1.5e-9)


def test_reader_takes_a_trip_at_the_ramp_start():
    levels = model_bench.schedule(0)
    levels[3] = 0.561
    found, _ = model_bench.read_blocks(run_table(levels), levels, 0, 1.2)
    assert found.vin[0] == pytest.approx(0.561)


@pytest.mark.parametrize("skip", [1, 4])
def test_reader_fails_on_a_missing_or_early_trip(skip):
    levels = model_bench.schedule(0)
    if skip == 1:
        table = run_table(levels)
        table["comp"][table["time"] > model_bench.FIRST_START + model_bench.CONVERSION + 400e-9] = 1.2
    else:
        table = run_table(levels, skip=skip)
    with pytest.raises(MeasureError):
        model_bench.read_blocks(table, levels, 0, 1.2)


def test_reader_leaves_out_levels_above_the_ramp():
    levels = model_bench.schedule(0)
    levels[-1] = 1.25
    found, _ = model_bench.read_blocks(run_table(levels), levels, 0, 1.2)
    assert len(found.vin) == len(levels) - 4
    assert found.vin[-1] == pytest.approx(1.1)


def test_reader_fails_on_a_missing_column():
    levels = model_bench.schedule(0)
    table = run_table(levels)
    del table["vhold"]
    with pytest.raises(MeasureError):
        model_bench.read_blocks(table, levels, 0, 1.2)


def test_reader_fails_on_too_few_ramps():
    levels = model_bench.schedule(0)
    with pytest.raises(MeasureError):
        model_bench.read_blocks(run_table(levels[:4]), levels, 0, 1.2)


def test_input_steps_rise_in_time():
    words = model_bench.input_steps([1.5, 1.5, 0.6, 0.7]).split()
    times = [float(word) for word in words[0::2]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert [float(word) for word in words[1::2]][-1] == 0.7


SETTINGS = {"SIGNOFF_DIR": "d", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD_LOGIC": "1.08",
            "SIGNOFF_TEMP": "110", "SIGNOFF_COARSE": "1.0", "SIGNOFF_VIN": "0.9"}


def test_settings_from_the_environment():
    settings = model_bench.Settings(SETTINGS)
    assert (settings.coarse, settings.vin, settings.vdd_logic) == (1, 0.9, 1.08)
    assert settings.kelvin == pytest.approx(383.15)


@pytest.mark.parametrize("change", [{"SIGNOFF_DIR": None}, {"SIGNOFF_TEMP": "hot"}, {"SIGNOFF_COARSE": "2"},
                                    {"SIGNOFF_VIN": "0,9"}])
def test_settings_fail_when_missing_or_garbled(change):
    environment = {**SETTINGS, **change}
    environment = {name: value for name, value in environment.items() if value is not None}
    with pytest.raises(MeasureError):
        model_bench.Settings(environment)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def test_integrated_white_noise():
    frequency = np.linspace(0, 1e6, 1001)
    assert math.sqrt(adc_model.integrate(frequency, np.full(1001, 1e-8))) == pytest.approx(1e-5, rel=1e-9)


def test_negative_or_nan_noise_fails():
    frequency = np.linspace(1, 1e6, 11)
    for bad in (-1e-9, math.nan):
        density = np.full(11, 1e-9)
        density[3] = bad
        with pytest.raises(MeasureError):
            adc_model.integrate(frequency, density)


def test_ramp_noise_of_integrated_white_noise():
    # An ideal integrator of white density a over time t gathers a^2 t / 2
    frequency = np.logspace(0, 10, 4001)
    density, duration = 1e-3 / (2 * math.pi * frequency), 2.56e-6
    expected = math.sqrt(1e-6 * duration / 2)
    assert adc_model.ramp_noise(frequency, density, duration) == pytest.approx(expected, rel=0.1)
    assert adc_model.ramp_noise(frequency, density, 2 * duration) == pytest.approx(expected * math.sqrt(2), rel=0.1)


def test_referred_noise_divides_by_the_gain():
    frequency = np.linspace(0, 1e6, 101)
    output = np.full(101, 2e-8)
    assert adc_model.referred_noise(frequency, output, output / 4) == pytest.approx(2e-8 * 1e3 / 4, rel=1e-9)


def test_thermal_ratio_of_a_resistor():
    kelvin, ohms = 300.15, 48.72e3
    density = math.sqrt(4 * adc_model.BOLTZMANN * kelvin * ohms)
    assert adc_model.thermal_ratio(density, ohms, kelvin) == pytest.approx(1.0)
    assert adc_model.thermal_ratio(density / math.sqrt(2), ohms, kelvin) == pytest.approx(0.5)


# ----------------------------------------------------------------------------
# Deck templates
# ----------------------------------------------------------------------------
def test_block_deck_takes_its_fields(tmp_path):
    levels = model_bench.write_blocks_deck(tmp_path, 3, 1)
    text = (tmp_path / "model_blocks.sp").read_text()
    assert levels[2:] == list(model_bench.RELEASE) + list(model_bench.LEVELS[1])
    assert ".param trim=3 coarse=1" in text
    assert "{trim_code}" not in text and "{vin_steps}" not in text
    assert f"tran 5n {model_bench.FIRST_START + len(levels) * model_bench.CONVERSION:.6g}" in text


def test_template_without_a_field_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* deck\n.param trim={trim_code}\n")
    with pytest.raises(MeasureError):
        command.fill(template, {"trim_code": 7, "input_level": 0.85})


def test_clock_edge_before_a_moment():
    assert model_bench.clock_edge_before(4.3851e-6) == pytest.approx(4.385001e-6, abs=1e-15)
    assert model_bench.clock_edge_before(4.385e-6) == pytest.approx(4.375001e-6, abs=1e-15)
    assert model_bench.clock_edge_before(15.001e-9) == pytest.approx(5.001e-9, abs=1e-15)
    with pytest.raises(MeasureError):
        model_bench.clock_edge_before(2e-9)
