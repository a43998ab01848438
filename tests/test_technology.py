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

def test_transfer_deck_prints_expected_names(table, provisional):
    job = technology.transfer_deck(PMOS, table["tt"], technology.half_bias(provisional))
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

# PSP operating point of a replica (S and F) and its record values (uS and fF)
OPERATING_POINT = {"op_gm": 2.7e-6, "op_gmb": 1.3e-6, "op_cgs": 1.8e-15, "op_cgsol": 0.175e-15, "op_cgdol": 0.174e-15,
                   "op_cjs": 0.39e-15, "op_cjd": 0.29e-15}
OPERATING_POINT_RECORD = {"gm_us": 2.7, "gmb_us": 1.3, "cgs_ff": 1.8, "cgsol_ff": 0.175, "cgdol_ff": 0.174,
                          "cjs_ff": 0.39, "cjd_ff": 0.29}
OFF_POINT = {"off_vgs": -0.5, "off_vds": 1.0, "off_vsb": 0.5, "off_cgs": 1.3e-18, "off_cgsol": 0.175e-15,
             "off_cjs": 0.32e-15}


def cell_sweep(vod_v=SWITCH_VOD_V, probe=SWITCH, source_bulk_v=0.0, **changes):
    """Figures of a cell device's drain sweep built from (7), with the replica at its current and
    OPERATING_POINT."""
    start_v, points = cell_devices.drain_sweep(vod_v)
    vds = start_v + cell_devices.DRAIN_STEP_V * np.arange(points)
    current_a = probe["current_na"] * 1e-9
    figures = {"replica_ids": current_a, "replica_vds": 1.0, "replica_vsb": source_bulk_v, **OPERATING_POINT,
               "points": points}
    for k, value in enumerate(vds):
        figures[f"vds_{k}"] = value
        figures[f"ids_{k}"] = current_a
        figures[f"gds_{k}"] = current_a * lambda_of(value, probe["l_um"], vod_v)
    figures.update(changes)
    return figures


def test_cell_devices_of_the_sizing(provisional):
    found = {entry["name"]: entry for entry in cell_devices.devices(provisional)}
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
    assert 'echo "op_cgsol = $&@n.xreplica.nsg13_hv_pmos[cgsol]"' in lines
    assert len(job.expected) == 4 + len(OPERATING_POINT) + 3 * 37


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
            sweep = cell_sweep(vod_v, probe, source_bulk_v)
            start_v, points = cell_devices.drain_sweep(vod_v)
            for k in range(points):
                vds = sweep[f"vds_{k}"]
                sweep[f"gds_{k}"] = sweep[f"ids_{k}"] * BODY_KDS[source_bulk_v] / (
                    2 * probe["l_um"] * math.sqrt(vds - vod_v + BODY_PHI_O_V[source_bulk_v]))
            figures[cell_devices.output_name(probe["name"], corner_name, source_bulk_v)] = sweep
    figures[cell_devices.off_name(corner_name)] = dict(OFF_POINT)
    return figures


def test_cell_body_sweeps_recover_constants(table, committed):
    found = cell_devices.reduce([table["tt"]], cell_record_figures(committed), committed)["tt"]
    assert "by_vsb" not in found["cs"]
    for name in cell_devices.BODY_DEVICES:
        by_vsb = found[name]["by_vsb"]
        assert [entry["vsb_v"] for entry in by_vsb] == [0.0, 0.25, 0.5, 0.75, 1.0]
        for entry in by_vsb:
            assert set(entry) == {"vsb_v", "kds_um_per_sqrt_v", "phi_o_v", "residual_rel", "vds_range_v", "op"}
            assert entry["op"] == pytest.approx(OPERATING_POINT_RECORD, rel=1e-12)
            assert entry["kds_um_per_sqrt_v"] == pytest.approx(BODY_KDS[entry["vsb_v"]], rel=1e-9)
            assert entry["phi_o_v"] == pytest.approx(BODY_PHI_O_V[entry["vsb_v"]], abs=1e-9)
            assert entry["residual_rel"] < 1e-9
        assert {key: by_vsb[0][key] for key in by_vsb[0] if key != "vsb_v"} == \
            {key: found[name][key] for key in ("kds_um_per_sqrt_v", "phi_o_v", "residual_rel", "vds_range_v", "op")}
    assert found["cs"]["op"] == pytest.approx(OPERATING_POINT_RECORD, rel=1e-12)
    assert found["sw"]["off"] == pytest.approx({"vsb_v": 0.5, "vgb_v": 0.0, "vds_v": 1.0, "cgs_ff": 0.0013,
                                                "cgsol_ff": 0.175, "cjs_ff": 0.32}, rel=1e-12)
    assert "off" not in found["cas"] and "off" not in found["cs"]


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


