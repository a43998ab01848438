"""Predicted sigma/I against sign-off"""

import csv
import json
import math
import re
from pathlib import Path

from .. import corners, kit, sizing
from ..characterise.record import RecordError
from ..static import accuracy, design
from ..static.case import CaseError, read_toml
from ..static.device import ModelError
from .common import FAILED, NOT_RUN, PASSED, PATHS, CompareError, error_line, verdict

SIGNOFF = "build/signoff/fbdac4"
ROW = "sigma_i"
STRETCH_ROW = "predict_sigma"
NETLIST = "layout"
VERDICT = "sigma"
WHERE = re.compile(r"(?P<corner>[A-Za-z0-9_]+), sigma/mean of (?P<samples>\d+) samples")
JUDGED = ("pass", "fail")
COLUMNS = ("row", "where", "value", "unit", "netlist")

# A sigma estimated from n samples has a relative standard error of 1/sqrt(2 (n - 1)), 11.3 % at 40.
# Three of them let a right model fail at one corner in about 0.3 % of seed sets, and still fail a
# model that is off by a factor of 2.
STANDARD_ERRORS = 3


def tolerance(samples):
    """Largest |measured/predicted - 1| that a sigma of `samples` samples allows.

    At 40 samples it is 3/sqrt(78) = 33.97 %, so a prediction off by a factor of 2 (+100 % or -50 %)
    fails.
    """
    if samples < 2:
        raise CompareError(f"a sigma of {samples} samples has no spread to judge")
    return STANDARD_ERRORS / math.sqrt(2 * (samples - 1))


def _positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise CompareError(f"{what} = {value!r} is not a number") from error
    if isinstance(value, bool) or not math.isfinite(number) or number <= 0:
        raise CompareError(f"{what} = {value!r} is not a finite positive number")
    return number


def limits(path):
    """Corners and samples of the sigma_i row and the stretch row's greatest error in %."""
    rows = {row.get("name"): row for row in read_toml(path).get("spec", []) if isinstance(row, dict)}
    if ROW not in rows or STRETCH_ROW not in rows:
        raise CompareError(f"{path}: no {ROW} or {STRETCH_ROW} row")
    row = rows[ROW]
    names = row["corners"] if "corners" in row else [corner.name for corner in corners.load(path)]
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise CompareError(f"{path}: the {ROW} row's corners are not a list of names")
    samples = row.get("samples")
    if isinstance(samples, bool) or not isinstance(samples, int):
        raise CompareError(f"{path}: the {ROW} row's samples = {samples!r} is not a whole number")
    stretch_pct = _positive(rows[STRETCH_ROW].get("max"), f"{path} {STRETCH_ROW} max")
    return {"corners": names, "samples": samples, "stretch_pct": stretch_pct}


def _read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError as error:
        raise CompareError(f"{path}: file is missing") from error


def read_report(folder):
    """Status of the sigma_i item and the spec.sigma_i figure of signoff's report.json."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(_read(path))
        items = report["checks"]["spec"]["items"]
        figure = report["figures"][f"spec.{ROW}"]
    except json.JSONDecodeError as error:
        raise CompareError(f"{path}: not valid JSON ({error})") from error
    except (KeyError, TypeError) as error:
        raise CompareError(f"{path}: no spec check with items, or no figure spec.{ROW} ({error})") from error
    found = [item for item in items if isinstance(item, dict) and item.get("name") == ROW]
    if len(found) != 1:
        raise CompareError(f"{path}: the spec check has {len(found)} items {ROW}, not one")
    status = found[0].get("status")
    if status not in JUDGED:
        raise CompareError(f"{path}: the spec check did not judge {ROW} (status {status!r})")
    return status, _positive(figure, f"{path} spec.{ROW}")


def read_values(folder, names, samples):
    """sigma/mean of the extracted array at each corner, from signoff's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    reader = csv.DictReader(_read(path).splitlines())
    if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
        raise CompareError(f"{path}: the header is not {','.join(COLUMNS)}")
    found = {}
    for number, line in enumerate(reader, 2):
        if line["row"] != ROW:
            continue
        where = f"{path} line {number}"
        match = WHERE.fullmatch(line["where"] or "")
        if not match:
            raise CompareError(f"{where}: cannot read a corner and a sample count from {line['where']!r}")
        corner = match["corner"]
        if int(match["samples"]) != samples:
            raise CompareError(f"{where}: {corner} has {match['samples']} samples, the row {samples}")
        if line["netlist"] != NETLIST:
            raise CompareError(f"{where}: {corner} was measured on the {line['netlist']!r} netlist, not {NETLIST!r}")
        if corner not in names:
            raise CompareError(f"{where}: corner {corner} is not a corner of the {ROW} row")
        if corner in found:
            raise CompareError(f"{where}: corner {corner} is given twice")
        found[corner] = _positive(line["value"], f"{where} {corner}")
    missing = [name for name in names if name not in found]
    if missing:
        raise CompareError(f"{path}: no {ROW} value at {', '.join(missing)}")
    return {name: found[name] for name in names}


