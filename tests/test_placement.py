"""Placement tests"""

from collections import Counter
from dataclasses import replace

import pytest

from temper import placement

UNITS = 15
SHAPES = [(16, 2), (8, 4)]


def grid_position(site):
    return (site.column, site.row)


def off_centre(sites, rows, columns, centroid):
    """Units, and the master as 0, whose halves do not centre on the grid of a rows x columns core."""
    centre = ((columns + 1) / 2, (rows + 1) / 2)
    missed = []
    for unit in range(UNITS + 1):
        role = "master" if unit == placement.MASTER else "unit"
        if centroid(sites, role, unit, grid_position) != centre:
            missed.append(unit)
    return missed


@pytest.mark.parametrize("rows, columns", SHAPES)
def test_every_centroid_at_centre(centroid, rows, columns):
    sites = placement.place(rows, columns, UNITS)
    assert off_centre(sites, rows, columns, centroid) == []


@pytest.mark.parametrize("rows, columns", SHAPES)
def test_no_site_used_twice(rows, columns):
    sites = placement.place(rows, columns, UNITS)
    places = [(site.row, site.column) for site in sites]
    assert len(places) == len(set(places))


@pytest.mark.parametrize("rows, columns", SHAPES)
def test_site_count(rows, columns):
    sites = placement.place(rows, columns, UNITS)
    assert len(sites) == (rows + 2) * (columns + 2)


def test_site_count_of_16_by_2():
    assert len(placement.place(16, 2, UNITS)) == 72


@pytest.mark.parametrize("rows, columns", SHAPES)
def test_dummies_fill_the_ring(rows, columns):
    sites = placement.place(rows, columns, UNITS)
    dummies = {(site.row, site.column) for site in sites if site.role == "dummy"}

    # Expect full rows 0 and rows+1, and full columns 0 and columns+1
    ring = {(row, column) for row in (0, rows + 1) for column in range(columns + 2)}
    ring |= {(row, column) for row in range(rows + 2) for column in (0, columns + 1)}
    assert dummies == ring


@pytest.mark.parametrize("rows, columns", SHAPES)
def test_each_unit_has_two_halves(rows, columns):
    sites = placement.place(rows, columns, UNITS)
    halves = Counter((site.role, site.unit, site.half) for site in sites if site.role != "dummy")
    expected = {("master", 0, half): 1 for half in (0, 1)}
    expected |= {("unit", unit, half): 1 for unit in range(1, UNITS + 1) for half in (0, 1)}
    assert halves == expected


def test_moved_half_is_off_centre(centroid):
    sites = placement.place(16, 2, UNITS)
    index = next(i for i, site in enumerate(sites) if site.role == "unit" and site.unit == 7 and site.half == 0)
    sites[index] = replace(sites[index], row=sites[index].row + 1)
    assert off_centre(sites, 16, 2, centroid) == [7]


@pytest.mark.parametrize("rows, columns", [(15, 2), (5, 7), (3, 3), (0, 32), (-16, -2)])
def test_invalid_shape_raises(rows, columns):
    with pytest.raises(placement.PlacementError):
        placement.place(rows, columns, UNITS)


@pytest.mark.parametrize("halves, rows, columns", [(1, 4, 4), (3, 8, 6), (4, 8, 8)])
def test_halves_other_than_two_raise(halves, rows, columns):
    with pytest.raises(placement.PlacementError, match="halves"):
        placement.place(rows, columns, UNITS, halves)
