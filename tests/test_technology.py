"""Technology constant tests"""

import dataclasses
import json
import math
import re

import numpy as np
import pytest

from temper import corners, spice
from temper.characterise import cell_devices, technology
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


# Cell devices at their own geometry and current

SWITCH = {"name": "sw", "device": PMOS, "w_um": 1.0, "l_um": 1.0, "current_na": 200.0}
SWITCH_VOD_V = 0.12


def cell_sweep(vod_v=SWITCH_VOD_V, probe=SWITCH, **changes):
    """Figures of a cell device's drain sweep built from (7), with the replica at its current."""
    start_v, points = cell_devices.drain_sweep(vod_v)
    vds = start_v + cell_devices.DRAIN_STEP_V * np.arange(points)
    current_a = probe["current_na"] * 1e-9
    figures = {"replica_ids": current_a, "replica_vds": 1.0, "points": points}
    for k, value in enumerate(vds):
        figures[f"vds_{k}"] = value
        figures[f"ids_{k}"] = current_a
        figures[f"gds_{k}"] = current_a * lambda_of(value, probe["l_um"], vod_v)
    figures.update(changes)
    return figures


def test_cell_devices_of_the_sizing(committed):
    found = {entry["name"]: entry for entry in cell_devices.devices(committed)}
    assert list(found) == ["cs", "sw", "cas"]
    assert (found["cs"]["w_um"], found["cs"]["l_um"], found["cs"]["current_na"]) == (3.0, 30.0, 100.0)
    assert (found["sw"]["w_um"], found["sw"]["l_um"], found["sw"]["current_na"]) == (1.0, 1.0, 200.0)
    assert (found["cas"]["w_um"], found["cas"]["l_um"], found["cas"]["current_na"]) == (1.0, 2.0, 200.0)


def test_cell_device_of_another_type_raises(committed):
    design = dataclasses.replace(committed, sw=dataclasses.replace(committed.sw, device=NMOS))
    with pytest.raises(TechnologyError, match="cell device sw is a 'sg13_hv_nmos'"):
        cell_devices.devices(design)


def test_overdrive_against_worked_figure():
    # 200 nA, K' 25 uA/V^2, W/L 1: sqrt(2 * 200e-9 / 25e-6) = sqrt(0.016)
    assert cell_devices.overdrive_v(200.0, 25.0, 1.0, 1.0) == pytest.approx(0.126491, abs=1e-6)


@pytest.mark.parametrize("vod_v, start_v, points", [
    (0.10, 0.15, 38),
    (0.1001, 0.20, 37),
    (0.95, 1.00, 21),
], ids=["on-grid", "just-past", "last"])
def test_drain_sweep_starts_on_the_grid_above_saturation(vod_v, start_v, points):
    assert cell_devices.drain_sweep(vod_v) == (pytest.approx(start_v), points)


def test_drain_sweep_past_the_bias_raises():
    with pytest.raises(TechnologyError, match="puts saturation above"):
        cell_devices.drain_sweep(0.9501)


def test_cell_sweep_recovers_constants():
    entry = cell_devices.reduce_output(cell_sweep(), SWITCH, SWITCH_VOD_V)
    assert entry["kds_um_per_sqrt_v"] == pytest.approx(KDS, rel=1e-9)
    assert entry["phi_o_v"] == pytest.approx(PHI_O_V, abs=1e-9)
    assert entry["residual_rel"] < 1e-9
    assert entry["vds_range_v"] == [pytest.approx(0.2), pytest.approx(2.0)]


