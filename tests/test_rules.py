# ============================================================================
# test_rules.py  known answers for the LU.b and wide-metal checks
# ============================================================================

import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV     = (1, 0)
NSD_BLOCK = (7, 21)
PSD       = (14, 0)
IND       = (27, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
         "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


# ----------------------------------------------------------------------------
# Drawing and running
# ----------------------------------------------------------------------------
def write_gds(path, shapes, top="TOP"):
    """Write one top cell holding (layer, (left, bottom, right, top)) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*args):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, args)],
        capture_output=True, text=True, check=False)
    summary = re.search(r"violations\s+\((.*)\)", result.stdout)
    counts = {}
    if summary:
        counts = {rule: int(count) for rule, count in
                  re.findall(r"(\S+) (\d+)", summary.group(1))}
    return result, counts


def only(rule):
    """Summary counts with one violation of rule and none of any other."""
    return {name: int(name == rule) for name in RULES}


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def nplus_and_tie(tie_left, tie_bottom=0.0, tie_in_nwell=False):
    shapes = [
        (ACTIV, (0.0, 0.0, 0.5, 0.5)),
        (ACTIV, (tie_left, tie_bottom, tie_left + 1.0, tie_bottom + 1.0)),
        (PSD,   (tie_left - 0.2, tie_bottom - 0.2, tie_left + 1.2, tie_bottom + 1.2)),
    ]
    if tie_in_nwell:
        shapes.append((NWELL, (tie_left - 2.0, tie_bottom - 2.0,
                               tie_left + 3.0, tie_bottom + 3.0)))
    return shapes


@pytest.mark.parametrize("distance, expected", [(19.0, 0), (21.0, 1)])
def test_tie_distance(tmp_path, distance, expected):
    gds = write_gds(tmp_path / "lu.gds", nplus_and_tie(distance))
    result, counts = run(gds)
    assert counts["LU.b"] == expected
    assert result.returncode == expected


@pytest.mark.parametrize("offset, expected", [(14.0, 0), (15.0, 1)])
def test_tie_distance_diagonal(tmp_path, offset, expected):
    # The far corner of the N+ box lies 19.8 um or 21.2 um from the tie corner.
    gds = write_gds(tmp_path / "lu.gds", nplus_and_tie(offset, offset))
    _, counts = run(gds)
    assert counts["LU.b"] == expected


def test_far_area_is_placed(tmp_path):
    gds = write_gds(tmp_path / "lu.gds", nplus_and_tie(21.0))
    result, _ = run(gds)
    line = next(line for line in result.stdout.splitlines() if line.startswith("LU.b"))
    assert "Activ" in line
    assert "x=     0.250 y=     0.250" in line
    assert "box (0,0;0.5,0.5)" in line


def test_tie_inside_nwell_does_not_count(tmp_path):
    gds = write_gds(tmp_path / "lu.gds", nplus_and_tie(10.0, tie_in_nwell=True))
    _, counts = run(gds)
    assert counts["LU.b"] == 1


def test_nwell_tap_and_blocked_activ_are_not_nplus(tmp_path):
    shapes = nplus_and_tie(10.0) + [
        (NWELL,     (40.0, 0.0, 45.0, 5.0)),
        (ACTIV,     (41.0, 1.0, 42.0, 2.0)),
        (ACTIV,     (60.0, 0.0, 61.0, 1.0)),
        (NSD_BLOCK, (59.8, -0.2, 61.2, 1.2)),
    ]
    gds = write_gds(tmp_path / "lu.gds", shapes)
    result, counts = run(gds)
    assert counts["LU.b"] == 0
    assert result.returncode == 0


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------
def two_lines(layer, width, other_width, run, gap):
    """Two lines side by side over the same run, the first one width wide."""
    return [
        (layer, (0.0, 0.0, width, run)),
        (layer, (width + gap, 0.0, width + gap + other_width, run)),
    ]


WIDE_CASES = [
    # layer,     width, other, run,  gap,  rule
    (METAL1,      1.0,  0.2,   5.0,  0.21, "M1.e"),
    (METAL1,      1.0,  0.2,   5.0,  0.23, None),
    (METAL3,      1.0,  0.2,   5.0,  0.23, "M3.e"),
    (METAL3,      1.0,  0.2,   5.0,  0.25, None),
    (METAL1,     12.0,  0.2,  12.0,  0.59, "M1.f"),
    (METAL1,     12.0,  0.2,  12.0,  0.61, None),
    (METAL2,     12.0,  0.2,  12.0,  0.59, "M2.f"),
    (METAL2,     12.0,  0.2,  12.0,  0.61, None),
    (TOPMETAL2,   6.0,  2.0,  60.0,  4.99, "TM2.bR"),
    (TOPMETAL2,   6.0,  2.0,  60.0,  5.01, None),
    (METAL1,      1.0,  1.0,   5.0,  0.21, "M1.e"),
]


@pytest.mark.parametrize("layer, width, other, run_length, gap, rule", WIDE_CASES)
def test_wide_gap(tmp_path, layer, width, other, run_length, gap, rule):
    gds = write_gds(tmp_path / "wide.gds", two_lines(layer, width, other, run_length, gap))
    result, counts = run(gds)
    assert counts == only(rule)
    assert result.returncode == (1 if rule else 0)


def test_inductor_turns_are_not_wide_lines(tmp_path):
    shapes = two_lines(TOPMETAL2, 6.0, 6.0, 60.0, 4.99) + [(IND, (-1.0, -1.0, 18.0, 61.0))]
    gds = write_gds(tmp_path / "ind.gds", shapes)
    _, counts = run(gds)
    assert counts["TM2.bR"] == 0


@pytest.mark.parametrize("width, expected", [(0.30, 0), (0.31, 1)])
def test_narrow_line_at_small_gap(tmp_path, width, expected):
    gds = write_gds(tmp_path / "narrow.gds", two_lines(METAL1, width, 0.2, 5.0, 0.2))
    _, counts = run(gds)
    assert counts["M1.e"] == expected


@pytest.mark.parametrize("run_length, expected", [(0.99, 0), (1.01, 1)])
def test_short_run(tmp_path, run_length, expected):
    gds = write_gds(tmp_path / "run.gds", two_lines(METAL2, 1.0, 1.0, run_length, 0.21))
    _, counts = run(gds)
    assert counts["M2.e"] == expected


@pytest.mark.parametrize("run_length, expected", [(9.0, 0), (11.0, 1)])
def test_short_run_of_very_wide_line(tmp_path, run_length, expected):
    gds = write_gds(tmp_path / "run.gds", two_lines(METAL1, 12.0, 0.2, run_length, 0.5))
    _, counts = run(gds)
    assert counts["M1.f"] == expected


def test_narrow_stub_of_wide_line(tmp_path):
    shapes = [
        (METAL1, (0.0, 0.0, 3.0, 3.0)),
        (METAL1, (3.0, 1.0, 3.2, 6.0)),
        (METAL1, (3.41, 3.5, 3.61, 8.0)),
    ]
    gds = write_gds(tmp_path / "stub.gds", shapes)
    _, counts = run(gds)
    assert counts["M1.e"] == 0


@pytest.mark.parametrize("height, expected", [(0.6, 0), (1.2, 1)])
def test_run_counts_only_the_wide_part(tmp_path, height, expected):
    shapes = [
        (METAL1, (0.0, 0.0, 2.0, height)),
        (METAL1, (1.8, -2.0, 2.0, 0.0)),
        (METAL1, (2.21, -2.0, 2.41, height)),
    ]
    gds = write_gds(tmp_path / "bar.gds", shapes)
    _, counts = run(gds)
    assert counts["M1.e"] == expected


def test_gap_is_placed(tmp_path):
    gds = write_gds(tmp_path / "wide.gds", two_lines(METAL1, 1.0, 0.2, 5.0, 0.21))
    result, _ = run(gds)
    line = next(line for line in result.stdout.splitlines() if line.startswith("M1.e"))
    assert "Metal1" in line
    assert "x=     1.105 y=     2.500" in line
    assert "(1.21,0;1.21,5)" in line and "(1,5;1,0)" in line


def test_shapes_in_placed_cells(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    line = layout.create_cell("LINE")
    line.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 5))
    for x in (0.0, 1.21):
        top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(x, 0))))
    gds = tmp_path / "placed.gds"
    layout.write(str(gds))
    _, counts = run(gds)
    assert counts == only("M1.e")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def test_clean_layout_passes(tmp_path):
    shapes = nplus_and_tie(5.0) + two_lines(METAL1, 1.0, 0.2, 5.0, 0.3)
    gds = write_gds(tmp_path / "clean.gds", shapes)
    result, counts = run(gds)
    assert result.returncode == 0
    assert counts == only(None)


def test_missing_gds_fails(tmp_path):
    result, counts = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such GDS file" in result.stderr
    assert not counts


def test_random_bytes_fail(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    result, counts = run(gds)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not counts


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", two_lines(METAL1, 1.0, 0.2, 5.0, 0.3)).read_bytes()
    gds = tmp_path / "cut.gds"
    gds.write_bytes(whole[: len(whole) // 2])
    result, counts = run(gds)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not counts


def test_layout_without_cells_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    db.Layout().write(str(gds))
    result, counts = run(gds)
    assert result.returncode != 0
    assert "no top cell" in result.stderr
    assert not counts


def test_top_cell_choice(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    dirty = layout.create_cell("DIRTY")
    for layer, box in two_lines(METAL1, 1.0, 0.2, 5.0, 0.21):
        dirty.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.create_cell("CLEAN").shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    gds = tmp_path / "two.gds"
    layout.write(str(gds))

    result, counts = run(gds)
    assert result.returncode != 0
    assert "several top cells" in result.stderr
    assert not counts

    result, counts = run(gds, "DIRTY")
    assert result.returncode == 1 and counts["M1.e"] == 1

    result, counts = run(gds, "CLEAN")
    assert result.returncode == 0

    result, counts = run(gds, "NONE")
    assert result.returncode != 0 and "no cell named NONE" in result.stderr
