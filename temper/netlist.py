"""Schematic netlist of the unit-source array"""

from dataclasses import dataclass
from pathlib import Path

from . import placement, template


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str


def ports(units):
    """Port order of fbdac4_array."""
    return ["VDD", "VSS", "VBP", *(f"X{k}" for k in range(1, units + 1))]


def devices(sites):
    """One device per site, named by role, unit and half, or by grid place for a dummy."""
    found = []
    for site in sites:
        if site.role == "dummy":
            found.append(Device(f"D_R{site.row}C{site.column}", "VDD", "VDD"))
        else:
            label = "M" if site.role == "master" else f"U{site.unit}"
            found.append(Device(f"{label}_{'AB'[site.half]}", site.net, "VBP"))
    order = {"M": 0, "U": 1, "D": 2}
    return sorted(found, key=lambda device: (order[device.name[0]], _unit_number(device.name), device.name))


def _unit_number(name):
    return int(name[1:].split("_")[0]) if name.startswith("U") else 0


def _um(value):
    """SPICE length in um with the u suffix, exact to the 5 nm grid and without float noise."""
    return f"{round(value, 4):.10g}u"


def render(sizing, source):
    """Text of the fbdac4_array subcircuit."""
    sites = placement.place(sizing.core_rows, sizing.core_columns, sizing.units, sizing.halves)
    listed = devices(sites)
    return template.render(
        "fbdac4_array.spice.j2",
        source=source,
        ports=ports(sizing.units),
        devices=listed,
        model=sizing.device,
        w=_um(sizing.half_w_um),
        l=_um(sizing.l_um),
        site_count=len(sites),
        unit_halves=sum(site.role == "unit" for site in sites),
        master_halves=sum(site.role == "master" for site in sites),
        dummy_count=sum(site.role == "dummy" for site in sites),
    )


def write(sizing, source, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(sizing, source))
    return path