def test_cell_transfer_recovers_constants_and_overdrive():
    vgs = technology.GATE_START_V + technology.GATE_STEP_V * np.arange(technology.GATE_POINTS)
    probes = [SWITCH, {**SWITCH, "name": "cas", "l_um": 2.0}]
    figures = {"points": technology.GATE_POINTS, **{f"vgs_{k}": value for k, value in enumerate(vgs)}}
    for probe in probes:
        for k, current in enumerate(square_law(vgs, w_um=probe["w_um"], l_um=probe["l_um"])):
            figures[f"ids_{probe['name']}_{k}"] = current
    found = cell_devices.reduce_transfer(figures, probes)
    assert found["cas"]["kprime_ua_per_v2"] == pytest.approx(KPRIME_UA, rel=1e-9)
    assert found["cas"]["vt_v"] == pytest.approx(VT_V, abs=1e-9)
    assert found["sw"]["vod_v"] == pytest.approx(math.sqrt(2 * 200e-9 / (KPRIME_UA * 1e-6)), rel=1e-9)
    assert found["cas"]["vod_v"] == pytest.approx(found["sw"]["vod_v"] * math.sqrt(2), rel=1e-9)


def test_cell_sweep_missing_point_raises():
    figures = cell_sweep()
    del figures["gds_7"]
    with pytest.raises(TechnologyError, match="gds_7 is missing"):
        cell_devices.reduce_output(figures, SWITCH, SWITCH_VOD_V)


@pytest.mark.parametrize("value, reason", [
    ("1.2e-9x", "not a number"),
    (math.nan, "NaN"),
    (-1e-9, "not positive"),
], ids=["text", "nan", "negative"])
def test_cell_sweep_garbled_figure_raises(value, reason):
    with pytest.raises(TechnologyError, match=reason):
        cell_devices.reduce_output(cell_sweep(gds_7=value), SWITCH, SWITCH_VOD_V)


def test_cell_sweep_of_other_length_raises():
    with pytest.raises(TechnologyError, match="ran 36 points, not 37"):
        cell_devices.reduce_output(cell_sweep(points=36), SWITCH, SWITCH_VOD_V)


def test_cell_sweep_that_never_saturates_raises():
    vds = np.linspace(0.05, 0.4, 8)
    with pytest.raises(TechnologyError, match="never reaches saturation"):
        cell_devices.fit_sweep(vds, np.full(8, 2e-7), np.full(8, 1e-8), 0.5, 1.0)


def test_cell_sweep_starting_below_saturation_raises():
    # V_OD 0.16 puts the floor at 0.21 V, just past the first point at 0.2 V
    vds = np.linspace(0.2, 2.0, 37)
    with pytest.raises(TechnologyError, match="1 points of the sweep lie below"):
        cell_devices.fit_sweep(vds, np.full(37, 2e-7), 2e-7 * lambda_of(vds, 1.0, 0.16), 0.16, 1.0)


@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)],
                         ids=["high-inside", "high-past", "low-inside", "low-past"])
def test_cell_replica_current_tolerance(ratio, passes):
    figures = cell_sweep(replica_ids=2e-7 * ratio)
    if passes:
        cell_devices.reduce_output(figures, SWITCH, SWITCH_VOD_V)
    else:
        with pytest.raises(TechnologyError, match="the replica carries"):
            cell_devices.reduce_output(figures, SWITCH, SWITCH_VOD_V)


def test_cell_device_off_its_current_at_the_bias_raises():
    # Point 16 of a sweep from 0.2 V is |VDS| 1.0 V
    with pytest.raises(TechnologyError, match=re.escape("carries 2.03e-07 A at |VDS| 1 V")):
        cell_devices.reduce_output(cell_sweep(ids_16=2.03e-7), SWITCH, SWITCH_VOD_V)


def test_cell_output_deck_holds_the_servo(table):
    job = cell_devices.output_deck(table["tt"], SWITCH, 0.62, SWITCH_VOD_V)
    lines = job.deck.splitlines()
    assert lines[0].startswith("* technology output conductance of the cell device sw: sg13_hv_pmos at tt")
    assert ".options reltol=1e-06" in lines
    assert "xreplica dreplica g s s sg13_hv_pmos w=1.0u l=1.0u ng=1" in lines
    assert "xdevice d g s s sg13_hv_pmos w=1.0u l=1.0u ng=1" in lines
    assert "ireplica dreplica 0 dc 200.0n" in lines
    assert "dc vdrain 3.1 1.3 -0.05" in job.deck
    assert len(job.expected) == 3 + 3 * 37


