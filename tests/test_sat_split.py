"""Split of the saturation Monte Carlo by bound, and the relations the comparison holds"""

import dataclasses
from pathlib import Path
from statistics import NormalDist

import pytest

from temper.compare import sat as compare_sat
from temper.compare.common import PATHS
from temper.static import case, windows

CASES = Path(__file__).resolve().parent / "cases"


def unit(sw, cs15, swb, cs0):
    return {"sw": sw, "cs15": cs15, "swb": swb, "cs0": cs0}


def samples():
    # Two samples of three units; the bounds of one switch move oppositely
    return [{1: unit(1.0, -1.0, 2.0, 0.5), 2: unit(-1.0, 1.0, 1.0, 1.0), 3: unit(2.0, 0.0, -0.5, 2.0)},
            {1: unit(3.0, -2.0, 1.5, 1.5), 2: unit(0.5, 0.5, 0.5, -0.5), 3: unit(-0.5, 2.5, -1.5, -1.0)}]


def test_margin_table_keeps_the_kinds_in_order():
    table = compare_sat.margin_table(samples())
    assert table.shape == (2, 3, 4)
    assert list(table[0, 0]) == [1.0, 2.0, -1.0, 0.5]


def test_split_counts_each_bound_and_each_switch():
    found = compare_sat.split(samples())
    assert found["fail_sw"] == pytest.approx(2 / 6)
    assert found["fail_cs15"] == pytest.approx(2 / 6)
    assert found["fail_swb"] == pytest.approx(2 / 6)
    assert found["fail_cs0"] == pytest.approx(2 / 6)
    assert found["both_fail_sw"] == 0.0
    assert found["both_fail_swb"] == pytest.approx(1 / 6)
    assert found["mean_sw_mv"] == pytest.approx(5 / 6)
    assert found["sigma_sw_mv"] > 0
    assert -1 < found["correlation_sw"] < 0
    assert -1 <= found["correlation_sw_swb"] <= 1


def test_good_cells_agree_with_the_table():
    assert compare_sat.good_cells(samples()) == [0, 0]
    assert compare_sat.good_cells([{1: unit(0.0, 0.0, 0.0, 0.0), 2: unit(1.0, 1.0, 1.0, -1e-6)}]) == [1]


def test_samples_of_unequal_units_fail():
    uneven = samples()
    del uneven[1][3]
    with pytest.raises(compare_sat.CompareError, match="sample 2 has 2 units"):
        compare_sat.margin_table(uneven)


@pytest.mark.parametrize("given", [[], [{}]])
def test_no_margins_fail(given):
    with pytest.raises(compare_sat.CompareError, match="no margins"):
        compare_sat.margin_table(given)


def test_margins_that_do_not_vary_fail_the_split():
    flat = [{k: unit(1.0, 1.0, 1.0, 1.0) for k in range(1, 4)}]
    with pytest.raises(compare_sat.CompareError, match="do not vary"):
        compare_sat.split(flat)


def test_a_garbled_margin_fails_the_split():
    garbled = samples()
    garbled[0][2]["cs0"] = float("nan")
    with pytest.raises(compare_sat.CompareError, match="finite"):
        compare_sat.split(garbled)


def stressed():
    model = case.load(CASES / "static_simple.toml")
    return dataclasses.replace(model, gamma_sqrt_v=0.0, sigma_vswon_v=0.0)


def test_prediction_holds_both_relations():
    model = stressed()
    # Nominal VSWON edges 8 mV apart: from VDD down the half-window is 4 mV
    prediction = compare_sat.predicted(model, 1.700, 1.708)
    upper = windows.sigma_upper_v(model, 0.0)
    lower = prediction["sigma_lower_v"]
    assert prediction["half_window_v"] == pytest.approx(0.004)
    assert prediction["sigma_upper_v"] == pytest.approx(upper)
    assert prediction["eq22"] == pytest.approx(NormalDist().cdf(0.004 / max(upper, lower)) ** 4)
    assert prediction["correlation"] == pytest.approx(-upper / lower)
    assert prediction["yield_cell"] == pytest.approx(prediction["yield_switch"] ** 2)
    assert prediction["eq22"] - prediction["yield_cell"] > 0.03


def test_expected_split_at_the_drain():
    prediction = compare_sat.predicted(stressed(), 1.700, 1.708)
    found = compare_sat.expected_split(prediction, 1.4)
    assert found["sigma_upper_drain_mv"] == pytest.approx(prediction["sigma_upper_v"] / 1.4 * 1e3)
    assert found["sigma_lower_drain_mv"] == pytest.approx(prediction["sigma_lower_v"] / 1.4 * 1e3)
    assert found["mean_drain_mv"] == pytest.approx(4 / 1.4)
    assert found["both_fail_eq22"] == pytest.approx(found["fail_upper_model"] * found["fail_lower_model"])
    # Nearly opposite margins almost never fail together
    assert 0 <= found["both_fail_model"] < 1e-6
    assert prediction["yield_switch"] == pytest.approx(
        1 - found["fail_upper_model"] - found["fail_lower_model"] + found["both_fail_model"])


@pytest.mark.parametrize("yield_switch, moves", [(0.7235, True), (0.7237, False), (0.2765, True), (0.2763, False)])
def test_the_fault_must_move_the_prediction_just_either_side(monkeypatch, tmp_path, root, yield_switch, moves):
    # A cell of one switch moves the prediction by y - y^2, which is 0.2 at y = 0.2764 and 0.7236
    prediction = {"yield_switch": yield_switch}
    monkeypatch.setattr(compare_sat, "find_stress", lambda *args: (2.6, 1.9, 1.91, None, prediction))

    def reached(*args, **options):
        raise compare_sat.CompareError("the runs were reached")

    monkeypatch.setattr(compare_sat.sat_runs, "run", reached)
    paths = {name: root / path for name, path in PATHS.items()}
    with pytest.raises(compare_sat.CompareError, match="the runs were reached" if moves else "one switch moves"):
        compare_sat.run(tmp_path, paths=paths)


def test_report_prints_the_relations_and_the_split():
    row = {**{name: 0.25 for name in compare_sat.POINT_NAMES + compare_sat.SPLIT_NAMES},
           "predicted": 0.35, "eq22": 0.40, "measured": 0.345, "eq22_bias": 0.055, "tolerance": 0.09, "passed": True}
    lines = compare_sat.report([row])
    assert "point1_fail_cs15 = 0.25" in lines
    assert "point1_correlation_model = 0.25" in lines
    assert lines[-2] == "PASS point1: predicted 0.350, measured 0.345, tolerance 0.090, (22) 0.400 (bias +0.055)"
    assert lines[-1] == "PASS sat yield"
