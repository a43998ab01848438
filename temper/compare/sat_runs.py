"""Saturation margins in ngspice"""

import time
from pathlib import Path

from .. import corners, kit, netlist, numbers, sizing, spice, template
from .common import NOT_RUN, PASSED, CompareError, error_line

SAMPLES = 40
# Samples take spice.SEEDS[440:480]. The characterisation holds indices 0-399 and the INL comparison 400-439.
SEED_FIRST = 440
SIZING = Path("design/fbdac4.sizing.json")
ARRAY = Path("cells") / netlist.ARRAY_FILE
SWITCHED = Path("cells") / netlist.SWITCHED_FILE
# Starting point of VBP below VDD for the operating point (0.92 V at tt and 27 C)
VSG_GUESS_V = 0.9
KINDS = ("sw", "swb", "cs15", "cs0")
WORK = Path("build/sat")


def check_cell(path, cell, ports):
    """Absolute path of a netlist whose subcircuit has the bench's ports in order."""
    try:
        return spice.subcircuit_file(path, cell, ports)
    except spice.SpiceError as error:
        raise CompareError(str(error)) from error


def _halves(design):
    return "ab"[:design.halves]


def probes(design):
    """Devices read at each code as (figure, role): the conducting switch and both source halves of every unit."""
    full, zero = [], []
    for k in range(1, design.units + 1):
        full.append((f"c{design.units}_sw{k}_mv", f"sw{k}"))
        zero.append((f"c0_swb{k}_mv", f"swb{k}"))
        for half in _halves(design):
            full.append((f"c{design.units}_cs{k}{half}_mv", f"cs{k}{half}"))
            zero.append((f"c0_cs{k}{half}_mv", f"cs{k}{half}"))
    return full, zero


def current_names(design):
    """Current into OUTP at the full code and into OUTN at code 0, nA."""
    return f"c{design.units}_ioutp_na", "c0_ioutn_na"


def figure_names(design):
    full, zero = probes(design)
    return tuple(figure for figure, _ in full + zero) + current_names(design)


def deck(design, corner, vdd_v, vout_v, vswon_v, seed, mismatch, array, switched):
    """Text of one sample's deck: op at the full code, then every gate swapped and op at code 0."""
    roles = netlist.switched_devices(design)
    lift_v = numbers.deck(vdd_v - vswon_v, 6)

    # Drive each switch gate from VSWON, the off one lifted to VDD
    gates = []
    for k in range(1, design.units + 1):
        for role, full_v, zero_v in ((f"sw{k}", "0", lift_v), (f"swb{k}", lift_v, "0")):
            net = roles[role]["gate"].lower()
            gates.append({"source": f"v{net}", "net": net, "full_v": full_v, "zero_v": zero_v})

    # Read each device by its path from the map
    full, zero = probes(design)
    full_current, zero_current = current_names(design)
    codes = []
    for listed, current, output in ((full, full_current, roles["sw1"]["drain"]),
                                    (zero, zero_current, roles["swb1"]["drain"])):
        codes.append({"probes": [{"figure": figure, "path": roles[role]["path"].lower()} for figure, role in listed],
                      "current": current, "output": f"v{output.lower()}"})
    return template.render(
        "sat_margins.sp.j2", full=design.units, models=spice.models(corner.process, mismatch), mismatch=mismatch,
        array=array, switched=switched, seed=seed, temperature_c=numbers.deck(corner.temp, 6),
        vbp_guess_v=numbers.deck(vdd_v - VSG_GUESS_V, 6), vdd_v=numbers.deck(vdd_v, 6),
        vswon_v=numbers.deck(vswon_v, 6), iunit_na=numbers.deck(design.iunit_na, 6), vout_v=numbers.deck(vout_v, 6),
        gates=gates, ports=[port.lower() for port in netlist.switched_ports(design.units)], cell=netlist.SWITCHED,
        full_code=codes[0], zero_code=codes[1])


