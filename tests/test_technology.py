"""Technology constant tests"""

import math

import numpy as np
import pytest

from temper import corners, spice
from temper.characterise import technology
from temper.characterise.technology import NMOS, PMOS, TechnologyError

KPRIME_UA = 40.0
VT_V = 0.65
W_UM, L_UM = 10.0, 10.0
GAMMA = 0.8
TWO_PHI_V = 0.9
KDS = 0.03
PHI_O_V = 0.5


def square_law(vgs, vt=VT_V, kprime_ua=KPRIME_UA, w_um=W_UM, l_um=L_UM):
    """Drain current (A) of (2) above V_T and a small floor below it."""
    overdrive = np.clip(vgs - vt, 0, None)
    return kprime_ua * 1e-6 / 2 * w_um / l_um * overdrive ** 2 + 1e-15


def lambda_of(vds, l_um, vod=technology.OVERDRIVE_V):
    """lambda (1/V) of (7)."""
    return KDS / (2 * l_um * np.sqrt(vds - vod + PHI_O_V))


@pytest.fixture
def table(root):
    return {corner.name: corner for corner in corners.load(root / "signoff" / "fbdac4.limits.toml")}


def transfer_figures(**changes):
    """Figures of a transfer job built from (2), the body-effect law and fixed capacitances."""
    vgs = technology.GATE_START_V + technology.GATE_STEP_V * np.arange(technology.GATE_POINTS)
    figures = {"points": technology.GATE_POINTS, "cap_vgs": 1.0, "cap_vds": 1.0, "cjd": 2.5e-15, "cgdol": 1.7e-15}
    for k, value in enumerate(vgs):
        figures[f"vgs_{k}"] = value
    for probe in technology.transfer_probes():
        vt = VT_V + GAMMA * (math.sqrt(TWO_PHI_V + probe["source_bulk_v"]) - math.sqrt(TWO_PHI_V))
        for k, current in enumerate(square_law(vgs, vt, l_um=probe["l_um"])):
            figures[f"ids_{probe['name']}_{k}"] = current
    figures.update(changes)
    return figures


# Fits

def test_square_law_recovers_constants():
    vgs = np.arange(0.2, 2.0, 0.01)
    kprime, vt, points = technology.fit_square_law(vgs, square_law(vgs), W_UM, L_UM)
    assert kprime == pytest.approx(KPRIME_UA, rel=1e-9)
    assert vt == pytest.approx(VT_V, abs=1e-9)
    assert points >= 29


def test_body_effect_recovers_constants():
    vsb = np.array(technology.SOURCE_BULK_V)
    vt = VT_V + GAMMA * (np.sqrt(TWO_PHI_V + vsb) - math.sqrt(TWO_PHI_V))
    vt0, gamma, two_phi, residual = technology.fit_body_effect(vsb, vt)
    assert vt0 == pytest.approx(VT_V, abs=1e-7)
    assert gamma == pytest.approx(GAMMA, rel=1e-6)
    assert two_phi == pytest.approx(TWO_PHI_V, rel=1e-6)
    assert residual < 1e-9


def test_output_fit_recovers_constants_pooled_over_lengths():
    vds = np.tile(np.linspace(0.4, 2.0, 17), len(technology.LENGTHS_UM))
    lengths = np.repeat(technology.LENGTHS_UM, 17)
    kds, phi_o, residual = technology.fit_output(vds, 0.2, lengths, lambda_of(vds, lengths, 0.2))
    assert kds == pytest.approx(KDS, rel=1e-9)
    assert phi_o == pytest.approx(PHI_O_V, abs=1e-9)
    assert residual < 1e-9


def test_transfer_figures_reduce_to_constants():
    entry = technology.reduce_transfer(transfer_figures())
    assert entry["kprime_ua_per_v2"] == pytest.approx(KPRIME_UA, rel=1e-9)
    assert entry["vt_v"] == pytest.approx(VT_V, abs=1e-9)
    assert entry["gamma_sqrt_v"] == pytest.approx(GAMMA, rel=1e-6)
    assert [vsb for vsb, _ in entry["vt_vs_vsb"]] == list(technology.SOURCE_BULK_V)
    assert entry["cj_ff_per_um"] == pytest.approx(0.25)
    assert entry["cov_ff_per_um"] == pytest.approx(0.17)
    assert "vdss_v" not in entry


def test_output_figures_reduce_to_constants():
    vds = technology.DRAIN_START_V + technology.DRAIN_STEP_V * np.arange(technology.DRAIN_POINTS)
    figures = {"points": technology.DRAIN_POINTS}
    for k, value in enumerate(vds):
        figures[f"vds_{k}"] = value
        for probe in technology.output_probes():
            figures[f"ids_{probe['name']}_{k}"] = 1e-6
            figures[f"gds_{probe['name']}_{k}"] = 1e-6 * lambda_of(value, probe["l_um"])
    result = technology.reduce_output(figures)
    assert result["kds_um_per_sqrt_v"] == pytest.approx(KDS, rel=1e-6)
    assert result["phi_o_v"] == pytest.approx(PHI_O_V, abs=1e-6)
    assert [entry["l_um"] for entry in result["by_length"]] == list(technology.LENGTHS_UM)


# Garbled inputs

