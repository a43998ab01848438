"""Static model: relations against hand calculations"""

import dataclasses
import json
import math
from pathlib import Path

import pytest

from temper.static import accuracy, bias, case, device, evaluate, frame, impedance, inl

CASES = Path(__file__).resolve().parent / "cases"
SIMPLE = CASES / "static_simple.toml"
CASCODED = CASES / "static_cascoded.toml"
# A case file holds no PSP saturation tables, so the simple cell's PSP edges have no value
NO_TABLES = {"simple": dict.fromkeys(evaluate.PSP_EDGES, "the case gives no PSP saturation tables"), "cascoded": {}}


def flat(path):
    """The case with no body effect, so every relation has a short closed form."""
    return dataclasses.replace(case.load(path), gamma_sqrt_v=0.0)


def test_frame_maps_both_ways():
    assert frame.primed(3.3, 2.3) == pytest.approx(1.0)
    assert frame.node(3.3, 1.0) == pytest.approx(2.3)


def test_overdrive_eq2():
    # (2): V_OD = sqrt(2 I L / (K' W)) = sqrt(2 * 200e-9 * 30 / (25e-6 * 6)) = sqrt(0.08) = 0.282843 V
    model = case.load(SIMPLE)
    assert device.overdrive_v(model.cs, model.iunit_a) == pytest.approx(0.282843, rel=1e-5)
    # SW: sqrt(2 * 200e-9 * 1 / (25e-6 * 1)) = sqrt(0.016) = 0.126491 V
    assert device.overdrive_v(model.sw, model.iunit_a) == pytest.approx(0.126491, rel=1e-5)


def test_transconductance_eq6():
    # (6): g_m = 2 I / V_OD = 400e-9 / 0.126491 = 3.16228 uS, and sqrt(2 I K' W/L) = sqrt(1e-11) the same
    model = case.load(SIMPLE)
    assert device.transconductance_s(model.sw, model.iunit_a) == pytest.approx(3.16228e-6, rel=1e-5)


def test_output_resistance_eq7():
    # (7): K_ds 0.06, L 30, V_DS 0.6, V_OD 0.282843, phi_o -0.15: sqrt(0.167157) = 0.408849,
    # lambda = 0.06 / (60 * 0.408849) = 2.44589e-3 /V, r_ds = 1 / (lambda * 200 nA) = 2.04424e9 ohm
    model = case.load(SIMPLE)
    cs = dataclasses.replace(model.cs, phi_o_v=-0.15)
    assert device.output_resistance_ohm(cs, 200e-9, 0.6, 0.282843, "CS") == pytest.approx(2.04424e9, rel=1e-5)


def test_output_resistance_refuses_a_device_past_the_edge_of_eq7():
    model = case.load(SIMPLE)
    cs = dataclasses.replace(model.cs, phi_o_v=-0.15)
    device.output_resistance_ohm(cs, 200e-9, 0.4329, 0.282843, "CS")
    with pytest.raises(device.ModelError, match="has no value"):
        device.output_resistance_ohm(cs, 200e-9, 0.4327, 0.282843, "CS")


def test_threshold_body_effect():
    # |V_T| = 0.64 + 1.0 * (sqrt(1.1 + 0.5) - sqrt(1.1)) = 0.64 + 1.264911 - 1.048809 = 0.856102 V
    model = case.load(SIMPLE)
    assert device.threshold_v(model.sw, 1.0, 1.1, 0.5) == pytest.approx(0.856102, rel=1e-6)


def test_sigma_eq1_alone():
    # (1): (A_beta^2 + 4 A_VT^2 / V_OD^2) / (2 W L) = (3.136e-5 + 4 * 4.356e-5 / 0.08) / 360
    #    = (3.136e-5 + 2.178e-3) / 360 = 6.13711e-6, sigma = 2.47732e-3
    model = case.load(SIMPLE)
    variance = accuracy.variance_rel_eq1(model.mismatch, 6.0, 30.0, 0.282843)
    assert math.sqrt(variance) == pytest.approx(2.47732e-3, rel=1e-5)


