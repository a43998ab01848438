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

# Keys of the file and of each entry
TOP_KEYS = ("generator", "provisional", "kit", "iunit_na", "units", "cs", "master", "sw", "cas", "core", "inputs",
            "bias", "skew_ns")
HALVED_KEYS = ("device", "w_um", "l_um", "halves")
TRANSISTOR_KEYS = ("device", "w_um", "l_um")
CORE_KEYS = ("rows", "columns")
INPUT_KEYS = ("path", "sha256")
BIAS_KEYS = ("vswon_v", "vswon_low_v", "vswon_high_v", "vbp_v")


class SizingError(Exception):
    """The sizing file is missing, garbled or holds a value that cannot be a size."""


@dataclass(frozen=True)
class Transistor:
    """One device of the unit cell, sizes in um."""

    device: str
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Input:
    """A file the generator read, with its SHA-256 in hex."""

    path: str
    sha256: str


@dataclass(frozen=True)
class Bias:
    """Node voltages of one corner, V."""

    vswon_v: float
    vswon_low_v: float
    vswon_high_v: float
    vbp_v: float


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
    master_w_um: float
    master_l_um: float
    master_halves: int
    generator: str
    inputs: dict           # name -> Input
    bias: dict             # corner name -> Bias
    skew_ns: float | None

    @property
    def half_w_um(self):
        """Width of one half of a unit source, um."""
        return self.w_um / self.halves

    @property
    def master_half_w_um(self):
        """Width of one half of the master, um."""
        return self.master_w_um / self.master_halves


def _field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise SizingError(f"{where}: field {key!r} is missing")
    return table[key]


def _known(table, keys, where):
    """Refuse a key the entry does not take."""
    if not isinstance(table, dict):
        return
    for key in table:
        if key not in keys:
            raise SizingError(f"{where}: unknown key {key!r}")


def _table(data, key, where):
    table = _field(data, key, where)
    if not isinstance(table, dict):
        raise SizingError(f"{where}: field {key!r} is not a table")
    return table


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _positive(table, key, where, kind=float):
    value = _field(table, key, where)
    if not _number(value) or value <= 0:
        raise SizingError(f"{where}: field {key!r} = {value!r} is not a positive number")
    if kind is int and value != int(value):
        raise SizingError(f"{where}: field {key!r} = {value!r} is not a whole number")
    return kind(value)


def _finite(table, key, where):
    value = _field(table, key, where)
    if not _number(value):
        raise SizingError(f"{where}: field {key!r} = {value!r} is not a finite number")
    return float(value)


def _text(table, key, where):
    value = _field(table, key, where)
    if not isinstance(value, str) or not value.strip():
        raise SizingError(f"{where}: field {key!r} = {value!r} is not a text")
    return value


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


def _transistor(data, key, where, keys=TRANSISTOR_KEYS):
    table = _field(data, key, where)
    where = f"{where} {key}"
    _known(table, keys, where)
    device = _field(table, "device", where)
    if device != DEVICE:
        raise SizingError(f"{where}: device {device!r} is not {DEVICE}")
    return Transistor(device=device, w_um=_positive(table, "w_um", where), l_um=_positive(table, "l_um", where))


def _halves(data, key, where):
    """Halves of a source drawn as parallel devices; the common-centroid placement needs exactly 2."""
    halves = _positive(data[key], "halves", f"{where} {key}", int)
    if halves != 2:
        raise SizingError(f"{where} {key}: field 'halves' = {halves}; the common-centroid placement needs exactly 2")
    return halves


