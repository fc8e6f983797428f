# ============================================================================
# test_measure.py  known answers for the bench measurements
# ============================================================================

import math

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError

PERIOD = measure.CLOCK_PERIOD


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def step(time, moments, high=1.2, start_high=False, edge=0.2e-9):
    """A logic waveform that toggles at each moment, with linear edges."""
    level = np.full_like(time, high if start_high else 0.0)
    state = start_high
    for moment in moments:
        target = 0.0 if state else high
        share = np.clip((time - moment) / edge, 0, 1)
        level = np.where(time >= moment, (1 - share) * level + share * target, level)
        state = not state
    return level


def converter_run(trips, codes, period=300 * PERIOD, start=340e-9, volts_per_period=None, cut_last=False,
                  resolution=0.1e-9):
    """RESET falls at each conversion's start, COMP rises trip periods later, VALID strobes with the code.

    With volts_per_period, a ramp column rises from 0.59 V at that rate while RESET is
    low. With cut_last, the run ends 50 periods after the last trip, before its strobe.
    """
    end = len(trips) * period + 200e-9
    if cut_last:
        end = (len(trips) - 1) * period + start + (trips[-1] + 50) * PERIOD
    time = np.arange(0, end, resolution)
    reset_edges, comp_edges, valid_edges = [0.0], [], []
    bits = {bit: [] for bit in range(8)}
    ramp = np.full_like(time, 0.59)
    for index, (trip, code) in enumerate(zip(trips, codes)):
        base = index * period
        reset_edges += [base + start, base + period]
        comp_edges += [base + start + trip * PERIOD, base + period + 1e-9]
        valid_edges += [base + period - 5e-9, base + period + 5e-9]
        for bit in range(8):
            bits[bit].append((base + period - 5e-9, (code >> bit) & 1))
        if volts_per_period is not None:
            rising = (time >= base + start) & (time < base + period)
            ramp[rising] = 0.59 + volts_per_period * (time[rising] - base - start) / PERIOD
    columns = {"time": time, "v(xdut.reset)": step(time, reset_edges),
               "v(comp)": step(time, comp_edges), "v(valid)": step(time, valid_edges, high=1.0)}
    for bit in range(8):
        level = np.zeros_like(time)
        for moment, value in bits[bit]:
            level = np.where(time >= moment, float(value), level)
        columns[f"v(code{bit})"] = level
    if volts_per_period is not None:
        columns["v(xdut.ramp)"] = ramp
    return columns


# ----------------------------------------------------------------------------
# Edges and conversions
# ----------------------------------------------------------------------------
def test_crossings_find_each_direction():
    time = np.linspace(0, 4, 401)
    signal = np.sin(2 * math.pi * time / 4)
    assert measure.crossings(time, signal, 0.5) == pytest.approx([1 / 3], abs=1e-3)
    assert measure.crossings(time, signal, 0.5, rising=False) == pytest.approx([5 / 3], abs=1e-3)


def test_conversions_give_code_and_fractional_trip(tmp_path):
    path = write_table(tmp_path / "adc.dat", converter_run([115.4, 29.75], [115, 29]))
    done = measure.conversions(measure.read_table(path))
    assert [one["code"] for one in done] == [115, 29]
    assert [one["trip_code"] for one in done] == pytest.approx([115.4, 29.75], abs=0.01)


