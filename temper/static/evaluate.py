"""Figures of the static model"""

import math

from . import psp_window as window
from . import accuracy, bias, impedance, inl, saturation, windows
from .device import ModelError, overdrive_v, transconductance_s

# Figure, and whether its worst corner is the greatest or the least value
WORST = {
    "sigma_unit_rel": max,
    "window_v": min,
    "margin_least_v": min,
    "yield_cell": min,
    "window_spare_mv": min,
}


# Edges of the procedure's window from PSP's vdss, which keep the sat row's margin
PSP_EDGES = ("vswon_psp_low_v", "vswon_psp_high_v", "vswon_psp_equal_v")

# Safety margins of the older rule (15), for the area comparison of the paper's Fig. 4
SAFETY_MARGINS_V = (0.5, 0.3, 0.15)


def _vout_name(vout_v):
    return f"{vout_v:.2f}".replace(".", "v")


def outputs_v(case):
    """Outputs at which R_out is reported: both ends of the range and its middle."""
    return (case.vout_min_v, round((case.vout_min_v + case.vout_max_v) / 2, 6), case.vout_max_v)


def _group(found, unavailable, names, compute, needs=()):
    """Add the figures that compute() returns. When it raises ModelError, or a figure of needs has
    no value, each of names is given the reason instead, so the other figures are still reported."""
    for need in needs:
        if need in unavailable:
            reason = unavailable[need]
            # Name the first figure of a chain without a value, not every link
            if reason.partition(":")[0].removeprefix("no ") not in unavailable:
                reason = f"no {need}: {reason}"
            unavailable.update(dict.fromkeys(names, reason))
            return
    try:
        found.update(compute())
    except ModelError as error:
        unavailable.update(dict.fromkeys(names, str(error)))


