"""Settling, pole fits and disturbances of events"""

import math

import numpy as np

from .. import numbers
from ..dynamic.response import DynamicError
from ..dynamic.settling import settling_time_sampled
from ..static import frame
from .events import HOLDS, TransientError

# Settled means within this fraction of one unit current, whatever the number of units switched
SETTLE_FRACTION = 0.01
# Poles are fitted where a deviation lies between these fractions of its value at t0; the output's window
# starts late enough for the X pole to have died out
X_FIT_FRACTIONS = (0.05, 0.7)
OUTPUT_FIT_FRACTIONS = (0.01, 0.3)
FIT_LEAST_POINTS = 8
# The output error of a disturbance must fall below the settling bound this soon after t = 0 for the
# decoupling to count as enough
DISTURBANCE_LIMIT_S = 20e-9


def _bound_a(fraction, iunit_a):
    bound = numbers.finite(fraction, "fraction", TransientError) * numbers.finite(iunit_a, "iunit_a", TransientError)
    if bound <= 0:
        raise TransientError(f"the settling bound {bound} A must be positive")
    return bound


def settled_after(t_s, values, final, bound):
    """Last time from t = 0 on at which |values - final| > bound (0 when never); the run must end inside."""
    t_s = np.asarray(t_s, dtype=float)
    after = t_s >= 0
    if not np.any(after) or t_s[after][0] != 0:
        raise TransientError("the waveform has no sample at t = 0")
    try:
        return settling_time_sampled(t_s[after], np.asarray(values, dtype=float)[after], final, bound)
    except DynamicError as error:
        raise TransientError(str(error)) from error


def settling(result, iunit_a, fraction=SETTLE_FRACTION):
    """Settling times (s, from t = 0) of the receiving output and of the other one, each against its DC final."""
    bound = _bound_a(fraction, iunit_a)
    times = {output: settled_after(result.t_s, getattr(result, f"i_{output}_a"), result.final[f"i{output}"], bound)
             for output in ("outp", "outn")}
    other = "outn" if result.plan.receiving == "outp" else "outp"
    return {"receiving": times[result.plan.receiving], "other": times[other], "receiving_output": result.plan.receiving}


def initial_deviations(result):
    """(v_xi, v_oi) in V at t0, the end of the later edge: (26) in the PMOS frame V' = VDD - V.

    v_xi = V'_X(t0) - V'_X0 is negative when X starts above (nearer VDD than) its final value.
    v_oi = V'_O(t0) - V'_O0 = R_vg (i(inf) - i(t0)) of the receiving output, since V_O - vout = R_vg i
    there; it is positive while that output still lacks current.
    """
    start_s = result.plan.start_s
    v_x = float(np.interp(start_s, result.t_s, result.v_x_v))
    # (26)
    v_xi = frame.primed(result.vdd_v, v_x) - frame.primed(result.vdd_v, result.final["vx"])
    output = result.plan.receiving
    current = float(np.interp(start_s, result.t_s, getattr(result, f"i_{output}_a")))
    v_oi = result.final["rvg_ohm"] * (result.final[f"i{output}"] - current)
    return v_xi, v_oi


def _decay_rate(times, sizes, fractions):
    """Rate (1/s) of a straight line through log sizes over the first unbroken stretch of samples that lie
    between the two fractions of sizes[0]; nan when the stretch is too short or does not fall."""
    if not sizes.size or sizes[0] <= 0:
        return math.nan
    inside = (sizes >= fractions[0] * sizes[0]) & (sizes <= fractions[1] * sizes[0])
    first = int(np.argmax(inside))
    if not inside[first]:
        return math.nan
    last = first
    while last + 1 < inside.size and inside[last + 1]:
        last += 1
    if last - first + 1 < FIT_LEAST_POINTS:
        return math.nan
    slope = np.polyfit(times[first:last + 1], np.log(sizes[first:last + 1]), 1)[0]
    return -slope if slope < 0 else math.nan


def relaxation_pole(result):
    """P_X (rad/s) fitted to the decay of V'_X after t0, or nan when it cannot be fitted."""
    after = result.t_s >= result.plan.start_s
    deviation = np.abs(result.v_x_v - result.final["vx"])[after]
    return _decay_rate(result.t_s[after], deviation, X_FIT_FRACTIONS)


def output_pole(result):
    """P_o (rad/s) fitted to the tail of the receiving output's current after t0, or nan."""
    after = result.t_s >= result.plan.start_s
    output = result.plan.receiving
    deviation = np.abs(getattr(result, f"i_{output}_a") - result.final[f"i{output}"])[after]
    return _decay_rate(result.t_s[after], deviation, OUTPUT_FIT_FRACTIONS)