def test_cell_devices_tt_run(table, committed, tmp_path):
    corner_list = [table["tt"]]
    found = cell_devices.reduce(corner_list, cell_devices.run(corner_list, committed, tmp_path), committed)["tt"]
    assert list(found) == ["cs", "sw", "cas"]
    for entry in found.values():
        assert 10 < entry["kprime_ua_per_v2"] < 200
        assert 0 < entry["kds_um_per_sqrt_v"] < 1
        assert entry["vds_range_v"][1] == pytest.approx(2.0)
        assert entry["vds_range_v"][0] >= entry["vod_v"] + cell_devices.SATURATION_MARGIN_V - 1e-6


# Cell devices with the bulk above the source

BODY_KDS = {0.0: KDS, 0.25: 0.035, 0.5: 0.04, 0.75: 0.045, 1.0: 0.05}
BODY_PHI_O_V = {0.0: PHI_O_V, 0.25: 0.45, 0.5: 0.4, 0.75: 0.35, 1.0: 0.3}


def cell_record_figures(committed, corner_name="tt"):
    """Figures of every cell job at one corner: (2) at K' and V_T for the gate sweeps, (7) with BODY_KDS and
    BODY_PHI_O_V for the drain sweeps at each bulk bias."""
    probes = cell_devices.devices(committed)
    vgs = technology.GATE_START_V + technology.GATE_STEP_V * np.arange(technology.GATE_POINTS)
    transfer = {"points": technology.GATE_POINTS, **{f"vgs_{k}": value for k, value in enumerate(vgs)}}
    for probe in probes:
        for k, current in enumerate(square_law(vgs, w_um=probe["w_um"], l_um=probe["l_um"])):
            transfer[f"ids_{probe['name']}_{k}"] = current
    figures = {cell_devices.transfer_name(corner_name): transfer}
    for probe in probes:
        vod_v = cell_devices.overdrive_v(probe["current_na"], KPRIME_UA, probe["w_um"], probe["l_um"])
        for source_bulk_v in cell_devices.source_bulk_biases(probe["name"]):
            sweep = cell_sweep(vod_v, probe)
            start_v, points = cell_devices.drain_sweep(vod_v)
            for k in range(points):
                vds = sweep[f"vds_{k}"]
                sweep[f"gds_{k}"] = sweep[f"ids_{k}"] * BODY_KDS[source_bulk_v] / (
                    2 * probe["l_um"] * math.sqrt(vds - vod_v + BODY_PHI_O_V[source_bulk_v]))
            figures[cell_devices.output_name(probe["name"], corner_name, source_bulk_v)] = sweep
    return figures


def test_cell_body_sweeps_recover_constants(table, committed):
    found = cell_devices.reduce([table["tt"]], cell_record_figures(committed), committed)["tt"]
    assert "by_vsb" not in found["cs"]
    for name in cell_devices.BODY_DEVICES:
        by_vsb = found[name]["by_vsb"]
        assert [entry["vsb_v"] for entry in by_vsb] == [0.0, 0.25, 0.5, 0.75, 1.0]
        for entry in by_vsb:
            assert set(entry) == {"vsb_v", "kds_um_per_sqrt_v", "phi_o_v", "residual_rel", "vds_range_v"}
            assert entry["kds_um_per_sqrt_v"] == pytest.approx(BODY_KDS[entry["vsb_v"]], rel=1e-9)
            assert entry["phi_o_v"] == pytest.approx(BODY_PHI_O_V[entry["vsb_v"]], abs=1e-9)
            assert entry["residual_rel"] < 1e-9
        assert {key: by_vsb[0][key] for key in by_vsb[0] if key != "vsb_v"} == \
            {key: found[name][key] for key in ("kds_um_per_sqrt_v", "phi_o_v", "residual_rel", "vds_range_v")}


