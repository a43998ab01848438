"""Guard rings, common centroid and dummies of fbdac4_array"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from .. import kit
from . import extract, ring

CELL = "fbdac4_array"
SUPPLY = "VDD"
GATE_BUS = "VBP"
GROUND = "VSS"
PRECISION = 6


@dataclass
class Report:
    """What the check found; faults make it fail."""

    devices: int = 0
    centre: tuple = (0.0, 0.0)
    centroids: dict = field(default_factory=dict)
    faults: list = field(default_factory=list)
    grid: tuple = (0, 0)

    @property
    def passed(self):
        return not self.faults


def members(devices, units):
    """Halves of every unit (X1..Xn) and of the master (VBP), by the labelled drain net."""
    groups = {GATE_BUS: [], **{f"X{k}": [] for k in range(1, units + 1)}}
    faults = []
    for device in devices:
        if is_dummy(device):
            continue
        # Require the bulk and exactly one diffusion on the supply
        ends = [device.source, device.drain]
        if device.bulk != SUPPLY or ends.count(SUPPLY) != 1:
            faults.append(f"device at {device.place}: source or bulk not on {SUPPLY} (nets {device.source}, {device.drain}, {device.bulk})")
            continue
        drain = device.drain if device.source == SUPPLY else device.source
        if drain not in groups:
            faults.append(f"device at {device.place}: drain on {drain}, which is no unit's label")
            continue
        if device.gate != GATE_BUS:
            faults.append(f"device at {device.place}: gate on {device.gate}, not {GATE_BUS}")
        groups[drain].append(device)
    for net, halves in groups.items():
        if len(halves) != 2:
            places = ", ".join(half.place for half in halves) or "none"
            faults.append(f"{net}: {len(halves)} halves, not 2 ({places})")

    # Compare the units' halves with each other, and the master's halves with each other
    for label, nets in (("unit", [net for net in groups if net != GATE_BUS]), ("master", [GATE_BUS])):
        sizes = {(round(half.w, 6), round(half.l, 6)) for net in nets for half in groups[net]}
        if len(sizes) > 1:
            listed = ", ".join(f"W {w} L {l}" for w, l in sorted(sizes))
            faults.append(f"halves differ in size: {listed} um, among the {label} halves")
    return groups, faults


def is_dummy(device):
    return {device.source, device.gate, device.drain, device.bulk} == {SUPPLY}


def centre_of(devices):
    """Centre of the gate outlines of every device, um."""
    left = min(device.x - device.l / 2 for device in devices)
    right = max(device.x + device.l / 2 for device in devices)
    bottom = min(device.y - device.w / 2 for device in devices)
    top = max(device.y + device.w / 2 for device in devices)
    return (left + right) / 2, (bottom + top) / 2


def centroid(halves):
    """Gate-area centroid, um."""
    area = sum(half.area for half in halves)
    return (sum(half.area * half.x for half in halves) / area, sum(half.area * half.y for half in halves) / area)


def _clusters(values, gap):
    """Sorted values split wherever two neighbours lie more than gap apart; the mean of each group."""
    groups = [[]]
    for value in sorted(values):
        if groups[-1] and value - groups[-1][-1] > gap:
            groups.append([])
        groups[-1].append(value)
    return [sum(group) / len(group) for group in groups]


def dummy_faults(devices):
    """Every site of the full grid holds one device, dummies on the outer rows and columns only."""
    gap = min(device.w for device in devices) / 2
    columns = _clusters([device.x for device in devices], gap)
    rows = _clusters([device.y for device in devices], gap)
    sites = {}
    for device in devices:
        column = min(range(len(columns)), key=lambda index: abs(columns[index] - device.x))
        row = min(range(len(rows)), key=lambda index: abs(rows[index] - device.y))
        sites.setdefault((row, column), []).append(device)

    faults = []
    for row in range(len(rows)):
        for column in range(len(columns)):
            place = f"row {row} column {column} ({columns[column]:.3f}, {rows[row]:.3f}) um"
            found = sites.get((row, column), [])
            edge = row in (0, len(rows) - 1) or column in (0, len(columns) - 1)
            if len(found) != 1:
                faults.append(f"site at {place}: {len(found)} devices")
            elif edge and not is_dummy(found[0]):
                faults.append(f"edge site at {place}: not a dummy")
            elif not edge and is_dummy(found[0]):
                faults.append(f"core site at {place}: a dummy")
    return (len(rows), len(columns)), faults


def check(path, units=15, tolerance_um=0.1, kit_name=kit.KIT, cell_name=CELL):
    table = extract.kit_layers(kit_name)
    layout, cell = extract.load(path, cell_name)
    extraction = extract.extraction(layout, cell, table)
    devices = extraction.devices
    if not devices:
        raise extract.CheckError(f"{path}: no devices in {cell_name}")
    wanted = {SUPPLY, GROUND, GATE_BUS, *(f"X{k}" for k in range(1, units + 1))}
    missing = wanted - extract.labels(layout, cell, table)
    if missing:
        raise extract.CheckError(f"{path}: labels missing in {cell_name}: {', '.join(sorted(missing, key=_label_order))}")
    report = Report(devices=len(devices))

    # Check rings
    report.faults += ring_faults(layout, cell, table, extraction, kit.drc_rules(kit_name))

    # Group the units and find their centroids
    groups, faults = members(devices, units)
    report.faults += faults
    report.centre = centre_of(devices)
    for net, halves in groups.items():
        if halves:
            x, y = centroid(halves)
            # Round to the grid's precision so that an offset of exactly the tolerance passes on either axis
            error = round(math.hypot(x - report.centre[0], y - report.centre[1]), PRECISION)
            report.centroids[net] = (x, y, error)
    off = sorted(((error, net) for net, (_, _, error) in report.centroids.items() if error > tolerance_um), reverse=True)
    for error, net in off:
        report.faults.append(f"{net}: centroid {error:.3f} um from the array centre (at most {tolerance_um} um)")

    # Check dummies
    report.grid, faults = dummy_faults(devices)
    report.faults += faults
    return report


def _label_order(name):
    return (0, name) if not name.startswith("X") else (1, int(name[1:]))


def ring_faults(layout, cell, table, extraction, rules):
    """n-tap ring on VDD around every device and p-tap ring on VSS around the n-tap ring."""
    devices = extraction.devices
    dbu = layout.dbu
    activ = extract.region(layout, cell, table["Activ.drawing"])
    psd = extract.region(layout, cell, table["pSD.drawing"])
    nwell = extract.region(layout, cell, table["NWell.drawing"])
    contacts = extract.region(layout, cell, table["Cont.drawing"])
    metal = extract.region(layout, cell, table["Metal1.drawing"])

    # Take sizes from the kit's rules, in database units
    contact = round(rules["Cnt_a"] / dbu)
    width = round((rules["Cnt_a"] + 2 * rules["Cnt_c"]) / dbu)
    space = round(rules["Cnt_b"] / dbu)

    # Collect the gate outlines the n-tap ring must hold
    gates = db.Box()
    for device in devices:
        gates += db.DBox(device.x - device.l / 2, device.y - device.w / 2, device.x + device.l / 2, device.y + device.w / 2).to_itype(dbu)

    # Check the n-tap ring, then the p-tap ring around it
    ntap = ((activ - psd) & nwell).merged()
    ptap = ((activ & psd) - nwell).merged()
    inner = ring.check("n-tap ring", ntap, contacts, metal, gates, width, contact, space, dbu,
                       SUPPLY, lambda x, y: extraction.tap_net("ntap", x, y))
    outer = ring.check("p-tap ring", ptap, contacts, metal, inner.outer, width, contact, space, dbu,
                       GROUND, lambda x, y: extraction.tap_net("ptap", x, y))
    return inner.faults + outer.faults
