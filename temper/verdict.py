"""Verdicts of figures against limits"""

import math
import numbers
from dataclasses import dataclass

from .table import number

MAX = "max"     # the figure may not exceed the bound
MIN = "min"     # the figure may not fall below the bound
# Significant digits of a margin in words
DIGITS = 3


@dataclass(frozen=True)
class Check:
    label: str          # the figure and its limit in words
    figure: str         # name of the figure judged
    sense: str          # MAX or MIN
    bounds: dict        # bound at each corner, in the figure's unit
    unit: str = ""      # unit of a margin in words
    scale: float = 1.0  # margin in that unit per figure unit
    share_of: str = ""  # what the bound is called, where the margin is given as a share of it


def _finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def margin(value, bound, sense):
    """What the figure leaves to its bound, in the figure's unit: positive or zero where it meets the
    bound, negative where it does not, None where it has no finite value."""
    if sense not in (MAX, MIN):
        raise ValueError(f"sense {sense!r} is neither {MAX!r} nor {MIN!r}")
    if not _finite(bound):
        raise ValueError(f"bound {bound!r} is not a finite number")
    if not _finite(value):
        return None
    return bound - value if sense == MAX else value - bound


def margins(check, values):
    """Margin of the figure at each corner of check.bounds; values maps a corner to its figures."""
    return {corner: margin(values.get(corner, {}).get(check.figure), bound, check.sense)
            for corner, bound in check.bounds.items()}


def worst(found):
    """Corner of the least margin among those with a value, the first of equal ones; None if none has one."""
    known = [corner for corner, value in found.items() if value is not None]
    return min(known, key=lambda corner: found[corner]) if known else None


def met(found):
    """True where every corner has a value that meets the bound."""
    return bool(found) and all(value is not None and value >= 0 for value in found.values())


def amount(check, corner, value):
    """A margin's size in words, '12.0 mV' or '1.80 % of the target'."""
    size = abs(value)
    if check.share_of:
        bound = check.bounds[corner]
        if bound == 0:
            raise ValueError(f"{check.label}: a margin cannot be a share of a zero bound")
        return f"{number(size / abs(bound) * 100, DIGITS)} % of {check.share_of}"
    return f"{number(size * check.scale, DIGITS)} {check.unit}".rstrip()


def words(check, found):
    """The verdict in words: met or not met with the margin at the worst corner, the other corners
    that miss, and the corners without a value. One corner is named only where there are several."""
    several = len(found) > 1
    missing = [corner for corner, value in found.items() if value is None]
    failing = sorted((corner for corner, value in found.items() if value is not None and value < 0),
                     key=lambda corner: found[corner])
    passing = [corner for corner, value in found.items() if value is not None and value >= 0]
    corner = worst(found)
    where = f" at {corner}" if several else ""
    no_value = f"no value at {', '.join(missing)}" if several else "no value"

    # Judge nothing without a value
    if corner is None:
        return "no verdict, no value at any corner" if several else "no verdict, no value"

    # Name the worst miss, then the other misses and the corners that meet it
    if failing:
        text = f"not met by {amount(check, corner, found[corner])}{where}"
        if len(failing) > 1:
            text += ", the worst, and by " + ", ".join(f"{amount(check, other, found[other])} at {other}"
                                                      for other in failing[1:])
        if passing:
            text += f"; met at {', '.join(passing)}"
        return text + (f"; {no_value}" if missing else "")

    spare = f"{amount(check, corner, found[corner])} to spare{where}"
    if missing:
        return f"no verdict, {no_value}; met at the others, {spare}"
    if several:
        return f"met at every corner, {spare}, the worst"
    return f"met, {spare}"


def lines(checks, values):
    """A line for each check: its label and its verdict."""
    return [f"{check.label}: {words(check, margins(check, values))}" for check in checks]
