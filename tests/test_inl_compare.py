"""INL yield comparison tests"""

import math
from statistics import NormalDist

import numpy as np
import pytest

from temper import spice
from temper.characterise import mismatch
from temper.compare import inl as inl_compare
from temper.static import inl

ARRAY = inl_compare.ARRAY
SIGMA_REL = 0.0023


def gaussian_pool(size=600, sigma_rel=SIGMA_REL):
    """Errors at the normal quantiles (i + 0.5) / size, an exactly Gaussian pool."""
    return np.array([sigma_rel * NormalDist().inv_cdf((i + 0.5) / size) for i in range(size)])


def currents(samples=40, draw_seed=1):
    """Unit currents, nA, of drawn samples around 200 nA with SIGMA_REL spread."""
    generator = np.random.default_rng(draw_seed)
    return 200.0 * (1 + SIGMA_REL * generator.standard_normal((samples, inl_compare.UNITS)))


def figures(row):
    """Figures of one sample as the deck prints them."""
    return {f"i{k}_na": float(value) for k, value in enumerate(row, 1)}


def on_target():
    """Measured yields exactly at their targets."""
    return {(target, method): target for target in inl_compare.YIELDS for method in inl_compare.METHODS}


# Seeds

def seeds(samples=inl_compare.SAMPLES):
    return spice.seed_slice(inl_compare.SEED_FIRST, samples, inl_compare.SAMPLES)


def test_seeds_are_forty_of_the_project_seeds():
    chosen = seeds()
    assert len(chosen) == 40 and len(set(chosen)) == 40
    assert set(chosen) <= set(spice.SEEDS)


def test_seeds_avoid_the_characterisation_blocks(root):
    reserved_end = max(max(block) for block in mismatch.SEED_BLOCKS.values()) + len(mismatch.DEVICES) * mismatch.SEED_STRIDE
    assert inl_compare.SEED_FIRST >= reserved_end
    used = {seed for device in mismatch.DEVICES for purpose in mismatch.SEED_BLOCKS
            for deck in mismatch.plan(device, root / "design" / "fbdac4.sizing.json", purpose=purpose)
            for seed in (deck.pairs_seed, deck.vgs_seed)}
    assert not used & set(seeds())


@pytest.mark.parametrize("samples", [0, 41, True, 2.0])
def test_seeds_bad_count_raises(samples, root):
    with pytest.raises(inl_compare.CompareError, match="sample count"):
        inl_compare.jobs(root / ARRAY, samples)


# Array netlist

def test_committed_array_has_the_bench_ports(root):
    assert inl_compare.check_array(root / ARRAY).is_file()


def test_missing_array_raises(tmp_path):
    with pytest.raises(inl_compare.CompareError, match="missing"):
        inl_compare.check_array(tmp_path / "nothing.spice")


