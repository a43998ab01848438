"""Technology constants of the hv MOS devices"""

import math
from pathlib import Path

import numpy as np

from .. import spice, template

PMOS, NMOS = "sg13_hv_pmos", "sg13_hv_nmos"
DEVICES = (PMOS, NMOS)

# Square law (2) of a wide long device over a V_OD window above the fitted V_T. The long device is one of
# LENGTHS_UM.
WIDTH_UM = 10.0
LONG_UM = 10.0
TRANSFER_VDS_V = 1.0
WINDOW_V = (0.3, 0.6)
GATE_START_V = 0.2
GATE_STEP_V = 0.01
GATE_POINTS = 181
WINDOW_ITERATIONS = 50
WINDOW_POINTS = 5

# Reverse source-to-bulk biases of the long device for the body effect
SOURCE_BULK_V = (0.0, 0.25, 0.5, 0.75, 1.0)
TWO_PHI_GRID_V = np.linspace(0.1, 3.0, 291)
GOLDEN_STEPS = 80

# Output conductance (7) of every length at V_OD above the V_T of that length
LENGTHS_UM = (1.0, 2.0, 5.0, 10.0, 30.0)
OVERDRIVE_V = 0.2
DRAIN_START_V = 0.4
DRAIN_STEP_V = 0.1
DRAIN_POINTS = 17

# Capacitances of the long device at the operating point before the sweep, with |VGS| 1 V and
# |VDS| = |VDB| = TRANSFER_VDS_V
CAPACITANCE_VGS_V = 1.0

# CS half at its current and |VDS|, with its gate started from a guess of |VGS|
HALF_VDS_V = 1.0
HALF_VGS_GUESS_V = 1.0
HALF_LOOP_GAIN = 1e5

# Tolerances of the read-back biases
BIAS_TOLERANCE_V = 1e-3
HALF_CURRENT_TOLERANCE = 1e-2
HALF_RELTOL = 1e-6


class TechnologyError(Exception):
    """A technology run cannot be planned or its figures cannot be reduced to constants."""


# Names

def _tag(value):
    """Number as a name fragment: 10 -> '10', 0.25 -> '0p25'."""
    return f"{value:g}".replace(".", "p")


def transfer_name(device, corner_name):
    return f"tech_{device}_{corner_name}_transfer"


def output_name(device, corner_name):
    return f"tech_{device}_{corner_name}_output"


def transfer_probes():
    """Devices of the transfer deck: one a length at V_SB = 0, then the long device at each reverse bias."""
    probes = [{"name": f"l{_tag(l_um)}", "l_um": l_um, "source_bulk_v": 0.0} for l_um in LENGTHS_UM]
    probes += [{"name": f"l{_tag(LONG_UM)}_vsb{_tag(source_bulk_v)}", "l_um": LONG_UM, "source_bulk_v": source_bulk_v}
               for source_bulk_v in SOURCE_BULK_V if source_bulk_v > 0]
    return probes


def output_probes():
    return [{"name": f"l{_tag(l_um)}", "l_um": l_um} for l_um in LENGTHS_UM]


def _node(device, corner, magnitude_v):
    """Node voltage of a magnitude taken from the source: down from VDD for the pmos, up from ground for the nmos."""
    if device not in DEVICES:
        raise TechnologyError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    return round(corner.vdd - magnitude_v if device == PMOS else magnitude_v, 9)


# Decks

def half_bias(design):
    """Geometry and current of one half of the sized current source."""
    if design.device != PMOS:
        raise TechnologyError(f"current source device {design.device!r} is not {PMOS}")
    return {"w_um": design.half_w_um, "l_um": design.l_um, "current_na": design.iunit_na / design.halves,
            "reltol": HALF_RELTOL}


