# ============================================================================
# test_trim.py  trim search, make trim and the OVER flag of make adc
# ============================================================================

import numpy as np
import pytest

from benches import measure, trim
from benches.measure import MeasureError
from commands import make_targets as commands
from test_measure import converter_run, write_table

TARGET = trim.TARGET_V_PER_S
PERIOD = measure.CLOCK_PERIOD


def law(best_fraction):
    """Fine slope of every code when the target falls at a fractional code."""
    scale = TARGET * (trim.BASE_FACTOR + trim.STEP_FACTOR * best_fraction)
    return {code: scale / (trim.BASE_FACTOR + trim.STEP_FACTOR * code) for code in range(16)}


# ----------------------------------------------------------------------------
# Synthetic session
# ----------------------------------------------------------------------------
def ramp_table(fine_slope, start=0.58, source=0.1):
    """One step as the deck writes it: a fine ramp from 1 us and a coarse one from 5 us."""
    time = np.arange(0, 8e-6, 2e-9)
    reset = np.where((time < 1e-6) | ((time >= 4e-6) & (time < 5e-6)), 1.2, 0.0)
    coarse = np.where(time >= 4.2e-6, 1.2, 0.0)
    ramp = np.full_like(time, start)
    fine = (time >= 1e-6) & (time < 4e-6)
    ramp[fine] = start + fine_slope * (time[fine] - 1e-6)
    late = time >= 5e-6
    ramp[late] = start + 2 * fine_slope * (time[late] - 5e-6)
    columns = {"time": time, "v(ramp)": ramp, "reset": reset, "coarse": coarse}
    for index, name in enumerate(trim.SWITCH_SOURCES):
        columns[name] = np.full_like(time, source / (index + 1))
    return columns


def fake_ngspice(slopes, log_extra="", skip=()):
    """Stands in for ngspice: writes each step's table and the log of a session."""
    def run(command, cwd, stdout, stderr):
        predicted = min(slopes, key=lambda code: abs(slopes[code] - TARGET))
        codes = [7] + [code for code in (predicted - 1, predicted, predicted + 1) if 0 <= code <= 15 and code != 7]
        lines = []
        for code in codes:
            if code not in skip:
                write_table(cwd / f"trim_{code}.dat", ramp_table(slopes[code]))
            lines.append(f"trim step {code}")
        lines += [log_extra, trim.DONE_MARK]
        stdout.write("\n".join(lines) + "\n")
        return type("Done", (), {"returncode": 0})()
    return run


def test_session_finds_the_known_code(tmp_path, monkeypatch):
    slopes = law(3.2)
    monkeypatch.setattr(trim.subprocess, "run", fake_ngspice(slopes))
    found = trim.search(tmp_path, "header.spice", "cells.spice", 1.08)
    assert set(found) == set(trim.SEARCH_KEYS)
    assert found["code"] == 3
    expected = (slopes[3] / TARGET - 1) * 100
    assert expected > 0
    assert found["slope_error_pct"] == pytest.approx(expected, rel=1e-3)
    assert found["fine_v_per_us"] == pytest.approx(slopes[3] / 1e6, rel=1e-3)
    assert found["coarse_v_per_us"] == pytest.approx(2 * slopes[3] / 1e6, rel=1e-3)
    assert found["fine_low_v"] == pytest.approx(0.58 + slopes[3] * PERIOD, abs=1e-3)
    assert found["fine_high_v"] == pytest.approx(0.58 + slopes[3] * 255 * PERIOD, abs=1e-3)
    assert found["coarse_high_v"] == pytest.approx(0.58 + 2 * slopes[3] * 255 * PERIOD, abs=1e-3)
    assert "alter vtrim3" in (tmp_path / "trim.sp").read_text()


def test_session_reports_the_untrimmed_clip_and_switch_source(tmp_path, monkeypatch):
    slopes = law(12.9)
    monkeypatch.setattr(trim.subprocess, "run", fake_ngspice(slopes))
    found = trim.run_search(tmp_path, "header.spice", "cells.spice", 1.32)
    assert found["code"] == 13
    assert found["fine_clip_untrimmed_v"] == pytest.approx(0.58 + slopes[7] * 255 * PERIOD, abs=1e-3)
    assert found["switch_source_max_v"] == pytest.approx(0.1)
    assert found["steps"] == 4


def test_missing_step_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim.subprocess, "run", fake_ngspice(law(3.2), skip=(4,)))
    with pytest.raises(MeasureError):
        trim.search(tmp_path, "header.spice", "cells.spice", 1.08)


def test_garbled_step_table_fails(tmp_path, monkeypatch):
    def garble(command, cwd, stdout, stderr):
        done = fake_ngspice(law(3.2))(command, cwd, stdout, stderr)
        (cwd / "trim_3.dat").write_text("time v(ramp)\n1e-9 nan?\n")
        return done
    monkeypatch.setattr(trim.subprocess, "run", garble)
    with pytest.raises(MeasureError):
        trim.search(tmp_path, "header.spice", "cells.spice", 1.08)


def test_ngspice_error_in_the_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim.subprocess, "run", fake_ngspice(law(3.2), log_extra="Error: measure fine_low failed"))
    with pytest.raises(MeasureError):
        trim.search(tmp_path, "header.spice", "cells.spice", 1.08)