def read(figures, design):
    """Margins, mV, by unit and kind, and the two currents, nA, of one sample's figures."""
    def value(name):
        found = figures.get(name)
        if found is None:
            raise CompareError(f"figure {name} is missing")
        return numbers.finite(found, f"figure {name}", CompareError)

    full = design.units
    margins = {}
    for k in range(1, design.units + 1):
        margins[k] = {
            "sw": value(f"c{full}_sw{k}_mv"),
            "swb": value(f"c0_swb{k}_mv"),
            "cs15": min(value(f"c{full}_cs{k}{half}_mv") for half in _halves(design)),
            "cs0": min(value(f"c0_cs{k}{half}_mv") for half in _halves(design)),
        }
    return margins, {name: value(name) for name in current_names(design)}


def read_log(text, design):
    try:
        figures = spice.parse(text, figure_names(design))
    except spice.SpiceError as error:
        raise CompareError(str(error)) from error
    return read(figures, design)


def least(margins):
    """Least margin of each kind over samples and units, as (mV, sample, unit); samples count from 1."""
    if not margins:
        raise CompareError("no samples to read")
    found = {}
    for index, sample in enumerate(margins, 1):
        for unit, kinds in sample.items():
            for kind in KINDS:
                if kind not in found or kinds[kind] < found[kind][0]:
                    found[kind] = (kinds[kind], index, unit)
    return found


def run(work, corner_name, vdd_v, vout_v, vswon_v, samples=SAMPLES, mismatch=True, workers=None,
        sizing_path=SIZING, limits=corners.LIMITS, array=ARRAY, switched=SWITCHED, progress=None):
    """Margins of every sample, a list of {unit: {kind: mV}}, and its currents, a list of {name: nA}.

    Process and temperature come from the corner of that name; the supply is given, so a stress point
    can lower it.
    """
    for name, voltage in (("vdd_v", vdd_v), ("vout_v", vout_v), ("vswon_v", vswon_v)):
        numbers.finite(voltage, name, CompareError)
    try:
        chosen = spice.seed_slice(SEED_FIRST, samples, SAMPLES)
    except spice.SpiceError as error:
        raise CompareError(str(error)) from error
    try:
        design = sizing.load(sizing_path)
        corner = next((item for item in corners.load(limits) if item.name == corner_name), None)
    except (sizing.SizingError, corners.CornerError) as error:
        raise CompareError(str(error)) from error
    if corner is None:
        raise CompareError(f"{limits} has no corner {corner_name!r}")

    # Check the cells and write a deck per sample
    array = check_cell(array, netlist.ARRAY, netlist.ports(design.units))
    switched = check_cell(switched, netlist.SWITCHED, netlist.switched_ports(design.units))
    jobs = [spice.Job(f"sample{index:02d}_seed{seed}",
                      deck(design, corner, vdd_v, vout_v, vswon_v, seed, mismatch, array, switched),
                      figure_names(design)) for index, seed in enumerate(chosen, 1)]

    # Run them and read every sample
    work = Path(work)
    figures = spice.run_all(jobs, work, workers, progress=progress)
    result = {"margins": [], "currents": []}
    for job, found in zip(jobs, figures):
        try:
            margins, currents = read(found, design)
        except CompareError as error:
            raise CompareError(f"{job.name}: {error}") from error
        result["margins"].append(margins)
        result["currents"].append(currents)
    return result


def margins(*, vdd_v, vout_v, vswon_v, work=WORK, corner="tt", samples=SAMPLES, mismatch=True, workers=None,
            progress=None):
    """Run one point and print the least margin of each kind; returns 0 when it ran and 2 when it cannot run."""
    print(f"temper sat-runs: {samples} samples at {corner}, VDD {vdd_v:g} V, output {vout_v:g} V, "
          f"VSWON {vswon_v:g} V", flush=True)
    started = time.monotonic()
    try:
        result = run(work, corner, vdd_v, vout_v, vswon_v, samples, mismatch, workers, progress=progress)
    except (CompareError, spice.SpiceError, kit.KitError, OSError) as error:
        print(error_line("sat runs", error))
        return NOT_RUN
    for kind, (margin, sample, unit) in least(result["margins"]).items():
        print(f"least_{kind}_mv = {margin:.6g}")
        print(f"least_{kind}_sample = {sample}")
        print(f"least_{kind}_unit = {unit}")
    for name in result["currents"][0]:
        values = [currents[name] for currents in result["currents"]]
        print(f"{name}_min = {min(values):.6g}")
        print(f"{name}_max = {max(values):.6g}")
    print(f"run_s = {time.monotonic() - started:.1f}")
    return PASSED
