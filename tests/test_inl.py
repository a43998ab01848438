"""INL yield bound tests"""

import math

import pytest

from temper.static import inl


# Check (3) against its arithmetic

def test_coverage_of_99_percent_matches_table():
    # inv_norm(0.5 + 0.99/2) = inv_norm(0.995) = 2.5758
    assert inl.coverage(0.99) == pytest.approx(2.5758, abs=1e-4)


def test_sigma_bound_matches_hand_calculation():
    # INL 0.5 LSB, Y 0.99, N 4: inv_norm(0.995) = 2.5758, sqrt(2^3) = sqrt(8) = 2.8284,
    # 2.5758 * 2.8284 = 7.2855, so sigma_I/I = 0.5 / 7.2855 = 0.06863
    assert inl.sigma_bound(0.5, 0.99, 4) == pytest.approx(0.06863, abs=1e-5)


def test_sigma_bound_scales_with_inl():
    assert inl.sigma_bound(1.0, 0.9, 4) == pytest.approx(2 * inl.sigma_bound(0.5, 0.9, 4), rel=1e-12)


def test_mid_code_units_of_four_bits():
    assert inl.mid_code_units(4) == 8


def test_endpoint_variance_factor_of_four_bits():
    # k (n - k) / n with k = 8, n = 15
    assert inl.endpoint_variance_factor(4) == pytest.approx(8 * 7 / 15, rel=1e-12)


def test_sigma_bound_endpoint_matches_hand_calculation():
    # sqrt(56/15) = 1.9322, 2.5758 * 1.9322 = 4.9770, 0.5 / 4.9770 = 0.10046
    assert inl.sigma_bound_endpoint(0.5, 0.99, 4) == pytest.approx(0.10046, abs=1e-5)


@pytest.mark.parametrize("endpoint", [False, True], ids=["mid_code", "endpoint"])
def test_inl_at_yield_inverts_the_bound(endpoint):
    bound = inl.sigma_bound_endpoint if endpoint else inl.sigma_bound
    sigma_rel = bound(0.5, 0.99, 4)
    assert inl.inl_at_yield(sigma_rel, 0.99, 4, endpoint=endpoint) == pytest.approx(0.5, rel=1e-12)


# Ranges

@pytest.mark.parametrize("yield_fraction", [0, 1, 0.0, 1.0, -0.1, 1.1, math.nan, "0.9"])
def test_yield_out_of_range_raises(yield_fraction):
    with pytest.raises(inl.InlError, match="yield"):
        inl.sigma_bound(0.5, yield_fraction, 4)


@pytest.mark.parametrize("inl_lsb", [-0.5, 0, 0.0, math.nan, math.inf, None])
def test_inl_not_positive_raises(inl_lsb):
    with pytest.raises(inl.InlError, match="INL bound"):
        inl.sigma_bound(inl_lsb, 0.99, 4)


@pytest.mark.parametrize("bits", [0, -1, True, False, 4.0, "4"])
def test_bits_not_whole_raises(bits):
    with pytest.raises(inl.InlError, match="bits"):
        inl.sigma_bound(0.5, 0.99, bits)


def test_one_bit_is_accepted():
    assert inl.sigma_bound(0.5, 0.99, 1) == pytest.approx(0.5 / inl.coverage(0.99), rel=1e-12)


@pytest.mark.parametrize("endpoint", [False, True], ids=["mid_code", "endpoint"])
def test_sigma_bound_endpoint_checks_its_inputs(endpoint):
    bound = inl.sigma_bound_endpoint if endpoint else inl.sigma_bound
    with pytest.raises(inl.InlError):
        bound(0.5, 1.0, 4)


@pytest.mark.parametrize("sigma_rel", [-1e-3, math.nan, math.inf])
def test_inl_at_yield_bad_sigma_raises(sigma_rel):
    with pytest.raises(inl.InlError, match="sigma"):
        inl.inl_at_yield(sigma_rel, 0.99, 4)


def test_inl_at_yield_bad_yield_raises():
    with pytest.raises(inl.InlError, match="yield"):
        inl.inl_at_yield(0.01, 0, 4)
