"""Optimum charge ratio of the simple cell"""

import math

import numpy as np

from .response import LIMIT_WIDTH, DynamicError, check_coefficient, check_ratio
from .settling import check_bound, settling_simple

BISECTIONS = 200
WIDENINGS = 60

# Stop the bisection this far (in gamma_X) inside the cliff. At the exact tangency rounding
# decides whether the overshoot counts as leaving the band.
GAMMA_TOLERANCE = 1e-12


def overshoot_boundary(p):
    """The gamma_X below which (27) overshoots; (30) with its second line read as 1/P_X/O - 1."""
    p = check_ratio(p, "P_X/P_o")
    # (30)
    return 0.0 if p <= 1 else (1 - p) / p


def overshoots(p, gamma_x):
    """True when the simple cell's output crosses its final value, (30)."""
    return check_coefficient(gamma_x, "gamma_X") < overshoot_boundary(p)


def extremum(p, gamma_x):
    """(tau*, v_min/v_oi): time and value of the overshoot of (27); (29) with its exponent read as p/(p - 1)."""
    p = check_ratio(p, "P_X/P_o")
    if not overshoots(p, gamma_x):
        raise DynamicError(f"gamma_X = {gamma_x} does not overshoot at P_X/P_o = {p} (boundary {overshoot_boundary(p):g})")

    # Take the p -> 1 limit
    if abs(p - 1) < LIMIT_WIDTH:
        tau = 1 - 1 / gamma_x
        return tau, gamma_x * math.exp(-tau)

    # (29)
    ratio = (1 - (1 - p) / (gamma_x * p)) / p
    tau = math.log(ratio) / (1 - p)
    return tau, gamma_x * p * math.exp(p / (p - 1) * math.log(ratio))


def optimum_gamma(p, bound):
    """The gamma_X whose overshoot just reaches -M, by bisection beyond the boundary (30).

    The result is the inside end of the last bisection interval, at most GAMMA_TOLERANCE from
    the cliff, so its own settling time is the one just before the jump.
    """
    bound = check_bound(bound)
    boundary = overshoot_boundary(p)

    # Widen the search downwards until the overshoot leaves the band
    inside = boundary
    outside = boundary - 1
    for _ in range(WIDENINGS):
        if extremum(p, outside)[1] < -bound:
            break
        inside, outside = outside, boundary - 2 * (boundary - outside)
    else:
        raise DynamicError(f"no gamma_X down to {outside:g} overshoots by {bound:g} at P_X/P_o = {p}")

    # Bisect on v_min = -M
    for _ in range(BISECTIONS):
        if inside - outside <= GAMMA_TOLERANCE:
            break
        middle = (inside + outside) / 2
        if extremum(p, middle)[1] < -bound:
            outside = middle
        else:
            inside = middle
    return inside


def brute_optimum(p, bound, low, high, step, descending=False):
    """(gamma_X, tau_s) of least settling time on the grid low..high in steps of step.

    The grid is walked upwards, or from high downwards with descending, and the first least
    value is kept, so a tie shows up as a difference between the two directions.
    """
    bound = check_bound(bound)
    if not (math.isfinite(low) and math.isfinite(high) and math.isfinite(step)) or step <= 0 or high <= low:
        raise DynamicError(f"the scan needs low < high and a positive step, got {low}, {high}, {step}")
    count = int(round((high - low) / step)) + 1
    gammas = low + step * np.arange(count)
    if descending:
        gammas = gammas[::-1]
    best = None
    for gamma_x in gammas:
        tau = settling_simple(p, float(gamma_x), bound)
        if best is None or tau < best[1]:
            best = (float(gamma_x), tau)
    return best


def worst_settling(p, gamma_x, bounds):
    """The greatest settling time, in units of 1/P_o, over events with the given bounds."""
    return max(settling_simple(p, gamma_x, bound) for bound in bounds)


def best_common_gamma(p, bounds, po_rad_per_s=None):
    """(gamma_X, worst settling time) of the one gamma_X that serves every event best.

    gamma_X does not depend on the number of units switched, so one driver skew is chosen for
    every event. The candidates are gamma_X = 0 and the optimum for each distinct bound, because
    the settling time of each event falls towards its own optimum and jumps past it. The time is
    in units of 1/P_o, or in seconds when po_rad_per_s is given.
    """
    if isinstance(bounds, (str, bytes)) or not hasattr(bounds, "__iter__"):
        raise DynamicError(f"best_common_gamma needs a sequence of bounds, got {bounds!r}")
    bounds = sorted({check_bound(bound) for bound in bounds})
    if not bounds:
        raise DynamicError("best_common_gamma needs at least one bound")
    candidates = [0.0] + [optimum_gamma(p, bound) for bound in bounds]
    worst = [worst_settling(p, gamma_x, bounds) for gamma_x in candidates]
    best = int(np.argmin(worst))
    if po_rad_per_s is None:
        return candidates[best], worst[best]
    return candidates[best], worst[best] / check_ratio(po_rad_per_s, "P_o (rad/s)")
