"""Saturation yield against an ngspice Monte Carlo"""

import dataclasses
from pathlib import Path
from statistics import NormalDist

import numpy as np

from .. import corners, kit, numbers, sizing, spice, template
from ..static import design, windows
from ..static.accuracy import sigma_rel
from ..static.case import CaseError
from ..static.device import ModelError, overdrive_v
from . import sat_runs
from .cell import CELL_FILES, single_crossing, sweep
from .common import FAILED, NOT_RUN, PASSED, PATHS, CompareError, error_line, verdict

CORNER = "tt"
# Stress points: the supply lowered, and the output raised until the correlated relation predicts
# the target yield
STRESS = ((3.0, 0.35), (2.9, 0.42), (2.8, 0.49))
SAMPLES = 40
GATE_STEP_V = 0.0005
SEARCH_STEPS = 40
YIELD_RESOLUTION = 0.005
RESAMPLES = 2000
RESAMPLE_SEED = 5_051
TOLERANCE_SIGMAS = 3
# Stated approximation of the model: the linearised spread of each edge, and the two switches of a
# cell taken as independent, although their lower bounds share the CS and the cells of a sample share VBP
MODEL_APPROXIMATION = 0.03
# A cell of one switch, the planted fault, must move every prediction at least this much
FAULT_SHIFT = 0.2
# Upper and lower bound of each switch of a cell, as margin kinds
SWITCH_BOUNDS = (("sw", "cs15"), ("swb", "cs0"))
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
    """Yields at the midpoint (14) of a nominal window: of a bound and of a cell by (17), (18) and
    (22) (yield_sw, eq22), and with the two bounds of a switch correlated (yield_switch, yield_cell)."""
    sigma_unit = sigma_rel(case)
    upper = windows.sigma_upper_v(case, case.sigma_vswon_v)
    lower = windows.sigma_lower_v(case, sigma_unit, case.sigma_vswon_v)

    # From VDD down the low VSWON edge is the upper gate edge
    edges = (case.vdd_v - low_v, case.vdd_v - high_v)
    paper = windows.window(*edges, upper, lower, case.cell)
    shared = windows.window_of_switches(*edges, upper, lower, windows.shared_variance_simple(case, case.sigma_vswon_v))
    return {"half_window_v": paper["half_window_v"], "sigma_upper_v": upper, "sigma_lower_v": lower,
            "sigma_max_v": paper["sigma_max_v"], "yield_sw": paper["yield_sw"], "eq22": paper["yield_cell"],
            "correlation": shared["correlation"], "yield_switch": shared["yield_switch"],
            "yield_cell": shared["yield_cell"]}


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


def margin_table(samples):
    """Margins, mV, as an array of samples x units x sat_runs.KINDS."""
    table = []
    for index, sample in enumerate(samples, 1):
        rows = []
        for unit, margins in sample.items():
            try:
                values = {name: margins[name] for name in sat_runs.KINDS}
            except (KeyError, TypeError) as error:
                raise CompareError(f"sample {index} unit {unit}: margin {error} is missing") from error
            rows.append([numbers.finite(value, f"sample {index} unit {unit}: margin {name}", CompareError)
                         for name, value in values.items()])
        if table and len(rows) != len(table[0]):
            raise CompareError(f"sample {index} has {len(rows)} units, sample 1 has {len(table[0])}")
        table.append(rows)
    if not table or not table[0]:
        raise CompareError("no margins to read")
    return np.asarray(table, dtype=float)


def good_cells(samples):
    """Per sample, how many cells have SW, SWB and CS past the saturation edge at codes 0 and 15."""
    return [int(count) for count in (margin_table(samples) >= 0).all(axis=2).sum(axis=1)]


def split(samples):
    """Each bound's fail rate, spread (mV) and mean (mV), and for each switch the rate at which both
    its bounds fail and the correlation of its two margins, over every cell of every sample."""
    table = margin_table(samples)
    if table.shape[0] * table.shape[1] < 3:
        raise CompareError(f"{table.shape[0] * table.shape[1]} cells are too few to split")
    column = {kind: table[..., k].ravel() for k, kind in enumerate(sat_runs.KINDS)}
    found = {}
    for kind, values in column.items():
        found[f"fail_{kind}"] = float(np.mean(values < 0))
        found[f"sigma_{kind}_mv"] = float(np.std(values, ddof=1))
        found[f"mean_{kind}_mv"] = float(np.mean(values))

    # Pair the bounds of one switch, and the like bounds of the two switches
    for upper, lower in SWITCH_BOUNDS:
        found[f"both_fail_{upper}"] = float(np.mean((column[upper] < 0) & (column[lower] < 0)))
        found[f"correlation_{upper}"] = _correlation(column[upper], column[lower], f"{upper} and {lower}")
    for first, second in zip(*SWITCH_BOUNDS):
        found[f"correlation_{first}_{second}"] = _correlation(column[first], column[second], f"{first} and {second}")
    return found


def _correlation(first, second, what):
    if not (np.std(first) > 0 and np.std(second) > 0):
        raise CompareError(f"the margins {what} do not vary, so they have no correlation")
    return float(np.corrcoef(first, second)[0, 1])


