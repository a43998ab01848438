"""Crossing calibration runs"""

from pathlib import Path

import numpy as np

from .. import numbers
from ..dynamic.calibration import DIRECTIONS, NS, CrossingError, direction_rows
from . import analysis, events

# Skew grid of the calibration, s: from a gap that passes the optimum gamma_X to an overlap where v_xi
# no longer changes
SKEWS_S = tuple(float(skew) * NS for skew in np.arange(-16.0, 4.0 + 0.25, 0.5))
# Long enough for the output error of a 16 ns gap to fall below 1 % of v_oi
STOP_S = 80e-9
# Largest error, relative to v_oi, left at the end of a run whose single-pole tail is added to the integral
TAIL_LIMIT = 0.05


def charge_ratio(t_s, current_a, final_a, start_s, po_rad_per_s):
    """gamma_X read from the charge balance of the receiving output: P_o times the area of v_o/v_oi after t0, less 1.

    The area of (27) from t0 on is (1 + gamma_X)/P_o whatever P_X is, so this reading counts the charge that
    X hands to the output after t0, with no small-signal C_X. v_o/v_oi is (i(inf) - i(t))/(i(inf) - i(t0)) of
    the current in R_vg. The tail past the run's end is taken as a single pole P_o.
    """
    final_a = numbers.finite(final_a, "final_a", CrossingError)
    start_s = numbers.finite(start_s, "start_s", CrossingError)
    po_rad_per_s = numbers.finite(po_rad_per_s, "P_o", CrossingError)
    if po_rad_per_s <= 0:
        raise CrossingError(f"P_o = {po_rad_per_s} rad/s must be positive")
    t_s = np.asarray(t_s, dtype=float)
    current_a = np.asarray(current_a, dtype=float)
    if t_s.ndim != 1 or t_s.shape != current_a.shape or t_s.size < 2:
        raise CrossingError(f"times and currents must be 1-D arrays of one length >= 2, got {t_s.shape} and "
                            f"{current_a.shape}")
    if not (np.all(np.isfinite(t_s)) and np.all(np.isfinite(current_a))):
        raise CrossingError("the waveform holds a value that is not finite")
    if not np.all(np.diff(t_s) > 0):
        raise CrossingError("the sample times must rise strictly")
    if not t_s[0] <= start_s < t_s[-1]:
        raise CrossingError(f"t0 = {start_s:g} s lies outside the run [{t_s[0]:g}, {t_s[-1]:g}] s")

    # Normalise the error to its value at t0
    initial_a = final_a - float(np.interp(start_s, t_s, current_a))
    if initial_a == 0:
        raise CrossingError("the output holds its final current at t0, so v_oi is zero")
    after = t_s > start_s
    times = np.concatenate(([start_s], t_s[after]))
    ratio = np.concatenate(([1.0], (final_a - current_a[after]) / initial_a))
    if abs(ratio[-1]) > TAIL_LIMIT:
        raise CrossingError(f"the run ends with v_o/v_oi = {ratio[-1]:.3g}, more than {TAIL_LIMIT}: run it longer")

    # Add the single-pole tail to the trapezoid area
    area_s = float(np.sum((ratio[1:] + ratio[:-1]) / 2 * np.diff(times))) + ratio[-1] / po_rad_per_s
    return po_rad_per_s * area_s - 1


def row(result, cell):
    """Calibration figures of one event: v_xi and v_oi (V), gamma_X read from v_xi by (28) and from the charge,
    and P_X fitted to the relaxation of X after t0 (rad/s, nan where it cannot be fitted).

    cell is the dynamic model's Cell of the corner (C_X, C_o and P_o from the record).
    """
    v_xi, v_oi = analysis.initial_deviations(result)
    units = len(result.plan.units)
    output = result.plan.receiving
    if v_oi == 0:
        raise CrossingError(f"{result.plan}: v_oi is zero")
    # (28), with v_oi shared by the units that change
    gamma_voltage = units * v_xi * cell.c_x_f / (v_oi * cell.c_o_f)
    gamma_charge = charge_ratio(result.t_s, getattr(result, f"i_{output}_a"), result.final[f"i{output}"],
                                result.plan.start_s, cell.po_rad_per_s)
    return {"codes": (result.plan.code_from, result.plan.code_to), "skew_s": result.plan.skew_s,
            "start_s": result.plan.start_s, "v_xi_v": v_xi, "v_oi_v": v_oi, "gamma_voltage": gamma_voltage,
            "gamma_charge": gamma_charge, "px_fit_rad_per_s": analysis.relaxation_pole(result)}


def calibrate(work, corner, vout_v, vswon_v, cell, skews_s=SKEWS_S, directions=DIRECTIONS, stop_s=STOP_S,
              edge_s=events.EDGE_S, workers=None, **files):
    """Rows of row() for each direction and skew, in that order, from transients of the switched array."""
    if not skews_s or not directions:
        raise CrossingError("the calibration needs at least one skew and one direction")
    skews_s = [numbers.finite(skew, "skew_s", CrossingError) for skew in skews_s]
    requests = [{"code_from": code_from, "code_to": code_to, "skew_s": skew, "edge_s": edge_s, "stop_s": stop_s}
                for code_from, code_to in directions for skew in skews_s]
    results = events.events(work, corner, vout_v, vswon_v, requests, workers, **files)
    return [row(result, cell) for result in results]


def plot(curves, path):
    """Write the calibration curves as a small PNG: v_xi and both gamma_X readings against skew.

    curves maps a label (corner) to its rows.
    """
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.0, 6.0), sharex=True)
    for label, rows in curves.items():
        for codes in DIRECTIONS:
            items = direction_rows(rows, codes)
            skews_ns = [item["skew_s"] / NS for item in items]
            name = f"{label}, {codes[0]} to {codes[1]}"
            upper.plot(skews_ns, [item["v_xi_v"] * 1e3 for item in items], marker=".", label=name)
            line, = lower.plot(skews_ns, [item["gamma_charge"] for item in items], marker=".",
                               label=f"{name}, charge")
            lower.plot(skews_ns, [item["gamma_voltage"] for item in items], linestyle=":", color=line.get_color(),
                       label=f"{name}, (28)")
    upper.set_ylabel("v'_xi (mV)")
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=7)
    lower.set_ylabel("gamma_X")
    lower.set_xlabel("skew, turn-off minus turn-on edge (ns)")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    pyplot.close(figure)
    return path
