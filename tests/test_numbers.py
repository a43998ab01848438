"""Number checks and deck formatting"""

import math

import pytest

from temper import numbers


class Refused(Exception):
    pass


@pytest.mark.parametrize("value", [True, "1.0", None, math.nan, math.inf, -math.inf, [1.0]])
def test_finite_refuses(value):
    with pytest.raises(Refused, match="level"):
        numbers.finite(value, "level", Refused)


def test_finite_takes_int_and_float():
    assert numbers.finite(3, "n") == 3.0 and isinstance(numbers.finite(3, "n"), float)
    assert numbers.finite(-1.5e-9, "n") == -1.5e-9


def test_deck_digits():
    assert numbers.deck(1.23456789012) == "1.23456789"
    assert numbers.deck(1.23456789012, 6) == "1.23457"
    assert numbers.deck(27) == "27"