def test_sigma_with_width_and_length_terms_of_two_halves():
    # Each half W 3 L 30: (1) 2.20936e-3 / 180 = 1.22742e-5, plus (3 nm / 3 um)^2 + (3 nm / 30 um)^2 = 1.01e-6;
    # a unit of two halves has half of that: (1.22742e-5 + 1.01e-6) / 2 = 6.64211e-6, sigma = 2.57723e-3
    model = case.load(SIMPLE)
    assert accuracy.sigma_rel(model) == pytest.approx(2.57723e-3, rel=1e-5)


def test_inverse_returns_the_size_it_came_from():
    model = case.load(SIMPLE)
    sigma = accuracy.sigma_rel(model)
    w_um, l_um = accuracy.size_for(model, sigma, device.overdrive_v(model.cs, model.iunit_a))
    assert (w_um, l_um) == (pytest.approx(6.0, rel=1e-6), pytest.approx(30.0, rel=1e-6))


def test_overdrive_for_area_inverts_eq1():
    # 2 A_VT / sqrt(2 W L s^2 - A_beta^2) at the sigma of (1) alone returns V_OD
    model = case.load(SIMPLE)
    sigma = math.sqrt(accuracy.variance_rel_eq1(model.mismatch, 6.0, 30.0, 0.282843))
    assert accuracy.overdrive_for(model.mismatch, sigma, 180.0) == pytest.approx(0.282843, rel=1e-6)


def test_overdrive_for_refuses_an_area_below_the_beta_floor():
    # A_beta^2 / (2 s^2) = 3.136e-5 / (2 * 1e-6) = 15.68 um2 for s = 0.1 %
    model = case.load(SIMPLE)
    accuracy.overdrive_for(model.mismatch, 1e-3, 15.7)
    with pytest.raises(device.ModelError, match="A_beta"):
        accuracy.overdrive_for(model.mismatch, 1e-3, 15.6)


def test_optimum_simple_eq10():
    # V'_o^min = 3.3 - 2.3 = 1.0; (10): V'_g = 0.64 + (1.0 + 0.282843 + 0.126491) / 2 = 1.344667,
    # so the SW gate node sits at 3.3 - 1.344667 = 1.955333 V
    assert bias.optimum_simple(flat(SIMPLE)) == pytest.approx(1.955333, abs=1e-6)


def test_optimum_simple_with_body_effect():
    # V'_X = (1.0 + 0.282843 - 0.126491) / 2 = 0.578176; |V_T| = 0.64 + 1.295444 - 1.048809 = 0.886635;
    # V'_g = 0.886635 + 0.704667 = 1.591302, node 1.708698 V
    assert bias.optimum_simple(case.load(SIMPLE)) == pytest.approx(1.708698, abs=1e-6)


def test_optimum_gives_equal_margins():
    model = case.load(SIMPLE)
    margins = impedance.margins_simple(model, bias.optimum_simple(model), model.vout_max_v)
    assert margins["cs"] == pytest.approx(margins["sw"], abs=1e-9)
    # (1.0 - 0.282843 - 0.126491) / 2
    assert margins["cs"] == pytest.approx(0.295333, abs=1e-6)


def test_optimum_cascoded_eq11():
    # CAS V_OD = sqrt(2 * 200e-9 * 2 / 25e-6) = 0.178885
    # V'_gCAS = 0.64 + (1.0 + 2 * 0.282843 + 2 * 0.178885 - 0.126491) / 3 = 0.64 + 0.598988 = 1.238988 -> 2.061012 V
    # V'_gSW = 0.64 + (2 * 1.0 + 0.282843 + 0.178885 + 0.126491) / 3 = 0.64 + 0.862740 = 1.502740 -> 1.797260 V
    vbc, vswon = bias.optimum_cascoded(flat(CASCODED))
    assert vbc == pytest.approx(2.061012, abs=1e-6)
    assert vswon == pytest.approx(1.797260, abs=1e-6)


def test_optimum_cascoded_gives_three_equal_margins():
    model = case.load(CASCODED)
    vbc, vswon = bias.optimum_cascoded(model)
    margins = impedance.margins_cascoded(model, vbc, vswon, model.vout_max_v)
    # (1.0 - 0.282843 - 0.178885 - 0.126491) / 3 = 0.411781 / 3 = 0.137260
    for value in margins.values():
        assert value == pytest.approx(0.137260, abs=1e-6)