def test_conversion_without_trip_gives_nan(tmp_path):
    columns = converter_run([100.0], [255])
    columns["v(comp)"] = np.zeros_like(columns["time"])
    done = measure.conversions(measure.read_table(write_table(tmp_path / "adc.dat", columns)))
    assert done[0]["code"] == 255 and math.isnan(done[0]["trip_code"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.dat")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(comp)\n0 0\n1e-9 x\n2e-9 1\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(comp)\n0 0\n1e-9\n2e-9 1\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_missing_column_fails(tmp_path):
    columns = converter_run([50.0], [50])
    del columns["v(valid)"]
    with pytest.raises(MeasureError):
        measure.conversions(measure.read_table(write_table(tmp_path / "adc.dat", columns)))


# ----------------------------------------------------------------------------
# Converter figures
# ----------------------------------------------------------------------------
def test_ideal_fine_codes_meet_the_line():
    lsb = measure.lsb_volts(0)
    codes = [round((vin - 0.58) / lsb) for vin in measure.TEST_INPUTS]
    figures = measure.convert_figures(codes, [float(code) for code in codes], 0)
    assert lsb == pytest.approx(2.34375e-3)
    assert abs(figures["span_error_pct"]) < 0.6
    assert figures["mid_error_lsb"] < 0.51
    assert figures["headroom_lsb"] == codes[0]


def test_half_slope_gives_minus_fifty_percent():
    figures = measure.convert_figures([20, 62, 105], [20.0, 62.5, 105.0], 0)
    assert figures["span_error_pct"] == pytest.approx((85 * 2.34375e-3 / 0.4 - 1) * 100)
    assert figures["span_error_pct"] == pytest.approx(-50.2, abs=0.1)


def test_coarse_lsb_is_twice_fine():
    assert measure.lsb_volts(1) == pytest.approx(2 * measure.lsb_volts(0))
    with pytest.raises(MeasureError):
        measure.lsb_volts(2)


def test_mid_error_takes_either_sign():
    above = measure.convert_figures([29, 118, 200], [29.0, 118.0, 200.0], 0)
    below = measure.convert_figures([29, 111, 200], [29.0, 111.0, 200.0], 0)
    assert above["mid_error_lsb"] == pytest.approx(below["mid_error_lsb"])
    assert above["mid_error_lsb"] == pytest.approx(3.5 * 0.4 / 171 / 2.34375e-3)


def test_headroom_takes_the_nearer_end():
    assert measure.convert_figures([10, 120, 240], [10.0, 120.0, 240.0], 0)["headroom_lsb"] == 10
    assert measure.convert_figures([30, 140, 250], [30.0, 140.0, 250.0], 0)["headroom_lsb"] == 5


def test_falling_codes_fail():
    with pytest.raises(MeasureError):
        measure.convert_figures([200, 115, 29], [200.0, 115.0, 29.0], 0)


def test_step_shift_in_typical_lsb_both_orders():
    up = measure.step_figures(115.2, 116.0, 1.905e-3)
    down = measure.step_figures(116.0, 115.2, 1.905e-3)
    assert up["code_shift_lsb"] == pytest.approx(0.8 * 1.905 / 2.34375)
    assert down["code_shift_lsb"] == pytest.approx(up["code_shift_lsb"])
    assert up["trip_shift_codes"] == pytest.approx(0.8) and down["trip_shift_codes"] == pytest.approx(-0.8)


def test_step_without_a_trip_fails():
    with pytest.raises(MeasureError):
        measure.step_figures(115.2, math.nan, 1.905e-3)


# ----------------------------------------------------------------------------
# Warm-up conversions
# ----------------------------------------------------------------------------
def test_ramps_keep_a_trip_that_comes_before_the_end_of_a_cut_run(tmp_path):
    columns = converter_run([100.0, 142.4, 143.2], [100, 142, 143], cut_last=True)
    table = measure.read_table(write_table(tmp_path / "supply_step.dat", columns))
    assert [one["trip_code"] for one in measure.ramps(table)] == pytest.approx([100.0, 142.4, 143.2], abs=0.01)
    assert [one["code"] for one in measure.conversions(table)] == [100, 142]


def test_warm_up_is_left_out_and_needed():
    done = [{"code": 30}, {"code": 29}, {"code": 115}]
    assert measure.measured(done, 2) == done[1:]
    with pytest.raises(MeasureError):
        measure.measured(done, 3)


def test_supply_step_reads_the_cut_conversion(tmp_path, monkeypatch):
    slow_code = 1.905e-3
    columns = converter_run([100.0, 142.4, 143.2], [100, 142, 143], volts_per_period=slow_code, cut_last=True)
    write_table(tmp_path / "supply_step.dat", columns)
    found = measure.bench_supply_step(tmp_path)
    assert found["code_shift_lsb"] == pytest.approx(0.8 * 1.905 / 2.34375, rel=1e-3)
    assert found["code_before"] == 142
    assert found["trip_after"] == pytest.approx(143.2, abs=0.01)


def test_supply_step_without_its_reference_fails(tmp_path):
    columns = converter_run([142.4, 143.2], [142, 143], volts_per_period=1.905e-3, cut_last=True)
    write_table(tmp_path / "supply_step.dat", columns)
    with pytest.raises(MeasureError):
        measure.bench_supply_step(tmp_path)


@pytest.mark.parametrize("volts_per_code", [2.34375e-3, 1.905e-3, 2.915e-3])
def test_adc_trip_is_in_typical_lsb(tmp_path, monkeypatch, volts_per_code):
    monkeypatch.setenv("SIGNOFF_COARSE", "0")
    columns = converter_run([100.0, 115.4], [100, 115], volts_per_period=volts_per_code)
    columns["v(over)"] = np.zeros_like(columns["time"])
    write_table(tmp_path / "adc.dat", columns)
    found = measure.bench_adc(tmp_path)
    assert found["trip_periods"] == pytest.approx(115.4, abs=0.01)
    assert found["trip_code"] == pytest.approx(115.4 * volts_per_code / 2.34375e-3, rel=1e-3)
    assert found["code"] == 115


def droop_run(trips, codes, fall_volts, hold_volts):
    """Three conversions whose input and held voltage move by the given steps during the last one."""
    columns = converter_run(trips, codes)
    time = columns["time"]
    moved = time > 2 * 300 * PERIOD + 100e-9
    columns["v(vin)"] = np.where(moved, 1.05 + fall_volts, 1.05)
    columns["v(xdut.vhold)"] = np.where(moved, 1.05 + hold_volts, 1.05)
    return columns


def test_hold_droop_compares_the_last_two(tmp_path):
    write_table(tmp_path / "hold_droop.dat", droop_run([201.7, 200.3, 190.9], [201, 200, 190], -0.5, -0.02))
    figures = measure.bench_hold_droop(tmp_path)
    assert (figures["code_held"], figures["code_dropped"], figures["code_difference"]) == (200, 190, -10)
    assert figures["trip_shift_codes"] == pytest.approx(-9.4, abs=0.01)
    assert figures["vhold_shift_mv"] == pytest.approx(-20, abs=0.01)
    assert figures["input_shift_v"] == pytest.approx(-0.5, abs=1e-6)


def test_hold_droop_keeps_the_sign_of_a_rise(tmp_path):
    write_table(tmp_path / "hold_droop.dat", droop_run([150.2, 150.2, 151.6], [150, 150, 151], 0.3, 0.003))
    figures = measure.bench_hold_droop(tmp_path)
    assert figures["code_difference"] == 1
    assert figures["trip_shift_codes"] == pytest.approx(1.4, abs=0.01)
    assert figures["vhold_shift_mv"] == pytest.approx(3, abs=0.01)


def test_hold_droop_over_the_top_fails(tmp_path):
    columns = droop_run([201.7, 200.3, 190.9], [255, 255, 190], -0.5, -0.02)
    start = 300 * PERIOD + 340e-9
    columns["v(comp)"] = np.where((columns["time"] > start) & (columns["time"] < 2 * 300 * PERIOD + 2e-9), 0.0,
                                  columns["v(comp)"])
    write_table(tmp_path / "hold_droop.dat", columns)
    with pytest.raises(MeasureError, match="held conversion never tripped"):
        measure.bench_hold_droop(tmp_path)


def test_hold_droop_needs_a_warm_up(tmp_path):
    columns = droop_run([200.3, 190.9], [200, 190], -0.5, -0.02)
    write_table(tmp_path / "hold_droop.dat", columns)
    with pytest.raises(MeasureError):
        measure.bench_hold_droop(tmp_path)


def test_hold_droop_without_held_voltage_fails(tmp_path):
    columns = droop_run([201.7, 200.3, 190.9], [201, 200, 190], -0.5, -0.02)
    del columns["v(xdut.vhold)"]
    write_table(tmp_path / "hold_droop.dat", columns)
    with pytest.raises(MeasureError):
        measure.bench_hold_droop(tmp_path)


def test_ramp_deviation_sees_a_late_start():
    time = np.linspace(0, 3e-6, 30001)
    lag = 2e-3 * np.exp(-time / 100e-9)
    ramp = 0.59 + 0.2344e6 * time - lag
    crossing = 0.0
    for _ in range(50):
        crossing = (0.60 - 0.59 + 2e-3 * math.exp(-crossing / 100e-9)) / 0.2344e6
    expected = 2e-3 * math.exp(-crossing / 100e-9)
    deviation = measure.ramp_deviation(time, ramp, 0, 0.60, 1.10, 0.7)
    assert deviation == pytest.approx(expected, rel=0.05)
    assert measure.ramp_deviation(time, 0.59 + 0.2344e6 * time, 0, 0.60, 1.10, 0.7) < 1e-9
    with pytest.raises(MeasureError):
        measure.ramp_deviation(time, ramp, 0, 0.60, 1.60, 0.7)


def slope_run(folder, lags, slopes=(0.2344e6, 0.2955e6, 0.1895e6)):
    """The slope bench's files: fine and coarse ramps at the deck's code, then one fine ramp a trim step."""
    time = np.linspace(0, 8e-6, 16001)
    reset = step(time, [1e-6, 4e-6, 5e-6], start_high=True)
    coarse = step(time, [4.2e-6])
    ramp = np.full_like(time, 0.59)
    for start, end, slope in ((1e-6, 4e-6, slopes[0]), (5e-6, 8e-6, 2 * slopes[0])):
        on = (time >= start) & (time < end)
        ramp[on] = 0.59 + slope * (time[on] - start) - lags[0] * np.exp(-(time[on] - start) / 100e-9)
    write_table(folder / "slope.dat", {"time": time, "v(ramp)": ramp, "reset": reset, "coarse": coarse})
    short = np.linspace(0, 2e-6, 4001)
    since = np.clip(short - 0.2e-6, 0, None)
    for code, lag, slope in zip((0, 15), lags[1:], slopes[1:]):
        fine = 0.59 + slope * since - lag * np.exp(-since / 100e-9) * (short >= 0.2e-6)
        write_table(folder / f"slope_trim{code}.dat", {"time": short, "v(ramp)": fine,
                                                        "reset": step(short, [0.2e-6], start_high=True),
                                                        "coarse": np.zeros_like(short)})


def test_slope_bench_reads_the_three_trim_codes(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TRIM", raising=False)
    slope_run(tmp_path, (0.0, 2e-3, 0.0))
    figures = measure.bench_slope(tmp_path)
    assert figures["ratio"] == pytest.approx(2.0, rel=1e-3)
    assert figures["fine_v_per_us_trim0"] == pytest.approx(0.2955, rel=1e-3)
    assert figures["fine_v_per_us_trim15"] == pytest.approx(0.1895, rel=1e-3)
    assert figures["fine_deviation_trim7_lsb"] < 0.01 and figures["fine_deviation_trim15_lsb"] < 0.01
    assert 0.1 < figures["fine_deviation_trim0_lsb"] < 2e-3 / measure.lsb_volts(0)


def test_slope_bench_names_the_decks_own_code_and_needs_the_steps(tmp_path, monkeypatch):
    slope_run(tmp_path, (0.0, 0.0, 0.0))
    monkeypatch.setenv("SIGNOFF_TRIM", "15")
    figures = measure.bench_slope(tmp_path)
    assert figures["fine_v_per_us_trim15"] == pytest.approx(0.2344, rel=1e-3)
    assert "fine_deviation_trim7_lsb" not in figures and "fine_deviation_trim0_lsb" in figures
    (tmp_path / "slope_trim0.dat").unlink()
    with pytest.raises(MeasureError):
        measure.bench_slope(tmp_path)


def test_slope_bench_of_a_sample_reads_its_own_code_alone(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TRIM", raising=False)
    slope_run(tmp_path, (0.0, 0.0, 0.0))
    for code in (0, 15):
        (tmp_path / f"slope_trim{code}.dat").unlink()
    figures = measure.bench_slope(tmp_path, trims=False)
    assert figures["ratio"] == pytest.approx(2.0, rel=1e-3) and "fine_deviation_trim7_lsb" in figures
    assert "fine_deviation_trim0_lsb" not in figures


def test_slope_bench_of_short_ramps_reads_the_ratio_alone(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TRIM", raising=False)
    time = np.linspace(0, 5e-6, 10001)
    ramp = np.full_like(time, 0.59)
    for start, end, slope in ((0.2e-6, 2.6e-6, 0.19e6), (3.6e-6, 5e-6, 0.38e6)):
        on = (time >= start) & (time < end)
        ramp[on] = 0.59 + slope * (time[on] - start)
    write_table(tmp_path / "slope.dat", {"time": time, "v(ramp)": ramp,
                                         "reset": step(time, [0.2e-6, 2.6e-6, 3.6e-6], start_high=True),
                                         "coarse": step(time, [2.8e-6])})
    figures = measure.bench_slope(tmp_path, trims=False, deviations=False)
    assert figures["ratio"] == pytest.approx(2.0, rel=1e-3)
    assert set(figures) == {"ratio", "fine_v_per_us", "coarse_v_per_us"}
    with pytest.raises(MeasureError):
        measure.bench_slope(tmp_path, trims=False)


def test_ramp_slope():
    time = np.linspace(0, 3e-6, 3001)
    ramp = 0.58 + 0.2344e6 * time
    assert measure.ramp_slope(time, ramp, 0, 0.7, 1.0) == pytest.approx(0.2344e6, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.ramp_slope(time, ramp, 0, 0.7, 2.0)


# ----------------------------------------------------------------------------
# Amplifier and start-up
# ----------------------------------------------------------------------------
def two_pole_loop(frequency, gain=1e5, first=10.0, second=2e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_two_pole_loop_figures():
    frequency = np.logspace(-2, 9, 1101)
    figures = measure.loop_figures(frequency, two_pole_loop(frequency))
    # Unity where |T| = 1: f^2 (1 + f^2/p2^2) = (A p1)^2
    unity = math.sqrt((-1 + math.sqrt(1 + 4 * (1e6 / 2e6) ** 2)) / 2) * 2e6
    assert figures["gain_db"] == pytest.approx(100, abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    expected = 180 - math.degrees(math.atan(unity / 10) + math.atan(unity / 2e6))
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.3)


def test_negative_loop_gain_fails():
    frequency = np.logspace(-2, 9, 1101)
    with pytest.raises(MeasureError):
        measure.loop_figures(frequency, -two_pole_loop(frequency))


def test_rejection_at_one_kilohertz():
    frequency = np.logspace(1, 6, 51)
    response = 1e-4 * (1 + 1j * frequency / 1e5)
    assert measure.rejection_db(frequency, response, 1e3) == pytest.approx(80, abs=0.01)
    with pytest.raises(MeasureError):
        measure.rejection_db(frequency, response, 1e7)


def probe_runs(frequency, gain=200.0, pole=1e6, load_farads=1e-12, source_ohms=10e3):
    """Voltage and current injection runs across a cut between a driver (output resistance,
    gain to its own node) and a capacitive load, with the loop gain that they imply."""
    s = 2j * math.pi * frequency
    forward = gain / (1 + 1j * frequency / pole)
    load = 1 / (s * load_farads)
    through = 1 / (load + source_ohms + forward * load)
    before, after = -source_ohms * through - forward * load * through, load * through
    into_load = 1 / (1 + load * (1 + forward) / source_ohms)
    expected = forward * load / (load + source_ohms)
    return before, after, -into_load, expected


def test_double_injection_gives_the_loop_gain():
    frequency = np.logspace(3, 9, 61)
    before, after, probe_current, expected = probe_runs(frequency)
    assert np.allclose(measure.tian_loop_gain(before, after, probe_current), expected, rtol=1e-9)
    assert not np.allclose(measure.tian_loop_gain(before, after, -probe_current), expected, rtol=0.1)
    assert not np.allclose(measure.tian_loop_gain(after, before, probe_current), expected, rtol=0.1)


def test_least_phase_margin_of_one_crossing():
    frequency = np.logspace(-2, 9, 1101)
    unity = math.sqrt((-1 + math.sqrt(1 + 4 * (1e6 / 2e6) ** 2)) / 2) * 2e6
    expected = 180 - math.degrees(math.atan(unity / 10) + math.atan(unity / 2e6))
    assert measure.least_phase_margin(frequency, two_pole_loop(frequency)) == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("first, second", [(30.0, 60.0), (60.0, 30.0)])
def test_least_phase_margin_takes_the_worst_crossing(first, second):
    frequency = np.array([1e3, 2e3, 3e3, 4e3, 5e3, 6e3])
    magnitude = np.array([10.0, 1.0, 0.5, 2.0, 1.0, 0.2])
    phase = np.radians([-10.0, first - 180, -120.0, -100.0, second - 180, -170.0])
    assert measure.least_phase_margin(frequency, magnitude * np.exp(1j * phase)) == pytest.approx(30.0, abs=1e-6)


def second_order_step(time, moment, size, damping, natural=2 * math.pi * 20e6):
    later = np.maximum(time - moment, 0)
    ringing = natural * math.sqrt(1 - damping ** 2)
    envelope = np.exp(-damping * natural * later)
    shape = 1 - envelope * (np.cos(ringing * later) + damping / math.sqrt(1 - damping ** 2) * np.sin(ringing * later))
    return size * np.where(time > moment, shape, 0)


@pytest.mark.parametrize("damping_up, damping_down", [(0.5, 0.7), (0.7, 0.5)])
def test_step_overshoot_takes_the_worse_edge(damping_up, damping_down):
    time = np.arange(0, 1.1e-6, 0.2e-9)
    signal = 0.6 + second_order_step(time, 100e-9, 0.02, damping_up) + second_order_step(time, 601e-9, -0.02, damping_down)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(1 - 0.25))
    assert measure.step_overshoot(time, signal, (100e-9, 601e-9)) == pytest.approx(expected, rel=0.02)


def test_step_overshoot_of_a_missing_step_fails():
    time = np.arange(0, 1.1e-6, 0.2e-9)
    with pytest.raises(MeasureError):
        measure.step_overshoot(time, np.full_like(time, 0.6), (100e-9, 601e-9))


def test_settle_time():
    time = np.linspace(0, 10e-6, 10001)
    signal = 1 - np.exp(-np.maximum(time - 1e-6, 0) / 0.5e-6)
    settled = measure.settle_time(time, signal, 1e-6, 0.01)
    assert settled == pytest.approx(0.5e-6 * math.log(100), rel=0.01)


def test_settle_time_of_dead_signal_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.zeros_like(time), 0, 0.01)


# Settled state of the startup bench at slow_cold, rounded
LIVE = {"ibias": 32.2e-6, "iamp": 128e-6, "out": 0.5898, "vstart": 0.5898, "vg12": 0.742, "dummy": 4.35e-6}


def startup_run(folder, bias_tau=0.2e-6, amp_tau=0.1e-6, final=None, settled=None):
    """A 1 us VDDA ramp to 3 V and 8 us of hold, each trace rising to its final value
    with its own time constant once VDDA is up, and a flat settled reference."""
    final, settled = dict(LIVE, **(final or {})), dict(LIVE, **(settled or {}))
    time = np.linspace(0, 9e-6, 9001)
    after = np.maximum(time - 1e-6, 0)
    rise = {"ibias": 1 - np.exp(-after / bias_tau), "iamp": 1 - np.exp(-after / amp_tau)}
    columns = {"time": time, "v(vdda)": np.minimum(time / 1e-6, 1) * 3.0}
    for name, value in final.items():
        columns[name] = value * rise.get(name, 1 - np.exp(-after / 0.05e-6))
    write_table(folder / "startup.dat", columns)
    steady = np.linspace(0, 20e-6, 201)
    reference = {"time": steady, "v(vdda)": np.full_like(steady, 3.0)}
    reference.update({name: np.full_like(steady, value) for name, value in settled.items()})
    write_table(folder / "settled.dat", reference)
    return folder


def test_startup_settles_and_matches_its_reference(tmp_path):
    figures = measure.bench_startup(startup_run(tmp_path))
    assert figures["bias_settle_us"] == pytest.approx(0.2 * math.log(100), rel=0.01)
    assert figures["amp_settle_us"] == pytest.approx(0.1 * math.log(100), rel=0.01)
    assert figures["settle_us"] == figures["bias_settle_us"]
    assert figures["out_offset_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["dummy_copy_ua"] == pytest.approx(4.35)
    assert figures["settled_vg12_v"] == pytest.approx(0.742)


@pytest.mark.parametrize("bias_tau, amp_tau", [(0.2e-6, 0.5e-6), (0.5e-6, 0.2e-6)])
def test_startup_takes_the_slower_settling(tmp_path, bias_tau, amp_tau):
    figures = measure.bench_startup(startup_run(tmp_path, bias_tau, amp_tau))
    assert figures["settle_us"] == pytest.approx(0.5 * math.log(100), rel=0.01)


@pytest.mark.parametrize("name, value", [("out", 3e-3), ("out", 3.0), ("vg12", 0.05), ("vg12", 1.5), ("dummy", 1e-9)])
def test_startup_in_a_flat_wrong_state_fails(tmp_path, name, value):
    folder = startup_run(tmp_path)
    table = measure.read_table(folder / "startup.dat")
    table[name] = np.full_like(table["time"], value)
    write_table(folder / "startup.dat", table)
    assert measure.settle_time(table["time"], table[name], 1e-6, 0.01) == 0
    figures = measure.bench_startup(folder)
    assert figures["settled"] == 0 and figures["settle_us"] == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("name, label", [("ibias", "bias current"), ("dummy", "dummy copy current"), ("vg12", "vg12")])
@pytest.mark.parametrize("share, fails", [(0.8, False), (1.2, False), (0.7, True), (1.3, True), (0.5, True), (2.0, True)])
def test_startup_holds_each_figure_within_a_quarter(tmp_path, name, label, share, fails):
    folder = startup_run(tmp_path, final={name: LIVE[name] * share})
    missed = measure.startup_failures(measure.startup_ends(measure.read_table(folder / "startup.dat")), LIVE)
    assert any(text.startswith(label) for text in missed) is fails
    assert measure.bench_startup(folder)["settled"] == (0 if fails else 1)


@pytest.mark.parametrize("offset, fails", [(8e-3, False), (-8e-3, False), (12e-3, True), (-12e-3, True)])
def test_startup_output_follows_vstart_within_ten_millivolts(tmp_path, offset, fails):
    folder = startup_run(tmp_path, final={"out": LIVE["vstart"] + offset})
    figures = measure.bench_startup(folder)
    assert figures["out_offset_mv"] == pytest.approx(offset * 1e3, rel=1e-3)
    assert figures["settled"] == (0 if fails else 1)
    assert bool(figures["settle_us"] > 5) == fails


def test_startup_names_every_missed_condition(tmp_path):
    final = dict(LIVE, out=3e-3, vg12=0.1, dummy=0.0)
    missed = " ".join(measure.startup_failures(final, LIVE))
    assert all(label in missed for label in ("OUT ends", "vg12 ends", "dummy copy current ends"))
    assert "bias current" not in missed


@pytest.mark.parametrize("settled", [{"vg12": 0.0, "dummy": 0.0}, {"dummy": 0.0}, {"vg12": 0.1}])
def test_startup_against_a_dead_reference_fails(tmp_path, settled):
    dead = dict(settled, out=3e-3, vstart=3e-3)
    with pytest.raises(MeasureError, match="dead"):
        measure.bench_startup(startup_run(tmp_path, final=dead, settled=dead))


def test_startup_against_a_moving_reference_fails(tmp_path):
    folder = startup_run(tmp_path)
    table = measure.read_table(folder / "settled.dat")
    table["vg12"] = table["vg12"] * (1 + 0.1 * table["time"] / table["time"][-1])
    write_table(folder / "settled.dat", table)
    with pytest.raises(MeasureError, match="still moves"):
        measure.bench_startup(folder)


@pytest.mark.parametrize("file, name", [("startup.dat", "vg12"), ("startup.dat", "dummy"), ("settled.dat", "vstart")])
def test_startup_with_a_missing_column_fails(tmp_path, file, name):
    folder = startup_run(tmp_path)
    table = measure.read_table(folder / file)
    del table[name]
    write_table(folder / file, table)
    with pytest.raises(MeasureError, match=f"no column {name}"):
        measure.bench_startup(folder)


def test_startup_without_its_reference_fails(tmp_path, capsys):
    folder = startup_run(tmp_path)
    (folder / "settled.dat").unlink()
    assert measure.main(["startup", "--folder", str(folder)]) == 1
    assert "settle_us" not in capsys.readouterr().out


def test_startup_in_a_wrong_state_prints_the_observed_time_and_why(tmp_path, capsys):
    folder = startup_run(tmp_path, final={"out": 3e-3})
    assert measure.main(["startup", "--folder", str(folder)]) == 0
    printed = capsys.readouterr()
    assert "settle_us = 8" in printed.out and "settled = 0" in printed.out and "OUT ends" in printed.err


def test_read_values_takes_the_last(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("ivdda_avg = -1e-4\nnoise\nivdda_avg = -2e-4\nvdda_avg = 3.3\n")
    assert measure.read_values(path) == {"ivdda_avg": -2e-4, "vdda_avg": 3.3}


# ----------------------------------------------------------------------------
# Reset history
# ----------------------------------------------------------------------------
def history_run(tmp_path, trips, spacing=400 * PERIOD):
    columns = converter_run(trips, [int(trip) for trip in trips], period=spacing,
                            volts_per_period=1.905e-3, cut_last=True)
    return write_table(tmp_path / "history.dat", columns)


@pytest.mark.parametrize("back_to_back, after_pause", [(116.3, 116.5), (116.5, 116.3)])
def test_history_shift_keeps_its_sign(tmp_path, monkeypatch, back_to_back, after_pause):
    monkeypatch.setenv("SIGNOFF_COARSE", "0")
    history_run(tmp_path, [100.0, back_to_back, after_pause])
    found = measure.bench_history(tmp_path)
    assert found["history_shift_lsb"] == pytest.approx((after_pause - back_to_back) * 1.905 / 2.34375, rel=1e-3)
    assert found["trip_after_pause"] == pytest.approx(after_pause, abs=0.01)


def test_history_without_the_pause_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_COARSE", "0")
    history_run(tmp_path, [100.0, 116.3, 116.5], spacing=300 * PERIOD)
    with pytest.raises(MeasureError):
        measure.bench_history(tmp_path)


def test_ramp_bench_reads_the_ratio_alone(tmp_path):
    slope_run(tmp_path, (0.0, 0.0, 0.0))
    (tmp_path / "slope.dat").rename(tmp_path / "ramp.dat")
    figures = measure.bench_ramp(tmp_path)
    assert figures["ratio"] == pytest.approx(2.0, rel=1e-3)
    assert figures["fine_v_per_us"] == pytest.approx(0.2344, rel=1e-3)
    assert "fine_deviation_lsb" not in figures


def test_ramp_bench_without_its_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.bench_ramp(tmp_path)