def transfer_deck(device, corner, half=None):
    """Deck of the gate sweeps of one device type at one corner; half adds the CS half's operating point (pmos)."""
    if half is not None and device != PMOS:
        raise TechnologyError(f"the CS half is a {PMOS}, not a {device}")
    probes = [{**probe, "bulk": f"b_{probe['name']}" if probe["source_bulk_v"] > 0 else "",
               "bulk_node": _node(device, corner, -probe["source_bulk_v"])} for probe in transfer_probes()]
    gate_stop_v = GATE_START_V + GATE_STEP_V * (GATE_POINTS - 1)
    nodes = {
        "source": _node(device, corner, 0.0),
        "drain": _node(device, corner, TRANSFER_VDS_V),
        "gate_op": _node(device, corner, CAPACITANCE_VGS_V),
        "gate_start": _node(device, corner, GATE_START_V),
        "gate_stop": _node(device, corner, gate_stop_v),
        "gate_step": round(-GATE_STEP_V if device == PMOS else GATE_STEP_V, 9),
    }
    half_values = None
    if half is not None:
        half_values = {**half, "drain_node": _node(device, corner, HALF_VDS_V),
                       "gate_guess_node": _node(device, corner, HALF_VGS_GUESS_V), "loop_gain": HALF_LOOP_GAIN}
    deck = template.render("tech_transfer.sp.j2", device=device, corner=corner.name,
                        models=spice.models(corner.process, False), temperature_c=corner.temp, w_um=WIDTH_UM,
                        drain_v=TRANSFER_VDS_V, points=GATE_POINTS, nodes=nodes, probes=probes,
                        capacitance=f"l{_tag(LONG_UM)}", half=half_values)
    expected = ["points", "cap_vgs", "cap_vds", "cjd", "cgdol"]
    if half is not None:
        expected += ["half_ids", "half_vds", "half_vgs", "half_vdss", "half_gm"]
    for k in range(GATE_POINTS):
        expected.append(f"vgs_{k}")
        expected += [f"ids_{probe['name']}_{k}" for probe in probes]
    return spice.Job(transfer_name(device, corner.name), deck, tuple(expected))


def output_deck(device, corner, thresholds):
    """Deck of the drain sweeps of one device type at one corner; thresholds maps each length (um) to its V_T (V)."""
    missing = [l_um for l_um in LENGTHS_UM if l_um not in thresholds]
    if missing:
        raise TechnologyError(f"{device} at {corner.name}: no V_T for lengths {missing} um")
    probes = [{**probe, "gate": f"g_{probe['name']}",
               "gate_node": _node(device, corner, thresholds[probe["l_um"]] + OVERDRIVE_V)}
              for probe in output_probes()]
    drain_stop_v = DRAIN_START_V + DRAIN_STEP_V * (DRAIN_POINTS - 1)
    nodes = {
        "source": _node(device, corner, 0.0),
        "drain_start": _node(device, corner, DRAIN_START_V),
        "drain_stop": _node(device, corner, drain_stop_v),
        "drain_step": round(-DRAIN_STEP_V if device == PMOS else DRAIN_STEP_V, 9),
    }
    deck = template.render("tech_output.sp.j2", device=device, corner=corner.name,
                        models=spice.models(corner.process, False), temperature_c=corner.temp, w_um=WIDTH_UM,
                        overdrive_v=OVERDRIVE_V, points=DRAIN_POINTS, nodes=nodes, probes=probes)
    expected = ["points"]
    for k in range(DRAIN_POINTS):
        expected.append(f"vds_{k}")
        for probe in probes:
            expected += [f"ids_{probe['name']}_{k}", f"gds_{probe['name']}_{k}"]
    return spice.Job(output_name(device, corner.name), deck, tuple(expected))


def transfer_jobs(corner_list, design, devices=DEVICES):
    """First runs: gate sweeps, capacitances and the CS half, one job per corner and device type."""
    half = half_bias(design)
    return [transfer_deck(device, corner, half if device == PMOS else None)
            for corner in corner_list for device in devices]