def test_rout_simple_eq8():
    # At the optimum both margins are 0.295333 V, so V_DS - V_OD + phi_o = 0.795333 for both devices:
    # r_CS = 1 / (0.06 / (60 * 0.891817) * 200e-9) = 4.45909e9, r_SW = 1 / (0.02 / (2 * 0.891817) * 200e-9) = 4.45909e8,
    # R_out = 3.16228e-6 * 4.45909e8 * 4.45909e9 = 6.28768e12 ohm
    model = flat(SIMPLE)
    rout = impedance.rout_simple_ohm(model, bias.optimum_simple(model), model.vout_max_v)
    assert rout == pytest.approx(6.28768e12, rel=1e-4)


def test_rout_rises_as_the_output_falls():
    model = case.load(SIMPLE)
    gate = bias.optimum_simple(model)
    assert impedance.rout_simple_ohm(model, gate, 1.0) > impedance.rout_simple_ohm(model, gate, 2.3)


def test_rout_cascoded_eq9():
    # Margins 0.137260 each, so sqrt(0.637260) = 0.798286 for every device:
    # r_CS = 60 * 0.798286 / 0.06 / 200e-9 = 3.99143e9, r_CAS = 4 * 0.798286 / 0.03 / 200e-9 = 5.32191e8,
    # r_SW = 2 * 0.798286 / 0.02 / 200e-9 = 3.99143e8; g_mCAS = 400e-9 / 0.178885 = 2.23607e-6
    # R_out = 3.16228e-6 * 2.23607e-6 * 3.99143e8 * 5.32191e8 * 3.99143e9 = 5.995e15 ohm
    model = flat(CASCODED)
    vbc, vswon = bias.optimum_cascoded(model)
    expected = 3.16228e-6 * 2.23607e-6 * 3.99143e8 * 5.32191e8 * 3.99143e9
    assert impedance.rout_cascoded_ohm(model, vbc, vswon, model.vout_max_v) == pytest.approx(expected, rel=1e-4)


def test_inl_bound_eq3():
    # inv_norm(0.5 + 0.99/2) = inv_norm(0.995) = 2.575829, sqrt(2^3) = 2.828427, 0.5 / 7.285545 = 0.0686290
    assert inl.sigma_bound(0.5, 0.99, 4) == pytest.approx(0.0686290, rel=1e-6)


def test_inl_endpoint_bound():
    # k(n-k)/n = 8 * 7 / 15 = 3.733333, 0.5 / (2.575829 * 1.932184) = 0.1004626
    assert inl.endpoint_variance_factor(4) == pytest.approx(56 / 15)
    assert inl.sigma_bound_endpoint(0.5, 0.99, 4) == pytest.approx(0.1004626, rel=1e-6)


def test_figures_judge_the_inl_bound_just_either_side():
    model = case.load(SIMPLE)
    sigma = accuracy.sigma_rel(model)
    # Put the INL bound 0.1 % either side of what the unit reaches
    reach = inl.inl_at_yield(sigma, model.yield_fraction, model.bits)
    inside, _ = evaluate.figures(dataclasses.replace(model, inl_lsb=reach * 1.001))
    outside, _ = evaluate.figures(dataclasses.replace(model, inl_lsb=reach * 0.999))
    assert inside["inl_met"] == 1.0
    assert outside["inl_met"] == 0.0


def test_figures_judge_the_window_just_either_side():
    model = case.load(SIMPLE)
    stack = device.overdrive_v(model.cs, model.iunit_a) + device.overdrive_v(model.sw, model.iunit_a)
    # (13): the window closes when V'_o^min = VDD - vout_max falls below the stack of overdrives
    open_case = dataclasses.replace(model, vout_max_v=model.vdd_v - stack - 0.001)
    closed_case = dataclasses.replace(model, vout_max_v=model.vdd_v - stack + 0.001)
    assert evaluate.figures(open_case)[0]["window_met"] == 1.0
    closed, unavailable = evaluate.figures(closed_case)
    assert closed["window_met"] == 0.0
    assert closed["window_v"] == pytest.approx(-0.001, abs=1e-9)


