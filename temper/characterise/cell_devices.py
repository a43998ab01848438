"""Technology constants of the cell's own devices"""

import math
from pathlib import Path

import numpy as np

from .. import spice, template
from . import technology
from .technology import PMOS, TechnologyError

# Fit (2) at each device's own W and L over the gate sweep of technology.py, at this |VDS|
BIAS_VDS_V = 1.0

# Fit (7) over a drain sweep at each device's own current. The gate comes from a replica held at BIAS_VDS_V, and
# the sweep starts on the step grid at or above the square-law V_OD plus the margin.
DRAIN_STEP_V = 0.05
DRAIN_STOP_V = 2.0
SATURATION_MARGIN_V = 0.05
LOOP_GAIN = technology.HALF_LOOP_GAIN
RELTOL = 1e-6
CURRENT_TOLERANCE = 1e-2
GRID_TOLERANCE_V = 1e-6

# The switch and cascode sit in the cell's n-well at VDD with their sources below it, so (7) of these two is
# fitted again with the bulk held above the source by each reverse bias (V). The first bias must be 0, whose sweep
# is also the device's entry with the bulk on the source.
BODY_DEVICES = ("sw", "cas")
SOURCE_BULK_V = (0.0, 0.25, 0.5, 0.75, 1.0)

# Operating-point values of PSP read from the replica at its current, |VDS| BIAS_VDS_V and its |V_SB|, as record
# key and scale from the SI unit. PSP's cgs and cgd are intrinsic only, so the whole gate-source capacitance is
# cgs plus cgsol.
OPERATING_POINT = {"gm": ("gm_us", 1e6), "gmb": ("gmb_us", 1e6), "cgs": ("cgs_ff", 1e15), "cgsol": ("cgsol_ff", 1e15),
                   "cgdol": ("cgdol_ff", 1e15), "cjs": ("cjs_ff", 1e15), "cjd": ("cjd_ff", 1e15)}

# The switch that is off (SWB while SW conducts) also loads the node above the pair: its gate sits at the bulk,
# its source OFF_SOURCE_BULK_V below it and its drain BIAS_VDS_V below the source
OFF_DEVICE = "sw"
OFF_SOURCE_BULK_V = 0.5
OFF_POINT = ("cgs", "cgsol", "cjs")


# Devices

def devices(design):
    """Geometry and current of each cell device: one CS half, the switch and the cascode."""
    found = [
        {"name": "cs", "device": design.device, "w_um": design.half_w_um, "l_um": design.l_um,
         "current_na": design.iunit_na / design.halves},
        {"name": "sw", "device": design.sw.device, "w_um": design.sw.w_um, "l_um": design.sw.l_um,
         "current_na": design.iunit_na},
        {"name": "cas", "device": design.cas.device, "w_um": design.cas.w_um, "l_um": design.cas.l_um,
         "current_na": design.iunit_na},
    ]
    for entry in found:
        if entry["device"] != PMOS:
            raise TechnologyError(f"cell device {entry['name']} is a {entry['device']!r}, not a {PMOS}")
    return found


def overdrive_v(current_na, kprime_ua_per_v2, w_um, l_um):
    """V_OD (V) at which (2) carries the current: I = K'/2 W/L V_OD^2."""
    if current_na <= 0 or kprime_ua_per_v2 <= 0:
        raise TechnologyError(f"current {current_na:g} nA or K' {kprime_ua_per_v2:g} uA/V^2 is not positive")
    return math.sqrt(2 * current_na * 1e-9 / (kprime_ua_per_v2 * 1e-6 * w_um / l_um))


def drain_sweep(vod_v):
    """First |VDS| (V) and point count of the drain sweep, which must hold BIAS_VDS_V as one of its points."""
    steps = math.ceil((vod_v + SATURATION_MARGIN_V) / DRAIN_STEP_V - 1e-9)
    start_v = round(steps * DRAIN_STEP_V, 9)
    if start_v > BIAS_VDS_V:
        raise TechnologyError(f"V_OD {vod_v:.3f} V puts saturation above |VDS| {BIAS_VDS_V:g} V, where the gate is set")
    points = round((DRAIN_STOP_V - start_v) / DRAIN_STEP_V) + 1
    return start_v, points


# Decks

def transfer_name(corner_name, body=False):
    """Job name of the gate sweeps with the bulk on the source, or of those of the body probes."""
    return f"tech_cell_{corner_name}_body_transfer" if body else f"tech_cell_{corner_name}_transfer"


