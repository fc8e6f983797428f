# ============================================================================
# test_supply_path.py  entry taps and shares of the supply-path bench
# ============================================================================

import numpy as np
import pytest

from benches import supply_path
from benches.measure import MeasureError

CELLS = """* cells
.subckt opamp VDDA VSS INP INN OUT NB NC PB PC
X1 OUT vc14 o15 o15 sg13_hv_pmos w=8u l=1u
X2 o12 vc13 OUT VSS sg13_hv_nmos w=30u
+ l=1u
X3 f3 OUT cap_cmim l=52.9u w=52.9u
X4 f4 INN tail tail sg13_hv_pmos w=10u l=2u
Cw1 OUT VDDA 1.6e-15
Cw2 n5 o15 1e-15
.ends opamp
.subckt integrator VDDA VSS VREF VSTART N OUT RESET RESET_B COARSE COARSE_B VDD T3 T2 T1 T0
XMFINEN OUT FINE_GATE X VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
XMRSTD N RESET_B N VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XC1A N OUT cap_cmim w=28.8e-6 l=28.8e-6 m=1
XRINT1 N R1 VSS rppd w=1e-6 l=42e-6 m=1 b=3
XCOUT OUT VSS cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends integrator
.subckt comparator VDDA VDD VSS INP INN RESET RESET_B COMP NB NC PB PC
XM2 Q1 INP TAIL TAIL sg13_hv_pmos w=30u l=0.6u ng=1 m=1
.ends comparator
"""


def groups_of(probes):
    return {vector: group for vector, group in probes}


def test_every_connection_to_a_ramp_node_gets_its_own_source():
    text, probes = supply_path.tap(CELLS)
    found = groups_of(probes)
    assert found["i(v.xopamp.vtap_x1_0)"] == "M14"
    assert found["i(v.xopamp.vtap_x2_2)"] == "M13"
    assert found["i(v.xopamp.vtap_x3_1)"] == "CC"
    assert found["i(v.xopamp.vtap_x4_1)"] == "input pair"
    assert found["i(v.xopamp.vtap_cw1_0)"] == "wiring to VDDA"
    assert found["i(v.xintegrator.vtap_xmfinen_0)"] == "MFINEN"
    assert found["i(v.xintegrator.vtap_xmrstd_0)"] == "MRSTD"
    assert found["i(v.xintegrator.vtap_xmrstd_2)"] == "MRSTD"
    assert found["i(v.xintegrator.vtap_xc1a_0)"] == "C1"
    assert found["i(v.xintegrator.vtap_xrint1_0)"] == "R_int"
    assert found["i(v.xintegrator.vtap_xcout_0)"] == "COUT"
    assert found["i(v.xcompare.vtap_xm2_1)"] == "comparator input"
    assert not any("cw2" in vector for vector in found)
    assert "X2 o12 vc13 tap_X2_2 VSS sg13_hv_nmos w=30u l=1u" in text
    assert "vtap_X2_2 tap_X2_2 OUT 0" in text
    assert "chold_x X VSS 1e-15" in text


def test_extracted_switches_group_by_their_nets():
    assert supply_path.entry_group("integrator", "pmos", ["X", "net_7", "OUT", "VDDA"], "OUT") == "MFINEP"
    assert supply_path.entry_group("integrator", "nmos", ["X", "net_9", "N", "VSS"], "N") == "MTIE"
    assert supply_path.entry_group("integrator", "nmos", ["N", "net_3", "OUT", "VSS"], "OUT") == "MRST"


def test_a_cell_without_ramp_nodes_fails():
    with pytest.raises(MeasureError):
        supply_path.tap(CELLS.replace("INP TAIL TAIL", "INQ TAIL TAIL"))


@pytest.mark.parametrize("first, second", [(3e-6, -1e-6), (-1e-6, 3e-6)])
def test_shares_add_up_and_keep_the_sign_of_either_order(first, second):
    total, found = supply_path.shares({"a": complex(first, 0), "b": complex(second, 0)})
    assert total == pytest.approx(2e-6)
    assert found["a"] + found["b"] == pytest.approx(1)
    assert min(found.values()) == pytest.approx(-0.5)
    assert max(found.values()) == pytest.approx(1.5)


def test_quadrature_current_has_no_share():
    _, found = supply_path.shares({"a": 1e-6 + 0j, "b": 1j * 1e-6})
    assert found["a"] == pytest.approx(0.5) and found["b"] == pytest.approx(0.5)
    _, found = supply_path.shares({"a": 1e-6 + 0j, "b": 1j * 1e-6, "c": -1j * 1e-6})
    assert found["b"] == pytest.approx(0) and found["a"] == pytest.approx(1)


def write_complex(path, frequency, columns):
    names = ["frequency"] + [name for name in columns for _ in range(2)]
    rows = [[f] + [part for values in columns.values() for part in (values[k].real, values[k].imag)]
            for k, f in enumerate(frequency)]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_gain_and_shares_at_each_frequency(tmp_path):
    frequency = np.logspace(6, 9, 61)
    gain = write_complex(tmp_path / "gain.dat", frequency, {"v(out)": 0.02 * frequency / 1e8 + 0j})
    probes = [("i(v.a)", "M14"), ("i(v.b)", "M13"), ("i(v.c)", "M13")]
    entries = write_complex(tmp_path / "entries.dat", frequency,
                            {"i(v.a)": 1e-6 * np.ones_like(frequency) + 0j, "i(v.b)": 2e-6 * np.ones_like(frequency) + 0j,
                             "i(v.c)": 1e-6 * np.ones_like(frequency) + 0j})
    figures, table = supply_path.path_figures(supply_path.read_complex(gain), supply_path.read_complex(entries), probes)
    assert figures["supply_gain_100m_mv_per_v"] == pytest.approx(20, rel=1e-3)
    assert figures["supply_gain_30m_mv_per_v"] == pytest.approx(6, rel=5e-3)
    assert figures["entry_current_300m_ua_per_v"] == pytest.approx(4, rel=1e-3)
    assert table["30m"]["M13"] == pytest.approx(0.75)


def test_garbled_or_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        supply_path.read_complex(tmp_path / "none.dat")
    path = tmp_path / "bad.dat"
    path.write_text("frequency v(out) v(out)\n1e6 0.1\n2e6 0.1 0.2\n")
    with pytest.raises(MeasureError):
        supply_path.read_complex(path)