def test_worst_picks_in_both_orders():
    low = {"sigma_unit_rel": 0.002, "window_v": 0.3, "margin_least_v": 0.1, "rout_1v00_mohm": 5.0}
    high = {"sigma_unit_rel": 0.003, "window_v": 0.2, "margin_least_v": 0.2, "rout_1v00_mohm": 4.0}
    for order in ({"a": low, "b": high}, {"b": high, "a": low}):
        found = {name: corner for name, _, corner in evaluate.worst(order)}
        assert found == {"sigma_unit_rel": "b", "window_v": "b", "margin_least_v": "a", "rout_1v00_mohm": "b"}


def test_worst_skips_a_figure_a_corner_cannot_give():
    first = {"sigma_unit_rel": 0.002, "window_v": 0.3, "margin_least_v": 0.1, "rout_1v00_mohm": 5.0}
    second = {"sigma_unit_rel": 0.003, "window_v": 0.2, "margin_least_v": 0.2}
    names = [name for name, _, _ in evaluate.worst({"a": first, "b": second})]
    assert "rout_1v00_mohm" not in names


def _write(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def _edited(old, new, source=SIMPLE):
    text = open(source).read()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, reason", [
    ("iunit_na = 200.0\n", "", "iunit_na.*missing"),
    ("w_um = 6.0", 'w_um = "six"', "w_um.*not a finite number"),
    ("w_um = 6.0", "w_um = -6.0", "w_um.*must be positive"),
    ("yield = 0.99", "yield = 0.0", "yield.*above 0"),
    ("yield = 0.99", "yield = 1.0", "yield.*below 1"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "nokit"),
    ('cell = "simple"', 'cell = "folded"', "cell"),
    ("vout_max_v = 2.3", "vout_max_v = 3.4", "output range"),
    ("halves = 2", "halves = 1.5", "whole number"),
    ("[bias]\nvswon_v = 1.7\n", "", "bias"),
])
def test_case_file_errors(tmp_path, old, new, reason):
    with pytest.raises(case.CaseError, match=reason):
        case.load(_write(tmp_path, _edited(old, new)))


def test_cascoded_case_needs_its_cascode(tmp_path):
    text = open(CASCODED).read()
    text = text[:text.index("[cas]")]
    with pytest.raises(case.CaseError, match="cas"):
        case.load(_write(tmp_path, text))


def test_missing_and_garbled_case_files(tmp_path):
    with pytest.raises(case.CaseError, match="missing"):
        case.load(tmp_path / "none.toml")
    with pytest.raises(case.CaseError, match="not valid TOML"):
        case.load(_write(tmp_path, "bits = = 4\n"))


def test_inl_refuses_yields_of_zero_and_one():
    for value in (0.0, 1.0):
        with pytest.raises(inl.InlError):
            inl.sigma_bound(0.5, value, 4)


def test_rds_constants_interpolate_in_the_source_to_bulk_voltage():
    # Halfway between (0, 0.03, -0.05) and (0.5, 0.04, -0.07): K_ds 0.035, phi_o -0.06
    model = case.load(SIMPLE)
    sw = dataclasses.replace(model.sw, rds_by_vsb=((0.0, 0.03, -0.05), (0.5, 0.04, -0.07)))
    assert device.rds_constants(sw, 0.25) == (pytest.approx(0.035), pytest.approx(-0.06))
    assert device.rds_constants(model.sw, 0.25) == (0.02, 0.5)
    with pytest.raises(device.ModelError, match="outside"):
        device.rds_constants(sw, 0.51)


