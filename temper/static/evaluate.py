"""Figures of the static model"""

import math

from . import accuracy, bias, impedance, inl, windows
from .device import ModelError, overdrive_v, transconductance_s

# Figure, and whether its worst corner is the greatest or the least value
WORST = {
    "sigma_unit_rel": max,
    "window_v": min,
    "margin_least_v": min,
    "yield_cell": min,
    "window_spare_mv": min,
}


# Safety margins of the older rule (15), for the area comparison of the paper's Fig. 4
SAFETY_MARGINS_V = (0.5, 0.3, 0.15)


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

    # Saturation windows, (12) to (25), at the least headroom
    found.update(window_figures(case, sigma, vswon, vbc if case.cell == "cascoded" else None))

    # CS area at the largest V_OD each saturation rule allows: the margins of (15) and the spread of (21)
    if case.cell == "simple":
        rules = {f"safe_{round(margin * 1e3)}mv": margin for margin in SAFETY_MARGINS_V}
        rules["rule21"] = 2 * found["half_window_needed_mv"] * 1e-3
        for name, margin in rules.items():
            vod = headroom - margin - found["vod_sw_v"]                           # (15), (21)
            if vod <= 0:
                unavailable[f"{name}_area_um2"] = f"{name}: no V_OD of the CS is left ({vod * 1e3:.0f} mV)"
                continue
            w_um, l_um = accuracy.size_for(case, target, vod)
            found[f"{name}_vod_cs_v"] = vod
            found[f"{name}_area_um2"] = w_um * l_um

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


def window_figures(case, sigma_unit_rel, vswon_v, vbc_v):
    """Windows, their sigmas, S, the yields of (22) and the margin that the sat row needs (R6)."""
    found = {}
    if case.cell == "simple":
        upper, lower = windows.edges_simple(case, case.vout_max_v)
        sigma_upper = windows.sigma_upper_v(case, case.sigma_vswon_v)
        sigma_lower = windows.sigma_lower_v(case, sigma_unit_rel, case.sigma_vswon_v)
        found["vswon_low_v"] = windows.as_vswon_v(case, upper)
        found["vswon_high_v"] = windows.as_vswon_v(case, lower)
        found["vswon_mid_v"] = windows.as_vswon_v(case, (upper + lower) / 2)     # (14)
        found["sigma_sw_upper_mv"] = sigma_upper * 1e3                            # (17)
        found["sigma_sw_lower_mv"] = sigma_lower * 1e3                            # (18)
        result = windows.window(upper, lower, sigma_upper, sigma_lower, case.cell)
        halves = [result["half_window_v"]]
        sigma_worst = result["sigma_max_v"]
    else:
        (sw_upper, sw_lower), (cas_upper, cas_lower) = windows.edges_cascoded(case, vbc_v, vswon_v, case.vout_max_v)
        sigma_sw_upper, sigma_sw_lower, sigma_cas_lower = windows.sigmas_cascoded(case, sigma_unit_rel)   # (24)
        found["vswon_low_v"] = windows.as_vswon_v(case, sw_upper)
        found["vswon_high_v"] = windows.as_vswon_v(case, sw_lower)
        found["vbc_low_v"] = windows.as_vswon_v(case, cas_upper)
        found["vbc_high_v"] = windows.as_vswon_v(case, cas_lower)
        found["sigma_sw_upper_mv"] = sigma_sw_upper * 1e3
        found["sigma_sw_lower_mv"] = sigma_sw_lower * 1e3
        found["sigma_cas_lower_mv"] = sigma_cas_lower * 1e3
        switch = windows.window(sw_upper, sw_lower, sigma_sw_upper, sigma_sw_lower, case.cell)           # (25)
        cascode = windows.window(cas_upper, cas_lower, sigma_sw_lower, sigma_cas_lower, case.cell)       # (25)
        result = min(switch, cascode, key=lambda item: item["yield_sw"])
        halves = [switch["half_window_v"], cascode["half_window_v"]]
        sigma_worst = max(switch["sigma_max_v"], cascode["sigma_max_v"])
        found["half_window_cas_mv"] = cascode["half_window_v"] * 1e3
    found["half_window_mv"] = min(halves) * 1e3
    found["s_available"] = result["s_available"]
    found["yield_sw"] = result["yield_sw"]
    found["yield_cell"] = result["yield_cell"]                                   # (22)

    # Margin that the sat row needs: S from the count of bounds it judges, and its own margin (R6)
    count = case.row_samples * case.units * windows.BOUNDS[case.cell]
    s_row = windows.coverage_for_count(count, 0.05)
    found["s_row"] = s_row
    # Count the row's margin at the gate, where it is widest at the CS edge (the lowest source voltage)
    gate_margin = case.row_margin_v * windows.gate_per_source(case, case.sw, overdrive_v(case.cs, case.iunit_a))
    found["row_margin_at_gate_mv"] = gate_margin * 1e3
    found["half_window_needed_mv"] = (s_row * sigma_worst + gate_margin) * 1e3
    found["window_spare_mv"] = found["half_window_mv"] - found["half_window_needed_mv"]
    return found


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
