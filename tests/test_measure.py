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


def converter_run(trips, codes, period=300 * PERIOD, start=340e-9):
    """RESET falls at each conversion's start, COMP rises trip periods later, VALID strobes with the code."""
    time = np.arange(0, len(trips) * period + 200e-9, 0.05e-9)
    reset_edges, comp_edges, valid_edges = [0.0], [], []
    bits = {bit: [] for bit in range(8)}
    for index, (trip, code) in enumerate(zip(trips, codes)):
        base = index * period
        reset_edges += [base + start, base + period]
        comp_edges += [base + start + trip * PERIOD, base + period + 1e-9]
        valid_edges += [base + period - 5e-9, base + period + 5e-9]
        for bit in range(8):
            bits[bit].append((base + period - 5e-9, (code >> bit) & 1))
    columns = {"time": time, "v(xdut.reset)": step(time, reset_edges),
               "v(comp)": step(time, comp_edges), "v(valid)": step(time, valid_edges, high=1.0)}
    for bit in range(8):
        level = np.zeros_like(time)
        for moment, value in bits[bit]:
            level = np.where(time >= moment, float(value), level)
        columns[f"v(code{bit})"] = level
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
    low, high = {"code": 115, "trip_code": 115.2}, {"code": 116, "trip_code": 116.0}
    up = measure.step_figures(low, high, 1.905e-3)
    down = measure.step_figures(high, low, 1.905e-3)
    assert up["code_shift_lsb"] == pytest.approx(0.8 * 1.905 / 2.34375)
    assert down["code_shift_lsb"] == pytest.approx(up["code_shift_lsb"])
    assert up["code_shift_codes"] == down["code_shift_codes"] == 1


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


def test_read_values_takes_the_last(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("ivdda_avg = -1e-4\nnoise\nivdda_avg = -2e-4\nvdda_avg = 3.3\n")
    assert measure.read_values(path) == {"ivdda_avg": -2e-4, "vdda_avg": 3.3}


def test_power_needs_every_value(tmp_path):
    (tmp_path / "run.log").write_text("ivdda_avg = -4e-4\nvdda_avg = 3.3\nvdd_avg = 1.2\n")
    with pytest.raises(MeasureError):
        measure.bench_power(tmp_path)
    (tmp_path / "run.log").write_text("ivdda_avg = -4e-4\nvdda_avg = 3.3\nivdd_avg = -1e-4\nvdd_avg = 1.2\n")
    assert measure.bench_power(tmp_path)["power_mw"] == pytest.approx(1.44)
