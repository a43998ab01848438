"""Inputs, error and verdict lines of the comparisons"""

PATHS = {"sizing": "design/fbdac4.sizing.json", "record": "data/sg13g2_hv.json",
         "limits": "signoff/fbdac4.limits.toml", "spec": "spec/fbdac4.toml"}

# Exit codes of a comparison
PASSED, FAILED, NOT_RUN = 0, 1, 2


class CompareError(Exception):
    """A comparison cannot be run: an input, a run or a figure is missing, garbled or out of range."""


def verdict(name, passed):
    return f"{'PASS' if passed else 'FAIL'} {name}"


def miss(name, reason):
    return f"MISS {name}: {reason}"


def point(name, passed, misses):
    """Verdict line of a point that may be listed as a miss; a listed point that passes asks to be taken off."""
    if passed:
        return verdict(name, True) + (" (listed as a miss, now passing: take it off the list)" if name in misses else "")
    if name in misses:
        return miss(name, misses[name])
    return verdict(name, False)


def error_line(name, error):
    """Line of a comparison that could not run; it is neither PASS nor FAIL."""
    return f"ERROR {name}: {error}"