def test_cell_body_sweep_missing_raises(table, committed):
    figures = cell_record_figures(committed)
    del figures[cell_devices.output_name("cas", "tt", 0.75)]
    with pytest.raises(TechnologyError, match="tech_cell_cas_tt_vsb0p75_output is missing"):
        cell_devices.reduce([table["tt"]], figures, committed)


def test_cell_body_sweep_missing_point_raises(table, committed):
    figures = cell_record_figures(committed)
    del figures[cell_devices.output_name("sw", "tt", 0.5)]["gds_3"]
    with pytest.raises(TechnologyError, match=re.escape("sw at tt, V_SB 0.5 V: figure gds_3 is missing")):
        cell_devices.reduce([table["tt"]], figures, committed)


@pytest.mark.parametrize("key, value, reason", [
    ("gds_5", "3.1e-9x", "not a number"),
    ("ids_5", math.inf, "NaN or an infinite"),
    ("replica_ids", 0.0, "the replica carries 0 A"),
], ids=["text", "infinite", "replica-off"])
def test_cell_body_sweep_garbled_raises(table, committed, key, value, reason):
    figures = cell_record_figures(committed)
    figures[cell_devices.output_name("sw", "tt", 1.0)][key] = value
    with pytest.raises(TechnologyError, match=f"V_SB 1 V: .*{reason}"):
        cell_devices.reduce([table["tt"]], figures, committed)


def test_cell_output_deck_holds_the_bulk_above_the_source(table):
    job = cell_devices.output_deck(table["tt"], SWITCH, 0.82, SWITCH_VOD_V, 0.5)
    lines = job.deck.splitlines()
    assert job.name == "tech_cell_sw_tt_vsb0p5_output"
    assert "vbulk b 0 3.8" in lines
    assert "xreplica dreplica g s b sg13_hv_pmos w=1.0u l=1.0u ng=1" in lines
    assert "xdevice d g s b sg13_hv_pmos w=1.0u l=1.0u ng=1" in lines
    assert "voffset goffset 0 2.36" in lines


def test_cell_output_deck_without_bulk_bias_keeps_the_bulk_on_the_source(table):
    job = cell_devices.output_deck(table["tt"], SWITCH, 0.62, SWITCH_VOD_V, 0.0)
    assert job.name == "tech_cell_sw_tt_output"
    assert "vbulk" not in job.deck
    assert "xdevice d g s s sg13_hv_pmos w=1.0u l=1.0u ng=1" in job.deck.splitlines()


def test_cell_output_deck_with_forward_bias_raises(table):
    with pytest.raises(TechnologyError, match="forward, not reverse"):
        cell_devices.output_deck(table["tt"], SWITCH, 0.62, SWITCH_VOD_V, -0.25)


def test_cell_body_transfer_deck_biases_switch_and_cascode_only(table, committed):
    job = cell_devices.transfer_deck(table["tt"], cell_devices.devices(committed), body=True)
    lines = job.deck.splitlines()
    assert job.name == "tech_cell_tt_body_transfer"
    assert "vb_cas_vsb1 b_cas_vsb1 0 4.3" in lines
    assert "xsw_vsb0p25 d g s b_sw_vsb0p25 sg13_hv_pmos w=1.0u l=1.0u ng=1" in lines
    assert not any(line.startswith("xcs") for line in lines)
    assert len(job.expected) == 1 + technology.GATE_POINTS * (1 + 2 * 4)


def test_committed_record_keeps_the_bulk_on_source_entry_at_vsb_0(root):
    pmos = json.loads((root / "data" / "sg13g2_hv.json").read_text())["technology"][PMOS]
    for corner_name, entry in pmos.items():
        devices = entry["cell_devices"]
        assert "by_vsb" not in devices["cs"], corner_name
        for name in cell_devices.BODY_DEVICES:
            by_vsb = devices[name]["by_vsb"]
            assert [item["vsb_v"] for item in by_vsb] == list(cell_devices.SOURCE_BULK_V), corner_name
            for key in ("kds_um_per_sqrt_v", "phi_o_v", "residual_rel", "vds_range_v"):
                assert by_vsb[0][key] == devices[name][key], f"{corner_name} {name} {key}"


