"""Saturation margins of the block"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import numbers, sizing, spice, template
from ..kit import KitError
from . import flatten, roles, schematic

SIZING = Path("design/fbdac4.sizing.json")
LOAD_MODEL = Path("benches/load_model.sp")
# What signoff hands a command bench: the netlist, the models and corner, and the run's folder
ENVIRONMENT = {"netlist": "SIGNOFF_NETLIST", "header": "SIGNOFF_HEADER", "work": "SIGNOFF_DIR"}
# Starting points of the operating point below VDD, V
VBP_BELOW_V = 1.1
VSWON_BELOW_V = 1.45
FIGURE = "margin_mv"
GATE_FIGURE = "gate_error_uv"


class BenchError(Exception):
    """The bench cannot judge the netlist: an input is missing, or a device is missing or unknown."""


@dataclass(frozen=True)
class Probe:
    """One judged device at one code."""

    figure: str
    code: int
    role: str
    group: str
    path: str          # instance path below the bench's XDUT, lower case, dot-separated
    model: str


@dataclass(frozen=True)
class Gate:
    """The gate of one switch at one code, against the rail that its driver holds it at."""

    figure: str
    net: str           # net below the bench's XDUT, lower case
    rail: str          # the bench's vswon for an on switch, vdd for an off one


def match(devices, listed):
    """Devices of the netlist for each role, found by their nets; an unknown device or a wrong count fails."""
    by_signature = {roles.signature(role.model, role.drain, role.gate, role.source): role for role in listed}
    found = {role.name: [] for role in listed}
    for device in devices:
        role = by_signature.get(roles.signature(device.model, device.drain, device.gate, device.source))
        if role is None:
            raise BenchError(f"device {'.'.join(device.path)} ({device.model}, drain {device.drain}, gate "
                             f"{device.gate}, source {device.source}) has no role in the block's map")
        found[role.name].append(device)
    for role in listed:
        if len(found[role.name]) != role.count:
            raise BenchError(f"role {role.name} (drain {role.drain}, gate {role.gate}, source {role.source}) has "
                             f"{len(found[role.name])} devices in the netlist, the block has {role.count}")
    return found


def probes(found, listed, code):
    """Every device judged at a code, each with the figure name that the deck prints."""
    chosen = []
    for role in listed:
        if code not in role.codes:
            continue
        for device in found[role.name]:
            chosen.append(Probe(f"c{code}_d{len(chosen)}_mv", code, role.name, role.group,
                                ".".join(device.path).lower(), device.model))
    return chosen


def gates(listed, code):
    """The gate of every switch at a code."""
    switches = [role for role in listed if role.group == "switch"]
    return [Gate(f"c{code}_g{index}_uv", role.gate.lower(), "vswon" if code in role.codes else "vdd")
            for index, role in enumerate(switches)]


def deck(design, ports, header, netlist_path, load_model, full, zero, full_gates=(), zero_gates=()):
    return template.render(
        "sat_bench.sp.j2", cell=schematic.CELL, full=design.units, units=list(range(1, design.units + 1)),
        header=header, netlist=netlist_path, load_model=load_model, iunit_na=numbers.deck(design.iunit_na, 6),
        ports=[port.lower() for port in ports], vbp_below_v=numbers.deck(VBP_BELOW_V, 6),
        vswon_below_v=numbers.deck(VSWON_BELOW_V, 6), full_probes=full, zero_probes=zero, full_gates=full_gates,
        zero_gates=zero_gates)


def least(figures, chosen):
    """The least margin of the probes, mV, and its probe; a missing figure fails."""
    if not chosen:
        raise BenchError("no device is judged")
    worst = None
    for probe in chosen:
        if probe.figure not in figures:
            raise BenchError(f"figure {probe.figure} of {probe.role} at code {probe.code} is missing from the log")
        if worst is None or figures[probe.figure] < figures[worst.figure]:
            worst = probe
    return figures[worst.figure], worst


def largest_gate_error(figures, listed):
    """The largest distance of a switch gate from its rail, uV; a missing figure fails."""
    if not listed:
        raise BenchError("no switch gate is read")
    missing = [gate.figure for gate in listed if gate.figure not in figures]
    if missing:
        raise BenchError(f"gate figure {missing[0]} is missing from the log")
    return max(figures[gate.figure] for gate in listed)


def summary(figures, chosen, gate_list=()):
    """The least margin of all devices and of each group that has devices, mV, the largest gate error
    (uV) where gates are read, and the worst probe."""
    value, worst = least(figures, chosen)
    found = {FIGURE: value}
    for group in roles.GROUPS:
        members = [probe for probe in chosen if probe.group == group]
        if members:
            found[f"margin_{group}_mv"] = least(figures, members)[0]
    if gate_list:
        found[GATE_FIGURE] = largest_gate_error(figures, gate_list)
    return found, worst


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{what} {path} cannot be read ({error.strerror})") from error


def run(netlist_path, header, work, sizing_path=SIZING, load_model=LOAD_MODEL):
    """Run both codes on the netlist; figures by name and the worst probe."""
    # Read the inputs
    design = sizing.load(sizing_path)
    text = _read(netlist_path, "netlist")
    _read(header, "header")
    if not Path(load_model).is_file():
        raise BenchError(f"load model {load_model} is missing")
    try:
        ports, devices = flatten.read(text, schematic.CELL)
    except flatten.NetlistError as error:
        raise BenchError(f"{netlist_path}: {error}") from error
    expected = schematic.ports(design.units)
    if ports != expected:
        raise BenchError(f"{netlist_path}: {schematic.CELL} has ports {' '.join(ports)}, the bench expects "
                         f"{' '.join(expected)}")

    # Find every device of the map and write the deck
    listed = roles.roles(design)
    found = match(devices, listed)
    full, zero = probes(found, listed, design.units), probes(found, listed, 0)
    full_gates, zero_gates = gates(listed, design.units), gates(listed, 0)
    text = deck(design, ports, Path(header).resolve(), Path(netlist_path).resolve(), Path(load_model).resolve(),
                full, zero, full_gates, zero_gates)

    # Run both codes
    expected = tuple(item.figure for item in full + zero + full_gates + zero_gates)
    figures = spice.run_all([spice.Job("sat", text, expected)], work, workers=1, progress="sat-bench")[0]
    return summary(figures, full + zero, full_gates + zero_gates)


def setting(value, name):
    """An option, or else signoff's environment variable for it."""
    if value:
        return value
    variable = ENVIRONMENT[name]
    if not os.environ.get(variable):
        raise BenchError(f"{variable} is not set; give --{name}")
    return os.environ[variable]


