"""Layer numbers from the kit's KLayout layer properties"""

import re
import xml.etree.ElementTree as ElementTree

from .. import kit


class LayerError(Exception):
    """The kit's layer table is missing or lacks a layer the check needs."""


def layer_table(kit_name=kit.KIT):
    """Map of 'Name.purpose' to (layer, datatype), read from the kit's .lyp file."""
    path = kit.kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp", kit=kit_name)
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LayerError(f"{path}: {error}") from error
    table = {}
    for properties in tree.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
        if name and match:
            table[name.strip()] = (int(match[1]), int(match[2]))
    return table


def layers(names, kit_name=kit.KIT):
    """(layer, datatype) for each wanted name; a name the kit lacks is an error."""
    table = layer_table(kit_name)
    missing = [name for name in names if name not in table]
    if missing:
        raise LayerError(f"the kit's layer table has no {', '.join(missing)}")
    return {name: table[name] for name in names}
