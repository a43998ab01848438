"""Output resistance and optimum bias against ngspice"""

import math
from pathlib import Path

from .. import corners, sizing, spice, template
from ..static import design, evaluate
from ..static.case import CaseError, at_output
from .common import FAILED, NOT_RUN, PASSED, PATHS, CompareError, error_line, point

CORNER = "tt"
# A model within 1.5 times of ngspice passes, so a factor of 2 in either direction fails
ROUT_RATIO = 1.5
# The margins of (10) use the square-law V_OD where ngspice reads PSP's vdss. At tt they differ by
# 0.281 - 0.210 V on the CS and 0.115 - 0.135 V on the SW, which moves the equal-margin gate by about
# 1.3 * 0.091 / 2 = 0.059 V (1.3 being the gate-to-source slope with body effect). The tolerance
# allows that and 40 mV more for the thresholds. A swapped PMOS frame moves the gate by about 0.2 V.
BIAS_TOLERANCE_V = 0.100
OUTPUTS_V = (1.0, 1.65, 2.3)
BIAS_OUTPUTS_V = (1.65, 2.3)
GATE_STEP_V = 0.002
FREQUENCY_HZ = 1e-3
CELL_FILES = {"simple": "cells/fbdac4_unit.spice", "cascoded": "cells/fbdac4_unit_cascoded.spice"}
WORK = Path("build/compare/cell")

# Points that fail and stay in, each with its reason; they are printed as misses and do not fail
# The sized CS sits at a square-law V_OD of 0.45 V at tt against PSP's vdss of 0.30 V, so the optimum
# of (10), which takes the square law's edges, lies far below the real equal-margin point. The
# procedure takes the PSP edges instead, which temper compare-edges holds within 12 mV.
_SQUARE_LAW = "the square law's V_OD of the CS lies 0.15 V above PSP's vdss at the procedure's sizing, so (10) sits low"
MISSES = {
    "bias_1v65": f"{_SQUARE_LAW}: 1.212 V against 1.390 V",
    "bias_2v30": f"{_SQUARE_LAW}: 1.655 V against 1.829 V",
}


def _inputs(paths, cell):
    """The tt case of the design, its figures and the corner."""
    try:
        case = next(case for case in design.cases(paths["sizing"], paths["record"], paths["limits"],
                                                  paths["spec"], cell=cell) if case.name == CORNER)
    except StopIteration as error:
        raise CompareError(f"the specification has no corner {CORNER}") from error
    figures, unavailable = evaluate.figures(case)
    corner = next(corner for corner in corners.load(paths["limits"]) if corner.name == CORNER)
    return case, figures, unavailable, corner


def _common(case, corner, paths):
    design_sizing = sizing.load(paths["sizing"])
    return {
        "models": spice.models(corner.process, False),
        "corner": corner.name,
        "temperature_c": corner.temp,
        "vdd_v": case.vdd_v,
        "iunit_na": case.iunit_na,
        "halves": design_sizing.halves,
        "device": design_sizing.device,
        "half_w_um": design_sizing.half_w_um,
        "l_um": design_sizing.l_um,
        "vbp_guess_v": case.vdd_v - case.cs.vt_v - 0.3,
    }


def rout_jobs(paths, cell):
    """One AC job an output, at the biases of the model's optimum; and the model's R_out of each."""
    case, figures, unavailable, corner = _inputs(paths, cell)
    common = _common(case, corner, paths)
    jobs, predicted = [], {}
    for vout in OUTPUTS_V:
        name = f"rout_{cell}_{evaluate._vout_name(vout)}"
        deck = template.render("static_rout.sp.j2", **common, cell=cell,
                               cell_file=Path(CELL_FILES[cell]).resolve(), vout_v=vout,
                               vout_other_v=(case.vout_min_v + case.vout_max_v) / 2,
                               vswon_v=figures["vswon_v"], vbc_v=figures.get("vbc_v"), frequency_hz=FREQUENCY_HZ)
        jobs.append(spice.Job(name, deck, ("iout_na", "rout_ohm")))
        figure = f"rout_{evaluate._vout_name(vout)}_mohm"
        predicted[name] = figures[figure] * 1e6 if figure in figures else unavailable.get(figure, "not evaluated")
    return jobs, predicted, case


def judge_rout(predicted_ohm, measured_ohm, ratio=ROUT_RATIO):
    """(passed, model over ngspice) of one point; a model that gives no value fails."""
    if isinstance(predicted_ohm, str):
        return False, None
    if not (measured_ohm > 0 and math.isfinite(measured_ohm)):
        raise CompareError(f"ngspice R_out {measured_ohm!r} ohm is not a positive number")
    quotient = predicted_ohm / measured_ohm
    return 1 / ratio <= quotient <= ratio, quotient


