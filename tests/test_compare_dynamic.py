"""Dynamic comparison tests"""

import math

import numpy as np
import pytest

from temper.compare import dynamic as compare
from temper.transient import events
from temper.dynamic import optimum
from temper.dynamic.cell import Cell

NS = 1e-9


def cell(gm_sw_s=3.84e-6, c_x_f=5.55e-15):
    return Cell(corner="tt", iunit_a=200e-9, r_vg_ohm=3980.0, c_vg_f=2.5e-12, c_dac_out_f=7e-15, c_x_f=c_x_f,
                gm_sw_s=gm_sw_s, units=15)


def rows(slope_per_ns=0.09, offset=-0.09, skews_ns=np.arange(-16.0, 4.5, 0.5)):
    return [{"codes": (7, 8), "skew_s": skew * NS, "v_oi_v": 0.8e-3,
             "gamma_charge": min(slope_per_ns * skew + offset, -0.05)} for skew in skews_ns]


def row(**changes):
    found = {"corner": "tt", "codes": (7, 8), "vswon_v": 1.73,
             "zero_skew_s": 1 * NS, "zero_gamma_x": -0.05, "zero_predicted_s": 50 * NS, "zero_simulated_s": 50 * NS,
             "zero_other_s": 50 * NS,
             "optimum_skew_s": -9 * NS, "optimum_gamma_x": -0.88, "optimum_predicted_s": 20 * NS,
             "optimum_simulated_s": 20 * NS, "optimum_other_s": 47 * NS,
             "least_skew_s": -9 * NS, "least_simulated_s": 20 * NS}
    found.update(changes)
    found["verdicts"] = compare.judge(found)
    return found


# Bounds and predictions

@pytest.mark.parametrize("codes, expected", [((7, 8), 0.01), ((8, 7), 0.01), ((0, 15), 0.01 / 15), ((15, 0), 0.01 / 15)])
def test_bound_is_one_percent_of_a_unit(codes, expected):
    assert compare.bound(15, codes) == pytest.approx(expected)


@pytest.mark.parametrize("codes", [(7, 7), (0, 16)])
def test_bound_of_no_event_raises(codes):
    with pytest.raises(compare.CompareError, match="changes"):
        compare.bound(15, codes)


def test_predicted_time_at_zero_gamma_is_a_single_pole():
    # With gamma_X = 0, (27) is e^(-P_o t), so the time is ln(1/M)/P_o after the edges
    item = cell()
    expected_s = 3 * NS + math.log(100) / item.po_rad_per_s
    assert compare.predicted_s(item, 3 * NS, 0.0, 0.01) == pytest.approx(expected_s, rel=1e-6)
    print(f"P_o {item.po_rad_per_s:.4g} rad/s: {expected_s / NS:.3f} ns")


def test_settings_from_a_linear_calibration():
    item = cell()
    found = compare.settings(item, rows(), (7, 8))
    p = item.px_rad_per_s / item.po_rad_per_s
    gamma = optimum.optimum_gamma(p, 0.01)
    assert found["optimum"]["gamma_x"] == gamma
    assert found["optimum"]["skew_s"] == pytest.approx((gamma + 0.09) / 0.09 * NS, rel=1e-9)
    # The least |gamma_X| of the curve is -0.05, first reached at the skew nearest zero
    assert found["zero"]["skew_s"] == pytest.approx(0.5 * NS)
    assert found["zero"]["gamma_x"] == pytest.approx(-0.05)
    start_s = events.plan(7, 8, found["optimum"]["skew_s"]).start_s
    assert found["optimum"]["predicted_s"] == pytest.approx(compare.predicted_s(item, start_s, gamma, 0.01))


def test_settings_when_the_curve_misses_the_optimum_raises():
    with pytest.raises(Exception, match="outside the calibrated"):
        compare.settings(cell(), rows(skews_ns=np.arange(-4.0, 4.5, 0.5)), (7, 8))


# Scans

def test_scan_skews_grid():
    skews = compare.scan_skews(-9.195 * NS)
    assert len(skews) == 13
    assert skews[0] == pytest.approx(-10.695 * NS) and skews[-1] == pytest.approx(-7.695 * NS)
    fine = compare.scan_skews(-9.945 * NS, compare.COARSE_STEP_S, compare.FINE_STEP_S)
    assert len(fine) == 21 and fine[0] == pytest.approx(-10.195 * NS)
    with pytest.raises(compare.CompareError, match="center_s"):
        compare.scan_skews(math.nan)