def expected_split(prediction, gate_per_source):
    """The model's figures of split(): gate-referred sigmas and half-window over the gate-per-source
    slope give them at the switch's source, where ngspice reads the margins."""
    normal = NormalDist()
    half = prediction["half_window_v"]
    upper, lower, rho = prediction["sigma_upper_v"], prediction["sigma_lower_v"], prediction["correlation"]
    fail_upper, fail_lower = normal.cdf(-half / upper), normal.cdf(-half / lower)

    # Both bounds fail where the two negated margins both hold
    return {"fail_upper_model": fail_upper, "fail_lower_model": fail_lower,
            "both_fail_model": windows.both_bounds_hold(-half, -half, upper, lower, rho),
            "both_fail_eq22": fail_upper * fail_lower,
            "sigma_upper_drain_mv": upper / gate_per_source * 1e3,
            "sigma_lower_drain_mv": lower / gate_per_source * 1e3,
            "mean_drain_mv": half / gate_per_source * 1e3, "correlation_model": rho}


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
    """Every stress point: its conditions, both relations, the measurement and its split by bound."""
    case = next(item for item in design.cases(paths["sizing"], paths["record"], paths["limits"], paths["spec"])
                if item.name == CORNER)
    corner = next(item for item in corners.load(paths["limits"]) if item.name == CORNER)
    rows = []
    for vdd, target in STRESS:
        vout, low, high, stressed, prediction = find_stress(paths, case, corner, vdd, target, Path(work) / "edges")
        # Check the point against the planted fault, a cell of one switch, with the power written
        # out, so that the fault itself cannot hide here
        one_switch = prediction["yield_switch"]
        if one_switch - one_switch ** 2 < FAULT_SHIFT:
            raise CompareError(f"at VDD {vdd} V a cell of one switch moves the prediction by only "
                               f"{one_switch - one_switch ** 2:.3f}; move the stress point")
        vswon = (low + high) / 2                                                           # (14)
        runs = sat_runs.run(Path(work) / f"mc_{vdd:.2f}", CORNER, vdd, vout, vswon, samples=samples,
                            workers=workers, progress=progress)
        counts = good_cells(runs["margins"])
        yield_measured, spread = measured(counts, len(runs["margins"][0]))
        passed, tolerance = judge(prediction["yield_cell"], yield_measured, spread)

        # Split the failures by bound, against the model at the switch's source
        slope = windows.gate_per_source(stressed, stressed.sw, overdrive_v(stressed.cs, stressed.iunit_a))
        rows.append({"vdd_v": vdd, "vout_v": vout, "vswon_v": vswon, "edge_low_v": low, "edge_high_v": high,
                     "half_window_mv": prediction["half_window_v"] * 1e3,
                     "sigma_upper_mv": prediction["sigma_upper_v"] * 1e3,
                     "sigma_lower_mv": prediction["sigma_lower_v"] * 1e3,
                     "sigma_mv": prediction["sigma_max_v"] * 1e3, "yield_sw": prediction["yield_sw"],
                     "eq22": prediction["eq22"], "eq22_bias": prediction["eq22"] - yield_measured,
                     "correlation": prediction["correlation"], "yield_switch": one_switch,
                     "predicted": prediction["yield_cell"],
                     "measured": yield_measured, "spread": spread, "tolerance": tolerance, "passed": passed,
                     "gate_per_source": slope, **split(runs["margins"]), **expected_split(prediction, slope)})
    return rows


# Lines of a stress point: the point, the relations, the measurement, then the split by bound
POINT_NAMES = ("vdd_v", "vout_v", "vswon_v", "edge_low_v", "edge_high_v", "half_window_mv", "sigma_upper_mv",
               "sigma_lower_mv", "sigma_mv", "yield_sw", "eq22", "correlation", "yield_switch", "predicted",
               "measured", "spread", "tolerance", "eq22_bias")
SPLIT_NAMES = ("gate_per_source",
               *(f"fail_{kind}" for kind in sat_runs.KINDS), "fail_upper_model", "fail_lower_model",
               *(f"both_fail_{upper}" for upper, _ in SWITCH_BOUNDS), "both_fail_model", "both_fail_eq22",
               *(f"sigma_{kind}_mv" for kind in sat_runs.KINDS), "sigma_upper_drain_mv", "sigma_lower_drain_mv",
               *(f"mean_{kind}_mv" for kind in sat_runs.KINDS), "mean_drain_mv",
               *(f"correlation_{upper}" for upper, _ in SWITCH_BOUNDS), "correlation_model",
               *(f"correlation_{first}_{second}" for first, second in zip(*SWITCH_BOUNDS)))


def report(rows):
    """Lines of every stress point, name = value, and the verdict line."""
    lines = []
    for number, row in enumerate(rows, 1):
        for name in POINT_NAMES + SPLIT_NAMES:
            lines.append(f"point{number}_{name} = {row[name]:.6g}")
        lines.append(f"{verdict(f'point{number}', row['passed'])}: predicted {row['predicted']:.3f}, "
                     f"measured {row['measured']:.3f}, tolerance {row['tolerance']:.3f}, "
                     f"(22) {row['eq22']:.3f} (bias {row['eq22_bias']:+.3f})")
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
