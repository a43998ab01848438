"""Mismatch deck and run tests"""

import math
import re

import pytest

from temper import spice
from temper.characterise import mismatch

INSTANCE = re.compile(r"^x\S+ ", re.M)
ECHO = re.compile(r'^echo "(\w+) = ', re.M)


@pytest.fixture
def sizing_path(root):
    return root / "design" / "fbdac4.sizing.json"


@pytest.fixture
def one_geometry(sizing_path):
    """Pairs and VGS jobs of pmos W 1 um L 1 um."""
    return mismatch.jobs(mismatch.plan("sg13_hv_pmos", sizing_path, only=[(1, 1)]))


def test_pairs_deck_instances(one_geometry):
    deck = one_geometry[0].deck
    assert len(INSTANCE.findall(deck)) == 2 * mismatch.PAIRS + 1
    assert deck.count("mm_ok=0") == 1
    assert len(re.findall(r"^alter vgate dc = ", deck, re.M)) == len(mismatch.GATE_BIASES_V) == 4
    assert len(re.findall(r"^op$", deck, re.M)) == 4
    print("gate biases:", re.findall(r"^alter vgate dc = (\S+)", deck, re.M))


def test_vgs_deck_instances(one_geometry):
    deck = one_geometry[1].deck
    assert len(INSTANCE.findall(deck)) == 2 * mismatch.PAIRS + 1
    assert len(re.findall(r"^i\S+ \S+ \S+ dc ", deck, re.M)) == 2 * mismatch.PAIRS + 1
    assert deck.count("mm_ok=0") == 1


@pytest.mark.parametrize("index", [0, 1], ids=["pairs", "vgs"])
def test_expected_names_cover_echoes(one_geometry, index):
    job = one_geometry[index]
    echoed = ECHO.findall(job.deck)
    assert len(echoed) == len(set(echoed)) == len(job.expected)
    assert set(echoed) == set(job.expected)


@pytest.mark.parametrize("device, sign", [("sg13_hv_pmos", "-"), ("sg13_hv_nmos", "")], ids=["pmos", "nmos"])
def test_polarity(sizing_path, device, sign):
    deck = mismatch.jobs(mismatch.plan(device, sizing_path, only=[(1, 1)]))[0].deck
    assert re.search(rf"^vdrain drain 0 dc {sign}1.5$", deck, re.M)
    assert re.findall(r"^alter vgate dc = (\S+)", deck, re.M) == [f"{sign}{bias:g}" for bias in mismatch.GATE_BIASES_V]


def test_models_line(one_geometry):
    for job in one_geometry:
        assert re.search(r"^\.lib \S+cornerMOShv\.lib mos_tt_mismatch$", job.deck, re.M)
        assert re.search(r"^\.option seed=\d+$", job.deck, re.M)


def test_sized_half_included(provisional_path, provisional):
    geometries = mismatch.geometries(provisional_path)
    assert (provisional.half_w_um, provisional.l_um) == (3.0, 30.0)
    assert (3.0, 30.0) in geometries
    assert len(geometries) == len(mismatch.WIDTHS_UM) * len(mismatch.LENGTHS_UM) + 1


def test_seeds_fixed_and_distinct(sizing_path):
    decks = [deck for purpose in ("fit", "rerun") for device in mismatch.DEVICES
             for deck in mismatch.plan(device, sizing_path, purpose=purpose)]
    again = [deck for purpose in ("fit", "rerun") for device in mismatch.DEVICES
             for deck in mismatch.plan(device, sizing_path, purpose=purpose)]
    seeds = [seed for deck in decks for seed in (deck.pairs_seed, deck.vgs_seed)]
    assert decks == again
    assert len(set(seeds)) == len(seeds)
    assert set(seeds) <= set(spice.SEEDS)


def test_subset_keeps_seeds(provisional_path):
    every = {(deck.w_um, deck.l_um): deck for deck in mismatch.plan("sg13_hv_nmos", provisional_path)}
    (chosen,) = mismatch.plan("sg13_hv_nmos", provisional_path, only=[(3, 30)])
    assert chosen == every[(3.0, 30.0)]


@pytest.mark.parametrize("arguments", [{"device": "nodevice"}, {"purpose": "guess"}, {"pairs": 2},
                                       {"only": [(0.7, 1.0)]}],
                         ids=["device", "purpose", "pairs", "geometry"])
def test_plan_refuses(sizing_path, arguments):
    values = {"device": "sg13_hv_pmos", **arguments}
    device = values.pop("device")
    with pytest.raises(mismatch.MismatchError):
        mismatch.plan(device, sizing_path, **values)


def test_reduce_refuses_short_figures(sizing_path):
    decks = mismatch.plan("sg13_hv_pmos", sizing_path, pairs=3, only=[(1, 1)])
    with pytest.raises(mismatch.MismatchError):
        mismatch.reduce(decks, [{}])


def test_short_run(sizing_path, tmp_path):
    decks = mismatch.plan("sg13_hv_pmos", sizing_path, pairs=20, only=[(1, 1)])
    (observation,) = mismatch.reduce(decks, mismatch.run(decks, tmp_path))
    for bias in observation["biases"]:
        print(f"|VGS| {bias['vgs_v']} V: gm/I {bias['gm_over_id_per_v']:.2f} /V, "
              f"sigma(dI/I) {math.sqrt(bias['var_rel']) * 100:.3f} %")
        assert 1 < bias["gm_over_id_per_v"] < 40
        assert 0 < bias["var_rel"] < 1
        assert 0 < bias["nominal_current_a"] < 1e-3
    vgs = observation["vgs"]
    print(f"sigma(dVGS) {vgs['sigma_dvgs_v'] * 1e3:.2f} mV at {vgs['current_a'] * 1e6:.2f} uA")
    assert 1 < vgs["gm_over_id_per_v"] < 40
    assert 0 < vgs["sigma_dvgs_v"] < 0.1
    assert all(math.isfinite(value) for row in observation["cov_rel"] for value in row)