def main(netlist_path=None, header=None, work=None, sizing_path=SIZING):
    """Print the figures as signoff reads them, and the worst device in words."""
    figures, worst = run(setting(netlist_path, "netlist"), setting(header, "header"), setting(work, "work"),
                         sizing_path)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"sat: least margin {figures[FIGURE]:.2f} mV at code {worst.code}, {worst.role} (xdut.{worst.path})")
    return 0


def cli(argv=None):
    """Command line of the bench. signoff runs it once a corner, sample and output, so it is started as
    `python -m temper.block.sat_bench`, which skips the imports of temper's own command line."""
    parser = argparse.ArgumentParser(prog="python -m temper.block.sat_bench",
                                     description="Least saturation margin of every conducting device of fbdac4 "
                                                 "at codes 0 and 15, as signoff's sat bench.")
    parser.add_argument("--netlist", help=f"netlist holding fbdac4 (default: ${ENVIRONMENT['netlist']})")
    parser.add_argument("--header", help=f"models, corner and parameters vdd and vout (default: ${ENVIRONMENT['header']})")
    parser.add_argument("--work", help=f"folder of the ngspice run (default: ${ENVIRONMENT['work']})")
    parser.add_argument("--sizing", default=str(SIZING), help=f"sizing file of the design (default: {SIZING})")
    args = parser.parse_args(argv)
    try:
        return main(args.netlist, args.header, args.work, Path(args.sizing))
    except (BenchError, roles.RoleError, sizing.SizingError, spice.SpiceError, KitError) as error:
        print(f"sat bench: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(cli())