@pytest.mark.parametrize("source, old, new, where, key", [
    (SIMPLE, "bits = 4\n", "temp_c = 27\nbits = 4\n", "", "temp_c"),
    (SIMPLE, "two_phi_f_v = 1.1\n", "two_phi_f_v = 1.1\nphi_f_v = 0.55\n", " [body]", "phi_f_v"),
    (SIMPLE, "sigma_l_nm = 3.0\n", "sigma_l_nm = 3.0\nsigma_t_nm = 1.0\n", " [mismatch]", "sigma_t_nm"),
    (SIMPLE, "halves = 2\n", "halves = 2\nvth_v = 0.6\n", " [cs]", "vth_v"),
    (SIMPLE, "[sw]\nw_um = 1.0\n", "[sw]\nw_um = 1.0\nhalves = 2\n", " [sw]", "halves"),
    (CASCODED, "[cas]\nw_um = 1.0\n", "[cas]\nw_um = 1.0\nvth_v = 0.6\n", " [cas]", "vth_v"),
    (SIMPLE, "[row]\n", "[cas]\nw_um = 1.0\nvth_v = 0.6\n\n[row]\n", " [cas]", "vth_v"),
    (SIMPLE, "sigma_vswon_mv = 4.7\n", "sigma_vswon_mv = 4.7\nvswoff_v = 3.3\n", " [bias]", "vswoff_v"),
    (SIMPLE, "margin_mv = 50.0\n", "margin_mv = 50.0\ncorners = 5\n", " [row]", "corners"),
])
def test_case_file_refuses_an_unknown_key(tmp_path, source, old, new, where, key):
    path = _write(tmp_path, _edited(old, new, source))
    with pytest.raises(case.CaseError) as caught:
        case.load(path)
    assert str(caught.value).startswith(f"{path}{where}: unknown key {key!r}")


@pytest.mark.parametrize("source, old, new", [
    (SIMPLE, "sigma_w_nm = 3.0", "sigma_w_nm = 0"),
    (SIMPLE, "sigma_l_nm = 3.0", "sigma_l_nm = 0.0"),
    (SIMPLE, "sigma_vswon_mv = 4.7", "sigma_vswon_mv = 0"),
    (SIMPLE, "gamma_sqrt_v = 1.0", "gamma_sqrt_v = 0"),
    (CASCODED, "sigma_vswon_mv = 4.7", "sigma_vswon_mv = 0"),
    (CASCODED, "sigma_vbc_mv = 3.3", "sigma_vbc_mv = 0"),
    (CASCODED, "gamma_sqrt_v = 1.0", "gamma_sqrt_v = 0"),
])
def test_case_takes_zero_and_gives_finite_figures(tmp_path, source, old, new):
    found, unavailable = evaluate.figures(case.load(_write(tmp_path, _edited(old, new, source))))
    assert unavailable == NO_TABLES[case.load(source).cell]
    assert len(found) == len(evaluate.figures(case.load(source))[0])
    assert all(math.isfinite(value) for value in found.values())


@pytest.mark.parametrize("source, old, new, key", [
    (SIMPLE, "sigma_w_nm = 3.0", "sigma_w_nm = -0.1", "sigma_w_nm"),
    (SIMPLE, "sigma_l_nm = 3.0", "sigma_l_nm = -0.1", "sigma_l_nm"),
    (SIMPLE, "sigma_vswon_mv = 4.7", "sigma_vswon_mv = -0.1", "sigma_vswon_mv"),
    (SIMPLE, "gamma_sqrt_v = 1.0", "gamma_sqrt_v = -0.1", "gamma_sqrt_v"),
    (CASCODED, "sigma_vbc_mv = 3.3", "sigma_vbc_mv = -0.1", "sigma_vbc_mv"),
])
def test_case_refuses_a_negative_spread_or_body_constant(tmp_path, source, old, new, key):
    with pytest.raises(case.CaseError, match=f"{key} = -0.1 must not be negative"):
        case.load(_write(tmp_path, _edited(old, new, source)))


def test_zero_spreads_of_w_and_l_leave_eq1_alone(tmp_path):
    text = _edited("sigma_w_nm = 3.0\nsigma_l_nm = 3.0", "sigma_w_nm = 0\nsigma_l_nm = 0")
    found, _ = evaluate.figures(case.load(_write(tmp_path, text)))
    # Two halves of W/2 x L each have twice the variance of (1) at W x L, and the unit half of it
    assert found["sigma_unit_rel"] == pytest.approx(found["sigma_unit_rel_eq1"], rel=1e-12)


def test_an_ideal_vswon_generator_leaves_the_switch_threshold(tmp_path):
    found, _ = evaluate.figures(case.load(_write(tmp_path, _edited("sigma_vswon_mv = 4.7", "sigma_vswon_mv = 0"))))
    # 6.6 mV um / sqrt(2 * 1 * 1) = 4.666905 mV
    assert found["sigma_sw_upper_mv"] == pytest.approx(4.666905, rel=1e-6)


