"""Design procedure relation tests"""

import math
from statistics import NormalDist

import pytest

from temper.procedure import area, target
from temper.static import psp_window as window
from temper.static.case import Mismatch
from temper.static.device import ModelError

# Made-up kit constants, round so that every figure below can be written out
MISMATCH = Mismatch(a_vt_mv_um=6.0, a_beta_pct_um=0.5, sigma_w_nm=3.0, sigma_l_nm=4.0)


# Sigma target

def test_allowance_of_40_samples_is_the_chi_square_quantile():
    # chi2 at 0.95 with 39 degrees of freedom is 54.572
    assert target.estimate_allowance(40) == pytest.approx(math.sqrt(54.572 / 39), abs=1e-3)
    assert math.sqrt(54.572 / 39) == pytest.approx(1.1829, abs=1e-4)


def test_row_ratio_of_unit_8_against_the_other_14():
    assert target.row_ratio(15) == pytest.approx(math.sqrt(15 / 14), rel=1e-12)


@pytest.mark.parametrize("samples", [2, 1, 0, True, 40.0, "40"])
def test_allowance_refuses_a_bad_sample_count(samples):
    with pytest.raises(ValueError, match="sample count"):
        target.estimate_allowance(samples)


def test_allowance_takes_three_samples():
    assert target.estimate_allowance(3) > target.estimate_allowance(40) > 1


def _bound_of_3(inl_lsb, inl_yield, bits):
    return inl_lsb / (NormalDist().inv_cdf(0.5 + inl_yield / 2) * math.sqrt(2 ** (bits - 1)))


def test_target_takes_the_row_when_it_is_tighter():
    found, parts = target.sigma_target(0.006, 15, 40, 0.5, 0.99, 4)
    row = 0.006 / math.sqrt(15 / 14) / target.estimate_allowance(40)
    assert row < _bound_of_3(0.5, 0.99, 4)
    assert found == pytest.approx(row, rel=1e-12)
    assert parts["binding"] == "sigma_i"
    assert parts["bound_rel"] == pytest.approx(_bound_of_3(0.5, 0.99, 4), rel=1e-12)


def test_target_takes_3_when_it_is_tighter():
    found, parts = target.sigma_target(0.006, 15, 40, 0.01, 0.99, 4)
    bound = _bound_of_3(0.01, 0.99, 4)
    assert bound < parts["row_rel"]
    assert found == pytest.approx(bound, rel=1e-12)
    assert parts["binding"] == "inl"


# CS area

def test_variance_of_a_unit_of_two_halves():
    # W 2 um x L 20 um as two halves of 1 um, g_m/I 10 /V (square-law V_OD 0.2 V)
    half_w_um, l_um = 1.0, 20.0
    pelgrom = (0.005 ** 2 + (10 * 0.006) ** 2) / (2 * half_w_um * l_um)     # (1) for one half
    width = (0.003 / half_w_um) ** 2
    length = (0.004 / l_um) ** 2
    assert pelgrom == pytest.approx(9.0625e-5, rel=1e-12)
    assert width + length == pytest.approx(9.04e-6, rel=1e-12)
    expected = (pelgrom + width + length) / 2
    assert expected == pytest.approx(4.98325e-5, rel=1e-12)
    assert area.variance_rel(MISMATCH, 2.0, 20.0, 10.0, 2) == pytest.approx(expected, rel=1e-9)


def _falling(w_um, l_um):
    return 0.1 / math.sqrt(w_um * l_um)


def test_area_for_finds_the_least_area():
    found = area.area_for(_falling, 0.005, 0.5)
    assert found == pytest.approx(400.0, rel=1e-6)
    assert _falling(*area.shape(found, 0.5)) <= 0.005


def test_area_for_takes_the_bracket_floor_when_it_meets_the_target():
    assert area.area_for(_falling, 0.2, 0.5, 1.0, 5000.0) == 1.0


def test_area_for_just_inside_the_bracket():
    reachable = _falling(*area.shape(5000.0, 0.5))
    found = area.area_for(_falling, reachable * (1 + 1e-9), 0.5, 1.0, 5000.0)
    assert found == pytest.approx(5000.0, rel=1e-6) and found <= 5000.0


def test_area_for_just_past_the_bracket():
    reachable = _falling(*area.shape(5000.0, 0.5))
    with pytest.raises(ModelError, match="no area up to 5000 um2 reaches sigma"):
        area.area_for(_falling, reachable * (1 - 1e-9), 0.5, 1.0, 5000.0)


@pytest.mark.parametrize("asked, drawn", [
    ((1.571, 21.191), (1.58, 21.195)),
    ((1.57, 21.19), (1.57, 21.19)),
    ((1.5601, 21.1901), (1.57, 21.195)),
    ((1.5799, 10.0), (1.58, 10.0)),
])
def test_on_grid_rounds_each_half_up(asked, drawn):
    w_um, l_um = area.on_grid(*asked, 2)
    assert (w_um, l_um) == pytest.approx(drawn, abs=1e-9)
    assert w_um / 2 >= asked[0] / 2 - 1e-9 and l_um >= asked[1] - 1e-9
    assert w_um / 2 / 0.005 == pytest.approx(round(w_um / 2 / 0.005), abs=1e-6)


