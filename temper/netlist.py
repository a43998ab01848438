"""Schematic netlists of the array and unit cells"""

from dataclasses import dataclass
from pathlib import Path

from . import placement, template


@dataclass(frozen=True)
class Device:
    """One half-unit device of the array, lengths as SPICE values."""

    name: str
    drain: str
    gate: str
    w: str
    l: str


@dataclass(frozen=True)
class Instance:
    """One device of a unit cell, lengths as SPICE values."""

    name: str
    drain: str
    gate: str
    source: str
    model: str
    w: str
    l: str


# Subcircuit names and their port orders
UNIT = "fbdac4_unit"
UNIT_CASCODED = "fbdac4_unit_cascoded"
UNIT_PORTS = {
    UNIT: ["VDD", "VBP", "VGP", "VGN", "OUTP", "OUTN"],
    UNIT_CASCODED: ["VDD", "VBP", "VBC", "VGP", "VGN", "OUTP", "OUTN"],
}
ARRAY = "fbdac4_array"
ARRAY_FILE = "fbdac4_array.spice"
SWITCHED = "fbdac4_switched"
SWITCHED_FILE = "fbdac4_switched.spice"
ARRAY_INSTANCE = "XARRAY"


def ports(units):
    """Port order of fbdac4_array."""
    return ["VDD", "VSS", "VBP", *(f"X{k}" for k in range(1, units + 1))]


def devices(sizing, sites):
    """One device per site, named by role, unit and half, or by grid place for a dummy.

    The master's halves take the master's size. A dummy stands in for a unit half at the array's
    edge, so it takes the units' size.
    """
    unit = (_um(sizing.half_w_um), _um(sizing.l_um))
    master = (_um(sizing.master_half_w_um), _um(sizing.master_l_um))
    found = []
    for site in sites:
        if site.role == "dummy":
            found.append(Device(f"D_R{site.row}C{site.column}", "VDD", "VDD", *unit))
        elif site.role == "master":
            found.append(Device(f"M_{'AB'[site.half]}", site.net, "VBP", *master))
        else:
            found.append(Device(f"U{site.unit}_{'AB'[site.half]}", site.net, "VBP", *unit))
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
    listed = devices(sizing, sites)
    return template.render(
        "fbdac4_array.spice.j2",
        source=source,
        ports=ports(sizing.units),
        devices=listed,
        model=sizing.device,
        site_count=len(sites),
        unit_halves=sum(site.role == "unit" for site in sites),
        master_halves=sum(site.role == "master" for site in sites),
        dummy_count=sum(site.role == "dummy" for site in sites),
    )


def unit_instances(sizing, cascoded):
    """Devices of a unit cell: the source halves in parallel, the cascode if asked for, then the switch pair."""
    drain = "Y" if cascoded else "X"
    found = [Instance(f"CS_{chr(ord('A') + half)}", drain, "VBP", "VDD", sizing.device, _um(sizing.half_w_um),
                      _um(sizing.l_um)) for half in range(sizing.halves)]
    if cascoded:
        found.append(Instance("CAS", "X", "VBC", "Y", *_sizes(sizing.cas)))
    found.append(Instance("SW", "OUTP", "VGP", "X", *_sizes(sizing.sw)))
    found.append(Instance("SWB", "OUTN", "VGN", "X", *_sizes(sizing.sw)))
    return found


def _sizes(transistor):
    return transistor.device, _um(transistor.w_um), _um(transistor.l_um)


def render_unit(sizing, source, cascoded=False):
    """Text of the fbdac4_unit subcircuit, or of fbdac4_unit_cascoded."""
    name = UNIT_CASCODED if cascoded else UNIT
    return template.render(
        "fbdac4_unit.spice.j2",
        source=source,
        cell=name,
        title="cascoded unit current cell" if cascoded else "unit current cell",
        ports=UNIT_PORTS[name],
        devices=unit_instances(sizing, cascoded),
    )


def switched_ports(units):
    """Port order of fbdac4_switched."""
    return ["VDD", "VSS", "VBP", "OUTP", "OUTN", *(f"GP{k}" for k in range(1, units + 1)),
            *(f"GN{k}" for k in range(1, units + 1))]


def switched_devices(sizing):
    """Conducting devices of fbdac4_switched by role, with their nets.

    Roles are master_a and master_b, then for each unit k the source halves csKa and csKb and the
    switches swK and swbK. Each entry holds the instance name in its own subcircuit, its path from
    fbdac4_switched (XARRAY.XU8_A), and its drain, gate and source nets. The array's ports carry the
    same net names in both cells, so the nets of a device inside the array hold in fbdac4_switched too.
    Every device's bulk is VDD.
    """
    sites = placement.place(sizing.core_rows, sizing.core_columns, sizing.units, sizing.halves)

    # Take the master and source halves from the array's own device list
    halves = {}
    for device in devices(sizing, sites):
        if device.name.startswith("D_"):
            continue
        label, half = device.name.split("_")
        role = f"master_{half.lower()}" if label == "M" else f"cs{label[1:]}{half.lower()}"
        name = f"X{device.name}"
        halves[role] = {"name": name, "path": f"{ARRAY_INSTANCE}.{name}", "drain": device.drain,
                        "gate": device.gate, "source": "VDD"}

    # List the master, then each unit's halves and its switch pair
    found = {role: halves[role] for role in ("master_a", "master_b")}
    for k in range(1, sizing.units + 1):
        for half in "ab"[:sizing.halves]:
            found[f"cs{k}{half}"] = halves[f"cs{k}{half}"]
        found[f"sw{k}"] = {"name": f"XSW{k}", "path": f"XSW{k}", "drain": "OUTP", "gate": f"GP{k}", "source": f"X{k}"}
        found[f"swb{k}"] = {"name": f"XSWB{k}", "path": f"XSWB{k}", "drain": "OUTN", "gate": f"GN{k}",
                            "source": f"X{k}"}
    return found


def render_switched(sizing, source):
    """Text of the fbdac4_switched subcircuit: one array instance and a switch pair per unit."""
    roles = switched_devices(sizing)
    switches = [roles[f"{kind}{k}"] for k in range(1, sizing.units + 1) for kind in ("sw", "swb")]
    return template.render(
        "fbdac4_switched.spice.j2",
        source=source,
        cell=SWITCHED,
        ports=switched_ports(sizing.units),
        array=ARRAY,
        array_instance=ARRAY_INSTANCE,
        array_ports=ports(sizing.units),
        array_file=ARRAY_FILE,
        switches=switches,
        model=sizing.sw.device,
        w=_um(sizing.sw.w_um),
        l=_um(sizing.sw.l_um),
    )


def write(sizing, source, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(sizing, source))
    return path


def write_all(sizing, source, folder):
    """Write the array, both unit cells and the switched array into folder; returns their paths."""
    folder = Path(folder)
    paths = [write(sizing, source, folder / ARRAY_FILE)]
    for cascoded in (False, True):
        path = folder / f"{UNIT_CASCODED if cascoded else UNIT}.spice"
        path.write_text(render_unit(sizing, source, cascoded))
        paths.append(path)
    path = folder / SWITCHED_FILE
    path.write_text(render_switched(sizing, source))
    paths.append(path)
    return paths
