# ============================================================================
# test_opamp_bench.py  loop probe and headroom of the amplifier bench
# ============================================================================

import numpy as np
import pytest

from benches import opamp_bench
from benches.measure import MeasureError

NETLIST = """* two cells
.subckt bias VDDA VSS NB
XM1 NB NB VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
.ends
.subckt opamp VDDA VSS INP INN OUT NB NC PB PC
XM16 VSS n3 n5 n5 sg13_hv_pmos w=8u l=1u ng=1 m=1
X7 o15 n5 VDDA VDDA sg13_hv_pmos w=8u l=1u
+ ng=2 m=1
X8 VDDA n5 o15 VDDA sg13_hv_pmos w=8u l=1u ng=2 m=1
XM14 OUT vc14 o15 o15 sg13_hv_pmos w=32u l=1u ng=4 m=1
XM13 OUT vc13 o12 VSS sg13_hv_nmos w=240u l=1u ng=8 m=1
XM12 o12 vg12 VSS VSS sg13_hv_nmos w=160u l=2u ng=8 m=1
C1 n5 VSS 2f
.ends
"""


def test_probe_cuts_every_unit_of_m15():
    text, units = opamp_bench.probe_amplifier(NETLIST)
    assert units["m15"] == [("x7", "pmos"), ("x8", "pmos")]
    assert units["m12"] == [("xm12", "nmos")]
    assert "X7 o15 n5g VDDA VDDA sg13_hv_pmos w=8u l=1u ng=2 m=1" in text
    assert "X8 VDDA n5g o15" in text
    assert "XM16 VSS n3 n5 n5" in text and "C1 n5 VSS 2f" in text
    probe = text.index("vtian n5g n5")
    assert text.index(".subckt opamp") < probe < text.index(".ends", text.index(".subckt opamp"))
    assert "XM1 NB NB VSS VSS" in text


def test_probe_needs_every_output_device():
    with pytest.raises(MeasureError):
        opamp_bench.probe_amplifier(NETLIST.replace("XM13 OUT vc13", "XM13 OUT vc12"))
    with pytest.raises(MeasureError):
        opamp_bench.probe_amplifier(NETLIST.replace(".subckt opamp", ".subckt other"))


@pytest.mark.parametrize("first, second", [(0.30, 0.10), (0.10, 0.30)])
def test_margins_take_the_worst_unit(first, second):
    units = {"m15": [("x7", "pmos"), ("x8", "pmos")], "m14": [("xm14", "pmos")],
             "m13": [("xm13", "nmos")], "m12": [("xm12", "nmos")]}
    table = {"n.xopamp.x7.nsg13_hv_pmos_vds": np.array([-0.5]), "n.xopamp.x7.nsg13_hv_pmos_vdss": np.array([-0.5 + first]),
             "n.xopamp.x8.nsg13_hv_pmos_vds": np.array([-0.5]), "n.xopamp.x8.nsg13_hv_pmos_vdss": np.array([-0.5 + second])}
    for name, kind in (("xm14", "pmos"), ("xm13", "nmos"), ("xm12", "nmos")):
        table[f"n.xopamp.{name}.nsg13_hv_{kind}_vds"] = np.array([0.4])
        table[f"n.xopamp.{name}.nsg13_hv_{kind}_vdss"] = np.array([0.15])
    found = opamp_bench.margins(table, units)
    assert found["m15"] == pytest.approx(0.10)
    assert found["m12"] == pytest.approx(0.25)


@pytest.mark.parametrize("sample", [True, False])
def test_samples_run_only_the_supply_rejection(tmp_path, monkeypatch, sample):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text(NETLIST)
    (tmp_path / "opamp.log").write_text("reset_offset_mv = 0.01\n")
    monkeypatch.setattr(opamp_bench.subprocess, "run", lambda *args, **kwargs: type("Done", (), {"returncode": 0}))
    opamp_bench.run_deck(tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice", "1.2", sample)
    deck = (tmp_path / "opamp.sp").read_text()
    assert "wrdata supply.dat" in deck
    assert ("ac dec 20 0.1 1g" in deck) is not sample and ("tran " in deck) is not sample
    assert deck.rstrip().endswith(".end")
