"""INL yield comparison"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, numbers, spice, template
from ..static import inl
from .common import FAILED, NOT_RUN, PASSED, CompareError, error_line, verdict

BITS = 4
UNITS = 2 ** BITS - 1
YIELDS = (0.9, 0.99)
METHODS = ("gaussian", "resampled")

# Units summed at mid code in the drawn DACs. It is written out here rather than taken from inl.py,
# so a fault in inl.py cannot cancel against the draw that checks it.
MID_CODE_UNITS = 8

# Bench of the array
ARRAY = Path("cells/fbdac4_array.spice")
SUBCIRCUIT = "fbdac4_array"
PORTS = ("VDD", "VSS", "VBP") + tuple(f"X{k}" for k in range(1, UNITS + 1))
PROCESS = "tt"
VDD_V = 3.3
DROP_V = 1.0
IREF_NA = 200.0
TEMPERATURE_C = 27

# Monte Carlo samples take spice.SEEDS[400:440]. The mismatch characterisation reserves indices
# 0-399 (two purposes, two decks, two devices, a stride of 50).
SAMPLES = 40
SEED_FIRST = 400

# Drawn DACs per method and the seed of their generator
DRAWS = 20_000
DRAW_SEED = 4_041
TOLERANCE_SIGMAS = 3

WORK = Path("build/compare/inl")
VERDICT = "inl yield"


@dataclass(frozen=True)
class Verdict:
    """Outcome of the yield comparison; worst is the (yield, method) furthest off, in tolerances."""

    passed: bool
    worst: tuple
    measured: float
    tolerance: float
    excess: float


def check_array(path):
    """Absolute path of the array netlist, whose subcircuit must have the bench's ports in order."""
    try:
        return spice.subcircuit_file(path, SUBCIRCUIT, PORTS)
    except spice.SpiceError as error:
        raise CompareError(str(error)) from error


def current_names():
    """Figures each sample's deck prints, unit currents in nA."""
    return tuple(f"i{k}_na" for k in range(1, UNITS + 1))


def jobs(array_path, samples=SAMPLES):
    """One op deck per sample, each with its own seed."""
    array = check_array(array_path)
    try:
        seeds = spice.seed_slice(SEED_FIRST, samples, SAMPLES)
    except spice.SpiceError as error:
        raise CompareError(str(error)) from error
    models = spice.models(PROCESS, mismatch=True)
    found = []
    for index, seed in enumerate(seeds, 1):
        deck = template.render("inl_units.sp.j2", models=models, array=array, seed=seed,
                               temperature_c=TEMPERATURE_C, vdd_v=f"{VDD_V:g}", drop_v=f"{DROP_V:g}",
                               drain_v=f"{VDD_V - DROP_V:g}", iref_na=f"{IREF_NA:g}", units=UNITS)
        found.append(spice.Job(f"sample{index:02d}_seed{seed}", deck, current_names()))
    return found


def unit_currents(figures):
    """Unit currents, nA, a row per sample; each must be present, finite and positive."""
    if not figures:
        raise CompareError("no samples to read")
    rows = []
    for index, sample in enumerate(figures, 1):
        row = []
        for name in current_names():
            value = sample.get(name)
            if value is None:
                raise CompareError(f"sample {index}: {name} is missing")
            value = numbers.finite(value, f"sample {index}: {name}", CompareError)
            if value <= 0:
                raise CompareError(f"sample {index}: {name} = {value!r} is not a positive current")
            row.append(value)
        rows.append(row)
    return np.array(rows)


def element_errors(currents_na):
    """Pool of unit errors, each unit against its own sample's mean: e_jk = I_jk / mean_j - 1."""
    currents_na = np.asarray(currents_na, dtype=float)
    if currents_na.ndim != 2 or currents_na.shape[1] != UNITS or currents_na.shape[0] < 1:
        raise CompareError(f"currents have shape {currents_na.shape}, not (samples, {UNITS})")
    if not (np.all(np.isfinite(currents_na)) and np.all(currents_na > 0)):
        raise CompareError("a unit current is not positive and finite")
    return (currents_na / currents_na.mean(axis=1, keepdims=True) - 1).ravel()


def pool_sigma(pool):
    """Population standard deviation of the pool (ddof 0)."""
    pool = np.asarray(pool, dtype=float)
    if pool.size < 2 or not np.all(np.isfinite(pool)):
        raise CompareError(f"pool of {pool.size} errors is too small or not finite")
    sigma = float(pool.std())
    if not sigma > 0:
        raise CompareError("pool of errors has no spread")
    return sigma


def inl_bound_lsb(sigma_rel, yield_fraction):
    """Mid-code INL, LSB, at which (3) gives sigma_rel as the largest unit sigma_I/I."""
    return sigma_rel / inl.sigma_bound(1.0, yield_fraction, BITS)


