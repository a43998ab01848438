"""Output transient of the cell"""

import numpy as np

# Below this |p - 1| the simple cell uses its closed limit, because B = gamma p/(p - 1) grows
# without bound and the two exponentials of (27) cancel.
LIMIT_WIDTH = 1e-6


class DynamicError(ValueError):
    """An input of the dynamic model is missing, garbled or out of its range."""


def check_number(value, name):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise DynamicError(f"{name} must be a number, got {value!r}") from None


def check_positive(value, name):
    value = check_number(value, name)
    if not np.isfinite(value) or value <= 0:
        raise DynamicError(f"{name} must be positive and finite, got {value}")
    return value


def check_ratio(value, name):
    return check_positive(value, name)


def check_coefficient(value, name):
    value = check_number(value, name)
    if not np.isfinite(value):
        raise DynamicError(f"{name} must be finite, got {value}")
    return value


def _times(tau):
    try:
        tau = np.asarray(tau, dtype=float)
    except (TypeError, ValueError):
        raise DynamicError(f"times must be numbers, got {tau!r}") from None
    if not np.all(np.isfinite(tau)) or np.any(tau < 0):
        raise DynamicError("times must be finite and not negative (t = 0 is the start of phase 2)")
    return tau


def _shape(result, tau):
    return float(result) if np.ndim(tau) == 0 else result


def _difference(a, b, tau):
    """(exp(-a tau) - exp(-b tau))/(a - b), exact as a -> b and free of overflow."""
    low = np.minimum(a, b)
    gap = abs(a - b)
    if gap == 0:
        return -tau * np.exp(-low * tau)
    return np.exp(-low * tau) * np.expm1(-gap * tau) / gap


def _second_difference(a, b, c, tau):
    """Second divided difference of exp(-x tau) over a, b, c, confluent cases included."""
    low, middle, high = sorted((a, b, c))

    # Divide by the widest gap so that only a triple of near-equal ratios loses digits
    if high - low < LIMIT_WIDTH:
        return tau ** 2 * np.exp(-middle * tau) / 2
    return (_difference(middle, high, tau) - _difference(low, middle, tau)) / (high - low)


def simple_normalised(tau, p, gamma_x):
    """v_o/v_oi of the simple cell at tau = P_o t, with p = P_X/P_o; (27), v_ot read as v_oi."""
    tau = _times(tau)
    p = check_ratio(p, "P_X/P_o")
    gamma_x = check_coefficient(gamma_x, "gamma_X")

    # Take the p -> 1 limit
    if abs(p - 1) < LIMIT_WIDTH:
        return _shape(np.exp(-tau) * (1 + gamma_x * tau), tau)

    # (27) as (1 + B) e^-tau - B e^-p tau
    b = gamma_x * p / (p - 1)
    return _shape((1 + b) * np.exp(-tau) - b * np.exp(-p * tau), tau)


def cascode_term_normalised(tau, p_x, p_y, gamma_y):
    """v'_o/v_oi, the part added by node Y of the cascoded cell; (33) with its bracket closed after the third term.

    The sum over the three poles is the second divided difference of exp(-x tau) over 1, p_X and
    p_Y, so the confluent cases p_X = 1, p_Y = 1 and p_X = p_Y take their limits.
    """
    tau = _times(tau)
    p_x = check_ratio(p_x, "P_X/P_o")
    p_y = check_ratio(p_y, "P_Y/P_o")
    gamma_y = check_coefficient(gamma_y, "gamma_Y")
    # (33)
    return _shape(gamma_y * p_x * p_y * _second_difference(1.0, p_x, p_y, tau), tau)


def cascoded_normalised(tau, p_x, gamma_x, p_y, gamma_y):
    """v_o/v_oi of the cascoded cell, (32): (27) plus (33)."""
    return simple_normalised(tau, p_x, gamma_x) + cascode_term_normalised(tau, p_x, p_y, gamma_y)


def _scaled(time_s, po_rad_per_s):
    po_rad_per_s = check_ratio(po_rad_per_s, "P_o (rad/s)")
    return po_rad_per_s * _times(time_s), po_rad_per_s


def simple(time_s, po_rad_per_s, px_rad_per_s, gamma_x):
    """v_o/v_oi of the simple cell at time_s after the start of phase 2, poles in rad/s."""
    tau, po_rad_per_s = _scaled(time_s, po_rad_per_s)
    return simple_normalised(tau, check_ratio(px_rad_per_s, "P_X (rad/s)") / po_rad_per_s, gamma_x)


def cascoded(time_s, po_rad_per_s, px_rad_per_s, gamma_x, py_rad_per_s, gamma_y):
    """v_o/v_oi of the cascoded cell at time_s after the start of phase 2, poles in rad/s."""
    tau, po_rad_per_s = _scaled(time_s, po_rad_per_s)
    p_x = check_ratio(px_rad_per_s, "P_X (rad/s)") / po_rad_per_s
    p_y = check_ratio(py_rad_per_s, "P_Y (rad/s)") / po_rad_per_s
    return cascoded_normalised(tau, p_x, gamma_x, p_y, gamma_y)
