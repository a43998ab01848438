"""Correlated bounds of a switch: closed forms, integration against Monte Carlo and bad inputs"""

import dataclasses
import math
from pathlib import Path
from statistics import NormalDist

import numpy as np
import pytest

from temper.static import case, windows
from temper.static.device import ModelError

CASES = Path(__file__).resolve().parent / "cases"
DRAWS = 200_000
PHI = NormalDist().cdf


def binomial_tolerance(probability, draws=DRAWS):
    # Four binomial sigmas of a Monte Carlo estimate
    return 4 * math.sqrt(probability * (1 - probability) / draws)


def both_hold_by_monte_carlo(half_upper, half_lower, sigma_upper, sigma_lower, rho, seed):
    generator = np.random.default_rng(seed)
    first, second = generator.standard_normal((2, DRAWS))
    upper = half_upper + sigma_upper * first
    lower = half_lower + sigma_lower * (rho * first + math.sqrt(1 - rho ** 2) * second)
    return float(np.mean((upper > 0) & (lower > 0)))


def test_no_correlation_gives_the_product():
    # Phi(0.8) Phi(0.6) = 0.788145 * 0.725747 = 0.571993
    found = windows.both_bounds_hold(0.004, 0.003, 0.005, 0.005, 0.0)
    assert found == pytest.approx(PHI(0.8) * PHI(0.6), rel=1e-12)
    assert found == pytest.approx(0.571993, abs=1e-6)


def test_full_anticorrelation_gives_the_sum_less_one():
    # Phi(0.8) + Phi(0.6) - 1 = 0.513891
    found = windows.both_bounds_hold(0.004, 0.003, 0.005, 0.005, -1.0)
    assert found == pytest.approx(PHI(0.8) + PHI(0.6) - 1, rel=1e-12)
    assert found == pytest.approx(0.513891, abs=1e-6)


def test_integration_meets_both_closed_forms_at_the_ends():
    assert windows.both_bounds_hold(0.004, 0.003, 0.005, 0.005, -1 + 1e-9) == pytest.approx(PHI(0.8) + PHI(0.6) - 1,
                                                                                             abs=1e-7)
    assert windows.both_bounds_hold(0.004, 0.003, 0.005, 0.005, 1e-9) == pytest.approx(PHI(0.8) * PHI(0.6), abs=1e-8)


def test_closed_form_at_the_midpoint_of_a_closed_window():
    # Phi_2(0, 0; rho) = 1/4 + asin(rho) / (2 pi), 1/6 at rho = -0.5
    assert windows.both_bounds_hold(0.0, 0.0, 0.005, 0.004, -0.5) == pytest.approx(1 / 6, rel=1e-10)


def test_full_anticorrelation_never_goes_below_zero():
    assert windows.both_bounds_hold(-0.004, -0.003, 0.005, 0.005, -1.0) == 0.0


def test_half_correlation_against_a_monte_carlo():
    # Integration gives 0.537 for a = 0.858, b = 0.577; 200 000 draws hold it within four sigmas
    found = windows.both_bounds_hold(0.004, 0.003, 0.00466, 0.0052, -0.5)
    drawn = both_hold_by_monte_carlo(0.004, 0.003, 0.00466, 0.0052, -0.5, seed=2024)
    assert abs(found - drawn) < binomial_tolerance(found)
    assert PHI(0.004 / 0.00466) + PHI(0.003 / 0.0052) - 1 < found < PHI(0.004 / 0.00466) * PHI(0.003 / 0.0052)


@pytest.mark.parametrize("sigmas", [(0.003, 0.006), (0.006, 0.003)])
def test_unequal_sigmas_in_both_orders(sigmas):
    sigma_upper, sigma_lower = sigmas
    found = windows.both_bounds_hold(0.004, 0.002, sigma_upper, sigma_lower, -0.8)
    swapped = windows.both_bounds_hold(0.002, 0.004, sigma_lower, sigma_upper, -0.8)
    drawn = both_hold_by_monte_carlo(0.004, 0.002, sigma_upper, sigma_lower, -0.8, seed=2025)
    assert found == pytest.approx(swapped, rel=1e-12)
    assert abs(found - drawn) < binomial_tolerance(found)
    rho = windows.correlation_of_bounds(1e-5, sigma_upper, sigma_lower)
    assert rho == pytest.approx(-1e-5 / 18e-6)
    assert rho == windows.correlation_of_bounds(1e-5, sigma_lower, sigma_upper)


def test_unequal_sigmas_give_unequal_yields():
    narrow_first = windows.both_bounds_hold(0.004, 0.004, 0.003, 0.006, -0.9)
    wide_first = windows.both_bounds_hold(0.004, 0.004, 0.006, 0.003, -0.9)
    assert narrow_first == pytest.approx(wide_first, rel=1e-12)
    assert narrow_first < windows.both_bounds_hold(0.004, 0.004, 0.003, 0.003, -0.9)


