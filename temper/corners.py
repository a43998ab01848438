"""Corners of the specification"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/fbdac4.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(Exception):
    """The specification's corner table is missing or garbled."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str       # tt, ss, ff, sf or fs
    vdd: float         # V
    temp: float        # degrees C


def load(path=LIMITS):
    """Corners of the locked specification, in its order."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError as error:
        raise CornerError(f"{path}: file is missing") from error
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not valid TOML ({error})") from error
    entries = table.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise CornerError(f"{path}: corner is not a list of [[corner]] tables")
    found = []
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from error
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} has process {corner.process!r}")
        if not (math.isfinite(corner.vdd) and math.isfinite(corner.temp)):
            raise CornerError(f"{path}: corner {corner.name} has no finite vdd or temp")
        if corner.name in (other.name for other in found):
            raise CornerError(f"{path}: corner {corner.name} is listed twice")
        found.append(corner)
    if not found:
        raise CornerError(f"{path}: no [[corner]] entries")
    return found

