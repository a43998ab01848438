"""Procedure for the simple cell (CS+SW)"""

import math

from ..layout.geometry import GRID_UM
from ..static import psp_window as window, saturation, windows
from ..static.device import ModelError
from . import area

HALVES = 2
# A miss of the sat row is allowed with this probability over every bound that the row judges
ROW_MISS = 0.05
BISECTIONS = 40


def coverage(inputs, cell="simple"):
    """S of the row's count of bounds: 40 samples x 15 cells x 4 bounds for the simple cell."""
    return windows.coverage_for_count(inputs.sat_samples * inputs.units * windows.BOUNDS[cell], ROW_MISS)


def unit_sigma_rel(inputs, corner, w_um, l_um):
    """sigma_I/I of a unit at a corner, (1) with PSP's g_m/I, and that g_m/I."""
    cs = saturation.cs_point(corner.saturation, w_um, l_um)
    gm_over_i = cs["gm_s"] / inputs.iunit_a
    return math.sqrt(area.variance_rel(inputs.mismatch, w_um, l_um, gm_over_i, HALVES)), cs


def corner_point(inputs, corner, sw_size, w_um, l_um, s_row):
    """Sigma, edges, spreads and the spare of one corner at a CS geometry and switch size."""
    sigma, cs = unit_sigma_rel(inputs, corner, w_um, l_um)

    def switch(x_primed_v):
        return saturation.sw_point(corner.saturation, *sw_size, x_primed_v)

    try:
        edge = window.edges(switch, cs, corner.vdd_v, inputs.vout_max_v, inputs.sat_margin_v)
    except ModelError as error:
        raise ModelError(f"sat_margin at {corner.name}, output {inputs.vout_max_v:g} V: {error}") from error
    on = dict(switch(edge["x_equal_primed_v"]))
    on["gm_over_i_per_v"] = on["gm_s"] / inputs.iunit_a
    upper, lower = window.sigmas(inputs.mismatch, sw_size, (w_um, l_um), sigma, on, inputs.generator_sigma_v)
    spare, low, high = window.spare(edge, upper, lower, s_row, inputs.generator_error_v)
    return {"sigma_unit_rel": sigma, "gm_over_i_cs_per_v": cs["gm_s"] / inputs.iunit_a, "vdss_cs_v": cs["vdss_v"],
            "vgs_cs_v": cs["vgs_v"], "vbp_v": corner.vdd_v - cs["vgs_v"], "sigma_upper_v": upper,
            "sigma_lower_v": lower, "spare_v": spare, "level_low_v": low, "level_high_v": high,
            "gm_sw_s": on["gm_s"], "gmb_sw_s": on["gmb_s"], **edge}


def worst_sigma(inputs, w_um, l_um):
    return max(unit_sigma_rel(inputs, corner, w_um, l_um)[0] for corner in inputs.corners)


def worst_corner(inputs, w_um, l_um):
    """Name of the corner of largest sigma_I/I at a geometry."""
    found = {corner.name: unit_sigma_rel(inputs, corner, w_um, l_um)[0] for corner in inputs.corners}
    return max(found, key=found.get)


def length_range(inputs):
    """CS lengths that every corner's table covers, um."""
    ranges = [saturation.cs_length_range(corner.saturation) for corner in inputs.corners]
    return max(low for low, _ in ranges), min(high for _, high in ranges)


def at_ratio(inputs, place, ratio, target_rel):
    """The unit of least area that meets the target at a W/L, placed by place(W, L) at every corner; a W/L at
    which no length of the table meets the target gives no window at all."""
    shortest, longest = length_range(inputs)
    try:
        area_um2 = area.area_for(lambda w, l: worst_sigma(inputs, w, l), target_rel, ratio,
                                 ratio * shortest ** 2, ratio * longest ** 2)
    except ModelError as error:
        corner = worst_corner(inputs, *area.shape(ratio * longest ** 2, ratio))
        return {"spare_v": float("-inf"), "narrowest": corner, "reason": f"sigma_i at {corner}: {error}"}
    return place(*area.shape(area_um2, ratio))


def evaluate(inputs, sw_size, w_um, l_um, s_row):
    """Figures of a design at every corner, and the corner of least spare."""
    points = {corner.name: corner_point(inputs, corner, sw_size, w_um, l_um, s_row) for corner in inputs.corners}
    narrowest = min(points, key=lambda name: points[name]["spare_v"])
    return {"w_um": w_um, "l_um": l_um, "area_um2": w_um * l_um, "sw_w_um": sw_size[0], "sw_l_um": sw_size[1],
            "corners": points, "narrowest": narrowest, "spare_v": points[narrowest]["spare_v"]}


def search(inputs, place, target_rel, ratio_range, name):
    """Least CS area whose window stays open: the smallest W/L (the largest CS overdrive) at which place(W, L)
    leaves a spare of at least 0 at the narrowest corner, by bisection in log W/L, then put on the grid."""
    low, high = ratio_range
    widest = at_ratio(inputs, place, high, target_rel)
    if "reason" in widest:
        raise ModelError(f"{name}: {widest['reason']}")
    if widest["spare_v"] < 0:
        raise ModelError(f"{name}: the window is closed at {widest['narrowest']} by {-widest['spare_v'] * 1e3:.1f} mV "
                         f"even at W/L {high:g}, the table's largest")
    if at_ratio(inputs, place, low, target_rel)["spare_v"] >= 0:
        high = low
    else:
        for _ in range(BISECTIONS):
            middle = math.sqrt(low * high)
            if at_ratio(inputs, place, middle, target_rel)["spare_v"] >= 0:
                high = middle
            else:
                low = middle
            if high / low - 1 < 1e-4:
                break
    chosen = at_ratio(inputs, place, high, target_rel)

    # Put the device on the grid; widen it a step at a time if rounding closes the window
    w_um, l_um = area.on_grid(chosen["w_um"], chosen["l_um"], HALVES)
    for _ in range(100):
        result = place(w_um, l_um)
        if result["spare_v"] >= 0 and worst_sigma(inputs, w_um, l_um) <= target_rel:
            break
        w_um = round(w_um + HALVES * GRID_UM, 4)
    else:
        raise ModelError(f"{name}: no grid step reopens the window")
    result["ratio"] = w_um / l_um
    result["sigma_worst_rel"] = worst_sigma(inputs, w_um, l_um)
    return result


def size(inputs, sw_size, target_rel, ratio_range):
    """Least CS area of the simple cell at a switch size."""
    s_row = coverage(inputs)
    result = search(inputs, lambda w, l: evaluate(inputs, sw_size, w, l, s_row), target_rel, ratio_range,
                    f"switch {sw_size[0]:g} x {sw_size[1]:g} um")
    result["s_row"] = s_row
    return result
