"""Figures of the static model"""

import math

from . import accuracy, bias, impedance, inl
from .device import ModelError, overdrive_v, transconductance_s

# Figure, and whether its worst corner is the greatest or the least value
WORST = {
    "sigma_unit_rel": max,
    "window_v": min,
    "margin_least_v": min,
}


def _vout_name(vout_v):
    return f"{vout_v:.2f}".replace(".", "v")


def outputs_v(case):
    """Outputs at which R_out is reported: both ends of the range and its middle."""
    return (case.vout_min_v, round((case.vout_min_v + case.vout_max_v) / 2, 6), case.vout_max_v)


def figures(case):
    """Every figure of the model for one case, by name with its unit, and the figures that the model
    cannot give there, by name with the reason. Biases are the case's, or the optimum of (10) or (11)
    where the case leaves them open."""
    found = {}
    unavailable = {}
    current = case.iunit_a

    # Overdrives and transconductances, (2) and (6)
    found["vod_cs_v"] = overdrive_v(case.cs, current)
    found["vod_sw_v"] = overdrive_v(case.sw, current)
    found["gm_sw_us"] = transconductance_s(case.sw, current) * 1e6
    if case.cell == "cascoded":
        found["vod_cas_v"] = overdrive_v(case.cas, current)
        found["gm_cas_us"] = transconductance_s(case.cas, current) * 1e6

    # Accuracy, (1) and (3)
    sigma = accuracy.sigma_rel(case)
    found["area_cs_um2"] = case.cs.w_um * case.cs.l_um
    found["sigma_unit_rel"] = sigma
    found["sigma_unit_rel_eq1"] = math.sqrt(accuracy.variance_rel_eq1(case.mismatch, case.cs.w_um, case.cs.l_um,
                                                                      found["vod_cs_v"]))
    found["sigma_bound_rel"] = inl.sigma_bound(case.inl_lsb, case.yield_fraction, case.bits)
    found["sigma_bound_endpoint_rel"] = inl.sigma_bound_endpoint(case.inl_lsb, case.yield_fraction, case.bits)
    found["inl_mid_lsb"] = inl.inl_at_yield(sigma, case.yield_fraction, case.bits)
    found["inl_endpoint_lsb"] = inl.inl_at_yield(sigma, case.yield_fraction, case.bits, endpoint=True)
    found["inl_met"] = float(sigma <= found["sigma_bound_rel"])

    # Inverse of (1) and (2) for the wanted sigma
    target = min(case.sigma_target_rel, found["sigma_bound_rel"])
    found["sigma_target_rel"] = target
    w_um, l_um = accuracy.size_for(case, target, found["vod_cs_v"])
    found["target_w_um"] = w_um
    found["target_l_um"] = l_um
    found["target_area_um2"] = w_um * l_um
    found["target_vod_v"] = accuracy.overdrive_for(case.mismatch, target, found["area_cs_um2"])

    # Window of (13) at the least output headroom
    headroom = bias.output_headroom_v(case, case.vout_max_v)
    stack = found["vod_cs_v"] + found["vod_sw_v"] + found.get("vod_cas_v", 0.0)
    found["headroom_v"] = headroom
    found["window_v"] = headroom - stack
    found["window_met"] = float(found["window_v"] >= 0)

    # Optimum biases, (10) and (11), and the biases used
    if case.cell == "simple":
        found["vswon_opt_v"] = bias.optimum_simple(case)
        vswon = found["vswon_opt_v"] if case.vswon_v is None else case.vswon_v
        found["vswon_v"] = vswon
        margins = impedance.margins_simple(case, vswon, case.vout_max_v)
    else:
        found["vbc_opt_v"], found["vswon_opt_v"] = bias.optimum_cascoded(case)
        vbc = found["vbc_opt_v"] if case.vbc_v is None else case.vbc_v
        vswon = found["vswon_opt_v"] if case.vswon_v is None else case.vswon_v
        found["vbc_v"], found["vswon_v"] = vbc, vswon
        margins = impedance.margins_cascoded(case, vbc, vswon, case.vout_max_v)
    for device, value in margins.items():
        found[f"margin_{device}_v"] = value
    found["margin_least_v"] = min(margins.values())

    # Output resistance, (4) to (9)
    for vout in outputs_v(case):
        name = f"rout_{_vout_name(vout)}_mohm"
        try:
            if case.cell == "simple":
                rout = impedance.rout_simple_ohm(case, vswon, vout)
            else:
                rout = impedance.rout_cascoded_ohm(case, vbc, vswon, vout)
        except ModelError as error:
            unavailable[name] = str(error)
            continue
        found[name] = rout * 1e-6
    return found, unavailable


def worst(by_corner):
    """Worst corner of each figure in WORST and of every R_out: (name, value, corner name).

    A figure that some corner cannot give has no worst, since the missing corner may be it.
    """
    names = list(WORST)
    for figures_of_corner in by_corner.values():
        names += [name for name in figures_of_corner if name.startswith("rout_") and name not in names]
    found = []
    for name in names:
        if not all(name in figures_of_corner for figures_of_corner in by_corner.values()):
            continue
        pick = WORST.get(name, min)
        corner = pick(by_corner, key=lambda key: by_corner[key][name])
        found.append((name, by_corner[corner][name], corner))
    return found
