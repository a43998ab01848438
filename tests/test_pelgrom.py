"""Pelgrom fit tests on synthetic pairs"""

import copy
import math

import numpy as np
import pytest

from temper.characterise import pelgrom

# Pair constants the synthetic devices are drawn from
KNOWN = {"a_vt_mv_um": 6.4, "a_beta_pct_um": 0.57, "sigma_w_nm": 3.0, "sigma_l_nm": 3.0}
GRID = [(w_um, l_um) for w_um in (0.5, 1.0, 2.0, 5.0) for l_um in (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 30.0)]
OVERDRIVES_V = (0.2, 0.35, 0.6, 1.0)
DIODE_OVERDRIVE_V = 0.45
PAIRS = 200


def draw(rng, w_um, l_um, count):
    """Threshold shift V, gain factor, width and length um of count square-law devices."""
    area = w_um * l_um
    shift = rng.normal(0, KNOWN["a_vt_mv_um"] / 1e3 / math.sqrt(2 * area), count)
    gain = 1 + rng.normal(0, KNOWN["a_beta_pct_um"] / 1e2 / math.sqrt(2 * area), count)
    width = w_um + rng.normal(0, KNOWN["sigma_w_nm"] / 1e3, count)
    length = l_um + rng.normal(0, KNOWN["sigma_l_nm"] / 1e3, count)
    return shift, gain, width, length


def observation(rng, w_um, l_um, pairs=PAIRS):
    """Observation of one geometry in the form mismatch.reduce gives."""
    shift, gain, width, length = draw(rng, w_um, l_um, 2 * pairs)
    currents = np.array([gain * width / length * (overdrive - shift) ** 2 for overdrive in OVERDRIVES_V])
    statistics = pelgrom.pair_statistics(currents[:, 0::2], currents[:, 1::2])
    biases = [{"vgs_v": 0.7 + overdrive, "gm_over_id_per_v": 2 / overdrive, "var_rel": variance}
              for overdrive, variance in zip(OVERDRIVES_V, statistics["var_rel"])]

    # Diodes at the current of the nominal device at the diode overdrive
    shift, gain, width, length = draw(rng, w_um, l_um, 2 * pairs)
    current = w_um / l_um * DIODE_OVERDRIVE_V ** 2
    vgs = shift + np.sqrt(current / (gain * width / length))
    variance = float(np.var(vgs[0::2] - vgs[1::2], ddof=1))
    return {"device": "sg13_hv_pmos", "w_um": w_um, "l_um": l_um, "pairs": pairs, "biases": biases,
            "cov_rel": statistics["cov_rel"],
            "vgs": {"pairs": pairs, "gm_over_id_per_v": 2 / DIODE_OVERDRIVE_V, "var_dvgs_v2": variance}}


@pytest.fixture(scope="module")
def observations():
    rng = np.random.default_rng(20)
    return [observation(rng, w_um, l_um) for w_um, l_um in GRID]


@pytest.fixture(scope="module")
def constants(observations):
    return pelgrom.fit(observations)


def scaled(constants, factor):
    """Constants with A_VT times factor."""
    changed = copy.deepcopy(constants)
    for bound in ("value", "low", "high"):
        changed["a_vt_mv_um"][bound] *= factor
    return changed


def test_pair_statistics():
    first = [[1.0, 2.0, 3.0, 4.0]]
    second = [[1.1, 1.9, 3.3, 4.0]]
    relative = (np.array(first) - second) / ((np.array(first) + second) / 2)
    statistics = pelgrom.pair_statistics(first, second)
    assert statistics["var_rel"] == pytest.approx([np.var(relative, ddof=1)])
    assert np.array(statistics["cov_rel"]).shape == (1, 1)
    assert statistics["cov_rel"][0] == pytest.approx([np.var(relative, ddof=1)])


@pytest.mark.parametrize("key", list(KNOWN))
def test_fit_recovers_constant(constants, key):
    found = constants[key]
    print(f"{key}: known {KNOWN[key]}, fitted {found['value']:.3f} [{found['low']:.3f}, {found['high']:.3f}]")
    assert found["low"] <= KNOWN[key] <= found["high"]


def test_per_width_a_vt(observations):
    for entry in pelgrom.fit_per_width(observations):
        found = entry["a_vt_mv_um"]
        print(f"W {entry['w_um']}: A_VT {found['value']:.3f} [{found['low']:.3f}, {found['high']:.3f}] mV um")
        assert found["low"] <= KNOWN["a_vt_mv_um"] <= found["high"]


def test_avt_check_passes(constants, observations):
    check = pelgrom.avt_check(constants, observations)
    print(f"A_VT from dVGS {check['a_vt_check_mv_um']:.3f} mV um, ratio {check['ratio']:.3f}")
    assert check["passed"]


