# ============================================================================
# test_integrator_layout.py  placement rules of the drawn integrator
# ============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))
spec = importlib.util.spec_from_file_location("integrator_layout", LAYOUT / "integrator.py")
integrator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(integrator)

UNITS = ["C1A", "C1B", "C1C", "C1D", "C2A", "C2B", "C2C", "C2D", "C2E"]


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
def test_array_places_every_unit_once_inside_a_dummy_ring():
    places, dummies = integrator.unit_places(integrator.ARRAY, UNITS)
    assert places["C2E"] == (2, 2) and places["C1A"] == (1, 3) and places["C2D"] == (2, 1)
    assert len(dummies) == 16 and integrator.ring_only(integrator.ARRAY)


def test_coarse_and_fine_units_share_the_centre():
    places, _ = integrator.unit_places(integrator.ARRAY, UNITS)
    c1 = integrator.centroid(places, ["C1A", "C1B", "C1C", "C1D"])
    c2 = integrator.centroid(places, ["C2A", "C2B", "C2C", "C2D"])
    assert c1 == c2 == places["C2E"] == (2.0, 2.0)


def test_a_unit_off_centre_moves_its_centroid():
    shifted = ["D D D D D", "D C1A C2A C1B D", "D C2B C2E C2C D", "D C2D C1C C1D D", "D D D D D"]
    places, _ = integrator.unit_places(shifted, UNITS)
    assert integrator.centroid(places, ["C1A", "C1B", "C1C", "C1D"]) != (2.0, 2.0)


@pytest.mark.parametrize("pattern", [
    ["D D D", "D C1A D", "D C1A D"],                        # a unit twice
    ["D D D", "D C1A C2A", "D D"],                          # rows of two lengths
    ["D D D D D", "D C1A C2A C1B D", "D C2B C2E C2C D", "D C1C C2D D D", "D D D D D"],   # C1D left out
])
def test_garbled_patterns_fail(pattern):
    with pytest.raises(ValueError):
        integrator.unit_places(pattern, UNITS)


def test_a_unit_in_the_ring_is_no_ring_of_dummies():
    pattern = ["D D D D D", "D C1A C2A C1B D", "D C2B C2E C2C D", "D C1C C2D C1D D", "D D C1E D D"]
    assert not integrator.ring_only(pattern)


def test_centroid_of_nothing_fails():
    with pytest.raises(ValueError):
        integrator.centroid({}, [])


# ----------------------------------------------------------------------------
# Drawing grid
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("length, drawn", [(42.449, 42.45), (1.446, 1.445), (52.555, 52.555), (2.999, 3.0)])
def test_lengths_are_drawn_on_the_grid(length, drawn):
    assert integrator.on_grid(length) == pytest.approx(drawn, abs=1e-9)
    assert abs(integrator.on_grid(length) - length) <= integrator.GRID / 2 + 1e-9


def test_places_land_on_twice_the_grid():
    assert integrator.even(1.003) == pytest.approx(1.0)
    assert integrator.even(1.003, up=True) == pytest.approx(1.01)
