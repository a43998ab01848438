"""Process kit access"""

import json
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    """The kit is not the one the project is drawn for, or one of its files is missing."""


def check_kit(name):
    """Refuse any kit other than the one the project is designed on."""
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; this project is designed on {KIT}")
    return name


def root(kit=KIT):
    """Folder of the kit under $PDK_ROOT."""
    check_kit(kit)
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    folder = Path(base) / kit
    if not folder.is_dir():
        raise KitError(f"kit folder {folder} does not exist")
    return folder


def kit_file(*parts, kit=KIT):
    """Path of a file of the kit, which must exist."""
    path = root(kit).joinpath(*parts)
    if not path.exists():
        raise KitError(f"kit file {path} is missing")
    return path


def magicrc(kit=KIT):
    return kit_file("libs.tech", "magic", f"{kit}.magicrc", kit=kit)


def drc_rules(kit=KIT):
    """Rule values in um, keyed by the kit's rule name with '_' for '.', e.g. M1_b."""
    path = kit_file("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json", kit=kit)
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise KitError(f"{path}: no drc_rules table ({error})") from error
    return rules


def generator_rules(kit=KIT):
    """Values of the Magic device generator's rule set, in um (gate_to_diffcont and the like)."""
    path = kit_file("libs.tech", "magic", f"{kit}.tcl", kit=kit)
    found = {}
    for name, value in re.findall(r"^\s*dict set ruleset\s+(\w+)\s+([-\d.]+)", path.read_text(), re.M):
        found[name] = float(value)
    if not found:
        raise KitError(f"{path}: no 'dict set ruleset' lines")
    return found
