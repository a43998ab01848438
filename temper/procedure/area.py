"""CS area for a sigma target"""

import math

from ..layout.geometry import snap_up
from ..static.device import ModelError

BISECTIONS = 80


def variance_rel(mismatch, w_um, l_um, gm_over_i_per_v, halves):
    """(sigma_I/I)^2 of a unit of `halves` parallel devices, each W/halves x L.

    This is (1) with PSP's g_m/I in place of the square law's 2/V_OD, plus the kit's absolute
    spread of W and L drawn by each half.
    """
    half_w_um = w_um / halves
    a_vt_v_um = mismatch.a_vt_mv_um * 1e-3
    a_beta_um = mismatch.a_beta_pct_um * 1e-2
    pelgrom = (a_beta_um ** 2 + (gm_over_i_per_v * a_vt_v_um) ** 2) / (2 * half_w_um * l_um)           # (1)
    geometry = (mismatch.sigma_w_nm * 1e-3 / half_w_um) ** 2 + (mismatch.sigma_l_nm * 1e-3 / l_um) ** 2
    return (pelgrom + geometry) / halves


def shape(area_um2, ratio):
    """W and L (um) of a device of this gate area and W/L."""
    return math.sqrt(area_um2 * ratio), math.sqrt(area_um2 / ratio)


def area_for(sigma_at, target_rel, ratio, low_um2=1.0, high_um2=5000.0):
    """Least gate area (um2) at a W/L for which sigma_at(W, L), the worst corner's sigma_I/I, meets the target."""
    if sigma_at(*shape(high_um2, ratio)) > target_rel:
        raise ModelError(f"no area up to {high_um2:g} um2 reaches sigma {target_rel:.4g} at W/L {ratio:.4g}")
    if sigma_at(*shape(low_um2, ratio)) <= target_rel:
        return low_um2
    for _ in range(BISECTIONS):
        middle = math.sqrt(low_um2 * high_um2)
        if sigma_at(*shape(middle, ratio)) > target_rel:
            low_um2 = middle
        else:
            high_um2 = middle
        if high_um2 / low_um2 - 1 < 1e-9:
            break
    return high_um2


def on_grid(w_um, l_um, halves):
    """W and L on the manufacturing grid, each half's width and the length rounded up."""
    half_w_um = snap_up(w_um / halves)
    return round(half_w_um * halves, 4), snap_up(l_um)
