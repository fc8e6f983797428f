# ============================================================================
# test_commands.py  argument checks of make adc and make opamp
# ============================================================================

import pytest

from model import commands


def test_corners_come_from_the_locked_limits():
    assert commands.corners() == {"tt": 3.3, "slow": 3.0, "slow_cold": 3.0, "fast": 3.6}


@pytest.mark.parametrize("argv, words", [
    (["adc", "--corner", "hot"], "use one of tt, slow, slow_cold, fast"),
    (["adc", "--range", "medium"], "use fine"),
    (["adc", "--vin", "3.4", "--corner", "slow"], "outside 0 V to VDDA (3 V"),
    (["adc", "--vin", "-0.1"], "outside 0 V to VDDA"),
    (["adc", "--vin", "abc"], "not a number"),
    (["opamp", "--corner", "typical"], "use one of"),
])
def test_bad_arguments_stop_with_the_allowed_values(argv, words, capsys, monkeypatch):
    monkeypatch.setattr(commands, "simulate", lambda *args: pytest.fail("simulated despite a bad argument"))
    assert commands.main(argv) == 2
    assert words in capsys.readouterr().err


def test_vin_at_the_rail_is_allowed():
    assert commands.check_vin("3.6", 3.6) == 3.6


def test_source_names_the_netlist():
    assert commands.netlist_of("opamp", "Schematic of bias, opamp, integrator") == "schematic"
    assert commands.netlist_of("opamp", "Schematic of bias, integrator") == "extracted layout"