def test_cell_body_transfer_deck_biases_switch_and_cascode_only(table, provisional):
    job = cell_devices.transfer_deck(table["tt"], cell_devices.devices(provisional), body=True)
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
            for key in ("kds_um_per_sqrt_v", "phi_o_v", "residual_rel", "vds_range_v", "op"):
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

    def run_all(jobs, folder, workers=None, progress=None):
        found = []
        for job in jobs:
            decks[job.name] = job.deck
            if job.name.endswith("_body_transfer"):
                found.append(body_transfer_figures(committed, **body_changes))
            else:
                found.append(sweeps.get(job.name) or sweeps[cell_devices.transfer_name("tt")])
        return found

    return run_all, decks


def test_cell_body_sweep_gate_guess_follows_the_threshold_at_its_bias(table, provisional, tmp_path, monkeypatch):
    run_all, decks = fake_rounds(provisional, {})
    monkeypatch.setattr(cell_devices.spice, "run_all", run_all)
    cell_devices.run([table["tt"]], provisional, tmp_path, workers=1)
    vod_v = cell_devices.overdrive_v(200.0, KPRIME_UA, 1.0, 1.0)
    for source_bulk_v in (0.0, 0.5, 1.0):
        guess_v = round(table["tt"].vdd - (VT_V + 0.1 * source_bulk_v + vod_v), 9)
        assert f"voffset goffset 0 {guess_v}" in decks[cell_devices.output_name("sw", "tt", source_bulk_v)].splitlines()
    assert cell_devices.off_name("tt") in decks
    assert len(decks) == 2 + 1 + 1 + 2 * len(cell_devices.SOURCE_BULK_V)


@pytest.mark.parametrize("key, value, reason", [
    ("ids_cas_vsb0p75_40", None, "ids_cas_vsb0p75_40 is missing"),
    ("ids_sw_vsb1_40", "2e-7x", "not a number"),
], ids=["missing", "text"])
def test_cell_body_transfer_garbled_raises(table, committed, tmp_path, monkeypatch, key, value, reason):
    run_all, _ = fake_rounds(committed, {key: value})
    monkeypatch.setattr(cell_devices.spice, "run_all", run_all)
    with pytest.raises(TechnologyError, match=reason):
        cell_devices.run([table["tt"]], committed, tmp_path, workers=1)


# Operating points of the cell devices

def test_operating_point_figures_reduce_to_record_units():
    assert cell_devices.reduce_operating_point(cell_sweep(source_bulk_v=0.5), 0.5) == \
        pytest.approx(OPERATING_POINT_RECORD, rel=1e-12)


def test_operating_point_missing_figure_raises():
    figures = cell_sweep()
    del figures["op_cjd"]
    with pytest.raises(TechnologyError, match="figure op_cjd is missing"):
        cell_devices.reduce_output(figures, SWITCH, SWITCH_VOD_V)


@pytest.mark.parametrize("key, value, reason", [
    ("op_gm", "2.7e-6x", "not a number"),
    ("op_cgs", math.nan, "NaN or an infinite"),
    ("op_gmb", True, "not a number"),
    ("op_cjs", 0.0, "not positive"),
    ("op_cgdol", -1.7e-16, "not positive"),
], ids=["text", "nan", "bool", "zero", "negative"])
def test_operating_point_garbled_figure_raises(key, value, reason):
    with pytest.raises(TechnologyError, match=f"op_.*{reason}"):
        cell_devices.reduce_output(cell_sweep(**{key: value}), SWITCH, SWITCH_VOD_V)


@pytest.mark.parametrize("vsb_v, passes", [(0.50099, True), (0.50101, False), (0.49901, True), (0.49899, False)],
                         ids=["high-inside", "high-past", "low-inside", "low-past"])