def test_avt_check_refuses_area_doubled(observations):
    doubled = copy.deepcopy(observations)
    for entry in doubled:
        for bias in entry["biases"]:
            bias["var_rel"] *= 2
        entry["cov_rel"] = (2 * np.array(entry["cov_rel"])).tolist()
    wrong = pelgrom.fit(doubled)
    check = pelgrom.avt_check(wrong, observations)
    print(f"A_VT of the 2 W L fit {wrong['a_vt_mv_um']['value']:.3f} mV um, ratio {check['ratio']:.3f}")
    assert not check["passed"]


@pytest.mark.parametrize("factor, passed", [(1.0, True), (math.sqrt(2), False), (1 / math.sqrt(2), False)],
                         ids=["right", "sqrt2_large", "sqrt2_small"])
def test_avt_check_factor(constants, observations, factor, passed):
    assert pelgrom.avt_check(scaled(constants, factor), observations)["passed"] is passed


def test_avt_check_tolerance_must_catch_sqrt2(constants, observations):
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.avt_check(constants, observations, tolerance=0.3)


def test_single_and_unit_sigma():
    constants = {key: {"value": value, "low": value, "high": value} for key, value in KNOWN.items()}
    w_um, l_um, gain = 3.0, 30.0, 6.83
    pair = ((KNOWN["a_beta_pct_um"] / 1e2) ** 2 + (KNOWN["a_vt_mv_um"] / 1e3 * gain) ** 2) / (w_um * l_um)
    pair += 2 * (KNOWN["sigma_w_nm"] / 1e3 / w_um) ** 2 + 2 * (KNOWN["sigma_l_nm"] / 1e3 / l_um) ** 2
    single = pelgrom.sigma_single_rel(constants, w_um, l_um, gain)
    unit = pelgrom.sigma_unit_rel(constants, w_um, l_um, gain)
    assert single["value"] == pytest.approx(math.sqrt(pair / 2))
    assert unit["value"] == pytest.approx(math.sqrt(pair / 2) / math.sqrt(2))


def test_chi_square_quantiles():
    assert pelgrom.chi_square_quantile(0.005, 19) == pytest.approx(6.844, abs=1e-3)
    assert pelgrom.chi_square_quantile(0.995, 19) == pytest.approx(38.582, abs=1e-3)
    assert pelgrom.chi_square_quantile(0.5, 2) == pytest.approx(2 * math.log(2))


def test_rerun_passes_fresh_seed(constants):
    fresh = observation(np.random.default_rng(30), 2.0, 10.0)
    result = pelgrom.rerun_check(constants, fresh)
    for bias in result["biases"]:
        print(f"gm/I {bias['gm_over_id_per_v']:.2f}: {bias['var_rel']:.3g} in "
              f"[{bias['low_var_rel']:.3g}, {bias['high_var_rel']:.3g}]")
    assert result["passed"]


def test_rerun_refuses_doubled_variance(constants):
    fresh = observation(np.random.default_rng(30), 2.0, 10.0)
    for bias in fresh["biases"]:
        bias["var_rel"] *= 2
    fresh["cov_rel"] = (2 * np.array(fresh["cov_rel"])).tolist()
    assert not pelgrom.rerun_check(constants, fresh)["passed"]


def garble(observations, how):
    garbled = copy.deepcopy(observations)
    if how == "empty":
        return []
    if how == "negative":
        garbled[3]["biases"][1]["var_rel"] = -1e-4
    if how == "nan":
        garbled[5]["biases"][0]["gm_over_id_per_v"] = float("nan")
    if how == "lengths":
        garbled[2]["biases"].pop()
    if how == "two_devices":
        garbled[0]["device"] = "sg13_hv_nmos"
    return garbled


@pytest.mark.parametrize("how", ["empty", "negative", "nan", "lengths", "two_devices"])
def test_garbled_observations_raise(observations, how):
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.fit(garble(observations, how))


@pytest.mark.parametrize("first, second", [([[1.0, 2.0, 3.0]], [[1.0, 2.0]]),
                                           ([[1.0, float("nan"), 3.0]], [[1.0, 2.0, 3.0]]),
                                           ([[1.0, -2.0, 3.0]], [[1.0, 2.0, 3.0]]),
                                           ([[]], [[]])],
                         ids=["lengths", "nan", "negative", "empty"])
def test_garbled_currents_raise(first, second):
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.pair_statistics(first, second)


def test_garbled_dvgs_raises(constants, observations):
    garbled = copy.deepcopy(observations)
    garbled[0]["vgs"]["var_dvgs_v2"] = float("nan")
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.avt_check(constants, garbled)
