"""Kit devices of a netlist"""

import re
from dataclasses import dataclass

# MOS subcircuits of the kit: drain, gate, source and bulk, then the model name
KIT_MOS = ("sg13_hv_pmos", "sg13_hv_nmos")
# Parasitic elements of an extracted netlist, which have no saturation edge
PASSIVE_KINDS = ("R", "C")
# Inner nets of an instance are named as signoff's extraction names them: x1/n becomes X1_N
JOIN = "_"


class NetlistError(Exception):
    """The netlist cannot be read, or holds an element that is not a kit device."""


@dataclass(frozen=True)
class Device:
    """One kit MOS of the flattened cell; nets are the top cell's, in upper case."""

    path: tuple        # instance names from the top cell down, e.g. ("XARRAY", "XU8_A")
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    found = []
    for line in text.splitlines():
        line = re.split(r"\s[;$]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise NetlistError("the netlist begins with a continuation line")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def subcircuits(text):
    """Ports and element lines of every subcircuit, by its name in upper case."""
    found, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError("a .subckt line has no name")
            if name is not None:
                raise NetlistError(f".subckt {words[1]} opens inside {name}")
            name = words[1].upper()
            if name in found:
                raise NetlistError(f"subcircuit {name} is defined twice")
            found[name] = ([word.upper() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(".ends without .subckt")
            name = None
        elif name is not None and not keyword.startswith("."):
            found[name][1].append(line)
    if name is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return found


def _net(net, nets, prefix):
    net = net.upper()
    if net in nets:
        return nets[net]
    return JOIN.join((*prefix, net)) if prefix else net


def _walk(cells, name, nets, prefix, depth):
    if depth > len(cells):
        raise NetlistError(f"subcircuit {name} instantiates itself")
    for line in cells[name][1]:
        element, *rest = line.split()
        kind = element[0].upper()
        if kind in PASSIVE_KINDS:
            continue
        if kind != "X":
            raise NetlistError(f"{name}: element {element} is not a subcircuit instance or a parasitic")
        words = [word for word in rest if "=" not in word]
        if not words:
            raise NetlistError(f"{name}: instance {element} names no subcircuit")
        *terminals, model = words
        path = (*prefix, element.upper())
        mapped = [_net(terminal, nets, prefix) for terminal in terminals]
        if model.upper() in cells:
            ports = cells[model.upper()][0]
            if len(ports) != len(mapped):
                raise NetlistError(f"{name}: {element} has {len(mapped)} nets, {model} has {len(ports)} ports")
            yield from _walk(cells, model.upper(), dict(zip(ports, mapped)), path, depth + 1)
        elif model.lower() in KIT_MOS:
            if len(mapped) != 4:
                raise NetlistError(f"{name}: {element} has {len(mapped)} nets, a kit MOS has 4")
            yield Device(path, model.lower(), *mapped)
        else:
            raise NetlistError(f"{name}: {element} is an instance of {model}, neither a subcircuit of the netlist "
                               f"nor a kit MOS")


def read(text, cell):
    """Port names of `cell` in upper case, and every kit MOS of it, its nets named from the top cell down."""
    cells = subcircuits(text)
    if cell.upper() not in cells:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    ports = cells[cell.upper()][0]
    return ports, list(_walk(cells, cell.upper(), {port: port for port in ports}, (), 0))
