"""Current accuracy of a unit"""

import math

from .device import ModelError, overdrive_v

BISECTIONS = 200


def variance_rel(mismatch, w_um, l_um, vod_v, halves):
    """(sigma_I/I)^2 of a unit of `halves` parallel devices, each W/halves x L, at overdrive vod_v.

    The first term is (1) with pair constants; the W and L terms are the kit's absolute variation
    per device, an extension of the paper. Each half draws its own, so a unit has 1/halves of a
    half's relative variance.
    """
    half_w_um = w_um / halves
    a_vt_v_um = mismatch.a_vt_mv_um * 1e-3
    a_beta_um = mismatch.a_beta_pct_um * 1e-2
    # (1) for one half
    pelgrom = (a_beta_um ** 2 + 4 * a_vt_v_um ** 2 / vod_v ** 2) / (2 * half_w_um * l_um)
    geometry = (mismatch.sigma_w_nm * 1e-3 / half_w_um) ** 2 + (mismatch.sigma_l_nm * 1e-3 / l_um) ** 2
    return (pelgrom + geometry) / halves


def variance_rel_eq1(mismatch, w_um, l_um, vod_v):
    """(sigma_I/I)^2 by (1) alone, the paper's form, for a unit of total W x L."""
    a_vt_v_um = mismatch.a_vt_mv_um * 1e-3
    a_beta_um = mismatch.a_beta_pct_um * 1e-2
    return (a_beta_um ** 2 + 4 * a_vt_v_um ** 2 / vod_v ** 2) / (2 * w_um * l_um)


def sigma_rel(case):
    """sigma_I/I of the case's unit, (1) and (2) with the W and L terms."""
    vod = overdrive_v(case.cs, case.iunit_a)
    return math.sqrt(variance_rel(case.mismatch, case.cs.w_um, case.cs.l_um, vod, case.cs_halves))


def _bisect(function, low, high, what):
    """Root of a function that changes sign between low and high, by a bounded count of halvings."""
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ModelError(f"{what}: no solution between {low:.4g} and {high:.4g}")
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if f_middle == 0:
            return middle
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
        if high / low - 1 < 1e-12:
            break
    return math.sqrt(low * high)


def size_for(case, target_rel, vod_v):
    """W and L (um) of a unit that gives target_rel at overdrive vod_v, the inverse of (1) and (2).

    The aspect ratio follows from (2), W/L = 2 I / (K' V_OD^2); the area is found by bisection,
    because the W and L terms make (1) no longer a closed form in the area.
    """
    if not (target_rel > 0 and vod_v > 0):
        raise ModelError(f"target sigma {target_rel!r} and overdrive {vod_v!r} V must be positive")
    ratio = 2 * case.iunit_a / (case.cs.kprime_ua_per_v2 * 1e-6 * vod_v ** 2)

    def excess(area_um2):
        w_um, l_um = math.sqrt(area_um2 * ratio), math.sqrt(area_um2 / ratio)
        return variance_rel(case.mismatch, w_um, l_um, vod_v, case.cs_halves) - target_rel ** 2

    area = _bisect(excess, 1e-3, 1e9, f"area for sigma {target_rel:.4g} at V_OD {vod_v:.3f} V")
    return math.sqrt(area * ratio), math.sqrt(area / ratio)


def overdrive_for(mismatch, target_rel, area_um2):
    """Overdrive (V) at which a unit of total gate area area_um2 gives target_rel by (1) alone.

    V_OD = 2 A_VT / sqrt(2 W L s^2 - A_beta^2). The W and L terms are left out here, because with
    them the variance is no longer monotonic in V_OD at a fixed area.
    """
    if not (target_rel > 0 and area_um2 > 0):
        raise ModelError(f"target sigma {target_rel!r} and area {area_um2!r} um2 must be positive")
    a_vt_v_um = mismatch.a_vt_mv_um * 1e-3
    a_beta_um = mismatch.a_beta_pct_um * 1e-2
    room = 2 * area_um2 * target_rel ** 2 - a_beta_um ** 2
    if room <= 0:
        raise ModelError(f"an area of {area_um2:.4g} um2 cannot reach sigma {target_rel:.4g}: "
                         f"the A_beta term alone exceeds it")
    return 2 * a_vt_v_um / math.sqrt(room)
