"""Saturation windows: relations against hand calculations and a numeric Monte Carlo"""

import dataclasses
import math
import tomllib
from pathlib import Path
from statistics import NormalDist

import numpy as np
import pytest

from temper.compare import sat as compare_sat
from temper.static import case, evaluate, windows
from temper.static.device import ModelError

CASES = Path(__file__).resolve().parent / "cases"


def flat(name="static_simple.toml"):
    return dataclasses.replace(case.load(CASES / name), gamma_sqrt_v=0.0)


def test_edges_of_eq12():
    # V'_o^min = 3.3 - 2.3 = 1.0; upper = 1.0 + 0.64 = 1.64 V; lower = 0.282843 + 0.126491 + 0.64 = 1.049334 V
    upper, lower = windows.edges_simple(flat(), 2.3)
    assert upper == pytest.approx(1.64, abs=1e-6)
    assert lower == pytest.approx(1.049334, abs=1e-6)


def test_sigma_of_the_upper_edge_eq17():
    # SW alone: 6.6 mV um / sqrt(2 * 1 * 1) = 4.666905 mV; with 4.7 mV of VSWON: sqrt(4.666905^2 + 4.7^2) = 6.623443 mV
    model = flat()
    assert windows.sigma_upper_v(model, 0.0) == pytest.approx(4.666905e-3, rel=1e-6)
    assert windows.sigma_upper_v(model, 4.7e-3) == pytest.approx(6.623443e-3, rel=1e-6)


def test_sigma_of_the_lower_edge_eq18():
    # CS against the master, 6.6 / sqrt(6 * 30) = 0.491935 mV; SW 4.666905 mV;
    # (0.126491 / 2)^2 * (2.57723e-3^2 + (0.56 % / sqrt 2)^2) gives 0.298811 mV; VSWON 4.7 mV:
    # sqrt(0.491935^2 + 4.666905^2 + 0.298811^2 + 4.7^2) = 6.648405 mV
    model = flat()
    assert windows.sigma_lower_v(model, 2.57723e-3, 4.7e-3) == pytest.approx(6.648405e-3, rel=1e-5)


def test_window_at_the_midpoint():
    # Half-window (1.64 - 1.049334) / 2 = 0.295333 V, so S = 0.295333 / 6.648405e-3 = 44.42
    result = windows.window(1.64, 1.049334, 6.623443e-3, 6.648405e-3, "simple")
    assert result["half_window_v"] == pytest.approx(0.295333, abs=1e-6)
    assert result["s_available"] == pytest.approx(44.4217, rel=1e-4)


def test_yield_of_eq22_at_one_point():
    # h = sigma gives yield_SW = Phi(1) = 0.841345 and a cell yield of 0.8413447^4 = 0.501067
    result = windows.window(0.010, 0.0, 0.005, 0.004, "simple")
    assert result["yield_sw"] == pytest.approx(0.841345, rel=1e-6)
    assert result["yield_cell"] == pytest.approx(0.501067, rel=1e-5)


def test_window_takes_the_larger_sigma_in_both_orders():
    first = windows.window(0.010, 0.0, 0.005, 0.004, "simple")
    second = windows.window(0.010, 0.0, 0.004, 0.005, "simple")
    assert first["sigma_max_v"] == second["sigma_max_v"] == 0.005


def test_yield_against_a_numeric_monte_carlo_of_four_bounds():
    # Four independent edges, each h away from the bias with its own normal spread
    half, sigma, draws = 0.004, 0.0047, 200_000
    generator = np.random.default_rng(1234)
    holds = (generator.normal(0.0, sigma, size=(draws, 4)) < half).all(axis=1).mean()
    predicted = windows.window(half, -half, sigma, sigma, "simple")["yield_cell"]
    tolerance = 4 * np.sqrt(predicted * (1 - predicted) / draws)
    assert abs(holds - predicted) < tolerance


def test_bound_just_either_side_of_the_midpoint():
    assert windows.yield_of_bound(1e-6, 0.005) > 0.5
    assert windows.yield_of_bound(-1e-6, 0.005) < 0.5


def test_bound_refuses_no_spread():
    with pytest.raises(ModelError):
        windows.yield_of_bound(0.01, 0.0)


def test_coverage_for_the_count_of_the_sat_row():
    # 40 samples x 15 cells x 4 bounds of the sat row: inv_norm(1 - 0.05 / 2400) = 4.098
    assert windows.coverage_for_count(2400, 0.05) == pytest.approx(NormalDist().inv_cdf(1 - 0.05 / 2400))
    assert windows.coverage_for_count(2400, 0.05) == pytest.approx(4.098, abs=1e-3)
    with pytest.raises(ModelError):
        windows.coverage_for_count(0, 0.05)


