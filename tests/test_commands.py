# ============================================================================
# test_commands.py  argument checks of make adc and make opamp
# ============================================================================

import pytest

from commands import make_targets as commands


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


def test_source_follows_the_configuration(tmp_path):
    plain = tmp_path / "plain.toml"
    plain.write_text('[library]\ncells = ["opamp", "bias"]\nschematic = "build/xschem/{cell}.spice"\n')
    drawn = tmp_path / "drawn.toml"
    drawn.write_text(plain.read_text() + '[[cell]]\nname = "opamp"\nlayout = "build/gds/opamp.gds"\n')
    assert commands.netlist_of("opamp", plain) == "schematic"
    assert commands.netlist_of("opamp", drawn) == "extracted layout"
    assert commands.netlist_of("bias", drawn) == "schematic"
    assert commands.netlist_of("opamp") == "extracted layout"


def test_source_follows_included_configurations(tmp_path):
    review = tmp_path / "review.toml"
    review.write_text('include = "signoff/adc.toml"\n')
    assert commands.netlist_of("integrator", review) == "extracted layout"
    assert commands.extracted_words(review) == "the amplifier and the integrator from their extracted layouts"
    plain = tmp_path / "plain.toml"
    plain.write_text('[library]\ncells = ["opamp", "bias"]\nschematic = "build/xschem/{cell}.spice"\n')
    assert commands.extracted_words(plain) == "every block from its schematic"


def test_figures_drop_the_separators(monkeypatch):
    printed = "opamp fast: gain_db=146.42, pm_deg=69.243, psrr_1k_db=120.59\nNot a sign-off. Schematic of bias; runs in x\n"
    monkeypatch.setattr(commands.subprocess, "run", lambda *args, **keys: type("Done", (), {"returncode": 0, "stdout": printed, "stderr": ""})())
    figures, source = commands.simulate("opamp", "fast")
    assert figures == {"gain_db": "146.42", "pm_deg": "69.243", "psrr_1k_db": "120.59"}
    assert source == "Schematic of bias"


def test_linearity_labels_each_figure_by_its_transitions(monkeypatch, capsys):
    figures = {"trim_code": "1", "inl_lsb": "0.12", "dnl_lsb": "0.01", "inl_worst_code": "75", "inl_codes_lsb": "2.07",
               "dnl_codes_lsb": "2.07", "missing_codes": "4", "first_code_in_range": "10", "first_255_v": "1.17"}
    monkeypatch.setattr(commands, "simulate", lambda *args: (figures, "Schematic of bias"))
    assert commands.main(["linearity", "--corner", "slow"]) == 0
    printed = capsys.readouterr().out
    assert "INL, endpoint fit of transitions 10 to 255" in printed and "0.12" in printed
    assert "INL, endpoint fit of transitions 1 to 255" in printed and "2.07" in printed
    assert "missing codes" in printed
