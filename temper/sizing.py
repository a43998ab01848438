"""Sizing file of the current cell"""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import jsonfile
from .kit import KitError, check_kit, kit_file


DEVICE = "sg13_hv_pmos"

# Parameters of the kit's own cell generator, which hold the least W and L it draws DEVICE at
GENERATOR_PARAMETERS = ("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
GENERATOR_CELL = "pmosHV"

# Largest drawn size, um. Every size the kit can draw, written in nm by mistake, lies above it,
# and the 30 um CS length of the design lies well below.
LARGEST_UM = 100.0


class SizingError(Exception):
    """The sizing file is missing, garbled or holds a value that cannot be a size."""


@dataclass(frozen=True)
class Transistor:
    """One device of the unit cell, sizes in um."""

    device: str
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Sizing:
    kit: str
    provisional: bool
    iunit_na: float
    units: int
    device: str
    w_um: float
    l_um: float
    halves: int
    core_rows: int
    core_columns: int
    sw: Transistor
    cas: Transistor

    @property
    def half_w_um(self):
        """Width of one half of a unit source, um."""
        return self.w_um / self.halves


def _field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise SizingError(f"{where}: field {key!r} is missing")
    return table[key]


def _positive(table, key, where, kind=float):
    value = _field(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: field {key!r} = {value!r} is not a positive number")
    if kind is int and value != int(value):
        raise SizingError(f"{where}: field {key!r} = {value!r} is not a whole number")
    return kind(value)


def least_sizes_um(kit):
    """Least W and L (um) at which the kit's cell generator draws DEVICE."""
    path = kit_file(*GENERATOR_PARAMETERS, kit=kit)
    try:
        table = json.loads(path.read_text())["techParams"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitError(f"{path}: no techParams table ({error})") from error
    if table.get(f"{GENERATOR_CELL}_model") != DEVICE:
        raise KitError(f"{path}: {GENERATOR_CELL}_model is not {DEVICE}")
    found = []
    for key in (f"{GENERATOR_CELL}_minW", f"{GENERATOR_CELL}_minL"):
        match = re.fullmatch(r"(\d+(?:\.\d*)?)u", str(table.get(key)))
        if not match or float(match.group(1)) <= 0:
            raise KitError(f"{path}: {key} = {table.get(key)!r} is not a length in um")
        found.append(float(match.group(1)))
    return tuple(found)


def _drawn(value, key, where, least_um, kind):
    if value < least_um:
        raise SizingError(f"{where}: {key} = {value!r} is below the kit's least {DEVICE} {kind} {least_um:g} um")
    if value > LARGEST_UM:
        raise SizingError(f"{where}: {key} = {value!r} is above the largest size {LARGEST_UM:g} um that is drawn")


def _transistor(data, key, where):
    table = _field(data, key, where)
    where = f"{where} {key}"
    device = _field(table, "device", where)
    if device != DEVICE:
        raise SizingError(f"{where}: device {device!r} is not {DEVICE}")
    return Transistor(device=device, w_um=_positive(table, "w_um", where), l_um=_positive(table, "l_um", where))


def load(path):
    path = Path(path)
    data = jsonfile.read(path, SizingError)
    where = str(path)

    # Check the kit and status
    try:
        kit = check_kit(_field(data, "kit", where))
    except KitError as error:
        raise SizingError(f"{where}: {error}") from error
    provisional = _field(data, "provisional", where)
    if not isinstance(provisional, bool):
        raise SizingError(f"{where}: field 'provisional' = {provisional!r} is not true or false")

    # Read the current source, switches, cascode and array shape
    cs = _transistor(data, "cs", where)
    core = _field(data, "core", where)
    sizing = Sizing(
        kit=kit,
        provisional=provisional,
        iunit_na=_positive(data, "iunit_na", where),
        units=_positive(data, "units", where, int),
        device=cs.device,
        w_um=cs.w_um,
        l_um=cs.l_um,
        halves=_positive(data["cs"], "halves", f"{where} cs", int),
        core_rows=_positive(core, "rows", f"{where} core", int),
        core_columns=_positive(core, "columns", f"{where} core", int),
        sw=_transistor(data, "sw", where),
        cas=_transistor(data, "cas", where),
    )

    # Check for two halves at point-symmetric sites, filling the core exactly
    if sizing.halves != 2:
        raise SizingError(f"{where} cs: field 'halves' = {sizing.halves}; the common-centroid placement needs exactly 2")
    if sizing.core_rows * sizing.core_columns != (sizing.units + 1) * sizing.halves:
        raise SizingError(f"{where}: core {sizing.core_rows} x {sizing.core_columns} does not hold "
                          f"{sizing.units} units and the master of {sizing.halves} halves each")

    # Check every drawn size against the kit's least and the largest
    try:
        least_w_um, least_l_um = least_sizes_um(kit)
    except KitError as error:
        raise SizingError(f"{where}: {error}") from error
    for name, transistor in (("cs", cs), ("sw", sizing.sw), ("cas", sizing.cas)):
        _drawn(transistor.w_um, "w_um", f"{where} {name}", least_w_um, "width")
        _drawn(transistor.l_um, "l_um", f"{where} {name}", least_l_um, "length")
    _drawn(sizing.half_w_um, "w_um / halves", f"{where} cs", least_w_um, "width")
    return sizing