def test_operating_point_bulk_bias_tolerance(vsb_v, passes):
    figures = cell_sweep(source_bulk_v=vsb_v)
    if passes:
        cell_devices.reduce_operating_point(figures, 0.5)
    else:
        with pytest.raises(TechnologyError, match="replica_vsb"):
            cell_devices.reduce_operating_point(figures, 0.5)


def test_operating_point_at_the_wrong_bulk_bias_raises(table, committed):
    figures = cell_record_figures(committed)
    figures[cell_devices.output_name("cas", "tt", 0.75)]["replica_vsb"] = 0.0
    with pytest.raises(TechnologyError, match=re.escape("cas at tt, V_SB 0.75 V: replica_vsb is 0 V, not 0.75 V")):
        cell_devices.reduce([table["tt"]], figures, committed)


def test_off_switch_figures_reduce_to_record_units():
    found = cell_devices.reduce_off(dict(OFF_POINT))
    assert found == pytest.approx({"vsb_v": 0.5, "vgb_v": 0.0, "vds_v": 1.0, "cgs_ff": 0.0013, "cgsol_ff": 0.175,
                                   "cjs_ff": 0.32}, rel=1e-12)


@pytest.mark.parametrize("key, value, reason", [
    ("off_cjs", None, "off_cjs is missing"),
    ("off_cgsol", "1.7e-16x", "not a number"),
    ("off_cgs", -1e-18, "not positive"),
    ("off_vgs", 0.0, "off_vgs is 0 V, not -0.5 V"),
    ("off_vsb", 0.0, "off_vsb is 0 V, not 0.5 V"),
], ids=["missing", "text", "negative", "gate-on-source", "bulk-on-source"])
def test_off_switch_garbled_raises(key, value, reason):
    figures = {name: item for name, item in {**OFF_POINT, key: value}.items() if item is not None}
    with pytest.raises(TechnologyError, match=reason):
        cell_devices.reduce_off(figures)


def test_off_switch_job_missing_raises(table, committed):
    figures = cell_record_figures(committed)
    del figures[cell_devices.off_name("tt")]
    with pytest.raises(TechnologyError, match="sw off at tt: figure tech_cell_sw_tt_off is missing"):
        cell_devices.reduce([table["tt"]], figures, committed)


def test_off_deck_holds_the_gate_on_the_bulk(table):
    job = cell_devices.off_deck(table["tt"], SWITCH)
    lines = job.deck.splitlines()
    assert job.name == "tech_cell_sw_tt_off"
    assert lines[0].startswith("* technology operating point of the cell device sw held off: sg13_hv_pmos at tt")
    assert "vbulk b 0 3.8" in lines and "vdrain d 0 2.3" in lines and "vsource s 0 3.3" in lines
    assert "xoff d b s b sg13_hv_pmos w=1.0u l=1.0u ng=1" in lines
    assert set(job.expected) == set(OFF_POINT)


def test_operating_point_reader_accepts_a_whole_table():
    assert cell_devices.read_operating_point(dict(OPERATING_POINT_RECORD), "tt sw") == OPERATING_POINT_RECORD


@pytest.mark.parametrize("change, reason", [
    ({"cjd_ff": None}, "operating-point value cjd_ff is missing"),
    ({"gm_us": "2.7"}, "gm_us = '2.7' is not a number"),
    ({"cgs_ff": False}, "cgs_ff = False is not a number"),
    ({"cgsol_ff": math.inf}, "NaN or an infinite"),
    ({"gmb_us": 0.0}, "gmb_us = 0 is not positive"),
    ({"cjs_ff": -0.3}, "cjs_ff = -0.3 is not positive"),
], ids=["missing", "text", "bool", "infinite", "zero", "negative"])
def test_operating_point_reader_garbled_raises(change, reason):
    table = {key: value for key, value in {**OPERATING_POINT_RECORD, **change}.items() if value is not None}
    with pytest.raises(TechnologyError, match=re.escape(reason)):
        cell_devices.read_operating_point(table, "tt sw")


def test_operating_point_reader_without_a_table_raises():
    with pytest.raises(TechnologyError, match="tt cs: no operating-point table"):
        cell_devices.read_operating_point(None, "tt cs")


# Hand check of the CS half's drain junction against cj per width, in the record: the STI edge of the drain is
# W + 0.68 um long, which puts the 3 um half 2.1 % above the per-width scaling of the W 10 um device
JUNCTION_TOLERANCE = 0.05
NARROW_HALF = ("the drain's STI edge is W + 0.68 um long, which puts the committed 0.785 um half 10.4 % above the "
               "per-width scaling of the W 10 um device at every corner, past the hand check's 5 %")


