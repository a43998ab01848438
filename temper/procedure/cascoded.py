"""Procedure for the cascoded cell (CS+CAS+SW)"""

import math

from ..static import psp_window as window, saturation
from ..static.device import ModelError
from . import area, simple


def _gate(vdd_v, follower, source_primed_v):
    return vdd_v - source_primed_v - follower(source_primed_v)["vgs_v"]


def _sigmas(inputs, sw_size, cas_size, cs_size, sigma_unit_rel, sw_on, cas_on):
    """Spreads of the four gate edges, (24): SW upper, SW lower (the same event as CAS upper), CAS lower, V."""
    mismatch, generator = inputs.mismatch, inputs.generator_sigma_v
    vt_sw = window._single_vt_v(mismatch, *sw_size)
    vt_cas = window._single_vt_v(mismatch, *cas_size)
    beta_sw = window._single_beta_rel(mismatch, *sw_size)
    beta_cas = window._single_beta_rel(mismatch, *cas_size)
    sw_upper = math.sqrt(vt_sw ** 2 + generator ** 2)
    sw_lower = math.sqrt(vt_sw ** 2 + vt_cas ** 2 + (inputs.iunit_a / sw_on["gm_s"]) ** 2
                         * (sigma_unit_rel ** 2 + beta_sw ** 2) + 2 * generator ** 2)
    cas_lower = math.sqrt(window._pair_vt_v(mismatch, *cs_size) ** 2 + vt_cas ** 2 + (inputs.iunit_a / cas_on["gm_s"]) ** 2
                          * (sigma_unit_rel ** 2 + beta_cas ** 2) + generator ** 2)
    return sw_upper, sw_lower, cas_lower


def corner_point(inputs, corner, sw_size, cas_size, w_um, l_um, s_row):
    """Both windows of (23) with PSP's vdss, their spreads and the spare of one corner."""
    sigma, cs = simple.unit_sigma_rel(inputs, corner, w_um, l_um)
    table, vdd, margin = corner.saturation, corner.vdd_v, inputs.sat_margin_v
    headroom = vdd - inputs.vout_max_v

    # Hold a source that the search drives past VDD at VDD, where the window is closed anyway
    def sw(x):
        return saturation.sw_point(table, *sw_size, max(x, 0.0))

    def cas(y):
        return saturation.sw_point(table, *cas_size, max(y, 0.0))

    def root(condition, *bracket):
        try:
            return window.source_at(condition, *bracket)
        except ModelError as error:
            raise ModelError(f"sat_margin at {corner.name}, output {inputs.vout_max_v:g} V: {error}") from error

    # Equal margins of the three devices
    def stack(common):
        y = cs["vdss_v"] + common
        x = y + cas(y)["vdss_v"] + common
        return y, x

    def excess(common):
        y, x = stack(common)
        return headroom - x - sw(x)["vdss_v"] - common

    common = root(excess, -cs["vdss_v"], 0.45)
    y_equal, x_equal = stack(common)
    vbc = _gate(vdd, cas, y_equal)
    vswon = _gate(vdd, sw, x_equal)

    # SW window with VBC at its level, CAS window with VSWON at its level
    swon_low = _gate(vdd, sw, root(lambda x: headroom - x - sw(x)["vdss_v"] - margin))
    swon_high = _gate(vdd, sw, y_equal + cas(y_equal)["vdss_v"] + margin)
    vbc_high = _gate(vdd, cas, cs["vdss_v"] + margin)
    vbc_low = _gate(vdd, cas, root(lambda y: x_equal - y - cas(y)["vdss_v"] - margin, 0.0, x_equal))

    sw_upper, sw_lower, cas_lower = _sigmas(inputs, sw_size, cas_size, (w_um, l_um), sigma, sw(x_equal), cas(y_equal))
    error = inputs.generator_error_v
    spare_sw = min(vswon - (swon_low + s_row * sw_upper), (swon_high - s_row * sw_lower) - vswon) - error     # (25)
    spare_cas = min(vbc - (vbc_low + s_row * sw_lower), (vbc_high - s_row * cas_lower) - vbc) - error       # (25)
    return {"sigma_unit_rel": sigma, "margin_equal_v": common, "vbc_v": vbc, "vswon_v": vswon,
            "vswon_low_v": swon_low, "vswon_high_v": swon_high, "vbc_low_v": vbc_low, "vbc_high_v": vbc_high,
            "sigma_sw_upper_v": sw_upper, "sigma_sw_lower_v": sw_lower, "sigma_cas_lower_v": cas_lower,
            "spare_sw_v": spare_sw, "spare_cas_v": spare_cas, "spare_v": min(spare_sw, spare_cas)}


def evaluate(inputs, sw_size, cas_size, w_um, l_um, s_row):
    points = {corner.name: corner_point(inputs, corner, sw_size, cas_size, w_um, l_um, s_row)
              for corner in inputs.corners}
    narrowest = min(points, key=lambda name: points[name]["spare_v"])
    return {"w_um": w_um, "l_um": l_um, "area_um2": w_um * l_um, "sw_w_um": sw_size[0], "sw_l_um": sw_size[1],
            "cas_w_um": cas_size[0], "cas_l_um": cas_size[1], "corners": points, "narrowest": narrowest,
            "spare_v": points[narrowest]["spare_v"]}


def widest(inputs, target_rel, ratio, sizes):
    """Every SW and CAS size at the largest W/L of the table, the widest window each can have, best first."""
    s_row = simple.coverage(inputs, "cascoded")
    shortest, longest = simple.length_range(inputs)
    area_um2 = area.area_for(lambda w, l: simple.worst_sigma(inputs, w, l), target_rel, ratio,
                             ratio * shortest ** 2, ratio * longest ** 2)
    w_um, l_um = area.shape(area_um2, ratio)
    found = [evaluate(inputs, sw_size, cas_size, w_um, l_um, s_row) for sw_size in sizes for cas_size in sizes]
    return sorted(found, key=lambda item: -item["spare_v"]), s_row


def size(inputs, sw_size, cas_size, target_rel, ratio_range):
    """Least CS area of the cascoded cell at a SW and a CAS size."""
    s_row = simple.coverage(inputs, "cascoded")
    result = simple.search(inputs, lambda w, l: evaluate(inputs, sw_size, cas_size, w, l, s_row), target_rel,
                           ratio_range, f"SW {sw_size[0]:g} x {sw_size[1]:g} um, CAS {cas_size[0]:g} x {cas_size[1]:g} um")
    result["s_row"] = s_row
    return result