def figures(case):
    """Every figure of the model for one case, by name with its unit, and the figures that the model
    cannot give there, by name with the reason. Biases are the case's, or the optimum of (10) or (11)
    where the case leaves them open."""
    found = {}
    unavailable = {}
    current = case.iunit_a
    simple = case.cell == "simple"

    # Find overdrives and g_m, (2) and (6)
    found["vod_cs_v"] = overdrive_v(case.cs, current)
    found["vod_sw_v"] = overdrive_v(case.sw, current)
    found["gm_sw_us"] = transconductance_s(case.sw, current) * 1e6
    if not simple:
        found["vod_cas_v"] = overdrive_v(case.cas, current)
        found["gm_cas_us"] = transconductance_s(case.cas, current) * 1e6

    # Judge the accuracy, (1) and (3)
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

    # Size the unit for the wanted sigma, the inverse of (1) and (2)
    target = min(case.sigma_target_rel, found["sigma_bound_rel"])
    found["sigma_target_rel"] = target
    _group(found, unavailable, ("target_w_um", "target_l_um", "target_area_um2"),
           lambda: _target_size(case, target, found["vod_cs_v"]))
    _group(found, unavailable, ("target_vod_v",),
           lambda: {"target_vod_v": accuracy.overdrive_for(case.mismatch, target, found["area_cs_um2"])})

    # Find the window of (13) at the least headroom
    headroom = bias.output_headroom_v(case, case.vout_max_v)
    stack = found["vod_cs_v"] + found["vod_sw_v"] + found.get("vod_cas_v", 0.0)
    found["headroom_v"] = headroom
    found["window_v"] = headroom - stack
    found["window_met"] = float(found["window_v"] >= 0)

    # Pick the biases, the optimum of (10) or (11) where the case leaves them open
    gates = ("vswon",) if simple else ("vbc", "vswon")
    _group(found, unavailable, [f"{gate}_opt_v" for gate in gates], lambda: _optimum(case))
    for gate in gates:
        given = getattr(case, f"{gate}_v")
        if given is not None:
            found[f"{gate}_v"] = given
        elif f"{gate}_opt_v" in found:
            found[f"{gate}_v"] = found[f"{gate}_opt_v"]
        else:
            unavailable[f"{gate}_v"] = unavailable[f"{gate}_opt_v"]
    biases = [f"{gate}_v" for gate in gates]

    # Find the margins at the highest output
    devices = ("cs", "sw") if simple else ("cs", "cas", "sw")
    _group(found, unavailable, [f"margin_{device}_v" for device in devices] + ["margin_least_v"],
           lambda: _margins(case, found), biases)

    # Find the saturation windows at the least headroom, (12) to (25)
    if simple:
        edge_names, edge_needs = ("vswon_low_v", "vswon_high_v", "vswon_mid_v"), ()
    else:
        edge_names, edge_needs = ("vswon_low_v", "vswon_high_v", "vbc_low_v", "vbc_high_v"), biases
    edges = []
    _group(found, unavailable, edge_names, lambda: _edge_figures(case, found, edges), edge_needs)
    if simple:
        _group(found, unavailable, PSP_EDGES, lambda: _psp_edges(case))
    sigmas = _sigmas(case, sigma)
    found["sigma_sw_upper_mv"] = sigmas[0][0] * 1e3                             # (17), (24)
    found["sigma_sw_lower_mv"] = sigmas[0][1] * 1e3                             # (18), (24)
    if not simple:
        found["sigma_cas_lower_mv"] = sigmas[1][1] * 1e3                        # (24)
    window_names = ("half_window_mv", "s_available", "yield_sw", "yield_cell")
    _group(found, unavailable, window_names if simple else ("half_window_cas_mv", *window_names),
           lambda: _window_yields(case, edges, sigmas), edge_names)
    found.update(_row_margin(case, sigmas))
    _group(found, unavailable, ("window_spare_mv",),
           lambda: {"window_spare_mv": found["half_window_mv"] - found["half_window_needed_mv"]},
           ("half_window_mv",))

    # Size the CS at the largest V_OD that the margins of (15) and the spread of (21) allow
    if simple:
        rules = {f"safe_{round(margin * 1e3)}mv": margin for margin in SAFETY_MARGINS_V}
        rules["rule21"] = 2 * found["half_window_needed_mv"] * 1e-3
        for name, margin in rules.items():
            vod = headroom - margin - found["vod_sw_v"]                           # (15), (21)
            if vod <= 0:
                unavailable[f"{name}_area_um2"] = f"{name}: no V_OD of the CS is left ({vod * 1e3:.0f} mV)"
                continue
            found[f"{name}_vod_cs_v"] = vod
            _group(found, unavailable, (f"{name}_area_um2",),
                   lambda: {f"{name}_area_um2": math.prod(accuracy.size_for(case, target, vod))})

    # Find R_out, (4) to (9)
    for vout in outputs_v(case):
        _group(found, unavailable, (f"rout_{_vout_name(vout)}_mohm",), lambda: _rout(case, found, vout), biases)
    return found, unavailable


def _target_size(case, target_rel, vod_v):
    w_um, l_um = accuracy.size_for(case, target_rel, vod_v)
    return {"target_w_um": w_um, "target_l_um": l_um, "target_area_um2": w_um * l_um}


def _optimum(case):
    if case.cell == "simple":
        return {"vswon_opt_v": bias.optimum_simple(case)}
    vbc, vswon = bias.optimum_cascoded(case)
    return {"vbc_opt_v": vbc, "vswon_opt_v": vswon}


def _margins(case, found):
    if case.cell == "simple":
        margins = impedance.margins_simple(case, found["vswon_v"], case.vout_max_v)
    else:
        margins = impedance.margins_cascoded(case, found["vbc_v"], found["vswon_v"], case.vout_max_v)
    return {**{f"margin_{device}_v": value for device, value in margins.items()},
            "margin_least_v": min(margins.values())}


