"""Settling time of a transient"""

import math

import numpy as np

from .response import DynamicError, cascoded_normalised, simple_normalised

GRID_POINTS = 4000
SPAN_TIME_CONSTANTS = 30
BISECTIONS = 60
GOLDEN_STEPS = 60
GOLDEN = (math.sqrt(5) - 1) / 2


def check_bound(bound):
    """The error bound M relative to v_oi, which must lie in (0, 1)."""
    try:
        bound = float(bound)
    except (TypeError, ValueError):
        raise DynamicError(f"the bound M must be a number, got {bound!r}") from None
    if not math.isfinite(bound) or not 0 < bound < 1:
        raise DynamicError(f"the bound M must lie in (0, 1) of v_oi, got {bound}")
    return bound


def _peak(response, low, high):
    """Greatest |response| on [low, high] by a bounded golden-section search."""
    left = high - GOLDEN * (high - low)
    right = low + GOLDEN * (high - low)
    left_value = abs(float(response(left)))
    right_value = abs(float(response(right)))
    for _ in range(GOLDEN_STEPS):
        if left_value > right_value:
            high, right, right_value = right, left, left_value
            left = high - GOLDEN * (high - low)
            left_value = abs(float(response(left)))
        else:
            low, left, left_value = left, right, right_value
            right = low + GOLDEN * (high - low)
            right_value = abs(float(response(right)))
    return (left, left_value) if left_value > right_value else (right, right_value)


def _exit(response, outside, inside, bound):
    """The time in (outside, inside] at which |response| falls to the bound, by bisection."""
    for _ in range(BISECTIONS):
        middle = (outside + inside) / 2
        if abs(float(response(middle))) > bound:
            outside = middle
        else:
            inside = middle
    return inside


def settling_time(response, bound, span, points=GRID_POINTS):
    """The last time |response(t)| > bound, searched over [0, span] on `points` grid times.

    A peak of |response| that stays inside the band on the grid is refined between its
    neighbours, so a short excursion between two grid times still counts. Returns 0 when the
    response never leaves the band.
    """
    if not isinstance(bound, (int, float)) or not math.isfinite(bound) or bound <= 0:
        raise DynamicError(f"the bound must be positive, got {bound!r}")
    if not isinstance(span, (int, float)) or not math.isfinite(span) or span <= 0:
        raise DynamicError(f"the search span must be positive, got {span}")
    if points < 3:
        raise DynamicError(f"the search grid needs at least 3 points, got {points}")
    times = np.linspace(0.0, span, points)
    size = np.abs(np.asarray(response(times), dtype=float))
    if not np.all(np.isfinite(size)):
        raise DynamicError("the response is not finite on the search grid")
    if size[-1] > bound:
        raise DynamicError(f"the response is still outside the band {bound:g} at the end of the span {span:g}")

    # Find the last grid time outside the band
    outside = np.flatnonzero(size > bound)
    last = int(outside[-1]) if outside.size else -1

    # Refine the later peaks that the grid sees inside the band
    exit_after = None
    later = np.arange(max(last + 1, 1), points - 1)
    peaks = later[(size[later] > size[later - 1]) & (size[later] >= size[later + 1])]
    for index in peaks[::-1]:
        time, value = _peak(response, times[index - 1], times[index + 1])
        if value > bound:
            exit_after = time
            last = index
            break

    if last < 0:
        return 0.0
    start = times[last] if exit_after is None else exit_after
    return _exit(response, start, times[last + 1], bound)


def simple_span(p):
    """Search span in units of 1/P_o: SPAN_TIME_CONSTANTS time constants of the slower pole."""
    return SPAN_TIME_CONSTANTS / min(1.0, p)


def settling_simple(p, gamma_x, bound):
    """Settling time of the simple cell to within bound of v_oi, in units of 1/P_o."""
    bound = check_bound(bound)
    simple_normalised(0.0, p, gamma_x)
    return settling_time(lambda tau: simple_normalised(tau, p, gamma_x), bound, simple_span(p))


def settling_cascoded(p_x, gamma_x, p_y, gamma_y, bound):
    """Settling time of the cascoded cell to within bound of v_oi, in units of 1/P_o."""
    bound = check_bound(bound)
    cascoded_normalised(0.0, p_x, gamma_x, p_y, gamma_y)
    span = SPAN_TIME_CONSTANTS / min(1.0, p_x, p_y)
    return settling_time(lambda tau: cascoded_normalised(tau, p_x, gamma_x, p_y, gamma_y), bound, span)


def settling_time_sampled(time_s, values, final, bound):
    """Settling time of a sampled waveform, from time_s[0], to within an absolute bound of final.

    The waveform is taken as linear between samples. It must end inside the band.
    """
    try:
        time_s = np.asarray(time_s, dtype=float)
        values = np.asarray(values, dtype=float)
        final = float(final)
        bound = float(bound)
    except (TypeError, ValueError):
        raise DynamicError("the waveform, final value and bound must be numbers") from None
    if time_s.ndim != 1 or time_s.shape != values.shape or time_s.size < 2:
        raise DynamicError(f"times and values must be two 1-D arrays of the same length >= 2, got {time_s.shape} and {values.shape}")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(values)) and math.isfinite(final)):
        raise DynamicError("the waveform holds a value that is not finite")
    if not np.all(np.diff(time_s) > 0):
        raise DynamicError("the sample times must rise strictly")
    if not math.isfinite(bound) or bound <= 0:
        raise DynamicError(f"the bound must be positive, got {bound}")

    # Find the last sample outside the band
    error = values - final
    outside = np.flatnonzero(np.abs(error) > bound)
    if not outside.size:
        return 0.0
    last = int(outside[-1])
    if last == error.size - 1:
        raise DynamicError(f"the waveform is still outside the band {bound:g} at its last sample")

    # Bisect the interpolated error between the last outside sample and the next one
    def interpolated(time):
        return np.interp(time, time_s, error)

    return _exit(interpolated, time_s[last], time_s[last + 1], bound) - time_s[0]
