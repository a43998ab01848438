"""Devices of the block by their nets"""

from collections import Counter
from dataclasses import dataclass

from .. import netlist, placement
from . import schematic, vswon
from .flatten import JOIN

# Groups of conducting devices, in report order
GROUPS = ("cs", "master", "switch", "generator")
IDLE = "idle"


class RoleError(Exception):
    """The block's device table cannot be read as one role for each set of nets."""


@dataclass(frozen=True)
class Role:
    """Devices of one set of nets (the halves of a unit share theirs); nets are the block's."""

    name: str          # cs8, master, sw8, swb8, generator_SHUNT, or the kind of an idle device
    group: str         # one of GROUPS, or IDLE for a device that carries no current at DC
    model: str
    drain: str
    gate: str
    source: str
    codes: tuple       # codes at which the devices conduct and are judged
    count: int


def signature(model, drain, gate, source):
    """What finds a device in any netlist: drain and source may be given either way round."""
    return model.lower(), gate.upper(), frozenset((drain.upper(), source.upper()))


def _array(design, both):
    sites = placement.place(design.core_rows, design.core_columns, design.units, design.halves)
    for device in netlist.devices(design, sites):
        label = device.name.split("_")[0]
        if label.startswith("D"):
            yield "dummy", IDLE, design.device, "VDD", "VDD", "VDD", ()
        elif label == "M":
            yield "master", "master", design.device, device.drain, device.gate, "VDD", both
        else:
            yield f"cs{label[1:]}", "cs", design.device, device.drain, device.gate, "VDD", both


def _switches(design):
    for device in schematic.switches(design):
        codes = (design.units,) if device.drain == "OUTP" else (0,)
        yield device.name.lower(), "switch", device.model, device.drain, device.gate, device.source, codes


def _idle(devices, kind):
    for device in devices:
        yield f"{kind}_{device.name}", IDLE, device.model, device.drain, device.gate, device.source, ()


def _generator_net(net):
    return net if net in vswon.PORTS else JOIN.join((schematic.GENERATOR_INSTANCE, net))


def _generator(design, both):
    for device in vswon.devices(design):
        nets = [_generator_net(net) for net in (device.drain, device.gate, device.source)]
        yield f"generator_{device.name}", "generator", device.model, *nets, both


def stack_middles(rows, ports):
    """Inner nets of series stacks: two channel ends of one model and gate, no gate and no port on them."""
    ends = Counter()
    gates = set()
    for row in rows:
        ends.update((row[3], row[5]))
        gates.add(row[4])
    found = set()
    for net, count in ends.items():
        if count != 2 or net in gates or net in ports:
            continue
        below = [row for row in rows if row[3] == net]
        above = [row for row in rows if row[5] == net]
        if len(below) == 1 and len(above) == 1 and below[0][2] == above[0][2] and below[0][4] == above[0][4]:
            found.add(net)
    return found


def roles(design):
    """Every device of fbdac4 as a role, conducting ones with the codes at which they are judged.

    A series stack with one gate works as one longer device whose inner segments sit in triode by
    construction, so only its drain-end segment is judged; the segments whose drain is an inner net
    of the stack count as idle.
    """
    both = (0, design.units)
    rows = [*_array(design, both), *_switches(design), *_idle(schematic.drivers(design.units), "driver"),
            *_idle(schematic.decoupling(), "decap"), *_generator(design, both)]
    middles = stack_middles(rows, schematic.ports(design.units))
    rows = [(f"{row[0]}_stacked", IDLE, *row[2:6], ()) if row[3] in middles else row for row in rows]

    # Merge the devices that share their nets, which must share their group too
    merged, names, counts = {}, {}, Counter()
    for row in rows:
        key = signature(*row[2:6])
        if key in merged and merged[key][1] != row[1]:
            raise RoleError(f"{merged[key][0]} and {row[0]} have the same nets, so a netlist cannot tell them apart")
        merged.setdefault(key, row)
        names.setdefault(key, [])
        if row[0] not in names[key]:
            names[key].append(row[0])
        counts[key] += 1
    found = [Role("+".join(names[key]), *row[1:], counts[key]) for key, row in merged.items()]
    repeated = [name for name, count in Counter(role.name for role in found).items() if count > 1]
    if repeated:
        raise RoleError(f"role {repeated[0]} stands for devices of different nets")
    return found
