"""Saturation windows"""

import math
from statistics import NormalDist

import numpy as np

from .bias import output_headroom_v, source_primed
from .device import ModelError, overdrive_v, threshold_v
from .frame import node

# Bounds of one cell that must all hold: upper and lower of SW and of SWB, (22). The cascoded cell
# has five: SW and SWB saturated, CAS saturated with either switch on, and the CS saturated.
BOUNDS = {"simple": 4, "cascoded": 5}
# Switches of a simple cell. Each has an upper and a lower bound, and the thresholds of the two
# switches are independent, so the cell yield is a product over them.
SWITCHES = 2
# Gauss-Legendre nodes over the correlation; 64 give the bivariate normal to about 1e-12
CORRELATION_NODES = 64


def _single_vt_v(case, device):
    """sigma of |V_T| of one device, V: the pair constant over sqrt(2 W L)."""
    return case.mismatch.a_vt_mv_um * 1e-3 / math.sqrt(2 * device.w_um * device.l_um)


def _single_beta_rel(case, device):
    """sigma of beta/beta of one device: the pair constant over sqrt(2 W L)."""
    return case.mismatch.a_beta_pct_um * 1e-2 / math.sqrt(2 * device.w_um * device.l_um)


def _pair_vt_v(case, device):
    """sigma of the |V_T| difference of a unit and the master of the same size, V: A_VT/sqrt(W L)."""
    return case.mismatch.a_vt_mv_um * 1e-3 / math.sqrt(device.w_um * device.l_um)


def sigma_upper_v(case, sigma_vswon_v):
    """sigma of the SW saturation edge of the gate, (17). The virtual ground holds the output, so the
    I R_L term of the paper vanishes; the VSWON generator's spread is added as an extension."""
    return math.sqrt(_single_vt_v(case, case.sw) ** 2 + sigma_vswon_v ** 2)


def sigma_lower_v(case, sigma_unit_rel, sigma_vswon_v):
    """sigma of the CS saturation edge of the gate, (18).

    The CS's V_OD follows from the master's gate, so its V_T term is the unit-to-master pair
    variance A_VT^2/(W L), as the paper prints it. The SW's own V_T and beta are single-device
    terms, since its gate comes from VSWON, whose generator is added as an extension.
    """
    vod_sw = overdrive_v(case.sw, case.iunit_a)
    beta_and_current = (vod_sw / 2) ** 2 * (sigma_unit_rel ** 2 + _single_beta_rel(case, case.sw) ** 2)
    return math.sqrt(_pair_vt_v(case, case.cs) ** 2 + _single_vt_v(case, case.sw) ** 2 + beta_and_current
                     + sigma_vswon_v ** 2)


def edges_simple(case, vout_v):
    """SW gate window of (12) and (16), from VDD down: (V'_gSW^max, V'_gSW^min), V.

    The upper edge keeps the SW saturated at this output, the lower edge the CS. Each threshold is
    taken at the SW's source voltage at that edge. The print's V_o^max is read as V_o^min, the
    output at which the SW edge is tightest.
    """
    vod_cs = overdrive_v(case.cs, case.iunit_a)
    vod_sw = overdrive_v(case.sw, case.iunit_a)
    headroom = output_headroom_v(case, vout_v)
    at_sw_edge = headroom - vod_sw
    upper = headroom + threshold_v(case.sw, case.gamma_sqrt_v, case.two_phi_f_v, at_sw_edge)       # (16)
    lower = vod_cs + vod_sw + threshold_v(case.sw, case.gamma_sqrt_v, case.two_phi_f_v, vod_cs)    # (16)
    return upper, lower


def gate_per_source(case, device, source_v):
    """dV'_g/dV'_S of a follower whose bulk sits at VDD: 1 + gamma / (2 sqrt(2 phi_F + V'_S)).

    A margin in V_DS at the switch's source is this much wider when it is counted at the gate.
    """
    return 1 + case.gamma_sqrt_v / (2 * math.sqrt(case.two_phi_f_v + source_v))


def yield_of_bound(half_window_v, sigma_v):
    """Probability that one bound holds at the window's midpoint, yield_SW = Phi(h / sigma)."""
    if not sigma_v > 0:
        raise ModelError(f"sigma of a bound {sigma_v!r} V is not positive")
    return NormalDist().cdf(half_window_v / sigma_v)