# ----------------------------------------------------------------------------
# Log and choice of code
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    "trim step 7\ntrim step 6\n",
    f"trim step 7\ndoAnalyses: TRAN:  Timestep too small\n{trim.DONE_MARK}\n",
    f"Circuit: trim\n{trim.DONE_MARK}\n",
    f"trim step 7\ntrim step 7\n{trim.DONE_MARK}\n",
    "",
])
def test_incomplete_or_failed_log_fails(text):
    with pytest.raises(MeasureError):
        trim.check_log(text)


def test_log_gives_the_codes_in_order():
    assert trim.check_log(f"trim step 7\ntrim predicted 1\ntrim step 0\ntrim step 1\ntrim step 2\n{trim.DONE_MARK}\n") == [7, 0, 1, 2]


@pytest.mark.parametrize("order", [(2, 3, 4, 7), (7, 4, 3, 2)])
def test_nearest_code_in_either_order(order):
    slopes = law(3.4)
    assert trim.nearest({code: slopes[code] for code in order}) == 3
    slopes = law(3.6)
    assert trim.nearest({code: slopes[code] for code in order}) == 4


@pytest.mark.parametrize("order", [(14, 15, 7), (7, 15, 14)])
def test_nearest_code_at_the_end_of_the_range(order):
    slopes = law(16.0)
    assert trim.nearest({code: slopes[code] for code in order}) == 15


def test_nearest_needs_the_neighbour_beyond_the_target():
    slopes = law(3.2)
    assert trim.nearest({code: slopes[code] for code in (3, 4, 7)}) == 3
    with pytest.raises(MeasureError):
        trim.nearest({code: slopes[code] for code in (2, 3, 7)})
    slopes = law(3.8)
    with pytest.raises(MeasureError):
        trim.nearest({code: slopes[code] for code in (4, 5, 7)})


def test_slope_that_rises_with_code_fails():
    slopes = law(3.2)
    with pytest.raises(MeasureError):
        trim.nearest({2: slopes[4], 3: slopes[3], 4: slopes[2], 7: slopes[7]})
    with pytest.raises(MeasureError):
        trim.nearest({})


# ----------------------------------------------------------------------------
# make adc TRIM and OVER, make trim
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("word", ["16", "-1", "7.5", "seven", ""])
def test_bad_trim_stops_before_simulating(word, capsys, monkeypatch):
    monkeypatch.setattr(commands, "simulate", lambda *args: pytest.fail("simulated despite a bad TRIM"))
    assert commands.main(["adc", "--trim", word]) == 2
    assert "TRIM=" in capsys.readouterr().err


@pytest.mark.parametrize("over, shown", [("1", "code 255 OVER (trip code"), ("0", "code 255 (trip code")])
def test_adc_passes_trim_and_shows_over(over, shown, capsys, monkeypatch):
    calls = []

    def simulate(bench, corner, settings=()):
        calls.append(settings)
        return {"code": "255", "trip_code": "nan", "trip_periods": "nan", "over": over}, "Schematic of bias"
    monkeypatch.setattr(commands, "simulate", simulate)
    assert commands.main(["adc", "--range", "coarse", "--vin", "1.6", "--trim", "1", "--corner", "slow_cold"]) == 0
    assert ("trim", 1) in calls[0] and ("coarse", 1) in calls[0]
    printed = capsys.readouterr().out
    assert shown in printed and "TRIM 1" in printed


def test_adc_without_over_fails(monkeypatch):
    monkeypatch.setattr(commands, "simulate", lambda *args: ({"code": "12", "trip_code": "12.5"}, "x"))
    assert commands.main(["adc"]) == 1


def test_adc_shows_the_trip_in_periods_and_typical_lsb(capsys, monkeypatch):
    figures = {"code": "142", "trip_code": "115.6", "trip_periods": "142.4", "over": "0"}
    monkeypatch.setattr(commands, "simulate", lambda *args: (figures, "x"))
    assert commands.main(["adc", "--corner", "slow"]) == 0
    assert "code 142 (trip code 142.4 periods, 115.6 typical LSB)" in capsys.readouterr().out


def test_trim_command_prints_the_code(capsys, monkeypatch):
    monkeypatch.setattr(commands, "simulate", lambda bench, corner: ({"code": "1", "slope_error_pct": "-1.26"}, "x")
                        if bench == "trim" else pytest.fail(bench))
    assert commands.main(["trim", "--corner", "slow"]) == 0
    printed = capsys.readouterr().out
    assert "code" in printed and " 1\n" in printed and "-1.26" in printed


# ----------------------------------------------------------------------------
# OVER in the adc bench
# ----------------------------------------------------------------------------
def with_over(columns, level):
    columns["v(over)"] = np.where(columns["time"] > 5.9e-6, level, 0.0)
    return columns


@pytest.mark.parametrize("level, expected", [(1.0, 1), (0.0, 0)])
def test_adc_bench_reads_over(tmp_path, level, expected):
    write_table(tmp_path / "adc.dat", with_over(converter_run([80.0, 115.4], [80, 115], volts_per_period=2.34e-3), level))
    found = measure.bench_adc(tmp_path)
    assert found["over"] == expected and found["code"] == 115


def test_adc_bench_without_over_fails(tmp_path):
    write_table(tmp_path / "adc.dat", converter_run([80.0, 115.4], [80, 115], volts_per_period=2.34e-3))
    with pytest.raises(MeasureError):
        measure.bench_adc(tmp_path)


def test_adc_bench_without_warm_up_fails(tmp_path):
    write_table(tmp_path / "adc.dat", with_over(converter_run([115.4], [115], volts_per_period=2.34e-3), 0.0))
    with pytest.raises(MeasureError):
        measure.bench_adc(tmp_path)