def pole_fit(result):
    """v_xi, v_oi (V), the fitted poles, C_X, C_o and gamma_X of one event, with the event itself.

    C_X is g_mSW/P_X per unit, with g_mSW = gm + gmb + gds of the on switch at the final operating
    point (the current's slope against its source, with the bulk on VDD). C_o is 1/(R_vg P_o). Each of
    the n changing units holds the probed unit's v_xi, so the charge on the X nodes is n C_X v_xi.
    """
    v_xi, v_oi = initial_deviations(result)
    p_x = relaxation_pole(result)
    p_o = output_pole(result)
    gm_sw = result.final["gm_sw"] + result.final["gmb_sw"] + result.final["gds_sw"]
    c_x = gm_sw / p_x if p_x > 0 else math.nan
    c_o = 1 / (result.final["rvg_ohm"] * p_o) if p_o > 0 else math.nan
    # (28)
    gamma = math.nan
    if v_oi and math.isfinite(c_x) and math.isfinite(c_o):
        gamma = len(result.plan.units) * v_xi * c_x / (v_oi * c_o)
    return {"skew_s": result.plan.skew_s, "start_s": result.plan.start_s, "v_xi_v": v_xi, "v_oi_v": v_oi,
            "p_x_rad_per_s": p_x, "p_o_rad_per_s": p_o, "gm_sw_s": gm_sw, "c_x_f": c_x, "c_o_f": c_o,
            "gamma_x": gamma, "event": result}


def _same_event(held_result, free_result):
    """Raise unless the two runs are the same event of the same circuit on the same grid."""
    if held_result.plan != free_result.plan or not np.array_equal(held_result.t_s, free_result.t_s):
        raise TransientError("the two runs are not the same event on the same grid")
    for name in ("corner", "vdd_v", "vout_v", "generator"):
        if getattr(held_result, name) != getattr(free_result, name):
            raise TransientError(f"the two runs differ in {name}: {getattr(held_result, name)!r} and "
                                 f"{getattr(free_result, name)!r}")
    if not held_result.generator and held_result.vswon_v != free_result.vswon_v:
        raise TransientError(f"the two runs have VSWON {held_result.vswon_v} V and {free_result.vswon_v} V")


def _node_wave(result, node):
    wave = result.v_bp_v if node == "vbp" else result.v_swon_v
    if wave is None or np.shape(wave) != np.shape(result.t_s):
        raise TransientError(f"the free run holds no waveform of {node} on its grid")
    return np.asarray(wave, dtype=float)


def disturbance(held_result, free_result, iunit_a, fraction=SETTLE_FRACTION):
    """Share of an event due to the bias nodes that free_result leaves free and held_result holds.

    Returns {node}_move_v, the greatest |V - V(op)| of each freed node (vbp, vswon) from t = 0 on, and
    settled_s, the last time at which the output error exceeds fraction of a unit. The error is the
    free run's current minus the held run's, on each output. settled_s is inf when the error is still
    outside at the end of the run; error_at_stop_a and stop_s say where that was.
    """
    _same_event(held_result, free_result)
    freed = [node for node, flag in HOLDS.items() if getattr(held_result, flag) and not getattr(free_result, flag)]
    reversed_nodes = [node for node, flag in HOLDS.items()
                      if not getattr(held_result, flag) and getattr(free_result, flag)]
    if reversed_nodes:
        raise TransientError(f"the free run holds {', '.join(reversed_nodes)}, which the held run leaves free")
    if not freed:
        raise TransientError("the free run leaves no node free that the held run holds")

    # Match the capacitors of a VSWON that both leave free; one on a held VSWON carries no current
    if not held_result.vswon_held and held_result.vswon_decap_f != free_result.vswon_decap_f:
        raise TransientError("the two runs leave VSWON free with different decoupling")

    # Read the moves of the freed nodes
    after = free_result.t_s >= 0
    figures = {}
    for node in freed:
        final = free_result.final.get(node)
        if final is None:
            raise TransientError(f"the free run has no final value of {node}")
        figures[f"{node}_move_v"] = float(np.max(np.abs(_node_wave(free_result, node)[after] - final)))

    # Settle the output error on both outputs
    bound = _bound_a(fraction, iunit_a)
    times, ends = [], []
    for name in ("i_outp_a", "i_outn_a"):
        error = np.asarray(getattr(free_result, name), dtype=float) - np.asarray(getattr(held_result, name), dtype=float)
        ends.append(abs(float(error[-1])))
        times.append(math.inf if ends[-1] > bound else settled_after(free_result.t_s, error, 0.0, bound))
    return {**figures, "settled_s": max(times), "stop_s": float(free_result.t_s[-1]), "error_at_stop_a": max(ends)}



def smallest_decap(figures_by_decap, limit_s=DISTURBANCE_LIMIT_S):
    """The least capacitor (F) whose output error settles by limit_s, or None; keys are capacitors, values
    disturbance figures."""
    settled = [decap_f for decap_f, figures in figures_by_decap.items() if figures["settled_s"] <= limit_s]
    return min(settled) if settled else None