def cell_yield(yield_sw, cell):
    """Yield of one cell from the yield of one bound, (22)."""
    return yield_sw ** BOUNDS[cell]


def _check_sigmas(sigma_upper_v, sigma_lower_v):
    for name, value in (("upper", sigma_upper_v), ("lower", sigma_lower_v)):
        if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"sigma of the {name} edge {value!r} V is not a positive number")


def shared_variance_simple(case, sigma_vswon_v):
    """Variance that both edges of one switch carry, V^2: the switch's own V_T and the VSWON
    generator. Each moves both edges the same way, so the two margins oppositely."""
    return _single_vt_v(case, case.sw) ** 2 + sigma_vswon_v ** 2


def correlation_of_bounds(shared_variance_v2, sigma_upper_v, sigma_lower_v):
    """Correlation of the upper and lower margin of one switch, -shared / (sigma_upper sigma_lower)."""
    _check_sigmas(sigma_upper_v, sigma_lower_v)
    if isinstance(shared_variance_v2, bool) or not (isinstance(shared_variance_v2, (int, float))
                                                    and math.isfinite(shared_variance_v2) and shared_variance_v2 >= 0):
        raise ModelError(f"shared variance {shared_variance_v2!r} V^2 is negative or not a number")
    rho = -shared_variance_v2 / (sigma_upper_v * sigma_lower_v)
    if rho < -1:
        raise ModelError(f"shared variance {shared_variance_v2:.4g} V^2 exceeds the product of the sigmas, "
                         f"{sigma_upper_v * sigma_lower_v:.4g} V^2")
    return rho


def both_bounds_hold(half_upper_v, half_lower_v, sigma_upper_v, sigma_lower_v, rho):
    """Probability that both bounds of one switch hold, extending (22) to correlated bounds.

    The two margins are normal with means half_upper_v and half_lower_v, so this is the bivariate
    normal Phi_2(h_u/sigma_u, h_l/sigma_l; rho). rho = 0 gives the product of (22) and rho = -1 the
    sum less one. Between them Phi_2 = Phi(a) Phi(b) + 1/(2 pi) int_0^asin(rho) exp(-(a^2 - 2ab sin t
    + b^2) / (2 cos^2 t)) dt, whose integrand is bounded, so plain Gauss-Legendre serves.
    """
    _check_sigmas(sigma_upper_v, sigma_lower_v)
    for name, value in (("upper half-window", half_upper_v), ("lower half-window", half_lower_v)):
        if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ModelError(f"{name} {value!r} V is not a finite number")
    if isinstance(rho, bool) or not (isinstance(rho, (int, float)) and -1 <= rho <= 1):
        raise ModelError(f"correlation {rho!r} is not within -1 and 1")
    normal = NormalDist()
    a, b = half_upper_v / sigma_upper_v, half_lower_v / sigma_lower_v

    # Take the closed forms at the ends
    if rho == -1:
        return max(0.0, normal.cdf(a) + normal.cdf(b) - 1)
    if rho == 1:
        return normal.cdf(min(a, b))

    # Integrate over the correlation from 0 to rho
    nodes, weights = np.polynomial.legendre.leggauss(CORRELATION_NODES)
    top = math.asin(rho)
    angle = top / 2 * (nodes + 1)
    sine = np.sin(angle)
    integrand = np.exp(-(a * a - 2 * a * b * sine + b * b) / (2 * np.cos(angle) ** 2))
    found = normal.cdf(a) * normal.cdf(b) + top / 2 * float(np.dot(weights, integrand)) / (2 * math.pi)
    return min(1.0, max(0.0, found))


def cell_yield_of_switches(switch_yield):
    """Yield of a simple cell from the yield of both bounds of one switch, extending (22)."""
    return switch_yield ** SWITCHES


def coverage_for_count(bounds, miss_probability):
    """One-sided S that keeps every one of `bounds` bounds with the probability 1 - miss_probability,
    inv_norm(1 - miss_probability / bounds), e.g. 4.098 for 40 samples x 15 cells x 4 bounds at 0.05."""
    if not (isinstance(bounds, int) and bounds >= 1 and 0 < miss_probability < 1):
        raise ModelError(f"bounds {bounds!r} and probability {miss_probability!r} are out of range")
    return NormalDist().inv_cdf(1 - miss_probability / bounds)