def test_committed_record_holds_every_operating_point(root):
    pmos = json.loads((root / "data" / "sg13g2_hv.json").read_text())["technology"][PMOS]
    off_keys = [f"{name}_ff" for name in cell_devices.OFF_POINT]
    for corner_name, entry in pmos.items():
        devices = entry["cell_devices"]
        for name, device in devices.items():
            cell_devices.read_operating_point(device.get("op"), f"{corner_name} {name}")
            for item in device.get("by_vsb", []):
                cell_devices.read_operating_point(item.get("op"), f"{corner_name} {name} V_SB {item['vsb_v']}")
        off = devices["sw"]["off"]
        cell_devices.read_operating_point(off, f"{corner_name} sw off", off_keys)
        assert (off["vsb_v"], off["vgb_v"], off["vds_v"]) == (0.5, 0.0, 1.0)


def check_cs_half_junction(path):
    """Hold the CS half's cjd against cj per width times W at every corner of a record file."""
    pmos = json.loads(path.read_text())["technology"][PMOS]
    for corner_name, entry in pmos.items():
        devices = entry["cell_devices"]
        expected_ff = entry["cj_ff_per_um"] * devices["cs"]["w_um"]
        ratio = devices["cs"]["op"]["cjd_ff"] / expected_ff
        print(f"{corner_name}: cjd of the CS half {devices['cs']['op']['cjd_ff']:.4f} fF, "
              f"cj x W {expected_ff:.4f} fF, ratio {ratio:.4f}")
        assert abs(ratio - 1) < JUNCTION_TOLERANCE, corner_name


def test_provisional_record_cs_half_junction_against_cj_per_width(provisional_record_path):
    check_cs_half_junction(provisional_record_path)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=NARROW_HALF)
def test_committed_record_cs_half_junction_against_cj_per_width(root):
    check_cs_half_junction(root / "data" / "sg13g2_hv.json")


def test_cell_operating_points_tt_run(table, provisional, tmp_path):
    corner_list = [table["tt"]]
    found = cell_devices.reduce(corner_list, cell_devices.run(corner_list, provisional, tmp_path), provisional)["tt"]
    sw, cas = found["sw"], found["cas"]

    # Check that equal W at equal bias gives equal junctions, and that V_SB shrinks them
    assert sw["op"]["cjs_ff"] == pytest.approx(cas["op"]["cjs_ff"], rel=1e-6)
    assert [item["op"]["cjs_ff"] for item in sw["by_vsb"]] == sorted(item["op"]["cjs_ff"] for item in sw["by_vsb"])[::-1]
    assert sw["off"]["cjs_ff"] == pytest.approx(sw["by_vsb"][2]["op"]["cjs_ff"], rel=1e-6)
    assert sw["off"]["cgs_ff"] < 0.01 * sw["by_vsb"][2]["op"]["cgs_ff"]


AC_DECK = """* ac gate current of the switch against the source, a check that PSP's cgs holds no overlap
{models}
.temp 27
vsource s 0 2.8 ac 1
vbulk b 0 3.3
vdrain d 0 1.8
vgate g 0 1.9
xdevice d g s b sg13_hv_pmos w=1u l=1u ng=1
.control
op
echo "cgs = $&@n.xdevice.nsg13_hv_pmos[cgs]"
echo "cgsol = $&@n.xdevice.nsg13_hv_pmos[cgsol]"
ac lin 1 1e3 1e3
let gate = abs(imag(i(vgate))) / (2 * pi * 1e3)
echo "gate_source = $&gate"
.endc
.end
"""


def test_psp_cgs_holds_no_overlap(table, tmp_path):
    job = spice.Job("cgs_overlap", AC_DECK.format(models=spice.models(table["tt"].process, False)),
                    ("cgs", "cgsol", "gate_source"))
    figures = spice.run(job, tmp_path)
    print(f"cgs {figures['cgs']:.4e} F, cgsol {figures['cgsol']:.4e} F, gate-source {figures['gate_source']:.4e} F")
    assert figures["gate_source"] == pytest.approx(figures["cgs"] + figures["cgsol"], rel=1e-3)
    assert figures["gate_source"] > 1.05 * figures["cgs"]
