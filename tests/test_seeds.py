"""Seed slices of the Monte Carlo runs"""

from itertools import combinations

from temper import spice
from temper.block import vswon_check
from temper.characterise import mismatch
from temper.compare import inl as inl_compare, sat_runs

USERS = {"temper/characterise/mismatch.py", "temper/compare/inl.py", "temper/compare/sat_runs.py",
         "temper/block/vswon_check.py"}


def slices():
    """Indices into spice.SEEDS that each run reserves."""
    found = {}
    width = len(mismatch.DEVICES) * mismatch.SEED_STRIDE
    for purpose, blocks in mismatch.SEED_BLOCKS.items():
        for deck, first in zip(("pairs", "vgs"), blocks):
            found[f"mismatch {purpose} {deck}"] = range(first, first + width)
    found["inl comparison"] = range(inl_compare.SEED_FIRST, inl_compare.SEED_FIRST + inl_compare.SAMPLES)
    found["sat margins"] = range(sat_runs.SEED_FIRST, sat_runs.SEED_FIRST + sat_runs.SAMPLES)
    found["vswon generator"] = range(vswon_check.SEED_FIRST, vswon_check.SEED_FIRST + vswon_check.SAMPLES)
    return found


def test_every_user_has_a_slice(root):
    users = {path.relative_to(root).as_posix() for path in (root / "temper").rglob("*.py")
             if "SEEDS" in path.read_text() and path.name != "spice.py"}
    assert users == USERS


def test_seeds_are_distinct():
    assert len(set(spice.SEEDS)) == len(spice.SEEDS)


def test_slices_lie_within_the_seeds():
    for name, indices in slices().items():
        assert 0 <= indices.start and indices.stop <= len(spice.SEEDS), name


def test_slices_do_not_overlap():
    for (first, one), (second, other) in combinations(slices().items(), 2):
        assert not set(one) & set(other), f"{first} and {second}"