def _inputs(data, where):
    table = _table(data, "inputs", where)
    found = {}
    for name, entry in table.items():
        place = f"{where} inputs {name}"
        if not isinstance(entry, dict):
            raise SizingError(f"{place}: entry is not a table")
        _known(entry, INPUT_KEYS, place)
        sha256 = _field(entry, "sha256", place)
        if not isinstance(sha256, str) or not re.fullmatch(r"[0-9a-f]{64}", sha256):
            raise SizingError(f"{place}: field 'sha256' = {sha256!r} is not 64 lower-case hex digits")
        input_path = _text(entry, "path", place)
        if input_path.startswith("/"):
            raise SizingError(f"{place}: field 'path' = {input_path!r} is a machine path; give it from the project's "
                              f"root or $PDK_ROOT")
        found[name] = Input(path=input_path, sha256=sha256)
    return found


def _bias(data, where):
    table = _table(data, "bias", where)
    found = {}
    for corner, entry in table.items():
        place = f"{where} bias {corner}"
        if not isinstance(entry, dict):
            raise SizingError(f"{place}: entry is not a table")
        _known(entry, BIAS_KEYS, place)
        found[corner] = Bias(*(_finite(entry, key, place) for key in BIAS_KEYS))
    return found


def load(path):
    path = Path(path)
    data = jsonfile.read(path, SizingError)
    where = str(path)
    if not isinstance(data, dict):
        raise SizingError(f"{where}: not a table of fields")
    _known(data, TOP_KEYS, where)

    # Check the kit, status and origin
    try:
        kit = check_kit(_field(data, "kit", where))
    except KitError as error:
        raise SizingError(f"{where}: {error}") from error
    provisional = _field(data, "provisional", where)
    if not isinstance(provisional, bool):
        raise SizingError(f"{where}: field 'provisional' = {provisional!r} is not true or false")
    generator = _text(data, "generator", where)

    # Read the inputs and biases, which only a provisional file may leave out
    inputs, bias = {}, {}
    if not provisional or "inputs" in data:
        inputs = _inputs(data, where)
    if not provisional or "bias" in data:
        bias = _bias(data, where)
    skew_ns = _finite(data, "skew_ns", where) if "skew_ns" in data else None

    # Read the current sources, switches, cascode and array shape
    cs = _transistor(data, "cs", where, HALVED_KEYS)
    master = _transistor(data, "master", where, HALVED_KEYS)
    core = _field(data, "core", where)
    _known(core, CORE_KEYS, f"{where} core")
    sizing = Sizing(
        kit=kit,
        provisional=provisional,
        iunit_na=_positive(data, "iunit_na", where),
        units=_positive(data, "units", where, int),
        device=cs.device,
        w_um=cs.w_um,
        l_um=cs.l_um,
        halves=_halves(data, "cs", where),
        core_rows=_positive(core, "rows", f"{where} core", int),
        core_columns=_positive(core, "columns", f"{where} core", int),
        sw=_transistor(data, "sw", where),
        cas=_transistor(data, "cas", where),
        master_w_um=master.w_um,
        master_l_um=master.l_um,
        master_halves=_halves(data, "master", where),
        generator=generator,
        inputs=inputs,
        bias=bias,
        skew_ns=skew_ns,
    )

    # Check that the core holds every unit and the master as point-symmetric pairs
    if sizing.core_rows * sizing.core_columns != (sizing.units + 1) * sizing.halves:
        raise SizingError(f"{where}: core {sizing.core_rows} x {sizing.core_columns} does not hold "
                          f"{sizing.units} units and the master of {sizing.halves} halves each")

    # Check every drawn size against the kit's least and the largest
    try:
        least_w_um, least_l_um = least_sizes_um(kit)
    except KitError as error:
        raise SizingError(f"{where}: {error}") from error
    for name, transistor in (("cs", cs), ("master", master), ("sw", sizing.sw), ("cas", sizing.cas)):
        _drawn(transistor.w_um, "w_um", f"{where} {name}", least_w_um, "width")
        _drawn(transistor.l_um, "l_um", f"{where} {name}", least_l_um, "length")
    _drawn(sizing.half_w_um, "w_um / halves", f"{where} cs", least_w_um, "width")
    _drawn(sizing.master_half_w_um, "w_um / halves", f"{where} master", least_w_um, "width")
    return sizing