def test_array_without_subcircuit_raises(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(".subckt other VDD VSS\n.ends other\n")
    with pytest.raises(inl_compare.CompareError, match="no .subckt fbdac4_array"):
        inl_compare.check_array(path)


def test_array_with_swapped_ports_raises(root, tmp_path):
    path = tmp_path / "array.spice"
    path.write_text((root / ARRAY).read_text().replace("VDD VSS VBP X1 X2", "VDD VSS VBP X2 X1", 1))
    with pytest.raises(inl_compare.CompareError, match="ports"):
        inl_compare.check_array(path)


# Decks

def test_jobs_hold_seed_models_and_held_drains(root):
    jobs = inl_compare.jobs(root / ARRAY, samples=2)
    assert [job.name for job in jobs] == ["sample01_seed7401", "sample02_seed7402"]
    deck = jobs[0].deck
    assert ".option seed=7401" in deck and "mos_tt_mismatch" in deck
    assert "iref vbp 0 dc 200n" in deck and "vdd vdd 0 dc 3.3" in deck
    assert sum(line.startswith("vx") and line.endswith(" dc 2.3") for line in deck.splitlines()) == 15
    assert deck.count("\nop\n") == 1
    assert jobs[0].expected == tuple(f"i{k}_na" for k in range(1, 16))


# Reading the currents

def test_unit_currents_reads_every_sample():
    table = currents(samples=3)
    assert np.array_equal(inl_compare.unit_currents([figures(row) for row in table]), table)


def test_missing_current_raises():
    sample = figures(currents(samples=1)[0])
    del sample["i7_na"]
    with pytest.raises(inl_compare.CompareError, match="sample 1: i7_na is missing"):
        inl_compare.unit_currents([sample])


@pytest.mark.parametrize("value", [0.0, -200.0, math.nan, math.inf, None])
def test_non_positive_current_raises(value):
    samples = [figures(row) for row in currents(samples=2)]
    samples[1]["i15_na"] = value
    with pytest.raises(inl_compare.CompareError, match="sample 2: i15_na"):
        inl_compare.unit_currents(samples)


def test_no_samples_raise():
    with pytest.raises(inl_compare.CompareError, match="no samples"):
        inl_compare.unit_currents([])


@pytest.mark.parametrize("log", ["i1_na = 200.1\ni2_na = 2OO.3\n", "i1_na = 200.1\ni2_na = 200.3 nA\n",
                                 "i1_na = 200.1\nError: no such vector i(vx2)\n", "i1_na = 200.1\n"],
                         ids=["garbled", "trailing", "error", "truncated"])
def test_garbled_ngspice_log_raises(root, log):
    job = inl_compare.jobs(root / ARRAY, samples=1)[0]
    with pytest.raises(spice.SpiceError):
        spice.parse(log, job.expected)


# Element errors

def test_element_errors_against_own_sample_mean():
    table = np.array([[190.0] + [200.0] * 14, [210.0] * 15])
    pool = inl_compare.element_errors(table)
    mean = (190.0 + 14 * 200.0) / 15
    assert pool.shape == (30,)
    assert pool[0] == pytest.approx(190.0 / mean - 1, rel=1e-12)
    assert pool[1] == pytest.approx(200.0 / mean - 1, rel=1e-12)
    assert np.allclose(pool[15:], 0.0)


def test_element_errors_sum_to_zero_per_sample():
    pool = inl_compare.element_errors(currents(samples=5))
    assert np.allclose(pool.reshape(5, 15).sum(axis=1), 0.0, atol=1e-12)


@pytest.mark.parametrize("shape", [(3, 14), (15,), (0, 15)])
def test_element_errors_wrong_shape_raises(shape):
    with pytest.raises(inl_compare.CompareError, match="shape"):
        inl_compare.element_errors(np.full(shape, 200.0))


@pytest.mark.parametrize("value", [0.0, -200.0, math.nan])
def test_element_errors_non_positive_current_raises(value):
    table = currents(samples=2)
    table[0, 4] = value
    with pytest.raises(inl_compare.CompareError, match="positive"):
        inl_compare.element_errors(table)


def test_pool_sigma_is_population_deviation():
    assert inl_compare.pool_sigma([-1.0, 1.0]) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("pool", [[0.0, 0.0, 0.0], [0.01], [0.01, math.nan]], ids=["flat", "single", "nan"])
def test_pool_sigma_bad_pool_raises(pool):
    with pytest.raises(inl_compare.CompareError):
        inl_compare.pool_sigma(pool)


# INL bound

def test_inl_bound_matches_hand_calculation():
    # 0.0023 * inv_norm(0.995) * sqrt(8) = 0.0023 * 2.5758 * 2.8284 = 0.016757
    assert inl_compare.inl_bound_lsb(SIGMA_REL, 0.99) == pytest.approx(0.016757, abs=2e-6)


def test_inl_bound_follows_the_product_relation(monkeypatch):
    monkeypatch.setattr(inl, "coverage", lambda yield_fraction: NormalDist().inv_cdf(yield_fraction))
    assert inl_compare.inl_bound_lsb(SIGMA_REL, 0.9) == pytest.approx(SIGMA_REL * 1.2816 * math.sqrt(8), rel=1e-4)


def test_tolerance_is_three_binomial_sigmas():
    # 3 sqrt(0.9 * 0.1 / 20000) = 3 * 0.0021213 = 0.0063640
    assert inl_compare.tolerance(0.9) == pytest.approx(0.0063640, abs=1e-7)


# Judge

def test_gaussian_pool_passes():
    sigma_rel, bounds, yields = inl_compare.measure(gaussian_pool())
    assert sigma_rel == pytest.approx(SIGMA_REL, rel=0.01)
    assert inl_compare.judge(yields).passed


def test_yields_on_target_pass():
    verdict = inl_compare.judge(on_target())
    assert verdict.passed and verdict.excess == 0


@pytest.mark.parametrize("target", inl_compare.YIELDS)
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("factor, passed", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_yield_at_tolerance_edge(target, side, factor, passed):
    yields = on_target()
    yields[(target, "resampled")] = target + side * factor * inl_compare.tolerance(target)
    verdict = inl_compare.judge(yields)
    assert verdict.passed is passed
    assert verdict.worst == (target, "resampled")


@pytest.mark.parametrize("excesses, passed", [((0.5, 2.0), False), ((0.3, 0.8), True)], ids=["failing", "passing"])
@pytest.mark.parametrize("reverse", [False, True], ids=["worst_last", "worst_first"])
def test_judge_picks_the_worst_in_either_order(excesses, passed, reverse):
    keys = [(0.9, "gaussian"), (0.99, "resampled")]
    entries = [(key, key[0] - excess * inl_compare.tolerance(key[0])) for key, excess in zip(keys, excesses)]
    verdict = inl_compare.judge(dict(reversed(entries) if reverse else entries))
    assert verdict.passed is passed
    assert verdict.worst == keys[1]
    assert verdict.excess == pytest.approx(excesses[1], rel=1e-9)


@pytest.mark.parametrize("yields", [{}, {(0.9, "gaussian"): 1.2}, {(0.9, "gaussian"): math.nan},
                                    {(1.0, "gaussian"): 0.9}], ids=["empty", "above_one", "nan", "target_one"])
def test_judge_bad_input_raises(yields):
    with pytest.raises(inl_compare.CompareError):
        inl_compare.judge(yields)


# Entry point, with the runs replaced

def test_main_passes_on_drawn_currents(monkeypatch, capsys):
    monkeypatch.setattr(inl_compare, "simulate", lambda *args, **options: currents())
    assert inl_compare.compare(work="unused") == 0
    lines = capsys.readouterr().out.splitlines()
    names = {line.split(" = ")[0] for line in lines if " = " in line}
    for suffix in ("y0p90", "y0p99"):
        assert {f"inl_bound_lsb_{suffix}", f"yield_gaussian_{suffix}", f"yield_resampled_{suffix}",
                f"tolerance_{suffix}"} <= names
    assert "sigma_pool" in names
    assert lines[-1].startswith("PASS inl yield")


def test_main_fails_on_one_sided_coverage(monkeypatch, capsys):
    monkeypatch.setattr(inl_compare, "simulate", lambda *args, **options: currents())
    monkeypatch.setattr(inl, "coverage", lambda yield_fraction: NormalDist().inv_cdf(yield_fraction))
    assert inl_compare.compare(work="unused") == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("FAIL inl yield")


def test_main_missing_current_is_an_error(monkeypatch, capsys, root):
    samples = [figures(row) for row in currents(samples=2)]
    del samples[1]["i3_na"]
    monkeypatch.setattr(spice, "run_all", lambda *args, **options: samples)
    assert inl_compare.compare(work="unused", samples=2, array=root / ARRAY) == 2
    output = capsys.readouterr().out
    assert "ERROR inl yield: sample 2: i3_na is missing" in output
    assert "PASS" not in output and "FAIL" not in output


def test_main_spice_failure_is_an_error(monkeypatch, capsys):
    def fail(*args, **options):
        raise spice.SpiceError("sample01_seed7401: ngspice exited with 1 (no convergence)")

    monkeypatch.setattr(inl_compare, "simulate", fail)
    assert inl_compare.compare(work="unused") == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("ERROR inl yield")


# ngspice smoke run

@pytest.mark.ngspice
def test_two_samples_simulate(root, tmp_path):
    table = inl_compare.simulate(tmp_path, samples=2, array_path=root / ARRAY, workers=2)
    assert table.shape == (2, 15)
    assert np.all((table > 180) & (table < 220))
    assert not np.allclose(table[0], table[1])
