"""INL yield bound"""

import math
from statistics import NormalDist


class InlError(Exception):
    """An input of the INL relation is out of its range."""


def _check(inl_lsb, yield_fraction, bits):
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise InlError(f"bits = {bits!r} is not a whole number of at least 1")
    if not (isinstance(inl_lsb, (int, float)) and math.isfinite(inl_lsb) and inl_lsb > 0):
        raise InlError(f"INL bound {inl_lsb!r} LSB is not a positive number")
    if not (isinstance(yield_fraction, (int, float)) and 0 < yield_fraction < 1):
        raise InlError(f"yield {yield_fraction!r} is not strictly between 0 and 1")


def coverage(yield_fraction):
    """Two-sided normal coverage factor of a yield: inv_norm(0.5 + Y/2)."""
    return NormalDist().inv_cdf(0.5 + yield_fraction / 2)


def mid_code_units(bits):
    """Unit errors that add up at mid code, 2^(N-1)."""
    return 2 ** (bits - 1)


def endpoint_variance_factor(bits):
    """Variance of the end-point-fitted error at mid code over the unit variance, k(n-k)/n, k = 2^(N-1)."""
    units = 2 ** bits - 1
    k = mid_code_units(bits)
    return k * (units - k) / units


def sigma_bound(inl_lsb, yield_fraction, bits):
    """Largest sigma_I/I of a unit that keeps the mid-code INL within inl_lsb with the yield, (3).

    The paper prints sigma squared on the left; the relation holds for sigma, since the mid-code
    error is the sum of 2^(N-1) unit errors against the nominal unit.
    """
    _check(inl_lsb, yield_fraction, bits)
    return inl_lsb / (coverage(yield_fraction) * math.sqrt(mid_code_units(bits)))


def sigma_bound_endpoint(inl_lsb, yield_fraction, bits):
    """The same bound for the end-point-fitted INL, whose mid-code variance is k(n-k)/n sigma^2."""
    _check(inl_lsb, yield_fraction, bits)
    return inl_lsb / (coverage(yield_fraction) * math.sqrt(endpoint_variance_factor(bits)))


def inl_at_yield(sigma_rel, yield_fraction, bits, endpoint=False):
    """Mid-code INL in LSB that a fraction yield of DACs stays within, for a unit sigma_I/I."""
    _check(1.0, yield_fraction, bits)
    if not (isinstance(sigma_rel, (int, float)) and math.isfinite(sigma_rel) and sigma_rel >= 0):
        raise InlError(f"sigma_I/I {sigma_rel!r} is not a number of at least 0")
    factor = endpoint_variance_factor(bits) if endpoint else mid_code_units(bits)
    return coverage(yield_fraction) * math.sqrt(factor) * sigma_rel
