"""Closed tap rings"""

from dataclasses import dataclass

import klayout.db as db


@dataclass(frozen=True)
class Ring:
    """Outer box of a ring in database units, and what is wrong with it."""

    name: str
    outer: object
    faults: list


def _um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def _frame(box, inset, width):
    """Band of the given width that runs inset from the box's edge, as a region."""
    outer = box.enlarged(-inset, -inset)
    inner = box.enlarged(-inset - width, -inset - width)
    return db.Region(outer) - db.Region(inner)


def check(name, tap, contacts, metal, enclosed, width, contact, contact_space, dbu, supply, net_at):
    """A ring of tap, contacts and Metal1 of the given width along the outline of the tap shapes, on its supply net.

    tap, contacts and metal are merged regions, and enclosed is the box the ring must hold inside. width,
    contact and contact_space are in database units. net_at(x_um, y_um) names the net of the tap there.
    """
    faults = []
    if tap.is_empty():
        return Ring(name, None, [f"{name}: no tap shapes"])
    outer = tap.bbox()

    # Check the tap band
    band = _frame(outer, 0, width)
    for gap in (band - tap).merged().each():
        faults.append(f"{name}: tap missing at {_um(gap.bbox(), dbu)}")

    # Check the contact row along the band's middle. Magic spaces cuts a little wider at corners, so cuts up
    # to two spacings apart count as a closed row, and one missing cut still opens it.
    row = _frame(outer, (width - contact) // 2, contact)
    cuts = (contacts & band).sized(contact_space)
    for gap in (row - cuts).merged().each():
        faults.append(f"{name}: contacts missing at {_um(gap.bbox(), dbu)}")

    # Check Metal1 over the contact row
    for gap in (row - metal).merged().each():
        faults.append(f"{name}: Metal1 missing at {_um(gap.bbox(), dbu)}")

    # Probe the band's net at the middle of its bottom side
    net = net_at((outer.left + outer.right) / 2 * dbu, (outer.bottom + width / 2) * dbu)
    if net not in (None, supply):
        faults.append(f"{name}: on net {net}, not {supply}")

    # Check what the ring must enclose
    hole = outer.enlarged(-width, -width)
    if enclosed is not None and not (hole.contains(enclosed.p1) and hole.contains(enclosed.p2)):
        faults.append(f"{name}: does not enclose {_um(enclosed, dbu)}")
    return Ring(name, outer, faults)
