"""Number checks and deck formatting"""

import math


def finite(value, name, error=ValueError):
    """value as a float; a bool, a non-number, a NaN or an infinity raises error."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{name} = {value!r} is not a finite number")
    return float(value)


def deck(value, digits=9):
    """A number as written into an ngspice deck, with `digits` significant digits."""
    return f"{value:.{digits}g}"