def test_cell_body_sweeps_tt_run(table, committed, tmp_path):
    corner_list = [table["tt"]]
    found = cell_devices.reduce(corner_list, cell_devices.run(corner_list, committed, tmp_path), committed)["tt"]
    for name in cell_devices.BODY_DEVICES:
        by_vsb = found[name]["by_vsb"]
        assert [entry["vsb_v"] for entry in by_vsb] == list(cell_devices.SOURCE_BULK_V)
        assert by_vsb[0]["kds_um_per_sqrt_v"] == found[name]["kds_um_per_sqrt_v"]
        for entry in by_vsb:
            assert 0 < entry["kds_um_per_sqrt_v"] < 1
            assert entry["vds_range_v"] == found[name]["vds_range_v"]


def body_transfer_figures(committed, **changes):
    """Figures of the body gate sweeps from (2), with V_T 0.1 V higher for each volt of V_SB; a change to None
    drops that figure."""
    vgs = technology.GATE_START_V + technology.GATE_STEP_V * np.arange(technology.GATE_POINTS)
    figures = {"points": technology.GATE_POINTS, **{f"vgs_{k}": value for k, value in enumerate(vgs)}}
    for probe in cell_devices.body_probes(cell_devices.devices(committed)):
        vt = VT_V + 0.1 * probe["source_bulk_v"]
        for k, current in enumerate(square_law(vgs, vt, w_um=probe["w_um"], l_um=probe["l_um"])):
            figures[f"ids_{probe['name']}_{k}"] = current
    figures.update(changes)
    return {key: value for key, value in figures.items() if value is not None}


def fake_rounds(committed, body_changes):
    """Stand-in for spice.run_all: synthetic gate sweeps, then drain sweeps; keeps the decks it was given."""
    decks = {}
    sweeps = cell_record_figures(committed)

    def run_all(jobs, folder, workers=None):
        found = []
        for job in jobs:
            decks[job.name] = job.deck
            if job.name.endswith("_body_transfer"):
                found.append(body_transfer_figures(committed, **body_changes))
            else:
                found.append(sweeps.get(job.name) or sweeps[cell_devices.transfer_name("tt")])
        return found

    return run_all, decks


def test_cell_body_sweep_gate_guess_follows_the_threshold_at_its_bias(table, committed, tmp_path, monkeypatch):
    run_all, decks = fake_rounds(committed, {})
    monkeypatch.setattr(cell_devices.spice, "run_all", run_all)
    cell_devices.run([table["tt"]], committed, tmp_path, workers=1)
    vod_v = cell_devices.overdrive_v(200.0, KPRIME_UA, 1.0, 1.0)
    for source_bulk_v in (0.0, 0.5, 1.0):
        guess_v = round(table["tt"].vdd - (VT_V + 0.1 * source_bulk_v + vod_v), 9)
        assert f"voffset goffset 0 {guess_v}" in decks[cell_devices.output_name("sw", "tt", source_bulk_v)].splitlines()
    assert len(decks) == 2 + 1 + 2 * len(cell_devices.SOURCE_BULK_V)


@pytest.mark.parametrize("key, value, reason", [
    ("ids_cas_vsb0p75_40", None, "ids_cas_vsb0p75_40 is missing"),
    ("ids_sw_vsb1_40", "2e-7x", "not a number"),
], ids=["missing", "text"])
def test_cell_body_transfer_garbled_raises(table, committed, tmp_path, monkeypatch, key, value, reason):
    run_all, _ = fake_rounds(committed, {key: value})
    monkeypatch.setattr(cell_devices.spice, "run_all", run_all)
    with pytest.raises(TechnologyError, match=reason):
        cell_devices.run([table["tt"]], committed, tmp_path, workers=1)
