"""VSWON generator"""

from dataclasses import dataclass

from .. import numbers, template

CELL = "fbdac4_vswon"
FILE = "fbdac4_vswon.spice"
PORTS = ["VDD", "VSS", "VBP", "VSWON"]
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


@dataclass(frozen=True)
class Device:
    """One device of the generator, sizes in um."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float


# Divide the supply by a string of two NMOS diodes over one PMOS diode, which conducts without a bias
# current, and buffer its node GATE by a flipped follower. The PMOS follower carries a fixed current
# into DRAIN, where a mirrored sink takes it, and DRAIN drives the NMOS SHUNT from VSWON to VSS. The
# charge that the switches push into VSWON leaves through the shunt, whose current rises with it while
# the follower's stays, so that the level barely moves.
STRING = (
    Device("TOP1", "VDD", "VDD", "MID", "VSS", NMOS, 0.37, 10.0),
    Device("TOP2", "MID", "MID", "GATE", "VSS", NMOS, 0.37, 10.0),
    Device("BOTTOM", "VSS", "VSS", "GATE", "GATE", PMOS, 0.3, 6.0),
)
FOLLOWER = (
    Device("FOLLOWER1", "FOLLOW", "GATE", "VSWON", "VSWON", PMOS, 1.14, 10.0),
    Device("FOLLOWER2", "DRAIN", "GATE", "FOLLOW", "VSWON", PMOS, 1.14, 10.0),
    Device("SINKDIODE", "REF", "REF", "VSS", "VSS", NMOS, 4.0, 10.0),
    Device("SINK", "DRAIN", "REF", "VSS", "VSS", NMOS, 4.0, 10.0),
    Device("SHUNT", "VSWON", "DRAIN", "VSS", "VSS", NMOS, 1.0, 1.0),
)
# Share of a unit's width in the reference copy, which sets the follower's current
REFERENCE_SHARE = 0.25
# Guesses of the internal nodes for the operating point, V above VSS
GUESS_V = {"DRAIN": 0.6, "REF": 0.6}


def bias(design):
    """The shunt's source: a copy of a unit, its halves gated by VBP, carrying I_u into VSWON."""
    return [Device(f"BIAS{half}", "VSWON", "VBP", "VDD", "VDD", design.device, design.half_w_um, design.l_um)
            for half in "AB"[:design.halves]]


def reference(design):
    """A copy of a quarter of a unit gated by VBP, whose current the sink mirrors to the follower."""
    return Device("REFERENCE", "REF", "VBP", "VDD", "VDD", design.device, design.w_um * REFERENCE_SHARE, design.l_um)


def devices(design):
    return [*bias(design), reference(design), *STRING, *FOLLOWER]


def render(design, source):
    """Text of the generator's subcircuit at the sizing `design`, read from the file `source`."""
    rows = [{"name": device.name, "drain": device.drain, "gate": device.gate, "source": device.source,
             "bulk": device.bulk, "model": device.model, "w": f"{numbers.deck(round(device.w_um, 4))}u",
             "l": f"{numbers.deck(round(device.l_um, 4))}u"} for device in devices(design)]
    return template.render("fbdac4_vswon.spice.j2", cell=CELL, ports=PORTS, devices=rows, source=source)
