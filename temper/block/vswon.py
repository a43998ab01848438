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
# current, and buffer its node GATE by a PMOS follower whose drain is VSS. The follower's current rises
# with the charge that the switches push into VSWON, so that charge leaves through it.
STRING = (
    Device("TOP1", "VDD", "VDD", "MID", "VSS", NMOS, 0.3, 10.0),
    Device("TOP2", "MID", "MID", "GATE", "VSS", NMOS, 0.3, 10.0),
    Device("BOTTOM", "VSS", "VSS", "GATE", "GATE", PMOS, 0.3, 10.0),
)
FOLLOWER = Device("FOLLOWER", "VSS", "GATE", "VSWON", "VSWON", PMOS, 3.0, 10.0)


def bias(design):
    """The follower's source: a copy of a unit, its halves gated by VBP, carrying I_u into VSWON."""
    return [Device(f"BIAS{half}", "VSWON", "VBP", "VDD", "VDD", design.device, design.half_w_um, design.l_um)
            for half in "AB"[:design.halves]]


def devices(design):
    return [*bias(design), *STRING, FOLLOWER]


def render(design, source):
    """Text of the generator's subcircuit at the sizing `design`, read from the file `source`."""
    rows = [{"name": device.name, "drain": device.drain, "gate": device.gate, "source": device.source,
             "bulk": device.bulk, "model": device.model, "w": f"{numbers.deck(round(device.w_um, 4))}u",
             "l": f"{numbers.deck(round(device.l_um, 4))}u"} for device in devices(design)]
    return template.render("fbdac4_vswon.spice.j2", cell=CELL, ports=PORTS, devices=rows, source=source)
