"""Crossing calibration"""

import json
import math
from pathlib import Path

import numpy as np

from . import transient

NS = 1e-9

# Single-unit events of both code directions; the skew is turn-off minus turn-on in both (review S2)
DIRECTIONS = ((7, 8), (8, 7))
# Skew grid of the calibration, s: from a gap that passes the optimum gamma_X to an overlap where v_xi
# no longer changes
SKEWS_S = tuple(float(skew) * NS for skew in np.arange(-16.0, 4.0 + 0.25, 0.5))
# Long enough for the output error of a 16 ns gap to fall below 1 % of v_oi
STOP_S = 80e-9
# Largest error, relative to v_oi, left at the end of a run whose single-pole tail is added to the integral
TAIL_LIMIT = 0.05


class CrossingError(Exception):
    """A calibration cannot be read or does not reach a wanted gamma_X."""


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{name} = {value!r} is not a finite number")
    return float(value)


def charge_ratio(t_s, current_a, final_a, start_s, po_rad_per_s):
    """gamma_X read from the charge balance of the receiving output: P_o times the area of v_o/v_oi after t0, less 1.

    The area of (27) from t0 on is (1 + gamma_X)/P_o whatever P_X is, so this reading counts the charge that
    X hands to the output after t0, with no small-signal C_X. v_o/v_oi is (i(inf) - i(t))/(i(inf) - i(t0)) of
    the current in R_vg. The tail past the run's end is taken as a single pole P_o.
    """
    final_a = _finite(final_a, "final_a")
    start_s = _finite(start_s, "start_s")
    po_rad_per_s = _finite(po_rad_per_s, "P_o")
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
    v_xi, v_oi = transient.initial_deviations(result)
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
            "gamma_charge": gamma_charge, "px_fit_rad_per_s": transient.relaxation_pole(result)}


def calibrate(work, corner, vout_v, vswon_v, cell, skews_s=SKEWS_S, directions=DIRECTIONS, stop_s=STOP_S,
              edge_s=transient.EDGE_S, workers=None, **files):
    """Rows of row() for each direction and skew, in that order, from transients of the switched array."""
    if not skews_s or not directions:
        raise CrossingError("the calibration needs at least one skew and one direction")
    requests = [{"code_from": code_from, "code_to": code_to, "skew_s": _finite(skew, "skew_s"), "edge_s": edge_s,
                 "stop_s": stop_s} for code_from, code_to in directions for skew in skews_s]
    results = transient.events(work, corner, vout_v, vswon_v, requests, workers, **files)
    return [row(result, cell) for result in results]


def direction_rows(rows, codes):
    """Rows of one direction, by rising skew; at least two."""
    found = sorted((item for item in rows if tuple(item["codes"]) == tuple(codes)), key=lambda item: item["skew_s"])
    if len(found) < 2:
        raise CrossingError(f"the calibration holds {len(found)} skews of {codes[0]} to {codes[1]}, at least 2 are needed")
    return found


def skew_for_gamma(rows, gamma_x, key="gamma_charge"):
    """The skew (s) at which the calibration reaches gamma_X, interpolated linearly between grid skews.

    Where the curve reaches gamma_X more than once, the crossing nearest to zero skew is taken, so that
    the gap is the shortest that gives it.
    """
    gamma_x = _finite(gamma_x, "gamma_X")
    skews = np.array([_finite(item["skew_s"], "skew_s") for item in rows])
    gammas = np.array([_finite(item[key], key) for item in rows])
    if skews.size < 2 or not np.all(np.diff(skews) > 0):
        raise CrossingError("the calibration needs at least two skews in rising order")

    # Collect every bracket and interpolate in it
    found = []
    for k in range(skews.size - 1):
        low, high = gammas[k] - gamma_x, gammas[k + 1] - gamma_x
        if low == 0:
            found.append(skews[k])
        elif low * high < 0:
            found.append(skews[k] + (skews[k + 1] - skews[k]) * low / (low - high))
    if gammas[-1] == gamma_x:
        found.append(skews[-1])
    if not found:
        raise CrossingError(f"gamma_X = {gamma_x:.4f} lies outside the calibrated {key} range "
                            f"[{gammas.min():.4f}, {gammas.max():.4f}] over skews {skews[0] / NS:g} to "
                            f"{skews[-1] / NS:g} ns")
    return float(min(found, key=abs))


def gamma_at(rows, skew_s, key="gamma_charge"):
    """gamma_X of the calibration at a skew inside its grid, interpolated linearly."""
    skew_s = _finite(skew_s, "skew_s")
    skews = np.array([item["skew_s"] for item in rows])
    if not skews[0] <= skew_s <= skews[-1]:
        raise CrossingError(f"skew {skew_s / NS:g} ns lies outside the calibration, {skews[0] / NS:g} to "
                            f"{skews[-1] / NS:g} ns")
    return float(np.interp(skew_s, skews, [item[key] for item in rows]))


def least_gamma_skew(rows, key="gamma_charge"):
    """The grid skew (s) whose |gamma_X| is least: the setting nearest gamma_X = 0 that the cell reaches.

    Of equal values the one nearer zero skew is taken.
    """
    if not rows:
        raise CrossingError("the calibration is empty")
    best = min(rows, key=lambda item: (abs(_finite(item[key], key)), abs(item["skew_s"])))
    return float(best["skew_s"])


ROW_KEYS = ("codes", "skew_s", "start_s", "v_xi_v", "v_oi_v", "gamma_voltage", "gamma_charge")
GENERATOR = "temper compare-dynamic --calibration"


def write(path, calibrations, vout_v, vswon_v, edge_s=transient.EDGE_S):
    """Write the calibration of each corner as JSON; vswon_v maps each corner to its on level (V)."""
    data = {"generated_by": f"{GENERATOR} {path}; rewritten by that command, not edited",
            "vout_v": vout_v, "edge_s": edge_s,
            "corners": {corner: {"vswon_v": vswon_v[corner],
                                 "rows": [{key: item[key] for key in ROW_KEYS} for item in rows]}
                        for corner, rows in calibrations.items()}}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def read(path):
    """(conditions, calibrations) of a calibration file: vout_v, edge_s and each corner's vswon_v, and its rows."""
    try:
        data = json.loads(Path(path).read_text())
        conditions = {"vout_v": _finite(data["vout_v"], "vout_v"), "edge_s": _finite(data["edge_s"], "edge_s"),
                      "vswon_v": {}}
        calibrations = {}
        for corner, entry in data["corners"].items():
            conditions["vswon_v"][corner] = _finite(entry["vswon_v"], f"{corner} vswon_v")
            rows = []
            for item in entry["rows"]:
                codes = item["codes"]
                if not (isinstance(codes, list) and len(codes) == 2 and all(isinstance(code, int) for code in codes)):
                    raise CrossingError(f"{path}: {corner} codes {codes!r} are not two integers")
                rows.append({"codes": tuple(codes),
                             **{key: _finite(item[key], f"{corner} {key}") for key in ROW_KEYS[1:]}})
            calibrations[corner] = rows
    except OSError as error:
        raise CrossingError(f"{path}: {error}") from error
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise CrossingError(f"{path}: not a calibration file ({error!r})") from error
    if not calibrations:
        raise CrossingError(f"{path}: no corner")
    return conditions, calibrations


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