def _edge_figures(case, found, edges):
    """Gate node voltages of the window edges; edges is filled with the edges from VDD down,
    (upper, lower) of the switch, and of the cascode in the cascoded cell."""
    if case.cell == "simple":
        upper, lower = windows.edges_simple(case, case.vout_max_v)
        edges.append((upper, lower))
        return {"vswon_low_v": windows.as_vswon_v(case, upper),
                "vswon_high_v": windows.as_vswon_v(case, lower),
                "vswon_mid_v": windows.as_vswon_v(case, (upper + lower) / 2)}           # (14)
    switch, cascode = windows.edges_cascoded(case, found["vbc_v"], found["vswon_v"], case.vout_max_v)
    edges += [switch, cascode]
    return {"vswon_low_v": windows.as_vswon_v(case, switch[0]),
            "vswon_high_v": windows.as_vswon_v(case, switch[1]),
            "vbc_low_v": windows.as_vswon_v(case, cascode[0]),
            "vbc_high_v": windows.as_vswon_v(case, cascode[1])}


def _psp_edges(case):
    """The procedure's VSWON edges and equal-margin point at the highest output, from the case's PSP tables."""
    table = case.saturation
    if table is None:
        raise ModelError("the case gives no PSP saturation tables")
    if isinstance(table, str):
        raise ModelError(table)
    cs = saturation.cs_point(table, case.cs.w_um, case.cs.l_um)

    def switch(x_primed_v):
        return saturation.sw_point(table, case.sw.w_um, case.sw.l_um, x_primed_v)

    edge = window.edges(switch, cs, case.vdd_v, case.vout_max_v, case.row_margin_v)
    return {name: edge[name.replace("_psp", "")] for name in PSP_EDGES}


def _sigmas(case, sigma_unit_rel):
    """sigmas of the edges, V, (upper, lower) in the order of the windows. The lower switch edge
    and the upper cascode edge of the cascoded cell are one event, so they share one sigma."""
    if case.cell == "simple":
        return [(windows.sigma_upper_v(case, case.sigma_vswon_v),                           # (17)
                 windows.sigma_lower_v(case, sigma_unit_rel, case.sigma_vswon_v))]          # (18)
    sw_upper, sw_lower, cas_lower = windows.sigmas_cascoded(case, sigma_unit_rel)           # (24)
    return [(sw_upper, sw_lower), (sw_lower, cas_lower)]


def _window_yields(case, edges, sigmas):
    """Half-window, S and yields of the narrowest window, (22) and (25)."""
    results = [windows.window(upper, lower, sigma_upper, sigma_lower, case.cell)
               for (upper, lower), (sigma_upper, sigma_lower) in zip(edges, sigmas)]
    found = {}
    if case.cell == "cascoded":
        found["half_window_cas_mv"] = results[1]["half_window_v"] * 1e3
    result = min(results, key=lambda item: item["yield_sw"])
    found["half_window_mv"] = min(item["half_window_v"] for item in results) * 1e3
    found["s_available"] = result["s_available"]
    found["yield_sw"] = result["yield_sw"]
    found["yield_cell"] = result["yield_cell"]                                   # (22)
    return found


def _row_margin(case, sigmas):
    """Half-window that the sat row needs: S from the count of bounds it judges, times the largest
    sigma, and its own margin."""
    count = case.row_samples * case.units * windows.BOUNDS[case.cell]
    s_row = windows.coverage_for_count(count, 0.05)
    # Count the row's margin at the gate, where it is widest at the CS edge (the lowest source voltage)
    gate_margin = case.row_margin_v * windows.gate_per_source(case, case.sw, overdrive_v(case.cs, case.iunit_a))
    sigma_worst = max(max(pair) for pair in sigmas)
    return {"s_row": s_row, "row_margin_at_gate_mv": gate_margin * 1e3,
            "half_window_needed_mv": (s_row * sigma_worst + gate_margin) * 1e3}


def _rout(case, found, vout_v):
    if case.cell == "simple":
        rout = impedance.rout_simple_ohm(case, found["vswon_v"], vout_v)
    else:
        rout = impedance.rout_cascoded_ohm(case, found["vbc_v"], found["vswon_v"], vout_v)
    return {f"rout_{_vout_name(vout_v)}_mohm": rout * 1e-6}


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
