"""Crossing calibration file"""

import json
from pathlib import Path

import numpy as np

from .. import numbers

NS = 1e-9

# Single-unit events of both code directions
DIRECTIONS = ((7, 8), (8, 7))
ROW_KEYS = ("codes", "skew_s", "start_s", "v_xi_v", "v_oi_v", "gamma_voltage", "gamma_charge")
GENERATOR = "temper compare-dynamic --calibration"


class CrossingError(Exception):
    """A calibration cannot be read or does not reach a wanted gamma_X."""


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
    gamma_x = numbers.finite(gamma_x, "gamma_X", CrossingError)
    skews = np.array([numbers.finite(item["skew_s"], "skew_s", CrossingError) for item in rows])
    gammas = np.array([numbers.finite(item[key], key, CrossingError) for item in rows])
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
    skew_s = numbers.finite(skew_s, "skew_s", CrossingError)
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
    best = min(rows, key=lambda item: (abs(numbers.finite(item[key], key, CrossingError)), abs(item["skew_s"])))
    return float(best["skew_s"])


def write(path, calibrations, vout_v, vswon_v, edge_s):
    """Write the calibration of each corner as JSON; vswon_v maps each corner to its on level (V), edge_s is
    the full gate ramp of its runs (s)."""
    data = {"generated_by": f"{GENERATOR} {path}; rewritten by that command, not edited",
            "vout_v": vout_v, "edge_s": edge_s,
            "corners": {corner: {"vswon_v": vswon_v[corner],
                                 "rows": [{key: item[key] for key in ROW_KEYS} for item in rows]}
                        for corner, rows in calibrations.items()}}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def read(path, corner_names):
    """(conditions, calibrations) of a calibration file: vout_v, edge_s and each corner's vswon_v, and its rows.

    Each corner of the file must be one of corner_names, the corners of the specification.
    """
    def finite(value, key):
        return numbers.finite(value, f"{path}: {key}", CrossingError)

    accepted = tuple(corner_names)
    try:
        data = json.loads(Path(path).read_text())
        conditions = {"vout_v": finite(data["vout_v"], "vout_v"), "edge_s": finite(data["edge_s"], "edge_s"),
                      "vswon_v": {}}
        calibrations = {}
        for corner, entry in data["corners"].items():
            if corner not in accepted:
                raise CrossingError(f"{path}: corners holds {corner!r}, which is not a corner of the specification "
                                    f"({', '.join(accepted)})")
            conditions["vswon_v"][corner] = finite(entry["vswon_v"], f"{corner} vswon_v")
            rows = []
            for item in entry["rows"]:
                codes = item["codes"]
                # Refuse true and false, which Python counts as integers
                if not (isinstance(codes, list) and len(codes) == 2
                        and all(isinstance(code, int) and not isinstance(code, bool) for code in codes)):
                    raise CrossingError(f"{path}: {corner} codes {codes!r} are not two integers")
                rows.append({"codes": tuple(codes),
                             **{key: finite(item[key], f"{corner} {key}") for key in ROW_KEYS[1:]}})
            calibrations[corner] = rows
    except OSError as error:
        raise CrossingError(f"{path}: {error}") from error
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise CrossingError(f"{path}: not a calibration file ({error!r})") from error
    if not calibrations:
        raise CrossingError(f"{path}: no corner")
    return conditions, calibrations
