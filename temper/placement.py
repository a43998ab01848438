"""Common-centroid placement of the unit-source array"""

from dataclasses import dataclass

MASTER = 0


class PlacementError(Exception):
    """The core shape cannot hold the units as point-symmetric pairs."""


@dataclass(frozen=True)
class Site:
    """One half-unit device site; row and column count the full grid, dummy ring included."""

    row: int
    column: int
    role: str          # unit, master or dummy
    unit: int = -1     # 1..units for a unit, MASTER for the master
    half: int = -1     # 0 or 1

    @property
    def net(self):
        """Drain net of the site."""
        return {"unit": f"X{self.unit}", "master": "VBP", "dummy": "VDD"}[self.role]


def _pairs(rows, columns):
    """Core sites grouped with their point-symmetric partner, most central pair first."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = []
    taken = set()
    for row in range(rows):
        for column in range(columns):
            if (row, column) in taken:
                continue
            partner = (rows - 1 - row, columns - 1 - column)
            taken.update({(row, column), partner})
            pairs.append(((row, column), partner))

    # Sort by distance from the centre, rows before columns on ties
    def distance(pair):
        (row, column), _ = pair
        return ((row - centre[0]) ** 2 + (column - centre[1]) ** 2, row, column)

    return sorted(pairs, key=distance)


def place(rows, columns, units, halves=2):
    """Every site of a core of rows x columns with one ring of dummies around it."""
    if halves != 2:
        raise PlacementError(f"{halves} halves per unit: point symmetry needs exactly 2")
    if rows < 1 or columns < 1 or rows * columns != (units + 1) * halves:
        raise PlacementError(f"core {rows} x {columns} does not hold {units} units and the master as pairs")

    # Put the master at the centre, then the units
    sites = []
    for index, pair in enumerate(_pairs(rows, columns)):
        role, unit = ("master", MASTER) if index == 0 else ("unit", index)
        for half, (row, column) in enumerate(pair):
            sites.append(Site(row + 1, column + 1, role, unit, half))

    # Fill the dummy ring
    for row in range(rows + 2):
        for column in range(columns + 2):
            if row in (0, rows + 1) or column in (0, columns + 1):
                sites.append(Site(row, column, "dummy"))
    return sorted(sites, key=lambda site: (site.row, site.column))


def grid_shape(sites):
    """Rows and columns of the full grid."""
    return max(site.row for site in sites) + 1, max(site.column for site in sites) + 1