@pytest.mark.parametrize("vgs, ids, reason", [
    ([0.9, 1.0, 1.1], [1e-6, 2e-6, 3e-6], "too few"),
    (np.arange(0.2, 2.0, 0.01), np.r_[0.0, square_law(np.arange(0.21, 2.0, 0.01))], "not positive"),
    (np.arange(0.2, 2.0, 0.01), np.r_[np.nan, square_law(np.arange(0.21, 2.0, 0.01))], "NaN"),
    (np.arange(0.2, 1.0, 0.01), square_law(np.arange(0.2, 1.0, 0.01)), "sweep ends"),
], ids=["few", "zero", "nan", "short"])
def test_square_law_garbled(vgs, ids, reason):
    with pytest.raises(TechnologyError, match=reason):
        technology.fit_square_law(vgs, ids, W_UM, L_UM)


@pytest.mark.parametrize("vsb, vt, reason", [
    ([0.0, 0.5, 1.0], [0.6, 0.7, 0.8], "too few"),
    ([0.0, 0.25, 0.5, 0.75, 1.0], [0.6, 0.7, math.nan, 0.8, 0.9], "NaN"),
], ids=["few", "nan"])
def test_body_effect_garbled(vsb, vt, reason):
    with pytest.raises(TechnologyError, match=reason):
        technology.fit_body_effect(vsb, vt)


@pytest.mark.parametrize("vds, lam, reason", [
    ([0.4, 0.5], [1e-3, 1e-3], "too few"),
    ([0.4, 0.5, 0.6], [1e-3, -1e-3, 1e-3], "not positive"),
    ([0.4, 0.5, 0.6], [1e-3, math.nan, 1e-3], "NaN"),
], ids=["few", "negative", "nan"])
def test_output_fit_garbled(vds, lam, reason):
    with pytest.raises(TechnologyError, match=reason):
        technology.fit_output(vds, 0.2, 10.0, lam)


def test_short_sweep_raises():
    with pytest.raises(TechnologyError, match="ran 180 points"):
        technology.reduce_transfer(transfer_figures(points=180))


def test_missing_figure_raises():
    figures = transfer_figures()
    del figures["ids_l30_17"]
    with pytest.raises(TechnologyError, match="ids_l30_17 is missing"):
        technology.reduce_transfer(figures)


def test_half_off_its_drain_bias_raises():
    half = {"w_um": 3.0, "l_um": 30.0, "current_na": 100.0}
    figures = transfer_figures(half_ids=1e-7, half_vds=0.0008, half_vgs=0.9, half_vdss=0.2, half_gm=7e-7)
    with pytest.raises(TechnologyError, match="half_vds is 0.0008 V, not 1 V"):
        technology.reduce_transfer(figures, half)


# Decks

def test_transfer_deck_prints_expected_names(table, committed):
    job = technology.transfer_deck(PMOS, table["tt"], technology.half_bias(committed))
    lines = job.deck.splitlines()
    assert lines[0].startswith("* technology transfer: sg13_hv_pmos at tt")
    assert lines[1].startswith(".lib ") and lines[1].endswith("cornerMOShv.lib mos_tt")
    assert ".temp 27.0" in lines
    assert f"while k < {technology.GATE_POINTS}" in job.deck
    for probe in technology.transfer_probes():
        assert f'echo "ids_{probe["name"]}_$&k = $&p"' in job.deck
        assert f"ids_{probe['name']}_{technology.GATE_POINTS - 1}" in job.expected
    assert "xhalf dhalf ghalf s s sg13_hv_pmos w=3.0u l=30.0u ng=1" in lines
    assert {"points", "cjd", "cgdol", "half_vdss", "half_gm"} <= set(job.expected)
    assert len(job.expected) == 10 + technology.GATE_POINTS * (1 + len(technology.transfer_probes()))


def test_nmos_transfer_deck_has_no_half(table):
    job = technology.transfer_deck(NMOS, table["ff_cold"])
    assert "mos_ff" in job.deck and ".temp -40.0" in job.deck
    assert "xhalf" not in job.deck
    assert "half_vdss" not in job.expected
    assert "vb_l10_vsb1 b_l10_vsb1 0 -1.0" in job.deck


def test_output_deck_biases_each_length_above_its_threshold(table):
    thresholds = {l_um: 0.6 + 0.01 * n for n, l_um in enumerate(technology.LENGTHS_UM)}
    job = technology.output_deck(PMOS, table["ss_hot"], thresholds)
    assert "vg_l30 g_l30 0 2.16" in job.deck
    assert "dc vdrain 2.6 1.0 -0.1" in job.deck
    assert f"gds_l1_{technology.DRAIN_POINTS - 1}" in job.expected


def test_output_deck_without_a_threshold_raises(table):
    with pytest.raises(TechnologyError, match="no V_T for lengths"):
        technology.output_deck(NMOS, table["tt"], {1.0: 0.6})


# ngspice

def test_tt_pmos_run(table, committed, tmp_path):
    jobs = technology.transfer_jobs([table["tt"]], committed, devices=(PMOS,))
    figures, = spice.run_all(jobs, tmp_path)
    entry = technology.reduce_transfer(figures, technology.half_bias(committed))
    assert 10 < entry["kprime_ua_per_v2"] < 200
    assert 0.3 < entry["vt_v"] < 1.5
    assert 0 < entry["vdss_v"] < 0.5