def bias_job(paths, vout_v):
    """DC sweep of the SW gate at an output; and the model's optimum of (10) there."""
    case, _, _, corner = _inputs(paths, "simple")
    shifted = at_output(case, vout_v)
    figures, _ = evaluate.figures(shifted)
    common = _common(case, corner, paths)
    deck = template.render("static_bias.sp.j2", **common, cell_file=Path(CELL_FILES["simple"]).resolve(),
                           vout_v=vout_v, gate_start_v=round(vout_v - 1.2, 3), gate_stop_v=round(case.vdd_v - 0.9, 3),
                           gate_step_v=GATE_STEP_V)
    name = f"bias_{evaluate._vout_name(vout_v)}"
    return spice.Job(name, deck, ("points",)), figures["vswon_opt_v"]


def sweep(figures):
    """Gate voltages and the CS and SW margins of a sweep, V, as three lists."""
    try:
        points = int(figures["points"])
        gate = [figures[f"gate_{k}"] for k in range(points)]
        cs = [figures[f"margin_cs_{k}"] for k in range(points)]
        sw = [figures[f"margin_sw_{k}"] for k in range(points)]
    except KeyError as error:
        raise CompareError(f"the sweep lacks the figure {error}") from error
    if points < 2:
        raise CompareError("the sweep has fewer than two points")
    return gate, cs, sw


def single_crossing(x, y, what):
    """x where y changes sign, by linear interpolation; none or more than one change is an error."""
    crossings = [k for k in range(len(y) - 1) if (y[k] < 0) != (y[k + 1] < 0)]
    if len(crossings) != 1:
        raise CompareError(f"{what} crosses zero {len(crossings)} times in the sweep, not once")
    k = crossings[0]
    share = y[k] / (y[k] - y[k + 1])
    return x[k] + share * (x[k + 1] - x[k])


def equal_margin_gate_v(figures):
    """SW gate voltage where the CS and SW margins of a sweep are equal, by linear interpolation.

    The difference margin_cs - margin_sw rises with the gate voltage (X follows the gate up), so
    exactly one sign change is expected; none or more than one is an error.
    """
    gate, cs, sw = sweep(figures)
    return single_crossing(gate, [a - b for a, b in zip(cs, sw)], "the margins' difference")


def judge_bias(predicted_v, measured_v, tolerance_v=BIAS_TOLERANCE_V):
    """(passed, model minus ngspice in V)."""
    error = predicted_v - measured_v
    return abs(error) <= tolerance_v, error


def run(work, paths=PATHS, workers=None, progress=None):
    """Every comparison point: (name, model, ngspice, passed, quotient or error) rows, in order."""
    rout = {cell: rout_jobs(paths, cell) for cell in CELL_FILES}
    biases = [bias_job(paths, vout) for vout in BIAS_OUTPUTS_V]
    jobs = [job for cell in CELL_FILES for job in rout[cell][0]] + [job for job, _ in biases]
    results = dict(zip([job.name for job in jobs], spice.run_all(jobs, Path(work), workers, progress=progress)))
    rows = []
    for cell in CELL_FILES:
        jobs_of_cell, predicted, _ = rout[cell]
        for job in jobs_of_cell:
            measured = results[job.name]["rout_ohm"]
            passed, quotient = judge_rout(predicted[job.name], measured)
            rows.append((job.name, predicted[job.name], measured, passed, quotient))
    for job, predicted_v in biases:
        measured_v = equal_margin_gate_v(results[job.name])
        passed, error = judge_bias(predicted_v, measured_v)
        rows.append((job.name, predicted_v, measured_v, passed, error))
    return rows


def compare(work=WORK, workers=None, progress=None):
    """Run the comparison and print its lines; returns 0 on PASS, 1 on FAIL and 2 when it cannot run."""
    print(f"temper compare-cell: R_out within {ROUT_RATIO} times and the SW bias within "
          f"{BIAS_TOLERANCE_V * 1e3:.0f} mV of ngspice at {CORNER}", flush=True)
    try:
        rows = run(work, workers=workers, progress=progress)
    except (CompareError, spice.SpiceError, CaseError) as error:
        print(error_line("compare-cell", error))
        return NOT_RUN
    print("\n".join(report(rows)))
    return FAILED if any(not passed and name not in MISSES for name, _, _, passed, _ in rows) else PASSED


def report(rows, misses=MISSES):
    """Lines of every point: model, ngspice, their ratio or difference, and the verdict."""
    found = []
    for name, model, measured, passed, quotient in rows:
        found.append(f"{name}_model = {model:.6g}" if not isinstance(model, str) else f"{name}_model: no value ({model})")
        found.append(f"{name}_ngspice = {measured:.6g}")
        if quotient is not None:
            found.append(f"{name}_{'ratio' if name.startswith('rout') else 'error_v'} = {quotient:.4g}")
        found.append(point(name, passed, misses))
    return found