def test_cell_of_two_switches_against_a_monte_carlo_of_its_terms():
    # Each switch: its V_T (4.66 mV) moves both edges, and the lower edge has 2 mV of its own
    # terms. Two switches with independent terms, both bounds of both must hold.
    half, threshold, own = 0.004, 0.00466, 0.002
    generator = np.random.default_rng(77)
    holds = np.ones(DRAWS, dtype=bool)
    for _ in range(2):
        shift, lower_only = threshold * generator.standard_normal(DRAWS), own * generator.standard_normal(DRAWS)
        holds &= (half + shift > 0) & (half - shift - lower_only > 0)
    sigma_lower = math.hypot(threshold, own)
    found = windows.window_of_switches(half, -half, threshold, sigma_lower, threshold ** 2)
    assert found["correlation"] == pytest.approx(-threshold / sigma_lower)
    assert found["yield_cell"] == pytest.approx(found["yield_switch"] ** 2)
    assert abs(found["yield_cell"] - holds.mean()) < binomial_tolerance(found["yield_cell"])


def test_the_paper_relation_is_higher_than_the_correlated_one():
    # (22) takes four independent bounds and gives 0.415, where the shared threshold gives 0.369
    paper = windows.window(0.004, -0.004, 0.00466, 0.0047, "simple")["yield_cell"]
    shared = windows.window_of_switches(0.004, -0.004, 0.00466, 0.0047, 0.00466 ** 2)["yield_cell"]
    assert paper - shared > 0.04


def test_shared_variance_of_the_case():
    # SW alone 6.6 / sqrt(2) = 4.666905 mV and VSWON 4.7 mV: 21.78 + 22.09 = 43.87 mV^2
    model = case.load(CASES / "static_simple.toml")
    assert windows.shared_variance_simple(model, 4.7e-3) == pytest.approx(43.87e-6, rel=1e-9)
    assert windows.shared_variance_simple(model, 0.0) == pytest.approx(21.78e-6, rel=1e-9)


def test_correlation_of_the_case():
    # rho = -43.87 / (6.623443 * 6.648405) = -0.996245, with the unit sigma 0.257723 % of the case
    model = dataclasses.replace(case.load(CASES / "static_simple.toml"), gamma_sqrt_v=0.0)
    upper, lower = windows.sigma_upper_v(model, 4.7e-3), windows.sigma_lower_v(model, 2.57723e-3, 4.7e-3)
    rho = windows.correlation_of_bounds(windows.shared_variance_simple(model, 4.7e-3), upper, lower)
    assert rho == pytest.approx(-0.996245, abs=2e-6)
    found = windows.window_of_switches(0.004, -0.004, upper, lower, windows.shared_variance_simple(model, 4.7e-3))
    assert found["yield_cell"] == pytest.approx(found["yield_switch"] ** 2)
    assert found["yield_cell"] < 0.5


@pytest.mark.parametrize("rho", [-1.0001, 1.0001, float("nan"), "0.5", True])
def test_correlation_out_of_range_fails(rho):
    with pytest.raises(ModelError, match="correlation"):
        windows.both_bounds_hold(0.004, 0.003, 0.005, 0.005, rho)


@pytest.mark.parametrize("sigmas", [(-0.005, 0.005), (0.005, -0.005), (0.0, 0.005), (0.005, float("nan"))])
def test_a_sigma_that_is_not_positive_fails(sigmas):
    with pytest.raises(ModelError, match="sigma"):
        windows.both_bounds_hold(0.004, 0.003, *sigmas, -0.5)
    with pytest.raises(ModelError, match="sigma"):
        windows.correlation_of_bounds(1e-5, *sigmas)


@pytest.mark.parametrize("half", [float("nan"), float("inf"), None])
def test_a_garbled_half_window_fails(half):
    with pytest.raises(ModelError, match="half-window"):
        windows.both_bounds_hold(half, 0.003, 0.005, 0.005, -0.5)


@pytest.mark.parametrize("shared", [-1e-9, float("nan"), "1e-5"])
def test_a_garbled_shared_variance_fails(shared):
    with pytest.raises(ModelError, match="shared variance"):
        windows.correlation_of_bounds(shared, 0.005, 0.005)


def test_a_shared_variance_just_past_the_sigmas_fails():
    assert windows.correlation_of_bounds(0.999999 * 0.003 * 0.006, 0.003, 0.006) > -1
    with pytest.raises(ModelError, match="exceeds"):
        windows.correlation_of_bounds(1.000001 * 0.003 * 0.006, 0.003, 0.006)