def body_name(name, source_bulk_v):
    return f"{name}_vsb{technology._tag(source_bulk_v)}"


def body_probes(probes):
    """The switch and cascode again at each reverse source-bulk bias above 0, for V_T there, which places the
    servo's gate guess of the drain sweeps at that bias."""
    return [{**probe, "name": body_name(probe["name"], source_bulk_v), "source_bulk_v": source_bulk_v}
            for probe in probes if probe["name"] in BODY_DEVICES
            for source_bulk_v in SOURCE_BULK_V if source_bulk_v > 0]


def output_name(name, corner_name, source_bulk_v=0.0):
    """Job name of a drain sweep; the sweep with the bulk on the source keeps the name without a bias."""
    if source_bulk_v == 0:
        return f"tech_cell_{name}_{corner_name}_output"
    return f"tech_cell_{name}_{corner_name}_vsb{technology._tag(source_bulk_v)}_output"


def off_name(corner_name):
    return f"tech_cell_{OFF_DEVICE}_{corner_name}_off"


def source_bulk_biases(name):
    """Reverse source-bulk biases (V) of the drain sweeps of one cell device, 0 first."""
    return SOURCE_BULK_V if name in BODY_DEVICES else (0.0,)


def transfer_deck(corner, probes, body=False):
    """Deck of the gate sweeps of cell devices at one corner, |VDS| BIAS_VDS_V: every device with the bulk on the
    source, or with body the body_probes of them."""
    node = technology._node
    if body:
        probes = body_probes(probes)
    probes = [{**probe, "bulk": f"b_{probe['name']}" if probe.get("source_bulk_v", 0) > 0 else "",
               "bulk_node": node(PMOS, corner, -probe.get("source_bulk_v", 0))} for probe in probes]
    gate_stop_v = technology.GATE_START_V + technology.GATE_STEP_V * (technology.GATE_POINTS - 1)
    nodes = {
        "source": node(PMOS, corner, 0.0),
        "drain": node(PMOS, corner, BIAS_VDS_V),
        "gate_start": node(PMOS, corner, technology.GATE_START_V),
        "gate_stop": node(PMOS, corner, gate_stop_v),
        "gate_step": round(-technology.GATE_STEP_V, 9),
    }
    deck = template.render("tech_cell_transfer.sp.j2", device=PMOS, corner=corner.name,
                           models=spice.models(corner.process, False), temperature_c=corner.temp,
                           drain_v=BIAS_VDS_V, points=technology.GATE_POINTS, nodes=nodes, probes=probes,
                           body=body)
    expected = ["points"]
    for k in range(technology.GATE_POINTS):
        expected.append(f"vgs_{k}")
        expected += [f"ids_{probe['name']}_{k}" for probe in probes]
    return spice.Job(transfer_name(corner.name, body), deck, tuple(expected))


def output_deck(corner, probe, vt_v, vod_v, source_bulk_v=0.0):
    """Deck of the drain sweep of one cell device at its current, with the bulk source_bulk_v (V) above the source;
    V_T and V_OD (V) place the gate guess and the sweep's start."""
    if source_bulk_v < 0:
        raise TechnologyError(f"source-bulk bias {source_bulk_v:g} V is forward, not reverse")
    node = technology._node
    start_v, points = drain_sweep(vod_v)
    nodes = {
        "source": node(PMOS, corner, 0.0),
        "bulk": node(PMOS, corner, -source_bulk_v),
        "drain_start": node(PMOS, corner, start_v),
        "drain_stop": node(PMOS, corner, DRAIN_STOP_V),
        "drain_step": round(-DRAIN_STEP_V, 9),
        "bias_drain": node(PMOS, corner, BIAS_VDS_V),
        "gate_guess": node(PMOS, corner, vt_v + vod_v),
    }
    deck = template.render("tech_cell_output.sp.j2", device=PMOS, corner=corner.name,
                           models=spice.models(corner.process, False), temperature_c=corner.temp, probe=probe,
                           bulk="b" if source_bulk_v > 0 else "s", source_bulk_v=source_bulk_v,
                           bias_vds_v=BIAS_VDS_V, loop_gain=LOOP_GAIN, reltol=RELTOL, points=points, nodes=nodes,
                           operating_point=list(OPERATING_POINT))
    expected = ["replica_ids", "replica_vds", "replica_vsb", *[f"op_{name}" for name in OPERATING_POINT], "points"]
    for k in range(points):
        expected += [f"vds_{k}", f"ids_{k}", f"gds_{k}"]
    return spice.Job(output_name(probe["name"], corner.name, source_bulk_v), deck, tuple(expected))


