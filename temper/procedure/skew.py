"""Crossing skew of the block"""

from ..dynamic import calibration
from . import checks


def block_skew_ns(inputs, design, calibrations):
    """The one D/DB skew of the block, ns, and each corner's skew of the common gamma_X.

    The common optimum sits next to the overshoot cliff, and its skew moves from corner to corner.
    The block takes the largest of them (the shortest gap), so that every other corner gets a
    gamma_X shallower than its optimum and stays on the slow, safe side of the cliff.
    """
    found = {}
    for corner in inputs.corners:
        if corner.name not in calibrations:
            raise calibration.CrossingError(f"the calibration holds no corner {corner.name}")
        gamma = checks.settling(inputs, corner, design)["gamma_common"]
        rising = calibration.direction_rows(calibrations[corner.name], calibration.DIRECTIONS[0])
        found[corner.name] = calibration.skew_for_gamma(rising, gamma) / calibration.NS
    return max(found.values()), found