# Window of the simple cell

def linear_switch(vsb_v):
    """Made-up switch: |V_GS| rises 0.3 V per V of source-to-bulk voltage, vdss stays 0.1 V."""
    return {"vgs_v": 0.7 + 0.3 * vsb_v, "vdss_v": 0.1}


def test_edges_of_a_linear_switch():
    # X sits x below VDD 3.0 V. The CS has |V_DS| = x and the switch 3.0 - 2.3 - x, whose source sits
    # x below its bulk, so the switch gate is 3.0 - x - (0.7 + 0.3 x) = 2.3 - 1.3 x.
    found = window.edges(linear_switch, {"vdss_v": 0.3}, 3.0, 2.3, 0.05)

    # Switch edge: 0.7 - x = 0.1 + 0.05
    assert found["x_low_primed_v"] == pytest.approx(0.55, abs=1e-9)
    assert found["vswon_low_v"] == pytest.approx(2.3 - 1.3 * 0.55, abs=1e-9)
    # CS edge: x = 0.3 + 0.05
    assert found["x_high_primed_v"] == pytest.approx(0.35, abs=1e-9)
    assert found["vswon_high_v"] == pytest.approx(2.3 - 1.3 * 0.35, abs=1e-9)
    # Equal margins: x - 0.3 = 0.7 - x - 0.1
    assert found["x_equal_primed_v"] == pytest.approx(0.45, abs=1e-9)
    assert found["vswon_equal_v"] == pytest.approx(1.715, abs=1e-9)
    assert found["margin_equal_v"] == pytest.approx(0.15, abs=1e-9)
    assert found["vswon_low_v"] == pytest.approx(1.585, abs=1e-9)
    assert found["vswon_high_v"] == pytest.approx(1.845, abs=1e-9)


def test_switch_edge_just_inside_the_headroom():
    # 3.0 - vout - x = 0.1 + 0.05 has its root x = 0 at vout 2.85 V
    found = window.edges(linear_switch, {"vdss_v": 0.3}, 3.0, 2.85 - 1e-3, 0.05)
    assert found["x_low_primed_v"] == pytest.approx(1e-3, abs=1e-9)


def test_switch_edge_just_past_the_headroom():
    with pytest.raises(ModelError, match="no node X"):
        window.edges(linear_switch, {"vdss_v": 0.3}, 3.0, 2.85 + 1e-6, 0.05)


def test_sigmas_of_17_and_18():
    sw_size, cs_size = (1.0, 0.5), (2.0, 20.0)
    sigma_unit_rel, generator_v = 0.005, 0.003
    on = {"gm_over_i_per_v": 12.5}

    # One device's spread is the pair constant over sqrt(2 W L); the CS against the master is a pair
    vt_sw = 0.006 / math.sqrt(2 * 1.0 * 0.5)
    vt_cs_pair = 0.006 / math.sqrt(2.0 * 20.0)
    beta_sw = 0.005 / math.sqrt(2 * 1.0 * 0.5)
    upper = math.sqrt(vt_sw ** 2 + generator_v ** 2)                                                # (17)
    lower = math.sqrt(vt_cs_pair ** 2 + vt_sw ** 2 + (1 / 12.5) ** 2 * (sigma_unit_rel ** 2 + beta_sw ** 2)
                      + generator_v ** 2)                                                           # (18)
    assert upper == pytest.approx(math.sqrt(4.5e-5), rel=1e-12)
    assert lower == pytest.approx(math.sqrt(9e-7 + 3.6e-5 + 3.2e-7 + 9e-6), rel=1e-12)

    found = window.sigmas(MISMATCH, sw_size, cs_size, sigma_unit_rel, on, generator_v)
    assert found == pytest.approx((upper, lower), rel=1e-12)


EDGE = {"vswon_low_v": 1.585, "vswon_high_v": 1.845, "vswon_equal_v": 1.715}


@pytest.mark.parametrize("upper_v, lower_v, side", [(0.01, 0.015, "high"), (0.015, 0.01, "low")])
def test_spare_takes_the_narrower_side(upper_v, lower_v, side):
    # With S 2 the narrower side keeps 0.1 V, the other 0.11 V
    found, low, high = window.spare(EDGE, upper_v, lower_v, 2.0, 0.0)
    assert low == pytest.approx(1.585 + 2 * upper_v, abs=1e-12)
    assert high == pytest.approx(1.845 - 2 * lower_v, abs=1e-12)
    assert found == pytest.approx(0.1, abs=1e-12)
    sides = {"low": 1.715 - low, "high": high - 1.715}
    assert sides[side] == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("upper_v, lower_v", [(0.01, 0.015), (0.015, 0.01)])
def test_spare_just_open_and_just_closed(upper_v, lower_v):
    assert window.spare(EDGE, upper_v, lower_v, 2.0, 0.1 - 1e-6)[0] == pytest.approx(1e-6, abs=1e-10)
    assert window.spare(EDGE, upper_v, lower_v, 2.0, 0.1 + 1e-6)[0] == pytest.approx(-1e-6, abs=1e-10)