def off_deck(corner, probe):
    """Deck of the operating point of the switch held off, gate on the bulk and the source OFF_SOURCE_BULK_V below."""
    node = technology._node
    nodes = {
        "source": node(PMOS, corner, 0.0),
        "bulk": node(PMOS, corner, -OFF_SOURCE_BULK_V),
        "drain": node(PMOS, corner, BIAS_VDS_V),
    }
    deck = template.render("tech_cell_off.sp.j2", device=PMOS, corner=corner.name,
                           models=spice.models(corner.process, False), temperature_c=corner.temp, probe=probe,
                           source_bulk_v=OFF_SOURCE_BULK_V, drain_v=BIAS_VDS_V, nodes=nodes, parameters=OFF_POINT)
    expected = ["off_vgs", "off_vds", "off_vsb", *[f"off_{name}" for name in OFF_POINT]]
    return spice.Job(off_name(corner.name), deck, tuple(expected))


def run(corner_list, design, folder, workers=None, progress=None):
    """Gate sweeps and the off switch, then drain sweeps at the V_OD they give; figures of every job by job name."""
    folder = Path(folder)
    probes = devices(design)
    switch = next(probe for probe in probes if probe["name"] == OFF_DEVICE)

    # Run the gate sweeps, with the bulk on the source and biased, and the off switch
    first = [transfer_deck(corner, probes, body) for corner in corner_list for body in (False, True)]
    first += [off_deck(corner, switch) for corner in corner_list]
    figures = dict(zip([job.name for job in first], spice.run_all(first, folder, workers, progress=progress)))

    # Run the drain sweeps from saturation at each bulk bias
    second = []
    for corner in corner_list:
        square = reduce_transfer(technology._figure(figures, transfer_name(corner.name)), probes)
        body = reduce_transfer(technology._figure(figures, transfer_name(corner.name, True)), body_probes(probes))
        for probe in probes:
            name = probe["name"]
            vod_v = square[name]["vod_v"]
            for source_bulk_v in source_bulk_biases(name):
                vt_v = body[body_name(name, source_bulk_v)]["vt_v"] if source_bulk_v > 0 else square[name]["vt_v"]
                second.append(output_deck(corner, probe, vt_v, vod_v, source_bulk_v))
    figures.update(zip([job.name for job in second], spice.run_all(second, folder, workers, progress=progress)))
    return figures


# Reduction

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TechnologyError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise TechnologyError(f"{name} = {value} is a NaN or an infinite value")
    return float(value)


def _series(figures, prefix, points):
    """Figures prefix_0 .. prefix_{points-1} as an array; a missing or non-numeric one is an error."""
    values = []
    for k in range(points):
        value = technology._figure(figures, f"{prefix}_{k}")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TechnologyError(f"figure {prefix}_{k} = {value!r} is not a number")
        values.append(value)
    return technology._array(values, prefix)


def reduce_transfer(figures, probes):
    """K' (uA/V^2), V_T (V) and the V_OD (V) of (2) at its current, for each cell device, by name."""
    points = technology._points(figures, technology.GATE_POINTS)
    vgs = _series(figures, "vgs", points)
    found = {}
    for probe in probes:
        try:
            kprime, vt, _ = technology.fit_square_law(vgs, _series(figures, f"ids_{probe['name']}", points),
                                                      probe["w_um"], probe["l_um"])
        except TechnologyError as error:
            raise TechnologyError(f"{probe['name']}: {error}") from error
        found[probe["name"]] = {"kprime_ua_per_v2": kprime, "vt_v": vt,
                                "vod_v": overdrive_v(probe["current_na"], kprime, probe["w_um"], probe["l_um"])}
    return found