def test_spare_just_either_side():
    model = case.load(CASES / "static_simple.toml")
    figures, _ = evaluate.figures(model)
    spare_v = figures["window_spare_mv"] * 1e-3
    factor = figures["row_margin_at_gate_mv"] * 1e-3 / model.row_margin_v
    # Move the row's own margin so the spare lands 1 uV either side of zero at the gate
    above, _ = evaluate.figures(dataclasses.replace(model, row_margin_v=model.row_margin_v + (spare_v - 1e-6) / factor))
    below, _ = evaluate.figures(dataclasses.replace(model, row_margin_v=model.row_margin_v + (spare_v + 1e-6) / factor))
    assert above["window_spare_mv"] > 0 > below["window_spare_mv"]


def test_cascoded_yield_takes_the_narrower_window_in_both_orders():
    model = case.load(CASES / "static_cascoded.toml")
    base, _ = evaluate.figures(model)
    # Moving VBC narrows one window and widens the other
    for shift in (-0.15, 0.15):
        figures, _ = evaluate.figures(dataclasses.replace(model, vbc_v=base["vbc_v"] + shift))
        assert figures["half_window_mv"] == pytest.approx(min(figures["half_window_mv"], figures["half_window_cas_mv"]))
    low, _ = evaluate.figures(dataclasses.replace(model, vbc_v=base["vbc_v"] - 0.15))
    high, _ = evaluate.figures(dataclasses.replace(model, vbc_v=base["vbc_v"] + 0.15))
    assert low["half_window_mv"] != high["half_window_mv"]


@pytest.mark.parametrize("failing", ["sw", "swb", "cs15", "cs0"])
def test_a_cell_is_good_only_if_every_device_passes(failing):
    margins = {"sw": 1.0, "swb": 1.0, "cs15": 1.0, "cs0": 1.0}
    sample = {1: dict(margins), 2: {**margins, failing: -0.001}}
    assert compare_sat.good_cells([sample]) == [1]


def test_a_margin_of_exactly_zero_passes():
    assert compare_sat.good_cells([{1: {"sw": 0.0, "swb": 0.0, "cs15": 0.0, "cs0": 0.0}}]) == [1]


@pytest.mark.parametrize("margins, reason", [
    ({"sw": 1.0, "swb": 1.0, "cs15": 1.0}, "missing"),
    ({"sw": 1.0, "swb": float("nan"), "cs15": 1.0, "cs0": 1.0}, "finite"),
    ({"sw": "1 mV", "swb": 1.0, "cs15": 1.0, "cs0": 1.0}, "finite"),
])
def test_garbled_margins_fail(margins, reason):
    with pytest.raises(compare_sat.CompareError, match=reason):
        compare_sat.good_cells([{1: margins}])


def test_measured_yield_and_its_spread():
    counts = [6, 7, 5, 8, 6, 7, 6, 5]
    value, spread = compare_sat.measured(counts, 15)
    assert value == pytest.approx(50 / 120)
    assert 0 < spread < 0.05
    with pytest.raises(compare_sat.CompareError):
        compare_sat.measured([6], 15)


@pytest.mark.parametrize("offset, passed", [(0.0899, True), (0.0901, False), (-0.0899, True), (-0.0901, False)])
def test_judge_just_either_side(offset, passed):
    # Tolerance 3 * 0.02 + 0.03 = 0.09
    assert compare_sat.judge(0.4 + offset, 0.4, 0.02) == (passed, pytest.approx(0.09))


def test_gate_per_source_slope():
    # 1 + 1.0 / (2 sqrt(1.1 + 0.3)) = 1 + 1 / 2.366432 = 1.422577
    assert windows.gate_per_source(case.load(CASES / "static_simple.toml"), None, 0.3) == pytest.approx(1.422577, rel=1e-6)


def _inputs(name):
    """The case file's own numbers, in V, um, A and per unit, with the unit sigma of (1) and (2)."""
    table = tomllib.loads((CASES / name).read_text())
    current_a = table["iunit_na"] * 1e-9

    def overdrive_v(device):
        # (2): V_OD = sqrt(2 I L / (K' W))
        entry = table[device]
        return math.sqrt(2 * current_a * entry["l_um"] / (entry["kprime_ua_per_v2"] * 1e-6 * entry["w_um"]))

    a_vt_v_um = table["mismatch"]["a_vt_mv_um"] * 1e-3
    a_beta_um = table["mismatch"]["a_beta_pct_um"] * 1e-2
    area = {device: table[device]["w_um"] * table[device]["l_um"] for device in ("cs", "sw", "cas") if device in table}

    # (1) for one half of W/2 x L with the spreads of W and L, and a unit of two halves
    half_w_um, l_um = table["cs"]["w_um"] / table["cs"]["halves"], table["cs"]["l_um"]
    sigma_w_um, sigma_l_um = table["mismatch"]["sigma_w_nm"] * 1e-3, table["mismatch"]["sigma_l_nm"] * 1e-3
    half = ((a_beta_um ** 2 + 4 * a_vt_v_um ** 2 / overdrive_v("cs") ** 2) / (2 * half_w_um * l_um)
            + (sigma_w_um / half_w_um) ** 2 + (sigma_l_um / l_um) ** 2)
    return table, overdrive_v, a_vt_v_um, a_beta_um, area, half / table["cs"]["halves"]