@pytest.mark.parametrize("times", [(30, 20, 21, 40), (30, 21, 20, 40)])
def test_least_in_both_orders(times):
    skews = [1, 2, 3, 4]
    index = int(np.argmin(times))
    assert compare.least(skews, times) == (skews[index], times[index])


def test_least_tie_takes_the_first_skew():
    assert compare.least([1, 2, 3, 4], [30, 20, 20, 40]) == (2, 20)


@pytest.mark.parametrize("times", [(10, 20, 30), (30, 20, 10)])
def test_least_at_the_end_of_the_scan_raises(times):
    with pytest.raises(compare.CompareError, match="at its end"):
        compare.least([1, 2, 3], times)


@pytest.mark.parametrize("skews, times, message", [([1, 2], [2, 1], "at least 3"), ([1, 2, 3], [3, 1], "at least 3"),
                                                   ([1, 2, 3], [3, math.nan, 4], "finite")])
def test_least_bad_scan_raises(skews, times, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.least(skews, times)


# Verdicts

def test_judge_passes_equal_times():
    assert all(row()["verdicts"].values())


@pytest.mark.parametrize("changes, check, passes", [
    ({"zero_simulated_s": 54.99 * NS}, "zero", True),
    ({"zero_simulated_s": 55.01 * NS}, "zero", False),
    ({"zero_simulated_s": 44.99 * NS}, "zero", False),
    ({"least_simulated_s": 26.99 * NS}, "optimum", True),
    ({"least_simulated_s": 27.01 * NS}, "optimum", False),
    ({"least_simulated_s": 12.99 * NS}, "optimum", False),
    ({"least_skew_s": -9.99 * NS}, "skew", True),
    ({"least_skew_s": -10.01 * NS}, "skew", False),
    ({"least_skew_s": -7.99 * NS}, "skew", False),
    ({"optimum_simulated_s": 26.99 * NS}, "at_skew", True),
    ({"optimum_simulated_s": 27.01 * NS}, "at_skew", False),
    ({"optimum_simulated_s": 49.99 * NS}, "ordering", True),
    ({"optimum_simulated_s": 50 * NS}, "ordering", False),
])
def test_judge_just_inside_and_past_each_tolerance(changes, check, passes):
    assert row(**changes)["verdicts"][check] is passes


def test_judge_garbled_time_raises():
    with pytest.raises(compare.CompareError, match="finite"):
        row(zero_simulated_s=math.nan)
    with pytest.raises(compare.CompareError, match="positive"):
        row(zero_predicted_s=0.0)


# Charge balance of the calibration

def test_charge_slope_of_a_gap_that_stores_the_unit_current():
    # Each ns of gap stores I_u 1 ns of charge on X: gamma_X C_o v_oi rises by 0.2 fC a ns of skew
    c_o_f, v_oi_v, iunit_a = 2.5e-12, 0.9e-3, 200e-9
    items = [{"skew_s": skew * NS, "v_oi_v": v_oi_v, "gamma_charge": (iunit_a * skew * NS - 0.1e-15) / (c_o_f * v_oi_v)}
             for skew in (-4.0, -3.0, -2.0, -1.0, 0.0)]
    assert compare.charge_slope_a(items, c_o_f) == pytest.approx(iunit_a)
    with pytest.raises(compare.CompareError, match="needs 3"):
        compare.charge_slope_a(items[3:], c_o_f)


# Report

def test_report_passes_and_fails():
    slopes = {"tt": {"slope_a": 200e-9, "iunit_a": 200e-9, "passed": True}}
    lines, passed = compare.report([row()], slopes, misses={})
    assert passed and lines[-1] == "PASS dynamic settling"
    assert "tt_c7to8_least_simulated_ns = 20.00" in lines
    lines, passed = compare.report([row(optimum_simulated_s=60 * NS)], slopes, misses={})
    assert not passed
    assert lines[-1] == "FAIL dynamic settling: tt_c7to8_at_skew, tt_c7to8_ordering"


def test_report_prints_a_listed_miss_without_failing():
    slopes = {"tt": {"slope_a": 100e-9, "iunit_a": 200e-9, "passed": False}}
    lines, passed = compare.report([row(optimum_simulated_s=30 * NS)], slopes,
                                   misses={"tt_c7to8_at_skew": "known", "tt_charge_slope": "known too"})
    assert passed
    assert "MISS tt_c7to8_at_skew: known" in lines and "MISS tt_charge_slope: known too" in lines


def test_main_with_a_missing_sizing_file_fails(tmp_path, capsys):
    assert compare.compare(work=tmp_path, sizing_path=tmp_path / "none.json") == 2
    assert "ERROR dynamic settling" in capsys.readouterr().out