def fit_sweep(vds_v, ids_a, gds_s, vod_v, l_um):
    """K_ds (um/V^0.5), phi_o (V) and residual of (7) over a drain sweep that lies in saturation throughout,
    with the |VDS| range (V) it covers."""
    vds = technology._array(vds_v, "|VDS|")
    ids = technology._array(ids_a, "drain current")
    gds = technology._array(gds_s, "gds")
    if not len(vds) == len(ids) == len(gds):
        raise TechnologyError(f"{len(vds)} drain voltages against {len(ids)} currents and {len(gds)} conductances")
    if len(vds) == 0:
        raise TechnologyError("the drain sweep holds no points")
    if np.any(ids <= 0):
        raise TechnologyError(f"drain current is not positive at |VDS| {vds[np.argmax(ids <= 0)]:g} V")

    # Check that every point lies at least the margin above V_OD
    floor_v = vod_v + SATURATION_MARGIN_V - GRID_TOLERANCE_V
    below = vds < floor_v
    if np.all(below):
        raise TechnologyError(f"the sweep never reaches saturation: |VDS| ends at {vds.max():g} V, below "
                              f"V_OD + {SATURATION_MARGIN_V:g} V = {vod_v + SATURATION_MARGIN_V:.3f} V")
    if np.any(below):
        raise TechnologyError(f"{int(below.sum())} points of the sweep lie below V_OD + {SATURATION_MARGIN_V:g} V "
                              f"= {vod_v + SATURATION_MARGIN_V:.3f} V")

    # Fit (7) with lambda = gds/ids
    kds, phi_o, residual = technology.fit_output(vds, vod_v, l_um, gds / ids)
    return {"kds_um_per_sqrt_v": kds, "phi_o_v": phi_o, "residual_rel": residual,
            "vds_range_v": [float(vds.min()), float(vds.max())]}


def reduce_operating_point(figures, source_bulk_v=0.0):
    """PSP's operating-point values of the replica in record units, after checking its |V_SB|."""
    technology._bias(figures, "replica_vsb", source_bulk_v)
    found = {}
    for name, (key, scale) in OPERATING_POINT.items():
        value = _number(technology._figure(figures, f"op_{name}"), f"figure op_{name}")
        if value <= 0:
            raise TechnologyError(f"figure op_{name} = {value:g} is not positive")
        found[key] = value * scale
    return found


def reduce_off(figures):
    """cgs, cgsol and cjs (fF) of the switch held off, after checking its biases."""
    technology._bias(figures, "off_vsb", OFF_SOURCE_BULK_V)
    technology._bias(figures, "off_vds", BIAS_VDS_V)

    # PSP reports the pmos in n-type signs, so the gate on the bulk reads as vgs = -vsb
    technology._bias(figures, "off_vgs", -OFF_SOURCE_BULK_V)
    found = {"vsb_v": OFF_SOURCE_BULK_V, "vgb_v": 0.0, "vds_v": BIAS_VDS_V}
    for name in OFF_POINT:
        value = _number(technology._figure(figures, f"off_{name}"), f"figure off_{name}")
        if value <= 0:
            raise TechnologyError(f"figure off_{name} = {value:g} is not positive")
        found[f"{name}_ff"] = value * 1e15
    return found


def read_operating_point(table, where, keys=None):
    """Operating-point table of a record entry, checked: every key of OPERATING_POINT (or keys) a positive
    finite number."""
    keys = keys or [key for key, _ in OPERATING_POINT.values()]
    if not isinstance(table, dict):
        raise TechnologyError(f"{where}: no operating-point table")
    found = {}
    for key in keys:
        if key not in table:
            raise TechnologyError(f"{where}: operating-point value {key} is missing")
        value = _number(table[key], f"{where}.{key}")
        if value <= 0:
            raise TechnologyError(f"{where}.{key} = {value:g} is not positive")
        found[key] = value
    return found


def reduce_output(figures, probe, vod_v, source_bulk_v=0.0):
    """Constants of (7) of one cell device from its drain sweep and the replica's operating point, after checking
    the replica's bias and the device's current at |VDS| BIAS_VDS_V."""
    start_v, points = drain_sweep(vod_v)
    current_a = probe["current_na"] * 1e-9

    # Check the replica
    technology._bias(figures, "replica_vds", BIAS_VDS_V)
    replica_a = technology._figure(figures, "replica_ids")
    if abs(replica_a / current_a - 1) > CURRENT_TOLERANCE:
        raise TechnologyError(f"the replica carries {replica_a:g} A, not {current_a:g} A")

    # Read the sweep and check its grid
    technology._points(figures, points)
    vds = _series(figures, "vds", points)
    ids = _series(figures, "ids", points)
    gds = _series(figures, "gds", points)
    grid = start_v + DRAIN_STEP_V * np.arange(points)
    if np.max(np.abs(vds - grid)) > technology.BIAS_TOLERANCE_V:
        raise TechnologyError(f"the sweep ran |VDS| {vds[0]:g} to {vds[-1]:g} V, not {start_v:g} to {grid[-1]:g} V")
    bias = int(np.argmin(np.abs(vds - BIAS_VDS_V)))
    if abs(ids[bias] / current_a - 1) > CURRENT_TOLERANCE:
        raise TechnologyError(f"the device carries {ids[bias]:g} A at |VDS| {vds[bias]:g} V, not {current_a:g} A")
    return {**fit_sweep(vds, ids, gds, vod_v, probe["l_um"]), "op": reduce_operating_point(figures, source_bulk_v)}


