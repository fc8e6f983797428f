# ============================================================================
# test_temperature.py  table of the codes over temperature
# ============================================================================

import pytest

from commands import temperature
from commands.temperature import TemperatureError

TRIM = """trim tt: code=7, slope_error_pct=0.0076, fine_v_per_us=0.23439
trim ss_room: code=1, slope_error_pct=-0.7
Not a sign-off. Schematic of bias; runs in build/signoff/temperature.trim/spec
"""


def adc_log(codes, trim=7, corners=("tt_cold", "tt", "tt_hot")):
    lines = []
    for corner, (low, high) in zip(corners, codes):
        lines.append(f"adc {corner} coarse=0.0 trim={trim}.0 vin=0.85: code={low}, trip_code={low + 0.4}, over=0")
        lines.append(f"adc {corner} coarse=0.0 trim={trim}.0 vin=1.05: code={high}, trip_code={high + 0.3}, over=0")
    return "\n".join(lines) + "\nNot a sign-off. Schematic of bias; runs in build/signoff/temperature.tt/spec\n"


def test_trim_codes_come_from_each_corners_search():
    assert temperature.trim_codes(TRIM) == {"tt": 7, "ss_room": 1}


def test_moves_are_taken_from_27_c():
    lines, worst, misses, trim = temperature.process_table("tt", adc_log([(116, 202), (115, 201), (116, 203)]))
    assert trim == 7 and not misses
    assert worst == 2
    assert lines[0][:4] == ["tt_cold", "-20", "116", "116.40"]
    assert lines[0][4].startswith("+1") and lines[2][7].startswith("+2")
    assert lines[1][4].startswith("+0")


def test_missing_run_is_listed_and_mixed_trim_codes_fail():
    text = adc_log([(116, 202), (115, 201)])
    _, _, misses, _ = temperature.process_table("tt", text)
    assert misses == ["tt_hot, 0.85 V: no run", "tt_hot, 1.05 V: no run"]
    mixed = adc_log([(116, 202)]) + adc_log([(115, 201)], trim=8, corners=("tt",))
    with pytest.raises(TemperatureError):
        temperature.process_table("tt", mixed)


def test_document_gives_the_verdict_and_needs_every_log(tmp_path):
    (tmp_path / "tt.log").write_text(adc_log([(116, 202), (115, 201), (115, 202)]))
    (tmp_path / "ss.log").write_text(adc_log([(110, 190), (110, 190), (111, 191)], trim=1,
                                             corners=("slow_cold", "ss_room", "slow")))
    text = temperature.document(tmp_path, "abc1234")
    assert "trim code 7" in text and "trim code 1" in text
    assert "The worst move over both processes is 1 LSB, so the test is met." in text
    (tmp_path / "ss.log").unlink()
    with pytest.raises(TemperatureError):
        temperature.document(tmp_path, "abc1234")


def test_gain_drift_is_the_span_against_27_c(tmp_path):
    (tmp_path / "tt.log").write_text(adc_log([(116, 202), (116, 202), (116, 204)]))
    (tmp_path / "ss.log").write_text(adc_log([(117, 222), (117, 221), (117, 221)], trim=1,
                                             corners=("slow_cold", "ss_room", "slow")))
    drifts = temperature.gain_drift(tmp_path)
    assert drifts["tt"][0] == 7 and drifts["tt"][1][27] == 0
    assert drifts["tt"][1][110] == pytest.approx(((204.3 - 116.4) / (202.3 - 116.4) - 1) * 100)
    assert drifts["ss"][1][-20] == pytest.approx(((222.3 - 117.4) / (221.3 - 117.4) - 1) * 100)


def test_gain_drift_needs_every_trip(tmp_path):
    (tmp_path / "tt.log").write_text(adc_log([(116, 202), (116, 202)]))
    (tmp_path / "ss.log").write_text(adc_log([(117, 222), (117, 221), (117, 221)], trim=1,
                                             corners=("slow_cold", "ss_room", "slow")))
    with pytest.raises(TemperatureError):
        temperature.gain_drift(tmp_path)
