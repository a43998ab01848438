"""Schematic netlist of the whole block"""

from pathlib import Path

from .. import netlist, numbers, template
from . import vswon
from .vswon import NMOS, PMOS, Device

CELL = "fbdac4"
FILE = "fbdac4.spice"
GENERATOR_INSTANCE = "XGENERATOR"


# Driver inverters between VDD and VSWON. The pull-down works with its source at VSWON and its bulk
# at VSS, so body effect takes much of its gate drive; it is made wider than the pull-up for that.
PULL_UP = (PMOS, 0.5, 0.4)
PULL_DOWN = (NMOS, 1.0, 0.45)

# Decoupling of VSWON to VDD: PMOS gates on VSWON, their channels, wells and diffusions on VDD
DECAP = (PMOS, 10.0, 10.0)
DECAP_COUNT = 6


def ports(units):
    """Port order of fbdac4."""
    return ["VDD", "VSS", "VBP", "OUTP", "OUTN", "VSWON", *(f"D{k}" for k in range(1, units + 1)),
            *(f"DB{k}" for k in range(1, units + 1))]


def switches(design):
    """The switch pair of each unit: SW to OUTP on gate GP, SWB to OUTN on gate GN."""
    size = (design.sw.device, design.sw.w_um, design.sw.l_um)
    found = []
    for k in range(1, design.units + 1):
        found.append(Device(f"SW{k}", "OUTP", f"GP{k}", f"X{k}", "VDD", *size))
        found.append(Device(f"SWB{k}", "OUTN", f"GN{k}", f"X{k}", "VDD", *size))
    return found


def drivers(units):
    """Two inverters a unit: D_k drives GP_k and DB_k drives GN_k, so a high input turns its switch on."""
    found = []
    for k in range(1, units + 1):
        for data, gate in ((f"D{k}", f"GP{k}"), (f"DB{k}", f"GN{k}")):
            found.append(Device(f"UP_{gate}", gate, data, "VDD", "VDD", *PULL_UP))
            found.append(Device(f"DOWN_{gate}", gate, data, "VSWON", "VSS", *PULL_DOWN))
    return found


def decoupling():
    return [Device(f"DECAP{index}", "VDD", "VSWON", "VDD", "VDD", *DECAP) for index in range(1, DECAP_COUNT + 1)]


def devices(design):
    return [*switches(design), *drivers(design.units), *decoupling()]


def _rows(listed):
    return [{"name": device.name, "drain": device.drain, "gate": device.gate, "source": device.source,
             "bulk": device.bulk, "model": device.model, "w": f"{numbers.deck(round(device.w_um, 4))}u",
             "l": f"{numbers.deck(round(device.l_um, 4))}u"} for device in listed]


def render(design, source):
    """Text of fbdac4 and of the generator's subcircuit, which no other cell file carries."""
    return template.render(
        "fbdac4.spice.j2",
        source=source,
        cell=CELL,
        ports=ports(design.units),
        array=netlist.ARRAY,
        array_instance=netlist.ARRAY_INSTANCE,
        array_ports=netlist.ports(design.units),
        array_file=netlist.ARRAY_FILE,
        switches=_rows(switches(design)),
        drivers=_rows(drivers(design.units)),
        generator=vswon.CELL,
        generator_instance=GENERATOR_INSTANCE,
        generator_ports=vswon.PORTS,
        decoupling=_rows(decoupling()),
        generator_text=vswon.render(design, source),
    )


def write(design, source, folder):
    path = Path(folder) / FILE
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(design, source))
    return path
