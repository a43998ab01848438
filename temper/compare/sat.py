"""Saturation yield against an ngspice Monte Carlo"""

import dataclasses
from pathlib import Path

import numpy as np

from .. import corners, kit, numbers, sizing, spice, template
from ..static import design, windows
from ..static.accuracy import sigma_rel
from ..static.case import CaseError
from ..static.device import ModelError
from . import sat_runs
from .cell import CELL_FILES, single_crossing, sweep
from .common import FAILED, NOT_RUN, PASSED, PATHS, CompareError, error_line, verdict

CORNER = "tt"
# Stress points: the supply lowered, and the output raised until (22) predicts the target yield
STRESS = ((3.0, 0.35), (2.9, 0.42), (2.8, 0.49))
SAMPLES = 40
GATE_STEP_V = 0.0005
SEARCH_STEPS = 40
YIELD_RESOLUTION = 0.005
RESAMPLES = 2000
RESAMPLE_SEED = 5_051
TOLERANCE_SIGMAS = 3
# Stated approximation of the model: the linearised spread of each edge and the four bounds taken
# as independent, although the two lower bounds share the CS and the cells of a sample share VBP
MODEL_APPROXIMATION = 0.03
# The square of the planted fault must move every prediction at least this much
SQUARE_SHIFT = 0.2
VERDICT = "sat yield"
WORK = Path("build/compare/sat")


def stress_case(case, vdd_v, vout_v):
    """The tt case at a stress point. VSWON is forced by an ideal source there, so its generator
    adds no spread."""
    return dataclasses.replace(case, vdd_v=vdd_v, vout_min_v=min(case.vout_min_v, vout_v - 0.1),
                               vout_max_v=vout_v, sigma_vswon_v=0.0)


def edges_job(paths, case, corner, vdd_v, vout_v, name):
    """Nominal sweep of the SW gate of the unit cell at a stress point."""
    design_sizing = sizing.load(paths["sizing"])
    deck = template.render(
        "static_bias.sp.j2", models=spice.models(corner.process, False), corner=corner.name,
        temperature_c=corner.temp, vdd_v=vdd_v, iunit_na=case.iunit_na, halves=design_sizing.halves,
        device=design_sizing.device, half_w_um=design_sizing.half_w_um, l_um=design_sizing.l_um,
        vbp_guess_v=vdd_v - case.cs.vt_v - 0.3, cell_file=Path(CELL_FILES["simple"]).resolve(), vout_v=vout_v,
        gate_start_v=round(vout_v - 1.2, 4), gate_stop_v=round(vdd_v - 0.5, 4), gate_step_v=GATE_STEP_V)
    return spice.Job(name, deck, ("points",))


def nominal_edges_v(figures):
    """Node voltages of VSWON at the SW saturation edge (low) and the CS saturation edge (high)."""
    gate, cs, sw = sweep(figures)
    return single_crossing(gate, sw, "the SW margin"), single_crossing(gate, cs, "the CS margin")


def predicted(case, low_v, high_v):
    """Yield of a bound and of a cell at the midpoint (14) of a nominal window, (17), (18), (22)."""
    sigma_unit = sigma_rel(case)
    upper = windows.sigma_upper_v(case, case.sigma_vswon_v)
    lower = windows.sigma_lower_v(case, sigma_unit, case.sigma_vswon_v)
    # From VDD down the low VSWON edge is the upper gate edge
    return windows.window(case.vdd_v - low_v, case.vdd_v - high_v, upper, lower, case.cell)


def find_stress(paths, case, corner, vdd_v, target, work):
    """Output voltage at which the nominal window gives the target cell yield, by bisection with a
    bounded count; the nominal edges and prediction there."""
    def evaluate(vout_v, step):
        job = edges_job(paths, case, corner, vdd_v, vout_v, f"edges_{vdd_v:.2f}_{step:02d}")
        low, high = nominal_edges_v(spice.run(job, Path(work) / job.name))
        stressed = stress_case(case, vdd_v, vout_v)
        return low, high, stressed, predicted(stressed, low, high)

    # Bracket: the window is wide at the output limit and closed well above it
    low_vout, high_vout = case.vout_max_v, vdd_v - 0.2
    for step in range(SEARCH_STEPS):
        vout = (low_vout + high_vout) / 2
        try:
            low, high, stressed, prediction = evaluate(vout, step)
        except CompareError:
            # No window at all: the output is too high
            high_vout = vout
            continue
        if abs(prediction["yield_cell"] - target) <= YIELD_RESOLUTION:
            return vout, low, high, stressed, prediction
        if prediction["yield_cell"] > target:
            low_vout = vout
        else:
            high_vout = vout
    raise CompareError(f"no output gives a predicted yield of {target} at VDD {vdd_v} V in {SEARCH_STEPS} steps")


