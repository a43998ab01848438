"""Sigma target of a unit"""

import math
from statistics import NormalDist

from ..static import inl

# Chance that a fresh Monte Carlo run of the sigma_i row meets its limit at the worst corner
ROW_PROBABILITY = 0.95


def row_ratio(units):
    """Spread of unit 8 against the mean of the other units over the spread of one unit."""
    return math.sqrt(1 + 1 / (units - 1))


def estimate_allowance(samples, probability=ROW_PROBABILITY):
    """Factor that a sigma estimated from `samples` samples stays below with `probability`.

    It is sqrt(q/k) for the chi-square quantile q of k = samples - 1 degrees of freedom, by the
    Wilson-Hilferty approximation (1.183 for 40 samples at 95 %).
    """
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 3:
        raise ValueError(f"sample count {samples!r} is too small to estimate a sigma")
    k = samples - 1
    z = NormalDist().inv_cdf(probability)
    quantile = k * (1 - 2 / (9 * k) + z * math.sqrt(2 / (9 * k))) ** 3
    return math.sqrt(quantile / k)


def sigma_target(limit_rel, units, samples, inl_lsb, inl_yield, bits):
    """sigma_I/I that the unit is sized for: the least of the bound of (3) and the row's limit over
    its unit-against-mean ratio and the allowance for a 40-sample estimate. Returns (target, parts)."""
    parts = {"ratio": row_ratio(units), "allowance": estimate_allowance(samples),
             "bound_rel": inl.sigma_bound(inl_lsb, inl_yield, bits)}                # (3)
    parts["row_rel"] = limit_rel / parts["ratio"] / parts["allowance"]
    parts["binding"] = "sigma_i" if parts["row_rel"] <= parts["bound_rel"] else "inl"
    return min(parts["row_rel"], parts["bound_rel"]), parts