def window(upper_v, lower_v, sigma_upper, sigma_lower, cell):
    """Half-window, S available, yield of a bound and of a cell at the midpoint (14), from the two
    edges (V, from VDD down) and their sigmas."""
    half = (upper_v - lower_v) / 2
    sigma = max(sigma_upper, sigma_lower)
    yield_sw = yield_of_bound(half, sigma)
    return {"half_window_v": half, "sigma_max_v": sigma, "s_available": half / sigma,
            "yield_sw": yield_sw, "yield_cell": cell_yield(yield_sw, cell)}


def window_of_switches(upper_v, lower_v, sigma_upper, sigma_lower, shared_variance_v2):
    """Correlation of the two bounds of a switch, the yield of both and the simple cell's yield at
    the midpoint (14), extending (22) to the threshold that both edges share."""
    half = (upper_v - lower_v) / 2
    rho = correlation_of_bounds(shared_variance_v2, sigma_upper, sigma_lower)
    switch_yield = both_bounds_hold(half, half, sigma_upper, sigma_lower, rho)
    return {"correlation": rho, "yield_switch": switch_yield, "yield_cell": cell_yield_of_switches(switch_yield)}


def sigmas_cascoded(case, sigma_unit_rel):
    """sigmas of the four edges of the cascoded cell, (24), V: SW upper, SW lower (the same event as
    CAS upper), CAS lower. The generators of VSWON and VBC are added as extensions."""
    vod_sw = overdrive_v(case.sw, case.iunit_a)
    vod_cas = overdrive_v(case.cas, case.iunit_a)
    sw_upper = math.sqrt(_single_vt_v(case, case.sw) ** 2 + case.sigma_vswon_v ** 2)
    sw_lower = math.sqrt(_single_vt_v(case, case.sw) ** 2 + _single_vt_v(case, case.cas) ** 2
                         + (vod_sw / 2) ** 2 * (sigma_unit_rel ** 2 + _single_beta_rel(case, case.sw) ** 2)
                         + case.sigma_vswon_v ** 2 + case.sigma_vbc_v ** 2)
    cas_lower = math.sqrt(_pair_vt_v(case, case.cs) ** 2 + _single_vt_v(case, case.cas) ** 2
                          + (vod_cas / 2) ** 2 * (sigma_unit_rel ** 2 + _single_beta_rel(case, case.cas) ** 2)
                          + case.sigma_vbc_v ** 2)
    return sw_upper, sw_lower, cas_lower


def edges_cascoded(case, vbc_v, vswon_v, vout_v):
    """The two gate windows of (23), from VDD down, each with the other gate held at its bias:
    (SW upper, SW lower), (CAS upper, CAS lower), V. SW lower and CAS upper are one condition,
    the CAS saturated, seen from either gate."""
    vod_cs = overdrive_v(case.cs, case.iunit_a)
    vod_cas = overdrive_v(case.cas, case.iunit_a)
    vod_sw = overdrive_v(case.sw, case.iunit_a)
    headroom = output_headroom_v(case, vout_v)

    def vt(device, source_v):
        return threshold_v(device, case.gamma_sqrt_v, case.two_phi_f_v, source_v)

    # Find the SW window at the CAS bias
    y_primed = source_primed(case, case.cas, vbc_v)
    vbc_primed = case.vdd_v - vbc_v
    sw_upper = headroom + vt(case.sw, headroom - vod_sw)
    sw_lower = vbc_primed - vt(case.cas, y_primed) + vod_sw + vt(case.sw, y_primed + vod_cas)

    # Find the CAS window at the SW bias
    x_primed = source_primed(case, case.sw, vswon_v)
    vswon_primed = case.vdd_v - vswon_v
    cas_upper = vswon_primed - vod_sw - vt(case.sw, x_primed) + vt(case.cas, x_primed - vod_cas)
    cas_lower = vod_cs + vod_cas + vt(case.cas, vod_cs)
    return (sw_upper, sw_lower), (cas_upper, cas_lower)


def as_vswon_v(case, primed_v):
    """Gate node voltage of a window edge."""
    return node(case.vdd_v, primed_v)