def output_jobs(corner_list, thresholds, devices=DEVICES):
    """Second runs: drain sweeps; thresholds[device][corner name] maps each length (um) to its V_T (V)."""
    jobs = []
    for corner in corner_list:
        for device in devices:
            try:
                by_length = thresholds[device][corner.name]
            except KeyError as error:
                raise TechnologyError(f"no V_T of {device} at {corner.name}") from error
            jobs.append(output_deck(device, corner, by_length))
    return jobs


def run(corner_list, design, folder, workers=None, devices=DEVICES, progress=None):
    """Both rounds of runs; figures of every job by job name. The drain sweeps need V_T per length from the first."""
    folder = Path(folder)

    # Run the gate sweeps
    first = transfer_jobs(corner_list, design, devices)
    figures = dict(zip([job.name for job in first], spice.run_all(first, folder, workers, progress=progress)))

    # Run the drain sweeps at V_T + V_OD
    thresholds = {device: {corner.name: lengths_vt(figures[transfer_name(device, corner.name)])
                           for corner in corner_list} for device in devices}
    second = output_jobs(corner_list, thresholds, devices)
    figures.update(zip([job.name for job in second], spice.run_all(second, folder, workers, progress=progress)))
    return figures


# Fits

def _array(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise TechnologyError(f"{what} is not a list of numbers")
    if not np.all(np.isfinite(array)):
        raise TechnologyError(f"{what} holds a NaN or an infinite value")
    return array


def fit_square_law(vgs_v, ids_a, w_um, l_um, window_v=WINDOW_V):
    """K' (uA/V^2) and V_T (V) of (2) from sqrt(I) against |VGS| over the window of V_OD above the fitted V_T,
    and the number of points in that window."""
    vgs = _array(vgs_v, "|VGS|")
    ids = _array(ids_a, "drain current")
    if len(vgs) != len(ids):
        raise TechnologyError(f"{len(vgs)} gate voltages against {len(ids)} currents")
    if len(vgs) < WINDOW_POINTS:
        raise TechnologyError(f"{len(vgs)} points are too few for a square-law fit (at least {WINDOW_POINTS})")
    if np.any(ids <= 0):
        raise TechnologyError(f"drain current is not positive at |VGS| {vgs[np.argmax(ids <= 0)]:g} V")
    if np.any(np.diff(vgs) <= 0):
        raise TechnologyError("|VGS| does not rise from point to point")
    low, high = window_v
    root = np.sqrt(ids)

    # Start from the steepest point of sqrt(I), extrapolated to zero current
    slope = np.gradient(root, vgs)
    steepest = int(np.argmax(slope))
    if slope[steepest] <= 0:
        raise TechnologyError("sqrt(I) does not rise with |VGS|")
    vt = vgs[steepest] - root[steepest] / slope[steepest]

    # Move the window with V_T until it holds the same points twice
    seen = []
    for _ in range(WINDOW_ITERATIONS):
        if vgs[-1] < vt + high - 1e-9:
            raise TechnologyError(f"the sweep ends at {vgs[-1]:g} V, below V_T + {high:g} V = {vt + high:.3f} V")
        inside = np.flatnonzero((vgs >= vt + low - 1e-9) & (vgs <= vt + high + 1e-9))
        if len(inside) < WINDOW_POINTS:
            raise TechnologyError(f"{len(inside)} points in the V_OD window {low:g}-{high:g} V "
                                  f"(at least {WINDOW_POINTS})")
        # (2): sqrt(I) = sqrt(K'/2 W/L) (|VGS| - V_T)
        gain, offset = np.polyfit(vgs[inside], root[inside], 1)
        if gain <= 0:
            raise TechnologyError("sqrt(I) falls with |VGS| in the window")
        vt = -offset / gain
        key = (int(inside[0]), int(inside[-1]))
        if key in seen:
            kprime_a = 2 * gain ** 2 * l_um / w_um
            return float(kprime_a * 1e6), float(vt), len(inside)
        seen.append(key)
    raise TechnologyError(f"the V_OD window did not settle in {WINDOW_ITERATIONS} steps")


def _body_residual(two_phi_v, vsb, vt):
    basis = np.column_stack([np.ones_like(vsb), np.sqrt(two_phi_v + vsb) - np.sqrt(two_phi_v)])
    solution, *_ = np.linalg.lstsq(basis, vt, rcond=None)
    return float(np.sqrt(np.mean((basis @ solution - vt) ** 2))), solution


def fit_body_effect(vsb_v, vt_v):
    """V_T0 (V), gamma (V^0.5), 2 phi_F (V) and the rms residual (V) of
    V_T = V_T0 + gamma (sqrt(2 phi_F + V_SB) - sqrt(2 phi_F)), V_SB the reverse bias."""
    vsb = _array(vsb_v, "V_SB")
    vt = _array(vt_v, "V_T")
    if len(vsb) != len(vt):
        raise TechnologyError(f"{len(vsb)} source-bulk biases against {len(vt)} thresholds")
    if len(set(vsb.tolist())) < 4:
        raise TechnologyError(f"{len(set(vsb.tolist()))} distinct source-bulk biases are too few for three constants")
    if np.any(vsb < 0):
        raise TechnologyError("a source-bulk bias is forward, not reverse")

    # Search a coarse grid of 2 phi_F, then a golden section about its best point
    errors = [_body_residual(two_phi, vsb, vt)[0] for two_phi in TWO_PHI_GRID_V]
    best = int(np.argmin(errors))
    if best in (0, len(TWO_PHI_GRID_V) - 1):
        raise TechnologyError(f"2 phi_F runs to the end of its range {TWO_PHI_GRID_V[0]:g}-{TWO_PHI_GRID_V[-1]:g} V")
    low, high = TWO_PHI_GRID_V[best - 1], TWO_PHI_GRID_V[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(GOLDEN_STEPS):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if _body_residual(left, vsb, vt)[0] <= _body_residual(right, vsb, vt)[0]:
            high = right
        else:
            low = left
    two_phi = (low + high) / 2
    residual, (vt0, gamma) = _body_residual(two_phi, vsb, vt)
    return float(vt0), float(gamma), float(two_phi), residual


def fit_output(vds_v, vod_v, l_um, lambda_per_v):
    """K_ds (um/V^0.5) and phi_o (V) of (7) and the rms relative residual of (1/(2 L lambda))^2; arrays of equal
    length, one entry a point, pooled over whatever lengths they hold.

    Each point is weighted by its relative error, so a long device, whose (1/(2 L lambda))^2 may be several times
    smaller than a short one's, counts as much.
    """
    vds = _array(vds_v, "|VDS|")
    vod = _array(np.broadcast_to(vod_v, vds.shape), "V_OD")
    length = _array(np.broadcast_to(l_um, vds.shape), "L")
    lam = _array(lambda_per_v, "lambda")
    if len(lam) != len(vds):
        raise TechnologyError(f"{len(vds)} drain voltages against {len(lam)} values of lambda")
    if len(vds) < 3:
        raise TechnologyError(f"{len(vds)} points are too few for a fit of (7) (at least 3)")
    if np.any(lam <= 0):
        raise TechnologyError("lambda = gds/ids is not positive at every point")
    if np.any(length <= 0):
        raise TechnologyError("a length is not positive")
    distance = vds - vod
    if np.ptp(distance) <= 0:
        raise TechnologyError("|VDS| - V_OD does not vary, so (7) has no slope")

    # (7): (1/(2 L lambda))^2 = (|VDS| - V_OD + phi_o) / K_ds^2
    y = (1 / (2 * length * lam)) ** 2
    slope, intercept = np.polyfit(distance, y, 1, w=1 / y)
    if slope <= 0:
        raise TechnologyError("(1/(2 L lambda))^2 does not rise with |VDS|, so K_ds is not real")
    kds = 1 / math.sqrt(slope)
    phi_o = intercept / slope
    residual = float(np.sqrt(np.mean((1 - (slope * distance + intercept) / y) ** 2)))
    return kds, float(phi_o), residual


# Reduction

def _series(figures, prefix, points):
    try:
        return np.array([figures[f"{prefix}_{k}"] for k in range(points)])
    except KeyError as error:
        raise TechnologyError(f"figure {error.args[0]} is missing") from error


def _figure(figures, name):
    try:
        return figures[name]
    except KeyError as error:
        raise TechnologyError(f"figure {name} is missing") from error


def _points(figures, wanted):
    points = _figure(figures, "points")
    if points != wanted:
        raise TechnologyError(f"the sweep ran {points:g} points, not {wanted}")
    return wanted


def _bias(figures, name, wanted_v):
    value = _figure(figures, name)
    if abs(value - wanted_v) > BIAS_TOLERANCE_V:
        raise TechnologyError(f"{name} is {value:g} V, not {wanted_v:g} V")


def _transfer_fits(figures):
    points = _points(figures, GATE_POINTS)
    vgs = _series(figures, "vgs", points)
    fits = {}
    for probe in transfer_probes():
        try:
            fits[probe["name"]] = fit_square_law(vgs, _series(figures, f"ids_{probe['name']}", points), WIDTH_UM,
                                                 probe["l_um"])
        except TechnologyError as error:
            raise TechnologyError(f"L {probe['l_um']:g} um, V_SB {probe['source_bulk_v']:g} V: {error}") from error
    return fits


def lengths_vt(figures):
    """V_T (V) of each length at V_SB = 0 from the figures of a transfer job, keyed by length (um)."""
    fits = _transfer_fits(figures)
    return {probe["l_um"]: fits[probe["name"]][1] for probe in output_probes()}


def reduce_transfer(figures, half=None):
    """Constants of one transfer job: K', V_T, body effect, capacitances per width, and the CS half's
    vdss and gm/I when half (from half_bias) is given."""
    fits = _transfer_fits(figures)
    probes = transfer_probes()
    long_probes = [probe for probe in probes if probe["l_um"] == LONG_UM]
    kprime, vt, window_points = fits[long_probes[0]["name"]]
    table = [[probe["source_bulk_v"], fits[probe["name"]][1]] for probe in long_probes]
    vt0, gamma, two_phi, body_residual = fit_body_effect(*zip(*table))

    # Scale the capacitances to one um of width
    _bias(figures, "cap_vgs", CAPACITANCE_VGS_V)
    _bias(figures, "cap_vds", TRANSFER_VDS_V)
    cjd, cgdol = _figure(figures, "cjd"), _figure(figures, "cgdol")
    if cjd <= 0 or cgdol <= 0:
        raise TechnologyError(f"capacitance not positive: cjd {cjd:g} F, cgdol {cgdol:g} F")
    entry = {
        "kprime_ua_per_v2": kprime,
        "vt_v": vt,
        "window_points": window_points,
        "vt_vs_vsb": table,
        "vt0_v": vt0,
        "gamma_sqrt_v": gamma,
        "two_phi_f_v": two_phi,
        "body_residual_mv": body_residual * 1e3,
        "cj_ff_per_um": cjd * 1e15 / WIDTH_UM,
        "cov_ff_per_um": cgdol * 1e15 / WIDTH_UM,
        "by_length": [{"l_um": probe["l_um"], "kprime_ua_per_v2": fits[probe["name"]][0],
                       "vt_v": fits[probe["name"]][1]} for probe in output_probes()],
    }

    # Read the CS half at its current
    if half is not None:
        _bias(figures, "half_vds", HALF_VDS_V)
        ids = _figure(figures, "half_ids")
        current_a = half["current_na"] * 1e-9
        if abs(ids / current_a - 1) > HALF_CURRENT_TOLERANCE:
            raise TechnologyError(f"CS half carries {ids:g} A, not {current_a:g} A")
        entry["vdss_v"] = _figure(figures, "half_vdss")
        entry["half_vgs_v"] = _figure(figures, "half_vgs")
        entry["gm_over_id_per_v"] = _figure(figures, "half_gm") / ids
    return entry


def reduce_output(figures):
    """K_ds and phi_o of (7) of one output job, pooled over the lengths and per length."""
    points = _points(figures, DRAIN_POINTS)
    vds = _series(figures, "vds", points)
    pooled = {"vds": [], "l": [], "lambda": []}
    by_length = []
    for probe in output_probes():
        ids = _series(figures, f"ids_{probe['name']}", points)
        gds = _series(figures, f"gds_{probe['name']}", points)
        if np.any(ids <= 0):
            raise TechnologyError(f"L {probe['l_um']:g} um: drain current is not positive")
        lam = gds / ids
        try:
            kds, phi_o, residual = fit_output(vds, OVERDRIVE_V, probe["l_um"], lam)
        except TechnologyError as error:
            raise TechnologyError(f"L {probe['l_um']:g} um: {error}") from error
        by_length.append({"l_um": probe["l_um"], "kds_um_per_sqrt_v": kds, "phi_o_v": phi_o, "residual_rel": residual})
        pooled["vds"].append(vds)
        pooled["l"].append(np.full(points, probe["l_um"]))
        pooled["lambda"].append(lam)
    kds, phi_o, residual = fit_output(np.concatenate(pooled["vds"]), OVERDRIVE_V, np.concatenate(pooled["l"]),
                                      np.concatenate(pooled["lambda"]))
    return {"kds_um_per_sqrt_v": kds, "phi_o_v": phi_o, "residual_rel": residual, "by_length": by_length}


def reduce(corner_list, figures, design, devices=DEVICES):
    """Constants keyed by device and corner name, plain numbers ready for JSON."""
    half = half_bias(design)
    constants = {}
    for device in devices:
        constants[device] = {}
        for corner in corner_list:
            where = f"{device} at {corner.name}"
            try:
                transfer = reduce_transfer(_figure(figures, transfer_name(device, corner.name)),
                                           half if device == PMOS else None)
                output = reduce_output(_figure(figures, output_name(device, corner.name)))
            except TechnologyError as error:
                raise TechnologyError(f"{where}: {error}") from error
            by_length = [{**gate, **{key: value for key, value in drain.items() if key != "l_um"}}
                         for gate, drain in zip(transfer.pop("by_length"), output.pop("by_length"))]
            constants[device][corner.name] = {
                "vdd_v": corner.vdd,
                "temp_c": corner.temp,
                **transfer,
                "kds_um_per_sqrt_v": output["kds_um_per_sqrt_v"],
                "phi_o_v": output["phi_o_v"],
                "rds_residual_rel": output["residual_rel"],
                "by_length": by_length,
            }
    return constants


def conditions(design):
    """Fixed conditions of the extraction, for the report beside the constants."""
    return {
        "geometry": "drawn W and L",
        "square_law": {"w_um": WIDTH_UM, "l_um": LONG_UM, "vds_v": TRANSFER_VDS_V, "overdrive_window_v": list(WINDOW_V),
                       "vgs_start_v": GATE_START_V, "vgs_step_v": GATE_STEP_V, "points": GATE_POINTS},
        "body_effect": {"w_um": WIDTH_UM, "l_um": LONG_UM, "vsb_v": list(SOURCE_BULK_V)},
        "output": {"w_um": WIDTH_UM, "lengths_um": list(LENGTHS_UM), "overdrive_v": OVERDRIVE_V,
                   "vds_start_v": DRAIN_START_V, "vds_step_v": DRAIN_STEP_V, "points": DRAIN_POINTS,
                   "residual": "rms of 1 - fit/y, y = (1/(2 L lambda))^2, each point weighted by 1/y",
                   "kds_unit": "um/V^0.5: lambda (1/V) times 2 L (um) times sqrt(V)"},
        "capacitance": {"w_um": WIDTH_UM, "l_um": LONG_UM, "vgs_v": CAPACITANCE_VGS_V, "vds_v": TRANSFER_VDS_V,
                        "vdb_v": TRANSFER_VDS_V},
        "cs_half": {**half_bias(design), "vds_v": HALF_VDS_V},
    }

