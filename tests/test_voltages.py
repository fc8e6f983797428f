# ============================================================================
# test_voltages.py  known answers for the device-voltage listing
# ============================================================================

import numpy as np
import pytest

from commands import voltages
from commands.voltages import VoltageError

CELLS = """\
* cells of a tiny run
.subckt pair VDDA VSS IN OUT
XM1 OUT IN VSS VSS sg13_hv_nmos w=1u l=0.6u
+ ng=1 m=1
XM2 OUT mid VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XC1 mid VSS cparasitic C=2f
XL1 spare IN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends pair
"""

RUN = """\
* run at fast, 3.6 V, -20 C
.param vdd=3.6
.include cells.spice
.param vdd=3.3 vdd_logic=1.2
vdda vdda 0 {vdd}
xdut vdda 0 in out pair
.control
xnot a b c pair
.endc
.param vdd=3.6
.end
"""


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
def write_raw(path, columns):
    names = list(columns)
    values = np.column_stack([columns[name] for name in names]).astype("<f8")
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())
    return path


def tiny_run(folder, out, mid, inp=None):
    time = np.arange(len(out)) * 1e-9
    (folder / "run.sp").write_text(RUN)
    (folder / "cells.spice").write_text(CELLS)
    write_raw(folder / "voltages.raw", {
        "time": time, "v(vdda)": np.full_like(time, 3.6), "v(in)": np.zeros_like(time) if inp is None else inp,
        "v(out)": np.asarray(out, float), "v(xdut.mid)": np.asarray(mid, float)})
    return folder


def rows_by_device(folder):
    devices = voltages.hv_devices((folder / "cells.spice").read_text() + (folder / "run.sp").read_text())
    rows = voltages.device_voltages(devices, voltages.read_raw(folder / "voltages.raw"))
    return {row["device"]: row for row in rows}, rows


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def test_flattened_devices_and_their_nodes():
    devices = voltages.hv_devices(CELLS + RUN)
    assert devices == [("xdut.xm1", "sg13_hv_nmos", "out", "in", "0", "0"),
                       ("xdut.xm2", "sg13_hv_pmos", "out", "xdut.mid", "vdda", "vdda")]


def test_corner_vdda_is_the_last_value():
    assert voltages.corner_vdda(RUN) == 3.6
    assert voltages.corner_vdda(RUN.replace(".param vdd=3.6\n.end", ".param vdd=3.0\n.end")) == 3.0
    assert voltages.corner_vdda(RUN + ".subckt other a\n.param vdd=5\n.ends\n") == 3.6


def test_wrong_port_count_fails():
    with pytest.raises(VoltageError, match="ports"):
        voltages.hv_devices(CELLS + RUN.replace("xdut vdda 0 in out pair", "xdut vdda 0 in pair"))


def test_open_subcircuit_fails():
    with pytest.raises(VoltageError, match="no .ends"):
        voltages.hv_devices(CELLS.replace(".ends pair", ""))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_worst_values_and_times(tmp_path):
    # OUT dips to -0.5 V at 2 ns, so M2 sees 4.1 V from drain to source
    tiny_run(tmp_path, out=[0.0, 1.0, -0.5, 3.6, 3.6], mid=[3.6, 3.6, 3.6, 0.0, 0.0],
             inp=np.array([0.0, 0.0, 0.0, 1.2, 0.0]))
    found, rows = rows_by_device(tmp_path)
    m1, m2 = found["xdut.xm1"], found["xdut.xm2"]
    assert m1["vds"] == pytest.approx((3.6, 3e-9))
    assert m1["vgs"] == pytest.approx((1.2, 3e-9))
    assert m1["vgd"] == pytest.approx((3.6, 4e-9))
    assert m2["vds"] == pytest.approx((4.1, 2e-9))
    assert m2["vgs"] == pytest.approx((3.6, 3e-9))
    assert m2["vgd"] == pytest.approx((4.1, 2e-9))
    assert [row["device"] for row in rows] == ["xdut.xm2", "xdut.xm1"]