def test_printed_sigma_of_the_lower_switch_edge_holds_eq18():
    # 43.56 / 180 + 43.56 / 2 + (0.126491 / 2)^2 (2.57723e-3^2 + 0.0056^2 / 2) 1e6 + 4.7^2
    # = 0.242 + 21.78 + 0.0892884 + 22.09 = 44.2012884 mV^2, so 6.648405 mV
    table, overdrive_v, a_vt, a_beta, area, sigma_i_sq = _inputs("static_simple.toml")
    variance = (a_vt ** 2 / area["cs"]                                  # CS against the master
                + a_vt ** 2 / (2 * area["sw"])                          # SW alone
                + overdrive_v("sw") ** 2 / 4 * (sigma_i_sq + a_beta ** 2 / (2 * area["sw"]))
                + (table["bias"]["sigma_vswon_mv"] * 1e-3) ** 2)        # VSWON generator
    found, _ = evaluate.figures(case.load(CASES / "static_simple.toml"))
    assert found["sigma_sw_lower_mv"] == pytest.approx(math.sqrt(variance) * 1e3, rel=1e-6)
    assert found["sigma_sw_lower_mv"] == pytest.approx(6.648405, rel=1e-6)


def test_printed_sigmas_of_the_lower_cascode_and_switch_edges_hold_eq24():
    # CAS lower: 0.242 + 43.56 / 4 + (0.178885 / 2)^2 (2.57723e-3^2 + 0.0056^2 / 4) 1e6 + 3.3^2
    # = 0.242 + 10.89 + 0.1158569 + 10.89 = 22.1378569 mV^2, so 4.705088 mV;
    # SW lower: 21.78 + 10.89 + 0.0892884 + 22.09 + 10.89 = 65.7392884 mV^2, so 8.107977 mV
    table, overdrive_v, a_vt, a_beta, area, sigma_i_sq = _inputs("static_cascoded.toml")
    sigma_vswon_v = table["bias"]["sigma_vswon_mv"] * 1e-3
    sigma_vbc_v = table["bias"]["sigma_vbc_mv"] * 1e-3
    cascode = (a_vt ** 2 / area["cs"] + a_vt ** 2 / (2 * area["cas"])
               + overdrive_v("cas") ** 2 / 4 * (sigma_i_sq + a_beta ** 2 / (2 * area["cas"])) + sigma_vbc_v ** 2)
    switch = (a_vt ** 2 / (2 * area["sw"]) + a_vt ** 2 / (2 * area["cas"])
              + overdrive_v("sw") ** 2 / 4 * (sigma_i_sq + a_beta ** 2 / (2 * area["sw"]))
              + sigma_vswon_v ** 2 + sigma_vbc_v ** 2)
    found, _ = evaluate.figures(case.load(CASES / "static_cascoded.toml"))
    assert found["sigma_cas_lower_mv"] == pytest.approx(math.sqrt(cascode) * 1e3, rel=1e-6)
    assert found["sigma_sw_lower_mv"] == pytest.approx(math.sqrt(switch) * 1e3, rel=1e-6)
    assert (found["sigma_cas_lower_mv"], found["sigma_sw_lower_mv"]) == (pytest.approx(4.705088, rel=1e-6),
                                                                         pytest.approx(8.107977, rel=1e-6))
def stress_row(passed):
    return {**{name: 0.5 for name in compare_sat.POINT_NAMES + compare_sat.SPLIT_NAMES}, "passed": passed}


@pytest.mark.parametrize("passes, code, last", [((True, True), 0, "PASS sat yield"),
                                                ((True, False), 1, "FAIL sat yield: points [2]"),
                                                ((False, True), 1, "FAIL sat yield: points [1]")])
def test_compare_sat_exit_code(monkeypatch, capsys, passes, code, last):
    monkeypatch.setattr(compare_sat, "run", lambda *args, **options: [stress_row(passed) for passed in passes])
    assert compare_sat.compare(work="unused") == code
    assert capsys.readouterr().out.splitlines()[-1] == last


def test_compare_sat_that_cannot_run_is_an_error(monkeypatch, capsys):
    def fail(*args, **options):
        raise compare_sat.CompareError("no samples to read")

    monkeypatch.setattr(compare_sat, "run", fail)
    assert compare_sat.compare(work="unused") == 2
    assert capsys.readouterr().out.splitlines()[-1] == "ERROR sat yield: no samples to read"