def good_cells(samples):
    """Per sample, how many cells have SW, SWB and CS past the saturation edge at codes 0 and 15."""
    counts = []
    for index, sample in enumerate(samples, 1):
        count = 0
        for unit, margins in sample.items():
            try:
                values = {name: margins[name] for name in sat_runs.KINDS}
            except (KeyError, TypeError) as error:
                raise CompareError(f"sample {index} unit {unit}: margin {error} is missing") from error
            values = [numbers.finite(value, f"sample {index} unit {unit}: margin {name}", CompareError)
                      for name, value in values.items()]
            count += all(value >= 0 for value in values)
        counts.append(count)
    return counts


def measured(counts, cells):
    """Yield over all cells, and its sigma from resampling the samples (a sample's cells share VBP)."""
    counts = np.asarray(counts, dtype=float)
    if counts.size < 2 or cells < 1:
        raise CompareError(f"{counts.size} samples of {cells} cells are too few to judge")
    generator = np.random.default_rng(RESAMPLE_SEED)
    draws = generator.integers(0, counts.size, size=(RESAMPLES, counts.size))
    resampled = counts[draws].sum(axis=1) / (counts.size * cells)
    return float(counts.sum() / (counts.size * cells)), float(resampled.std())


def judge(prediction, measurement, spread):
    """(passed, tolerance): the prediction within three resampling sigmas plus the approximation."""
    tolerance = TOLERANCE_SIGMAS * spread + MODEL_APPROXIMATION
    return abs(prediction - measurement) <= tolerance, tolerance


def run(work, paths=PATHS, samples=SAMPLES, workers=None, progress=None):
    """Every stress point: its conditions, prediction, the square's prediction and the measurement."""
    case = next(item for item in design.cases(paths["sizing"], paths["record"], paths["limits"], paths["spec"])
                if item.name == CORNER)
    corner = next(item for item in corners.load(paths["limits"]) if item.name == CORNER)
    rows = []
    for vdd, target in STRESS:
        vout, low, high, stressed, prediction = find_stress(paths, case, corner, vdd, target, Path(work) / "edges")
        # Check the point against the planted fault with the powers written out, so that the
        # fault itself cannot hide here
        square = prediction["yield_sw"] ** 2
        if square - prediction["yield_sw"] ** 4 < SQUARE_SHIFT:
            raise CompareError(f"at VDD {vdd} V a square moves the prediction by only "
                               f"{square - prediction['yield_sw'] ** 4:.3f}; move the stress point")
        shared = (2 * prediction["yield_sw"] - 1) ** 2
        vswon = (low + high) / 2                                                           # (14)
        runs = sat_runs.run(Path(work) / f"mc_{vdd:.2f}", CORNER, vdd, vout, vswon, samples=samples,
                            workers=workers, progress=progress)
        counts = good_cells(runs["margins"])
        yield_measured, spread = measured(counts, len(runs["margins"][0]))
        passed, tolerance = judge(prediction["yield_cell"], yield_measured, spread)
        rows.append({"vdd_v": vdd, "vout_v": vout, "vswon_v": vswon, "edge_low_v": low, "edge_high_v": high,
                     "half_window_mv": prediction["half_window_v"] * 1e3,
                     "sigma_mv": prediction["sigma_max_v"] * 1e3, "yield_sw": prediction["yield_sw"],
                     "predicted": prediction["yield_cell"], "square": square, "shared_threshold": shared,
                     "measured": yield_measured,
                     "spread": spread, "tolerance": tolerance, "passed": passed})
    return rows


def report(rows):
    """Lines of every stress point, name = value, and the verdict line."""
    lines = []
    for number, row in enumerate(rows, 1):
        for name in ("vdd_v", "vout_v", "vswon_v", "edge_low_v", "edge_high_v", "half_window_mv", "sigma_mv",
                     "yield_sw", "predicted", "square", "shared_threshold", "measured", "spread", "tolerance"):
            lines.append(f"point{number}_{name} = {row[name]:.6g}")
        lines.append(f"{verdict(f'point{number}', row['passed'])}: predicted {row['predicted']:.3f}, "
                     f"measured {row['measured']:.3f}, tolerance {row['tolerance']:.3f}")
    failed = [number for number, row in enumerate(rows, 1) if not row["passed"]]
    lines.append(verdict(VERDICT, not failed) + (f": points {failed}" if failed else ""))
    return lines


def compare(work=WORK, samples=SAMPLES, workers=None, progress=None):
    """Run the comparison and print its lines; returns 0 on PASS, 1 on FAIL and 2 when it cannot run."""
    print(f"temper compare-sat: {len(STRESS)} stress points at {CORNER}, {samples} samples each", flush=True)
    try:
        rows = run(work, samples=samples, workers=workers, progress=progress)
    except (CompareError, CaseError, ModelError, spice.SpiceError, kit.KitError, OSError) as error:
        print(error_line(VERDICT, error))
        return NOT_RUN
    print("\n".join(report(rows)))
    return PASSED if all(row["passed"] for row in rows) else FAILED
