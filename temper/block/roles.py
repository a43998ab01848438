"""Devices of the block by their nets"""

from collections import Counter
from dataclasses import dataclass, replace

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
            yield Role("dummy", IDLE, design.device, "VDD", "VDD", "VDD", (), 1)
        elif label == "M":
            yield Role("master", "master", design.device, device.drain, device.gate, "VDD", both, 1)
        else:
            yield Role(f"cs{label[1:]}", "cs", design.device, device.drain, device.gate, "VDD", both, 1)


def _switches(design):
    for device in schematic.switches(design):
        codes = (design.units,) if device.drain == "OUTP" else (0,)
        yield Role(device.name.lower(), "switch", device.model, device.drain, device.gate, device.source, codes, 1)


def _idle(devices, kind):
    for device in devices:
        yield Role(f"{kind}_{device.name}", IDLE, device.model, device.drain, device.gate, device.source, (), 1)


def _generator_net(net):
    return net if net in vswon.PORTS else JOIN.join((schematic.GENERATOR_INSTANCE, net))


def _generator(design, both):
    for device in vswon.devices(design):
        nets = [_generator_net(net) for net in (device.drain, device.gate, device.source)]
        yield Role(f"generator_{device.name}", "generator", device.model, *nets, both, 1)


def stack_middles(rows, ports):
    """Inner nets of series stacks: two channel ends of one model and gate, no gate and no port on them."""
    ends = Counter()
    gates = set()
    for row in rows:
        ends.update((row.drain, row.source))
        gates.add(row.gate)
    found = set()
    for net, count in ends.items():
        if count != 2 or net in gates or net in ports:
            continue
        below = [row for row in rows if row.drain == net]
        above = [row for row in rows if row.source == net]
        if (len(below) == 1 and len(above) == 1 and below[0].model == above[0].model
                and below[0].gate == above[0].gate):
            found.add(net)
    return found


def merge(rows):
    """One role for each set of nets, counting its devices; devices that share nets must share a group."""
    merged, names, counts = {}, {}, Counter()
    for row in rows:
        key = signature(row.model, row.drain, row.gate, row.source)
        if key in merged and merged[key].group != row.group:
            raise RoleError(f"{merged[key].name} and {row.name} have the same nets, so a netlist cannot tell "
                            f"them apart")
        merged.setdefault(key, row)
        names.setdefault(key, [])
        if row.name not in names[key]:
            names[key].append(row.name)
        counts[key] += 1
    found = [replace(row, name="+".join(names[key]), count=counts[key]) for key, row in merged.items()]
    repeated = [name for name, count in Counter(role.name for role in found).items() if count > 1]
    if repeated:
        raise RoleError(f"role {repeated[0]} stands for devices of different nets")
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
    rows = [replace(row, name=f"{row.name}_stacked", group=IDLE, codes=()) if row.drain in middles else row
            for row in rows]
    return merge(rows)
