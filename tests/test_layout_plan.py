"""Layout plan tests"""

import os
from collections import Counter
from dataclasses import replace

import pytest

from temper import kit, placement
from temper.layout import array, magic

SHAPES = [(16, 2), (8, 4)]
UNITS = [("master", placement.MASTER), *(("unit", unit) for unit in range(1, 16))]


def plan_of(design, rows, columns):
    return array.plan_for(replace(design, core_rows=rows, core_columns=columns))


def centroids(plan, centroid):
    """Mean instance position of the master and of every unit, um."""
    positions = {instance.site: (instance.x, instance.y) for instance in plan.instances}
    sites = list(positions)
    return {unit: centroid(sites, role, unit, positions.__getitem__) for role, unit in UNITS}


def test_kit_is_found():
    assert os.environ["PDK_ROOT"]
    assert kit.root().is_dir()


@pytest.mark.parametrize("rows, columns", SHAPES)
def test_centroids_at_ring_centre(committed, centroid, rows, columns):
    plan = plan_of(committed, rows, columns)
    x1, y1, x2, y2 = plan.ntap
    centre = pytest.approx(((x1 + x2) / 2, (y1 + y2) / 2), abs=0.001)
    for unit, point in centroids(plan, centroid).items():
        assert point == centre, unit


@pytest.mark.parametrize("rows, columns", SHAPES)
def test_centre_from_pitches(committed, centroid, rows, columns):
    plan = plan_of(committed, rows, columns)

    # Work out the centre from the first site and the pitches
    centre_x = plan.x[0] + (columns + 1) / 2 * plan.frame.pitch_x
    centre_y = plan.y[0] + (rows + 1) / 2 * plan.frame.pitch_y
    assert centroids(plan, centroid)[placement.MASTER] == pytest.approx((centre_x, centre_y), abs=0.001)


def test_ring_sides(committed):
    plan = array.plan_for(committed)
    for name in ("ntap", "ptap"):
        assert set(plan.ring[name]) == {"bottom", "top", "left", "right"}


@pytest.mark.parametrize("rows, columns", SHAPES)
def test_labels_once_each(committed, rows, columns):
    plan = plan_of(committed, rows, columns)
    expected = ["VDD", "VSS", "VBP", *(f"X{unit}" for unit in range(1, 16))]
    assert Counter(label.text for label in plan.labels) == Counter(expected)


def test_script_places_every_site(committed):
    text = magic.render(array.plan_for(committed), "design/fbdac4.sizing.json", "fbdac4_array.gds")
    placed = [line for line in text.splitlines() if line.startswith("getcell cs_half ")]
    assert len(placed) == 72
    assert len(set(placed)) == 72
    assert "m=" not in text