def tolerance(yield_fraction, draws=DRAWS):
    """Allowed distance of a measured yield from its target, TOLERANCE_SIGMAS binomial sigmas."""
    return TOLERANCE_SIGMAS * math.sqrt(yield_fraction * (1 - yield_fraction) / draws)


def mid_code_errors(pool, sigma_rel, draws=DRAWS, draw_seed=DRAW_SEED):
    """Mid-code errors of drawn DACs, LSB, for each method.

    Resampled units are drawn independently from the whole pool. Units of one sample are not used
    together, because errors taken against their own sample's mean are correlated.
    """
    pool = np.asarray(pool, dtype=float)
    generator = np.random.default_rng(draw_seed)
    gaussian = generator.normal(0.0, sigma_rel, size=(draws, MID_CODE_UNITS)).sum(axis=1)
    resampled = generator.choice(pool, size=(draws, MID_CODE_UNITS), replace=True).sum(axis=1)
    return {"gaussian": gaussian, "resampled": resampled}


def measure(pool, draws=DRAWS, draw_seed=DRAW_SEED):
    """sigma of the pool, the INL bound of each yield and the measured yields of each method."""
    sigma_rel = pool_sigma(pool)
    errors = mid_code_errors(pool, sigma_rel, draws, draw_seed)
    bounds = {target: inl_bound_lsb(sigma_rel, target) for target in YIELDS}
    yields = {(target, method): float(np.mean(np.abs(errors[method]) <= bounds[target]))
              for target in YIELDS for method in METHODS}
    return sigma_rel, bounds, yields


def judge(yields, draws=DRAWS):
    """Verdict on measured yields keyed by (target, method): every one within its tolerance."""
    if not yields:
        raise CompareError("no measured yields to judge")
    worst = None
    for key, measured in yields.items():
        target = key[0]
        if not (isinstance(target, (int, float)) and 0 < target < 1):
            raise CompareError(f"target yield {target!r} is not strictly between 0 and 1")
        measured = numbers.finite(measured, f"measured yield of {key}", CompareError)
        if not 0 <= measured <= 1:
            raise CompareError(f"measured yield {measured!r} of {key} is not a fraction")
        allowed = tolerance(target, draws)
        excess = abs(measured - target) / allowed
        if worst is None or excess > worst.excess:
            worst = Verdict(excess <= 1, key, measured, allowed, excess)
    return worst


def label(target):
    """Name suffix of a target yield, e.g. y0p90."""
    return f"y{target:.2f}".replace(".", "p")


def report(sigma_rel, bounds, yields, outcome, samples, draws=DRAWS):
    """Lines of figures, name = value, then the verdict line."""
    lines = [f"samples = {samples}", f"errors = {samples * UNITS}", f"draws = {draws}", f"sigma_pool = {sigma_rel:.6g}"]
    for target in YIELDS:
        suffix = label(target)
        lines.append(f"inl_bound_lsb_{suffix} = {bounds[target]:.6g}")
        for method in METHODS:
            lines.append(f"yield_{method}_{suffix} = {yields[(target, method)]:.6g}")
        lines.append(f"tolerance_{suffix} = {tolerance(target, draws):.6g}")
    target, method = outcome.worst
    detail = (f"worst yield_{method}_{label(target)} = {outcome.measured:.4f} against {target:g}, "
              f"{outcome.excess:.2f} of its tolerance {outcome.tolerance:.4f}")
    lines.append(f"{verdict(VERDICT, outcome.passed)}: {detail}")
    return lines


def simulate(work, samples=SAMPLES, array_path=ARRAY, workers=None, progress=None):
    """Unit currents, nA, of the Monte Carlo samples, one ngspice run each."""
    return unit_currents(spice.run_all(jobs(array_path, samples), Path(work), workers, progress=progress))


def compare(work=WORK, array=ARRAY, samples=SAMPLES, workers=None, progress=None):
    """Run the comparison and print its lines; returns 0 on PASS, 1 on FAIL and 2 when it cannot run."""
    try:
        print(f"temper compare-inl: {samples} samples in {work}", flush=True)

        # Simulate, pool the errors and draw the DACs
        currents = simulate(work, samples, array, workers, progress)
        sigma_rel, bounds, yields = measure(element_errors(currents))
        outcome = judge(yields)
    except (CompareError, spice.SpiceError, kit.KitError, inl.InlError, OSError) as error:
        print(error_line(VERDICT, error))
        return NOT_RUN

    print("\n".join(report(sigma_rel, bounds, yields, outcome, samples)))
    return PASSED if outcome.passed else FAILED
