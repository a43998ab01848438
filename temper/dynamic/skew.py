"""Calibrated skews of the cell"""

from . import calibration
from .calibration import NS, CrossingError

# The charge reading of the rising single-unit event (7 to 8)
RISING = calibration.DIRECTIONS[0]


def _value(function, *arguments):
    """(value, None) of a calibration look-up, or (None, reason) where the curve does not reach it."""
    try:
        return function(*arguments), None
    except CrossingError as error:
        return None, str(error)


def figures(found, rows):
    """Calibrated figures of one corner: gamma_X at zero skew, the skew (ns) of least |gamma_X| and its gamma_X,
    and the skews (ns) of the optimum gamma_X of one unit, of full scale and of the common gamma_X.

    found holds the corner's figures of cell.figures(). Returns {name: (value, reason)}, with value None and
    a reason where the calibration does not reach the figure.
    """
    rising = calibration.direction_rows(rows, RISING)
    result = {"gamma_at_zero_skew": _value(calibration.gamma_at, rising, 0.0)}

    # Read the curve at its least |gamma_X|
    least_s = calibration.least_gamma_skew(rising)
    result["skew_least_ns"] = (least_s / NS, None)
    result["gamma_least"] = (calibration.gamma_at(rising, least_s), None)

    # Find the skew of each wanted gamma_X
    for name, gamma_name in (("skew_opt_unit_ns", "gamma_opt_unit"), ("skew_opt_full_ns", "gamma_opt_full"),
                             ("skew_common_ns", "gamma_common")):
        skew_s, reason = _value(calibration.skew_for_gamma, rising, found[gamma_name])
        result[name] = (None if skew_s is None else skew_s / NS, reason)
    return result


def lines(corner, found, calibrations):
    """Report lines of one corner, corner.name = value, or one line saying the file does not hold it."""
    if corner not in calibrations:
        return [f"{corner}.skew = not calibrated"]
    return [f"{corner}.{name} = {value:.6g}" if reason is None else f"{corner}.{name} = no value: {reason}"
            for name, (value, reason) in figures(found, calibrations[corner]).items()]