@pytest.mark.parametrize("out, expected", [
    ([0.0, 3.0, -3.5, 0.0], (3.5, 2e-9)),
    ([0.0, -3.5, 3.0, 0.0], (3.5, 1e-9)),
    ([0.0, 3.5, -3.0, 0.0], (3.5, 1e-9)),
    ([0.0, -3.0, 3.5, 0.0], (3.5, 2e-9)),
])
def test_worst_of_unequal_values_either_order(tmp_path, out, expected):
    tiny_run(tmp_path, out=out, mid=[3.6] * 4)
    found, _ = rows_by_device(tmp_path)
    assert found["xdut.xm1"]["vds"] == pytest.approx(expected)


@pytest.mark.parametrize("mid, first", [([3.6, 3.6, 3.6], "xdut.xm1"), ([3.6, -1.0, 3.6], "xdut.xm2")])
def test_worst_device_first_either_order(tmp_path, mid, first):
    tiny_run(tmp_path, out=[0.0, 3.9, 0.0], mid=mid)
    _, rows = rows_by_device(tmp_path)
    assert rows[0]["device"] == first


def test_listing_marks_values_above_vdda(tmp_path):
    tiny_run(tmp_path, out=[0.0, 3.7, 3.5], mid=[3.6, 3.6, 3.6])
    _, rows = rows_by_device(tmp_path)
    text = voltages.listing(rows, 3.6)
    line = next(line for line in text.splitlines() if line.startswith("xdut.xm1"))
    assert "3.700*" in line and line.count("*") == 2
    assert text.splitlines()[-1] == "1 of 2 devices above VDDA"
    assert voltages.listing(rows, 3.8).splitlines()[-1] == "0 of 2 devices above VDDA"


def test_listing_leaves_solver_noise_at_the_rail_unmarked(tmp_path):
    tiny_run(tmp_path, out=[0.0, 3.6 + 2e-6, 3.5], mid=[3.6, 3.6, 3.6])
    _, rows = rows_by_device(tmp_path)
    assert voltages.listing(rows, 3.6).splitlines()[-1] == "0 of 2 devices above VDDA"
    tiny_run(tmp_path, out=[0.0, 3.602, 3.5], mid=[3.6, 3.6, 3.6])
    _, rows = rows_by_device(tmp_path)
    assert voltages.listing(rows, 3.6).splitlines()[-1] == "1 of 2 devices above VDDA"


def test_main_prints_the_listing(tmp_path, capsys):
    tiny_run(tmp_path, out=[0.0, 3.7, 3.5], mid=[3.6, 3.6, 3.6])
    assert voltages.main([str(tmp_path)]) == 0
    assert "VDDA 3.6 V" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_missing_waveforms_fail(tmp_path, capsys):
    tiny_run(tmp_path, out=[0.0, 1.0], mid=[3.6, 3.6])
    (tmp_path / "voltages.raw").unlink()
    assert voltages.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path):
    tiny_run(tmp_path, out=[0.0, 1.0], mid=[3.6, 3.6])
    (tmp_path / "cells.spice").unlink()
    assert voltages.main([str(tmp_path)]) == 1


def test_truncated_waveforms_fail(tmp_path):
    raw = tiny_run(tmp_path, out=[0.0, 1.0, 2.0], mid=[3.6] * 3) / "voltages.raw"
    raw.write_bytes(raw.read_bytes()[:-5])
    with pytest.raises(VoltageError, match="bytes"):
        voltages.read_raw(raw)


def test_text_in_place_of_waveforms_fails(tmp_path):
    raw = tmp_path / "voltages.raw"
    raw.write_text("time v(out)\n0 1\n1 2\n")
    with pytest.raises(VoltageError, match="binary"):
        voltages.read_raw(raw)


def test_missing_node_fails(tmp_path):
    tiny_run(tmp_path, out=[0.0, 1.0], mid=[3.6, 3.6])
    devices = voltages.hv_devices(CELLS + RUN)
    vectors = voltages.read_raw(tmp_path / "voltages.raw")
    del vectors["xdut.mid"]
    with pytest.raises(VoltageError, match="xdut.mid"):
        voltages.device_voltages(devices, vectors)


def test_nan_in_waveforms_fails(tmp_path):
    tiny_run(tmp_path, out=[0.0, np.nan], mid=[3.6, 3.6])
    with pytest.raises(VoltageError, match="finite"):
        voltages.read_raw(tmp_path / "voltages.raw")