def reduce(corner_list, figures, design):
    """Constants of every cell device, keyed by corner name and device name, ready for JSON."""
    probes = devices(design)
    found = {}
    for corner in corner_list:
        found[corner.name] = {}
        square = reduce_transfer(technology._figure(figures, transfer_name(corner.name)), probes)
        for probe in probes:
            name = probe["name"]
            by_vsb = []
            for source_bulk_v in source_bulk_biases(name):
                try:
                    output = reduce_output(technology._figure(figures, output_name(name, corner.name, source_bulk_v)),
                                           probe, square[name]["vod_v"], source_bulk_v)
                except TechnologyError as error:
                    raise TechnologyError(f"cell device {name} at {corner.name}, V_SB {source_bulk_v:g} V: "
                                          f"{error}") from error
                by_vsb.append({"vsb_v": source_bulk_v, **output})

            # Keep the sweep with the bulk on the source as the device's own entry
            entry = {
                "w_um": probe["w_um"],
                "l_um": probe["l_um"],
                "current_na": probe["current_na"],
                **square[name],
                **{key: value for key, value in by_vsb[0].items() if key != "vsb_v"},
            }
            if name in BODY_DEVICES:
                entry["by_vsb"] = by_vsb
            if name == OFF_DEVICE:
                try:
                    entry["off"] = reduce_off(technology._figure(figures, off_name(corner.name)))
                except TechnologyError as error:
                    raise TechnologyError(f"cell device {name} off at {corner.name}: {error}") from error
            found[corner.name][name] = entry
    return found


def conditions(design):
    """Fixed conditions of the cell devices' extraction, for the report beside the constants."""
    return {
        "devices": {probe["name"]: {key: probe[key] for key in ("w_um", "l_um", "current_na")}
                    for probe in devices(design)},
        "bulk": "on the source (V_SB 0)",
        "by_vsb": {"devices": list(BODY_DEVICES), "vsb_v": list(SOURCE_BULK_V),
                   "bulk": "held |V_SB| above the source for the replica and the swept device alike; the same "
                           "V_OD, drain sweep and fit of (7) as with the bulk on the source, whose sweep is the "
                           "entry at V_SB 0"},
        "square_law": {"vds_v": BIAS_VDS_V, "overdrive_window_v": list(technology.WINDOW_V),
                       "vgs_start_v": technology.GATE_START_V, "vgs_step_v": technology.GATE_STEP_V,
                       "points": technology.GATE_POINTS},
        "vod": "square-law V_OD at the device's current, sqrt(2 I L / (K' W)), with its own K'",
        "gate": f"replica of the same W and L carrying the current, its gate servoed (gain {LOOP_GAIN:g}) to hold "
                f"its |VDS| at {BIAS_VDS_V:g} V; the swept device shares that gate",
        "reltol": RELTOL,
        "output": {"vds_start": f"first multiple of the step at or above V_OD + {SATURATION_MARGIN_V:g} V",
                   "vds_step_v": DRAIN_STEP_V, "vds_stop_v": DRAIN_STOP_V,
                   "current_tolerance": CURRENT_TOLERANCE,
                   "residual": "rms of 1 - fit/y, y = (1/(2 L lambda))^2, each point weighted by 1/y"},
        "op": {"point": f"PSP operating point of the replica at the device's current, |VDS| {BIAS_VDS_V:g} V and "
                        "the entry's |V_SB|",
               "values": {key: name for name, (key, _) in OPERATING_POINT.items()},
               "cgs": "PSP's cgs is intrinsic and holds no overlap: the gate-source capacitance is cgs_ff + cgsol_ff"},
        "off": {"device": OFF_DEVICE, "vsb_v": OFF_SOURCE_BULK_V, "vgb_v": 0.0, "vds_v": BIAS_VDS_V,
                "bias": "gate on the bulk, source |V_SB| below it, so |V_GS| equals |V_SB| and the channel is off",
                "values": [f"{name}_ff" for name in OFF_POINT]},
    }
