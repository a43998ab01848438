"""Saturation window of the simple cell from PSP's vdss"""

import math

from .device import ModelError

ITERATIONS = 60


def _single_vt_v(mismatch, w_um, l_um):
    return mismatch.a_vt_mv_um * 1e-3 / math.sqrt(2 * w_um * l_um)


def _pair_vt_v(mismatch, w_um, l_um):
    return mismatch.a_vt_mv_um * 1e-3 / math.sqrt(w_um * l_um)


def _single_beta_rel(mismatch, w_um, l_um):
    return mismatch.a_beta_pct_um * 1e-2 / math.sqrt(2 * w_um * l_um)


def source_at(condition, low_v=0.0, high_v=1.6):
    """Root of condition(V'_X) on [low, high] by bisection, V' taken from VDD down."""
    f_low, f_high = condition(low_v), condition(high_v)
    if f_low * f_high > 0:
        raise ModelError(f"no node X between {low_v} and {high_v} V below VDD meets the edge")
    for _ in range(ITERATIONS):
        middle = (low_v + high_v) / 2
        f_middle = condition(middle)
        if (f_middle > 0) == (f_low > 0):
            low_v, f_low = middle, f_middle
        else:
            high_v = middle
    return (low_v + high_v) / 2


def edges(switch, cs, vdd_v, vout_v, margin_v):
    """Nominal VSWON edges (node voltages) at which the SW or the CS keeps `margin_v` past PSP's vdss.

    switch(vsb_v) gives the on switch's |V_GS| and vdss at its source-to-bulk voltage, cs the CS's
    vdss. X sits |V_GS| of the switch above VSWON. Returns (low, high, equal-margin) VSWON and the
    V'_X of each.
    """
    headroom = vdd_v - vout_v

    # Switch edge: |V_DS| of the switch is its vdss plus the margin
    x_low = source_at(lambda x: headroom - x - switch(x)["vdss_v"] - margin_v)
    # CS edge: |V_DS| of the CS is its vdss plus the margin
    x_high = cs["vdss_v"] + margin_v
    # Equal margins of both devices
    x_equal = source_at(lambda x: (x - cs["vdss_v"]) - (headroom - x - switch(x)["vdss_v"]))

    def gate(x):
        return vdd_v - x - switch(x)["vgs_v"]

    return {"vswon_low_v": gate(x_low), "vswon_high_v": gate(x_high), "vswon_equal_v": gate(x_equal),
            "x_low_primed_v": x_low, "x_high_primed_v": x_high, "x_equal_primed_v": x_equal,
            "margin_equal_v": x_equal - cs["vdss_v"]}


def sigmas(mismatch, sw_size, cs_size, sigma_unit_rel, sw_point, generator_sigma_v):
    """Spreads of the two gate edges, V: (17) for the switch edge and (18) for the CS edge.

    The virtual ground holds the output, so (17) keeps the switch's V_T and the generator. In (18)
    PSP's I/g_m of the switch stands for V_OD/2 of the square law.
    """
    sw_w, sw_l = sw_size
    cs_w, cs_l = cs_size
    vt_sw = _single_vt_v(mismatch, sw_w, sw_l)
    upper = math.sqrt(vt_sw ** 2 + generator_sigma_v ** 2)                                        # (17)
    current_per_gm = 1 / sw_point["gm_over_i_per_v"]
    lower = math.sqrt(_pair_vt_v(mismatch, cs_w, cs_l) ** 2 + vt_sw ** 2
                      + current_per_gm ** 2 * (sigma_unit_rel ** 2 + _single_beta_rel(mismatch, sw_w, sw_l) ** 2)
                      + generator_sigma_v ** 2)                                                   # (18)
    return upper, lower


def spare(edge, upper_v, lower_v, coverage, error_v):
    """Room left around the equal-margin level after S sigma on each edge and the generator's
    systematic error, V; negative when the window is closed."""
    low = edge["vswon_low_v"] + coverage * upper_v
    high = edge["vswon_high_v"] - coverage * lower_v
    level = edge["vswon_equal_v"]
    return min(level - low, high - level) - error_v, low, high
