"""Verdicts of figures against limits"""

import math

import pytest

from temper import verdict
from temper.verdict import MAX, MIN, Check


def _check(sense=MAX, bound=0.5, corners=("tt",), **options):
    return Check("figure, at most or at least the bound", "figure", sense, {corner: bound for corner in corners},
                 **{"unit": "LSB", **options})


@pytest.mark.parametrize("sense, inside, past", [(MAX, 0.4999, 0.5001), (MIN, 0.5001, 0.4999)])
def test_margin_just_inside_and_just_past(sense, inside, past):
    assert verdict.margin(inside, 0.5, sense) == pytest.approx(1e-4)
    assert verdict.margin(past, 0.5, sense) == pytest.approx(-1e-4)
    # The bound itself meets it
    assert verdict.margin(0.5, 0.5, sense) == 0
    assert verdict.met({"tt": verdict.margin(inside, 0.5, sense)})
    assert not verdict.met({"tt": verdict.margin(past, 0.5, sense)})


@pytest.mark.parametrize("value", [None, math.nan, math.inf, True, "0.4"])
def test_margin_of_a_missing_or_garbled_value_is_none(value):
    assert verdict.margin(value, 0.5, MAX) is None
    assert not verdict.met({"tt": verdict.margin(value, 0.5, MAX)})


@pytest.mark.parametrize("bound, sense", [(math.nan, MAX), (None, MIN), (0.5, "most"), (0.5, None)])
def test_margin_refuses_a_garbled_bound_or_sense(bound, sense):
    with pytest.raises(ValueError):
        verdict.margin(0.4, bound, sense)


@pytest.mark.parametrize("found, corner", [({"tt": 2.0, "ss_hot": 1.0}, "ss_hot"),
                                           ({"ss_hot": 1.0, "tt": 2.0}, "ss_hot"),
                                           ({"tt": 1.0, "ss_hot": 2.0}, "tt"),
                                           ({"ss_hot": 2.0, "tt": 1.0}, "tt"),
                                           ({"tt": -1.0, "ss_hot": None, "ff_cold": 3.0}, "tt")])
def test_worst_is_the_least_margin_in_either_order(found, corner):
    assert verdict.worst(found) == corner


def test_worst_of_equal_margins_and_of_none():
    assert verdict.worst({"tt": 1.0, "ss_hot": 1.0}) == "tt"
    assert verdict.worst({"ss_hot": 1.0, "tt": 1.0}) == "ss_hot"
    assert verdict.worst({"tt": None}) is None
    assert verdict.worst({}) is None


@pytest.mark.parametrize("sense, values, corner", [(MAX, (0.3, 0.4), "ss_hot"), (MAX, (0.4, 0.3), "tt"),
                                                   (MIN, (0.7, 0.6), "ss_hot"), (MIN, (0.6, 0.7), "tt")])
def test_margins_pick_the_greatest_under_max_and_the_least_under_min(sense, values, corner):
    check = _check(sense, corners=("tt", "ss_hot"))
    found = verdict.margins(check, {"tt": {"figure": values[0]}, "ss_hot": {"figure": values[1]}})
    assert verdict.worst(found) == corner
    assert verdict.met(found)


def test_margins_of_a_corner_without_the_figure():
    check = _check(corners=("tt", "ss_hot"))
    found = verdict.margins(check, {"tt": {"figure": 0.3}, "ss_hot": {"other": 0.1}})
    assert found == {"tt": pytest.approx(0.2), "ss_hot": None}
    assert not verdict.met(found)
    assert verdict.margins(check, {"tt": {"figure": 0.3}})["ss_hot"] is None
    assert not verdict.met({})


def test_words_of_one_column():
    check = _check()
    assert verdict.words(check, {"tt": 0.0123}) == "met, 0.0123 LSB to spare"
    assert verdict.words(check, {"tt": 0.0}) == "met, 0 LSB to spare"
    assert verdict.words(check, {"tt": -0.012}) == "not met by 0.0120 LSB"
    assert verdict.words(check, {"tt": None}) == "no verdict, no value"


def test_words_of_several_corners():
    check = _check(corners=("tt", "ss_hot", "ff_cold"), unit="mV", scale=1e3)
    assert verdict.words(check, {"tt": 0.2, "ss_hot": 0.05, "ff_cold": 0.1}) == \
        "met at every corner, 50.0 mV to spare at ss_hot, the worst"
    assert verdict.words(check, {"tt": 0.2, "ss_hot": -0.012, "ff_cold": 0.1}) == \
        "not met by 12.0 mV at ss_hot; met at tt, ff_cold"
    assert verdict.words(check, {"tt": -0.003, "ss_hot": -0.012, "ff_cold": 0.1}) == \
        "not met by 12.0 mV at ss_hot, the worst, and by 3.00 mV at tt; met at ff_cold"
    assert verdict.words(check, {"tt": -0.003, "ss_hot": None, "ff_cold": 0.1}) == \
        "not met by 3.00 mV at tt; met at ff_cold; no value at ss_hot"
    assert verdict.words(check, {"tt": 0.2, "ss_hot": None, "ff_cold": 0.1}) == \
        "no verdict, no value at ss_hot; met at the others, 100 mV to spare at ff_cold"
    assert verdict.words(check, {"tt": None, "ss_hot": None, "ff_cold": None}) == "no verdict, no value at any corner"


def test_words_as_a_share_of_the_bound():
    check = _check(bound=0.006, share_of="the target")
    found = verdict.margins(check, {"tt": {"figure": 0.0058908}})
    assert verdict.words(check, found) == "met, 1.82 % of the target to spare"
    found = verdict.margins(check, {"tt": {"figure": 0.0066}})
    assert verdict.words(check, found) == "not met by 10.0 % of the target"
    with pytest.raises(ValueError):
        verdict.words(_check(bound=0.0, share_of="the target"), {"tt": 0.1})


def test_lines_name_the_check():
    check = _check()
    assert verdict.lines([check], {"tt": {"figure": 0.4}}) == [f"{check.label}: met, 0.100 LSB to spare"]