def predicted(paths, names):
    """The model's sigma/I of unit 8 against the mean of the other units, at each corner."""
    cases = {case.name: case for case in design.cases(paths["sizing"], paths["record"], paths["limits"],
                                                      paths["spec"])}
    missing = [name for name in names if name not in cases]
    if missing:
        raise CompareError(f"{paths['limits']}: the model has no corner {', '.join(missing)}")
    found = {}
    for name in names:
        case = cases[name]
        # Read one unit against the mean of the others, as the row does
        found[name] = accuracy.sigma_rel(case) * math.sqrt(1 + 1 / (case.units - 1))
    return found


def judge(predictions, measurements, tolerance_rel, stretch_pct):
    """One row a corner: predicted, measured, error in %, within the tolerance, within the stretch row."""
    rows = []
    for name, prediction in predictions.items():
        error_pct = (measurements[name] / prediction - 1) * 100
        rows.append({"corner": name, "predicted": prediction, "measured": measurements[name], "error_pct": error_pct,
                     "passed": abs(error_pct) <= tolerance_rel * 100, "stretch_met": abs(error_pct) <= stretch_pct})
    return rows


def worst(rows):
    """The row of the greatest |error|."""
    return max(rows, key=lambda row: abs(row["error_pct"]))


def report(rows, tolerance_rel, stretch_pct):
    """Lines of every corner, the worst corner and the verdict line."""
    lines = []
    for row in rows:
        lines.append(f"{'PASS' if row['passed'] else 'FAIL'} {row['corner']}: predicted {row['predicted']:.5g}, "
                     f"measured {row['measured']:.5g}, error {row['error_pct']:+.1f} % "
                     f"(tolerance {tolerance_rel * 100:.2f} %), {STRETCH_ROW} at most {stretch_pct:g} %: "
                     f"{'met' if row['stretch_met'] else 'not met'}")
    found = worst(rows)
    lines.append(f"worst corner {found['corner']}: error {found['error_pct']:+.1f} %, "
                 f"{STRETCH_ROW} {'met' if found['stretch_met'] else 'not met'}")
    failed = [row["corner"] for row in rows if not row["passed"]]
    lines.append(verdict(VERDICT, not failed) + (f": {', '.join(failed)}" if failed else ""))
    return lines, not failed


def main(signoff=SIGNOFF, paths=PATHS):
    """Run the comparison; 0 on PASS, 1 on FAIL, 2 when it cannot run."""
    try:
        # Read the row, the run and the model
        row = limits(paths["limits"])
        status, figure = read_report(signoff)
        measurements = read_values(signoff, row["corners"], row["samples"])
        if not math.isclose(max(measurements.values()), figure, rel_tol=1e-9):
            raise CompareError(f"{signoff}: report.json gives spec.{ROW} {figure:.6g}, values.csv a greatest "
                               f"value of {max(measurements.values()):.6g}, so they are not from one run")
        predictions = predicted(paths, row["corners"])
        tolerance_rel = tolerance(row["samples"])
    except (CompareError, CaseError, ModelError, RecordError, sizing.SizingError, corners.CornerError,
            kit.KitError, OSError) as error:
        print(error_line(VERDICT, error))
        return NOT_RUN
    # Judge every corner
    print(f"temper compare-sigma: {ROW} of {signoff} ({status} at sign-off), {len(measurements)} corners of "
          f"{row['samples']} samples, against {paths['sizing']}")
    lines, passed = report(judge(predictions, measurements, tolerance_rel, row["stretch_pct"]),
                           tolerance_rel, row["stretch_pct"])
    print("\n".join(lines))
    return PASSED if passed else FAILED