def test_no_body_effect_counts_the_row_margin_at_the_gate_as_it_is(tmp_path):
    found, _ = evaluate.figures(case.load(_write(tmp_path, _edited("gamma_sqrt_v = 1.0", "gamma_sqrt_v = 0"))))
    assert found["row_margin_at_gate_mv"] == pytest.approx(50.0, rel=1e-12)


# Figures that follow from the wanted sigma
TARGET_FIGURES = ("sigma_target_rel", "target_w_um", "target_l_um", "target_area_um2", "target_vod_v",
                  "safe_500mv_area_um2", "safe_300mv_area_um2", "safe_150mv_area_um2", "rule21_area_um2")


def test_a_target_the_model_cannot_reach_leaves_the_other_figures(tmp_path):
    # A_beta^2 / (2 s^2) = 3.136e-5 / (2 * 4e-8) = 392 um2 is past the 180 um2 of the CS
    path = _write(tmp_path, _edited("sigma_target_rel = 0.005", "sigma_target_rel = 0.0002"))
    found, unavailable = evaluate.figures(case.load(path))
    nominal, _ = evaluate.figures(case.load(SIMPLE))
    assert list(unavailable) == ["target_vod_v", *NO_TABLES["simple"]]
    assert "cannot reach sigma 0.0002" in unavailable["target_vod_v"]
    assert list(found) == [name for name in nominal if name != "target_vod_v"]
    for name in nominal:
        if name not in TARGET_FIGURES:
            assert found[name] == nominal[name], name
    assert found["sigma_target_rel"] == 0.0002


def test_static_command_reports_a_figure_without_a_value(run_temper, tmp_path):
    path = _write(tmp_path, _edited("sigma_target_rel = 0.005", "sigma_target_rel = 0.0002"))
    result = run_temper("static", "--case", str(path), "--json", str(tmp_path / "out.json"))
    assert result.returncode == 0, result.stderr
    table = json.loads((tmp_path / "out.json").read_text())["simple"]["case"]
    assert "A_beta term alone exceeds it" in table["unavailable"]["target_vod_v"]
    assert table["figures"]["sigma_sw_lower_mv"] > 0


def test_a_switch_without_room_leaves_the_accuracy_and_the_sigmas():
    # A 1000 um switch has V_OD 4 V, past the 1 V of headroom: no optimum, margin, edge or R_out
    model = case.load(SIMPLE)
    model = dataclasses.replace(model, sw=dataclasses.replace(model.sw, l_um=1000.0))
    nominal, _ = evaluate.figures(case.load(SIMPLE))
    for vswon_v in (model.vswon_v, None):
        found, unavailable = evaluate.figures(dataclasses.replace(model, vswon_v=vswon_v))
        assert not set(found) & set(unavailable)
        assert "forward-biases" in unavailable["vswon_opt_v"]
        for name in ("margin_least_v", "vswon_mid_v", "yield_cell", "window_spare_mv", "rout_1v00_mohm"):
            assert name in unavailable
        assert unavailable["yield_cell"] == "no vswon_low_v: " + unavailable["vswon_low_v"]
        for name in ("sigma_unit_rel", "inl_met", "target_area_um2", "sigma_sw_upper_mv", "s_row"):
            assert math.isfinite(found[name])
        assert found["sigma_unit_rel"] == nominal["sigma_unit_rel"]

    # With the bias left open, the optimum's reason is carried on
    assert unavailable["vswon_v"] == unavailable["vswon_opt_v"]
    assert unavailable["margin_cs_v"] == "no vswon_v: " + unavailable["vswon_opt_v"]


def test_a_cascoded_cell_without_biases_leaves_the_accuracy_and_the_sigmas():
    model = case.load(CASCODED)
    model = dataclasses.replace(model, sw=dataclasses.replace(model.sw, l_um=1000.0), vbc_v=None, vswon_v=None)
    found, unavailable = evaluate.figures(model)
    reason = "no vbc_v: " + unavailable["vbc_opt_v"]
    for name in ("margin_cas_v", "vbc_low_v", "half_window_cas_mv", "yield_cell", "window_spare_mv", "rout_2v30_mohm"):
        assert unavailable[name] == reason
    for name in ("sigma_sw_lower_mv", "sigma_cas_lower_mv", "half_window_needed_mv"):
        assert math.isfinite(found[name])
