"""Dynamic model: relations against hand calculations and node integration"""

import math

import numpy as np
import pytest

from temper.dynamic import optimum, poles, response, settling
from temper.dynamic.response import DynamicError

# fbdac4 output: R_vg 3.98 kohm, C_vg 2.5 pF, DAC output 0.1 pF
R_VG_OHM = 3.98e3
C_VG_F = 2.5e-12
C_DAC_OUT_F = 0.1e-12
V_OI_V = 0.796e-3
PO_RAD_PER_S = 9.664e7
EVENTS = [0.01] * 30 + [0.01 / 15] * 2


def rk4(derivative, start, end_s, steps):
    """States at every step of a fixed-step fourth-order Runge-Kutta run from t = 0."""
    step = end_s / steps
    state = np.array(start, dtype=float)
    states = [state.copy()]
    for _ in range(steps):
        k1 = derivative(state)
        k2 = derivative(state + step / 2 * k1)
        k3 = derivative(state + step / 2 * k2)
        k4 = derivative(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        states.append(state.copy())
    return np.linspace(0.0, end_s, steps + 1), np.array(states)


def test_poles_eq28_by_hand():
    # P_o = 1/(3980 * 2.6e-12) = 1/1.0348e-8 = 9.66370e7 rad/s
    assert poles.output_pole_rad_per_s(R_VG_OHM, C_VG_F, C_DAC_OUT_F) == pytest.approx(9.66370e7, rel=1e-5)
    # P_X = 2.5e-6/75e-15 = 3.33333e7 rad/s, P_Y = 4e-6/60e-15 = 6.66667e7 rad/s
    assert poles.switch_pole_rad_per_s(2.5e-6, 75e-15) == pytest.approx(3.33333e7, rel=1e-5)
    assert poles.cascode_pole_rad_per_s(4e-6, 60e-15) == pytest.approx(6.66667e7, rel=1e-5)
    # gamma_X = -5.04e-3 * 75e-15/(0.796e-3 * 2.6e-12) = -3.78e-16/2.0696e-15 = -0.182644
    assert poles.gamma_x(-5.04e-3, 75e-15, V_OI_V, 2.6e-12) == pytest.approx(-0.182644, rel=1e-5)
    # gamma_Y = 1e-3 * 100e-15/(0.796e-3 * 2.6e-12) = 1e-16/2.0696e-15 = 0.0483185
    assert poles.gamma_y(1e-3, 100e-15, V_OI_V, 2.6e-12) == pytest.approx(0.0483185, rel=1e-5)


@pytest.mark.parametrize("call", [
    lambda: poles.output_pole_rad_per_s(0.0, C_VG_F, C_DAC_OUT_F),
    lambda: poles.output_pole_rad_per_s(-R_VG_OHM, C_VG_F, C_DAC_OUT_F),
    lambda: poles.output_pole_rad_per_s(R_VG_OHM, -C_VG_F, C_DAC_OUT_F),
    lambda: poles.output_pole_rad_per_s(R_VG_OHM, C_VG_F, 0.0),
    lambda: poles.output_pole_rad_per_s(math.nan, C_VG_F, C_DAC_OUT_F),
    lambda: poles.switch_pole_rad_per_s(0.0, 75e-15),
    lambda: poles.switch_pole_rad_per_s(-2.5e-6, 75e-15),
    lambda: poles.switch_pole_rad_per_s(2.5e-6, 0.0),
    lambda: poles.cascode_pole_rad_per_s(4e-6, -60e-15),
    lambda: poles.cascode_pole_rad_per_s(math.inf, 60e-15),
    lambda: poles.gamma_x(1e-3, 75e-15, 0.0, 2.6e-12),
    lambda: poles.gamma_x(math.nan, 75e-15, V_OI_V, 2.6e-12),
    lambda: poles.gamma_x(1e-3, 0.0, V_OI_V, 2.6e-12),
    lambda: poles.gamma_y(1e-3, 60e-15, V_OI_V, None),
    lambda: poles.gamma_y("1 mV", 60e-15, V_OI_V, 2.6e-12),
])
def test_poles_refuse_bad_inputs(call):
    with pytest.raises(DynamicError):
        call()


def test_simple_eq27_by_hand():
    # p = 0.5, gamma = -0.2, tau = 1: B = -0.2 * 0.5/(-0.5) = 0.2,
    # v = 1.2 e^-1 - 0.2 e^-0.5 = 0.441455 - 0.121306 = 0.320149
    assert response.simple_normalised(1.0, 0.5, -0.2) == pytest.approx(0.320149, abs=1e-6)
    # Same point in seconds: t = 1/P_o, P_X = P_o/2
    assert response.simple(1 / PO_RAD_PER_S, PO_RAD_PER_S, PO_RAD_PER_S / 2, -0.2) == pytest.approx(0.320149, abs=1e-6)
    # Start of phase 2: v(0) = v_oi
    assert response.simple_normalised(0.0, 3.0, -1.5) == pytest.approx(1.0, abs=1e-15)


def test_simple_takes_arrays():
    tau = np.array([0.0, 1.0, 2.0])
    values = response.simple_normalised(tau, 0.5, -0.2)
    assert values.shape == (3,)
    assert values[1] == pytest.approx(0.320149, abs=1e-6)


@pytest.mark.parametrize("gm_s, c_x_f, v_xi_v", [
    (2.5e-6, 75e-15, -5.04e-3),     # p 0.345, overshoot
    (3e-6, 50e-15, 12e-3),          # p 0.62, slow start
    (50e-6, 40e-15, -60e-3),        # p 12.9, overshoot
    (10.05e-6, 104e-15, -20e-3),    # p 1.0000, the limit
])
def test_simple_matches_two_node_rk4(gm_s, c_x_f, v_xi_v):
    c_o_f = poles.output_capacitance_f(C_VG_F, C_DAC_OUT_F)
    po = poles.output_pole_rad_per_s(R_VG_OHM, C_VG_F, C_DAC_OUT_F)
    px = poles.switch_pole_rad_per_s(gm_s, c_x_f)
    gamma = poles.gamma_x(v_xi_v, c_x_f, V_OI_V, c_o_f)

    # Integrate the node equations of X and O
    def derivative(state):
        v_x, v_o = state
        return np.array([-gm_s * v_x / c_x_f, (gm_s * v_x - v_o / R_VG_OHM) / c_o_f])

    times, states = rk4(derivative, [v_xi_v, V_OI_V], 100e-9, 20000)
    for index in (1000, 4000, 9000, 20000):
        model = response.simple(times[index], po, px, gamma)
        assert abs(states[index, 1] / V_OI_V - model) < 1e-8


@pytest.mark.parametrize("gamma", [-0.7, 0.4])
def test_simple_limit_is_continuous(gamma):
    tau = np.linspace(0.0, 12.0, 121)
    limit = np.exp(-tau) * (1 + gamma * tau)
    assert np.array_equal(response.simple_normalised(tau, 1.0, gamma), limit)
    for p in (1 - 5e-7, 1 + 5e-7, 1 - 2e-6, 1 + 2e-6, 1 - 1e-4, 1 + 1e-4):
        gap = np.max(np.abs(response.simple_normalised(tau, p, gamma) - limit))
        assert gap < 2 * abs(p - 1)


def test_cascode_term_starts_at_zero_with_zero_slope():
    for p_x, p_y in ((0.345, 0.26), (2.6, 1.04), (1.0, 0.5), (0.7, 0.7), (1.0, 1.0)):
        assert response.cascode_term_normalised(0.0, p_x, p_y, 0.5) == 0.0
        # Y reaches O through two poles, so v'(h) = gamma_Y p_X p_Y h^2/2 to first order: v''(0) = 0
        h = 1e-4
        assert response.cascode_term_normalised(h, p_x, p_y, 0.5) == pytest.approx(0.5 * p_x * p_y * h ** 2 / 2, rel=1e-3)
    assert response.cascoded_normalised(0.0, 0.345, -0.2, 0.26, 0.5) == pytest.approx(1.0, abs=1e-15)


@pytest.mark.parametrize("gamma_x, gamma_y", [(-0.3, 0.5), (0.2, -1.0)])
def test_cascoded_matches_three_node_rk4(gamma_x, gamma_y):
    gm_cas_s, c_y_f, gm_sw_s, c_x_f = 4e-6, 60e-15, 2.5e-6, 75e-15
    c_o_f = poles.output_capacitance_f(C_VG_F, C_DAC_OUT_F)
    po = poles.output_pole_rad_per_s(R_VG_OHM, C_VG_F, C_DAC_OUT_F)
    px = poles.switch_pole_rad_per_s(gm_sw_s, c_x_f)
    py = poles.cascode_pole_rad_per_s(gm_cas_s, c_y_f)
    v_xi_v = gamma_x * V_OI_V * c_o_f / c_x_f
    v_yi_v = gamma_y * V_OI_V * c_o_f / c_y_f

    # Integrate the node equations of Y, X and O
    def derivative(state):
        v_y, v_x, v_o = state
        return np.array([-gm_cas_s * v_y / c_y_f,
                         (gm_cas_s * v_y - gm_sw_s * v_x) / c_x_f,
                         (gm_sw_s * v_x - v_o / R_VG_OHM) / c_o_f])

    times, states = rk4(derivative, [v_yi_v, v_xi_v, V_OI_V], 100e-9, 20000)
    for index in (1000, 4000, 9000, 20000):
        model = response.cascoded(times[index], po, px, gamma_x, py, gamma_y)
        assert abs(states[index, 2] / V_OI_V - model) < 1e-8


@pytest.mark.parametrize("p_x, p_y", [(1.0, 0.26), (0.345, 1.0), (0.7, 0.7), (1.0, 1.0), (1 + 3e-7, 1 - 2e-7)])
def test_cascoded_limits_match_normalised_rk4(p_x, p_y):
    gamma_x, gamma_y = -0.3, 0.5

    # Integrate the charges on Y and X (over q_oi) and v_o/v_oi against tau
    def derivative(state):
        y, x, o = state
        return np.array([-p_y * y, p_y * y - p_x * x, p_x * x - o])

    # Within LIMIT_WIDTH of 1 the simple part takes the p -> 1 limit, which is off by at most
    # 0.25 |gamma_X| |p_X - 1|; at p_X = 1 + 3e-7 that is 2.3e-8
    allowance = 1e-8 + 0.25 * abs(gamma_x) * abs(p_x - 1)
    taus, states = rk4(derivative, [gamma_y, gamma_x, 1.0], 20.0, 20000)
    for index in (1000, 4000, 9000, 20000):
        model = response.cascoded_normalised(taus[index], p_x, gamma_x, p_y, gamma_y)
        assert abs(states[index, 2] - model) < allowance


@pytest.mark.parametrize("call", [
    lambda: response.simple_normalised(1.0, math.nan, -0.2),
    lambda: response.simple_normalised(1.0, 0.0, -0.2),
    lambda: response.simple_normalised(1.0, -0.5, -0.2),
    lambda: response.simple_normalised(1.0, 0.5, math.nan),
    lambda: response.simple_normalised(1.0, 0.5, None),
    lambda: response.simple_normalised(-1.0, 0.5, -0.2),
    lambda: response.simple_normalised([0.0, math.nan], 0.5, -0.2),
    lambda: response.simple(1e-9, 0.0, 1e7, -0.2),
    lambda: response.cascode_term_normalised(1.0, 0.5, math.inf, 0.1),
    lambda: response.cascoded(1e-9, PO_RAD_PER_S, 3e7, -0.2, -1e7, 0.1),
])
def test_response_refuses_bad_inputs(call):
    with pytest.raises(DynamicError):
        call()


# Hand-built waveform: samples at 0..4 with final value 0
WAVE_T = [0.0, 1.0, 2.0, 3.0, 4.0]
WAVE_Y = [1.0, 0.5, 0.03, -0.012, 0.001]


def test_sampled_settling_just_outside():
    # The sample at 3 (-0.012) is just outside 0.0119: -0.0119 is crossed at 3 + 0.0001/0.013 = 3.0076923
    assert settling.settling_time_sampled(WAVE_T, WAVE_Y, 0.0, 0.0119) == pytest.approx(3.0076923, abs=1e-7)
    # Bound 0.01: 3 + 0.002/0.013 = 3.1538462
    assert settling.settling_time_sampled(WAVE_T, WAVE_Y, 0.0, 0.01) == pytest.approx(3.1538462, abs=1e-7)


def test_sampled_settling_just_inside():
    # The sample at 3 is just inside 0.0121, so the last exit is 2 + (0.03 - 0.0121)/0.042 = 2.4261905
    assert settling.settling_time_sampled(WAVE_T, WAVE_Y, 0.0, 0.0121) == pytest.approx(2.4261905, abs=1e-7)


def test_sampled_settling_from_first_sample_and_final_value():
    shifted = [t + 5e-9 for t in WAVE_T]
    raised = [y + 2.0 for y in WAVE_Y]
    assert settling.settling_time_sampled(shifted, raised, 2.0, 0.01) == pytest.approx(3.1538462, abs=1e-7)
    assert settling.settling_time_sampled(WAVE_T, [0.005, -0.002, 0.0, 0.001, 0.0], 0.0, 0.01) == 0.0


@pytest.mark.parametrize("times, values, final, bound", [
    (WAVE_T, [1.0, 0.5, 0.03, -0.012, 0.02], 0.0, 0.01),       # still outside at the end
    (WAVE_T, WAVE_Y, 0.0, 0.0),
    (WAVE_T, WAVE_Y, 0.0, -0.01),
    (WAVE_T, WAVE_Y, 0.0, math.nan),
    (WAVE_T, WAVE_Y, math.nan, 0.01),
    (WAVE_T, [1.0, 0.5, math.nan, -0.012, 0.001], 0.0, 0.01),
    ([0.0, 1.0, 1.0, 3.0, 4.0], WAVE_Y, 0.0, 0.01),            # times not rising
    (WAVE_T[:4], WAVE_Y, 0.0, 0.01),                           # lengths differ
    ([0.0], [0.0], 0.0, 0.01),
    (WAVE_T, WAVE_Y, None, 0.01),
])
def test_sampled_settling_refuses_bad_waveforms(times, values, final, bound):
    with pytest.raises(DynamicError):
        settling.settling_time_sampled(times, values, final, bound)


def test_settling_at_gamma_zero_is_ln_one_over_m():
    # gamma 0 leaves e^-tau: tau_s = ln(1/M), ln 100 = 4.60517, ln 1500 = 7.31322
    for p in (0.3, 2.0, 6.0):
        assert settling.settling_simple(p, 0.0, 0.01) == pytest.approx(4.60517, abs=1e-5)
        assert settling.settling_simple(p, 0.0, 0.01 / 15) == pytest.approx(7.31322, abs=1e-5)
    # 4.60517/9.664e7 = 47.653 ns
    assert settling.settling_simple(0.3, 0.0, 0.01) / PO_RAD_PER_S == pytest.approx(47.653e-9, rel=1e-4)


def test_settling_finder_edges():
    # Still outside at the end of the span: refused, never the span
    with pytest.raises(DynamicError):
        settling.settling_time(lambda t: np.exp(-t), 0.01, 4.0)
    # Never outside: 0
    assert settling.settling_time(lambda t: 0.005 * np.exp(-t), 0.01, 4.0) == 0.0
    # Inside at t = 0, out later: e^-t - e^-2t peaks at 0.25 (t = ln 2) and falls to 0.01 near t = 4.5951
    late = settling.settling_time(lambda t: np.exp(-t) - np.exp(-2 * t), 0.01, 30.0)
    assert math.exp(-late) - math.exp(-2 * late) == pytest.approx(0.01, abs=1e-12)
    assert late > math.log(2)


def test_settling_counts_an_overshoot_narrower_than_the_grid():
    # Just past the optimum the overshoot leaves the band over far less than one grid step
    p, bound = 0.3, 0.01
    gamma = optimum.optimum_gamma(p, bound)
    assert optimum.extremum(p, gamma - 1e-7)[1] < -bound
    assert settling.settling_simple(p, gamma - 1e-7, bound) > settling.settling_simple(p, gamma, bound) + 2.0


def test_settling_refuses_bad_bounds():
    for bound in (math.nan, -0.01, 0.0, 1.0, 1.5, None, "1%"):
        with pytest.raises(DynamicError):
            settling.settling_simple(0.3, -0.1, bound)
    with pytest.raises(DynamicError):
        settling.settling_simple(math.nan, -0.1, 0.01)


@pytest.mark.parametrize("p, gamma, minimum", [
    (0.3, -0.5, -0.042574),
    (0.6, -0.2, -0.006183),
    (2.6, -1.2, -0.205266),
    (5.0, -2.0, -0.706279),
    (1.0, -0.5, -0.5 * math.exp(-3.0)),     # limit: gamma e^-(1 - 1/gamma) = -0.5 e^-3
])
def test_extremum_eq29_matches_a_dense_grid(p, gamma, minimum):
    tau_star, value = optimum.extremum(p, gamma)
    tau = np.linspace(0.0, 40.0, 400001)
    values = response.simple_normalised(tau, p, gamma)
    assert value == pytest.approx(minimum, abs=1e-6)
    assert value == pytest.approx(response.simple_normalised(tau_star, p, gamma), abs=1e-12)
    # The grid (step 1e-4) can only sit above the true minimum, by a few 1e-9 at p = 5
    assert value - 1e-12 <= values.min() <= value + 1e-8
    assert tau_star == pytest.approx(tau[values.argmin()], abs=1e-4)


# At p = 1 an overshoot of gamma -1e-3 peaks at tau = 1001, below the smallest double
@pytest.mark.parametrize("p, step", [(0.3, 1e-3), (1.0, 2e-2), (2.0, 1e-3), (2.6, 1e-3), (6.0, 1e-3)])
def test_boundary_eq30_both_sides(p, step):
    boundary = optimum.overshoot_boundary(p)
    tau = np.linspace(0.0, 300.0, 300001)

    # Just beyond: the output crosses its final value
    assert optimum.overshoots(p, boundary - step)
    tau_star, value = optimum.extremum(p, boundary - step)
    assert value < 0
    assert response.simple_normalised(tau_star, p, boundary - step) < 0

    # Just short: no crossing, and no extremum to report
    assert not optimum.overshoots(p, boundary + step)
    assert response.simple_normalised(tau, p, boundary + step).min() >= 0
    with pytest.raises(DynamicError):
        optimum.extremum(p, boundary + step)


def test_boundary_eq30_as_printed_would_admit_no_overshoot():
    # Printed: gamma < P_X/O - 1 = 1.6 at p = 2.6, yet gamma 0.5 keeps (27) positive
    assert not optimum.overshoots(2.6, 0.5)
    assert response.simple_normalised(np.linspace(0.0, 40.0, 4001), 2.6, 0.5).min() > 0
    assert optimum.overshoot_boundary(2.6) == pytest.approx(1 / 2.6 - 1)


@pytest.mark.parametrize("p", [0.3, 2.0, 6.0])
@pytest.mark.parametrize("bound", [0.01, 0.01 / 15])
def test_optimum_matches_brute_scan_both_directions(p, bound):
    step = 2e-3
    gamma = optimum.optimum_gamma(p, bound)
    boundary = optimum.overshoot_boundary(p)
    assert gamma < boundary
    assert optimum.extremum(p, gamma)[1] == pytest.approx(-bound, rel=1e-9)

    # Scan from 0 downwards and from below upwards
    low = boundary - 0.4
    down = optimum.brute_optimum(p, bound, low, 0.0, step, descending=True)
    up = optimum.brute_optimum(p, bound, low, 0.0, step)
    assert down == up
    assert gamma <= down[0] < gamma + step
    assert settling.settling_simple(p, gamma, bound) <= down[1] + 1e-9


def test_brute_scan_refuses_bad_grids():
    for low, high, step in ((0.0, -1.0, 1e-3), (-1.0, 0.0, 0.0), (-1.0, 0.0, -1e-3), (math.nan, 0.0, 1e-3)):
        with pytest.raises(DynamicError):
            optimum.brute_optimum(0.3, 0.01, low, high, step)


def test_optimum_refuses_bad_bounds():
    for bound in (math.nan, -0.01, 0.0, 1.0):
        with pytest.raises(DynamicError):
            optimum.optimum_gamma(0.3, bound)


def test_best_common_gamma_is_the_tightest_optimum():
    for p in (0.3, 2.0, 6.0):
        gamma, worst = optimum.best_common_gamma(p, EVENTS)
        assert gamma == optimum.optimum_gamma(p, 0.01 / 15)
        assert worst == settling.settling_simple(p, gamma, 0.01 / 15)
        # Same answer with the bounds in the other order, and in seconds
        assert optimum.best_common_gamma(p, EVENTS[::-1]) == (gamma, worst)
        assert optimum.best_common_gamma(p, EVENTS, PO_RAD_PER_S)[1] == pytest.approx(worst / PO_RAD_PER_S)


def test_best_common_gamma_beats_a_scan_of_the_worst():
    p = 0.3
    gamma, worst = optimum.best_common_gamma(p, [0.01, 0.01 / 15])
    scan = [(optimum.worst_settling(p, g, [0.01 / 15, 0.01]), g) for g in np.arange(-0.3, 0.0005, 1e-3)]
    least, at = min(scan)
    assert worst <= least + 1e-9
    assert gamma <= at < gamma + 1e-3


def test_best_common_gamma_refuses_bad_bounds():
    for bounds in ([], [0.01, math.nan], [0.01, -0.01], [0.01, 1.0], 0.01, "0.01", None):
        with pytest.raises(DynamicError):
            optimum.best_common_gamma(0.3, bounds)
