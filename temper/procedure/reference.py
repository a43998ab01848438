"""Margin-based reference sizing"""

import math

from ..static.device import ModelError
from . import area, simple
from .inputs import by_length

# Safety margins of the older rule (15), V
SAFETY_MARGINS_V = (0.5, 0.3, 0.15)


def square_law_vod_v(current_a, kprime_ua_per_v2, ratio):
    """Overdrive of (2), V."""
    return math.sqrt(2 * current_a / (kprime_ua_per_v2 * 1e-6 * ratio))


def least_ratio(inputs, sw_size, margin_v, l_um):
    """Least W/L of the CS that keeps V_OD^CS + V_OD^SW within V_o^min - dV_safe at every corner, (15).

    Returns (W/L, binding corner); the square-law overdrives use each corner's K' at each device's length.
    """
    needed = {}
    for corner in inputs.corners:
        k_cs = by_length(corner, l_um)["kprime_ua_per_v2"]
        lengths = [row["l_um"] for row in corner.technology["by_length"]]
        k_sw = by_length(corner, min(max(sw_size[1], lengths[0]), lengths[-1]))["kprime_ua_per_v2"]
        vod_sw = square_law_vod_v(inputs.iunit_a, k_sw, sw_size[0] / sw_size[1])
        room = corner.vdd_v - inputs.vout_max_v - margin_v - vod_sw                                  # (15)
        if room <= 0:
            raise ModelError(f"dV_safe {margin_v * 1e3:.0f} mV leaves no CS overdrive at {corner.name} "
                             f"({room * 1e3:.0f} mV)")
        needed[corner.name] = 2 * inputs.iunit_a / (k_cs * 1e-6 * room ** 2)
    binding = max(needed, key=needed.get)
    return needed[binding], binding


def size(inputs, sw_size, target_rel, margin_v, ratio_range):
    """The unit of least area by (1) at the W/L that rule (15) allows; the same sigma relation as the procedure's."""
    l_um = 20.0
    for _ in range(20):
        ratio, binding = least_ratio(inputs, sw_size, margin_v, l_um)
        if not ratio_range[0] <= ratio <= ratio_range[1]:
            raise ModelError(f"dV_safe {margin_v * 1e3:.0f} mV asks W/L {ratio:.4g}, outside the table's "
                             f"{ratio_range[0]:g} to {ratio_range[1]:g}")
        shortest, longest = simple.length_range(inputs)
        area_um2 = area.area_for(lambda w, l: simple.worst_sigma(inputs, w, l), target_rel, ratio,
                                 ratio * shortest ** 2, ratio * longest ** 2)
        w_um, new_l_um = area.shape(area_um2, ratio)
        if abs(new_l_um - l_um) < 1e-3:
            break
        l_um = new_l_um
    return {"margin_v": margin_v, "ratio": ratio, "binding": binding, "w_um": w_um, "l_um": new_l_um,
            "area_um2": area_um2}
