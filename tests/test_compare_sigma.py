"""sigma/I comparison tests"""

import hashlib
import json
import math
import shutil
from pathlib import Path

import pytest

from temper import netlist, sizing
from temper.compare import sigma
from temper.static import design, evaluate

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "signoff_fbdac4"
PATHS = {"sizing": str(ROOT / "design/fbdac4.sizing.json"), "record": str(ROOT / "data/sg13g2_hv.json"),
         "limits": str(ROOT / "signoff/fbdac4.limits.toml"), "spec": str(ROOT / "spec/fbdac4.toml")}
# The fixture's array was drawn from the provisional sizing, so its run is judged against that sizing and the record
# at its size
PROVISIONAL = {**PATHS, "sizing": str(ROOT / "tests/cases/provisional.sizing.json"),
               "record": str(ROOT / "tests/cases/provisional.record.json")}
CORNERS = ["tt", "ss_hot", "fs_hot", "ff_cold", "sf_cold"]
TOLERANCE = 3 / math.sqrt(2 * (40 - 1))
HEADER = "row,where,value,unit,netlist"


def values_line(corner, value, netlist="layout", samples=40):
    return f'sigma_i,"{corner}, sigma/mean of {samples} samples",{value!r},,{netlist}'


def write_signoff(folder, measurements, lines=None, figure=None):
    """A signoff folder with the fixture's report.json and a values.csv of the given corners."""
    (folder / "spec").mkdir(parents=True)
    report = json.loads((FIXTURE / "report.json").read_text())
    report["figures"]["spec.sigma_i"] = figure if figure is not None else max(measurements.values())
    (folder / "report.json").write_text(json.dumps(report))
    rows = lines if lines is not None else [values_line(corner, value) for corner, value in measurements.items()]
    (folder / "spec" / "values.csv").write_text("\n".join([HEADER, *rows, "area_array,the box,11393.9,um2,layout"]) + "\n")
    return folder


@pytest.fixture(scope="module")
def predictions():
    return sigma.predicted(PATHS, CORNERS)


def run(folder, capsys, paths=PATHS):
    code = sigma.main(folder, paths)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    return code, lines


def error_line(folder, capsys):
    """The one line that a comparison that cannot run prints; its exit code must be 2."""
    code, lines = run(folder, capsys)
    assert code == 2
    assert len(lines) == 1 and lines[0].startswith("ERROR sigma: "), lines
    return lines[0]


# Tolerance and judging

def test_tolerance_is_three_standard_errors_of_forty_samples():
    assert sigma.tolerance(40) == pytest.approx(0.3397, abs=1e-4)
    assert sigma.tolerance(40) == pytest.approx(TOLERANCE)


@pytest.mark.parametrize("error, passed", [(TOLERANCE - 1e-4, True), (TOLERANCE + 1e-4, False),
                                           (-TOLERANCE + 1e-4, True), (-TOLERANCE - 1e-4, False)])
def test_error_just_inside_and_just_past_the_tolerance(error, passed):
    rows = sigma.judge({"tt": 2e-3}, {"tt": 2e-3 * (1 + error)}, TOLERANCE, 20.0)
    assert rows[0]["passed"] is passed
    assert rows[0]["error_pct"] == pytest.approx(error * 100)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(factor):
    rows = sigma.judge({"tt": 2e-3}, {"tt": 2e-3 * factor}, TOLERANCE, 20.0)
    assert not rows[0]["passed"]
    assert not rows[0]["stretch_met"]


@pytest.mark.parametrize("error, met", [(0.1999, True), (0.2001, False), (-0.1999, True), (-0.2001, False)])
def test_stretch_row_just_inside_and_past(error, met):
    rows = sigma.judge({"tt": 2e-3}, {"tt": 2e-3 * (1 + error)}, TOLERANCE, 20.0)
    assert rows[0]["stretch_met"] is met and rows[0]["passed"]


@pytest.mark.parametrize("errors, expected", [({"tt": 0.10, "ss_hot": -0.25}, "ss_hot"),
                                              ({"tt": -0.25, "ss_hot": 0.10}, "tt"),
                                              ({"tt": 0.25, "ss_hot": -0.10}, "tt"),
                                              ({"tt": -0.10, "ss_hot": 0.25}, "ss_hot")])
def test_worst_corner_is_the_greatest_error_in_either_order(errors, expected):
    rows = sigma.judge({name: 2e-3 for name in errors}, {name: 2e-3 * (1 + error) for name, error in errors.items()},
                       TOLERANCE, 20.0)
    assert sigma.worst(rows)["corner"] == expected
    lines, passed = sigma.report(rows, TOLERANCE, 20.0)
    assert passed and lines[-2].startswith(f"worst corner {expected}: error") and lines[-1] == "PASS sigma"


def test_report_names_the_failed_corners():
    rows = sigma.judge({"tt": 2e-3, "ss_hot": 2e-3}, {"tt": 4e-3, "ss_hot": 2e-3}, TOLERANCE, 20.0)
    lines, passed = sigma.report(rows, TOLERANCE, 20.0)
    assert not passed
    assert lines[0].startswith("FAIL tt: predicted 0.002, measured 0.004, error +100.0 % (tolerance 33.97 %)")
    assert lines[0].endswith("predict_sigma at most 20 %: not met")
    assert lines[1].startswith("PASS ss_hot") and lines[1].endswith(": met")
    assert lines[-1] == "FAIL sigma: tt"


# Model side

def test_prediction_is_the_unit_sigma_against_the_mean_of_fourteen(predictions):
    for case in design.cases(*PATHS.values()):
        figures, _ = evaluate.figures(case)
        assert predictions[case.name] == pytest.approx(figures["sigma_unit_rel"] * math.sqrt(15 / 14), rel=1e-12)
        print(f"{case.name}: predicted {predictions[case.name]:.5g}")


def test_limits_come_from_the_file(tmp_path):
    found = sigma.limits(PATHS["limits"])
    assert found == {"corners": CORNERS, "samples": 40, "stretch_pct": 20.0}
    changed = tmp_path / "limits.toml"
    changed.write_text(Path(PATHS["limits"]).read_text().replace('figure = "predict.sigma_err_pct"\nmax = 20',
                                                                 'figure = "predict.sigma_err_pct"\nmax = 10'))
    assert sigma.limits(changed)["stretch_pct"] == 10.0


# The real sign-off run

def test_fixture_run_passes(capsys):
    # Draw the provisional array under the design file's name, as the committed netlist was drawn then
    measured_on = json.loads((FIXTURE / "report.json").read_text())["inputs"]["cells/fbdac4_array.spice"]
    text = netlist.render(sizing.load(PROVISIONAL["sizing"]), "design/fbdac4.sizing.json")
    drawn = hashlib.sha256(text.encode()).hexdigest()
    assert drawn == measured_on, "the fixture was measured on another array than the provisional one (see README.md)"
    code, lines = run(FIXTURE, capsys, PROVISIONAL)
    assert code == 0
    assert lines[-1] == "PASS sigma"
    assert [line.split(":")[0] for line in lines[1:6]] == [f"PASS {name}" for name in CORNERS]


def test_fixture_values_are_read_in_the_row_order():
    found = sigma.read_values(FIXTURE, CORNERS, 40)
    assert list(found) == CORNERS
    assert found["ss_hot"] == pytest.approx(0.0018784273089045161)
    assert sigma.read_report(FIXTURE) == ("pass", pytest.approx(0.0026725669770590104))


# Whole runs on made-up variants

@pytest.mark.parametrize("error, code", [(TOLERANCE - 1e-4, 0), (TOLERANCE + 1e-4, 1),
                                         (-TOLERANCE + 1e-4, 0), (-TOLERANCE - 1e-4, 1)])
def test_run_just_inside_and_past_at_one_corner(tmp_path, capsys, predictions, error, code):
    measured = dict(predictions)
    measured["ff_cold"] *= 1 + error
    found, lines = run(write_signoff(tmp_path / "signoff", measured), capsys)
    assert found == code
    assert lines[-1] == ("PASS sigma" if code == 0 else "FAIL sigma: ff_cold")


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_run_factor_of_two_at_every_corner_fails(tmp_path, capsys, predictions, factor):
    measured = {name: value * factor for name, value in predictions.items()}
    code, lines = run(write_signoff(tmp_path / "signoff", measured), capsys)
    assert code == 1
    assert lines[-1] == f"FAIL sigma: {', '.join(CORNERS)}"


# Inputs that fail

def test_missing_folder_fails(tmp_path, capsys):
    assert "report.json: file is missing" in error_line(tmp_path / "absent", capsys)


def test_missing_report_fails(tmp_path, capsys, predictions):
    folder = write_signoff(tmp_path / "signoff", predictions)
    (folder / "report.json").unlink()
    assert "report.json: file is missing" in error_line(folder, capsys)


def test_missing_values_fails(tmp_path, capsys, predictions):
    folder = write_signoff(tmp_path / "signoff", predictions)
    (folder / "spec" / "values.csv").unlink()
    assert "values.csv: file is missing" in error_line(folder, capsys)


def test_garbled_report_fails(tmp_path, capsys, predictions):
    folder = write_signoff(tmp_path / "signoff", predictions)
    (folder / "report.json").write_text('{"checks": {"spec": ')
    assert "not valid JSON" in error_line(folder, capsys)


@pytest.mark.parametrize("status", ["n/a", "open", None])
def test_sigma_not_judged_fails(tmp_path, capsys, predictions, status):
    folder = write_signoff(tmp_path / "signoff", predictions)
    report = json.loads((folder / "report.json").read_text())
    items = report["checks"]["spec"]["items"]
    if status is None:
        items[:] = [item for item in items if item["name"] != "sigma_i"]
    else:
        next(item for item in items if item["name"] == "sigma_i")["status"] = status
    (folder / "report.json").write_text(json.dumps(report))
    assert "sigma_i" in error_line(folder, capsys)


def test_missing_figure_fails(tmp_path, capsys, predictions):
    folder = write_signoff(tmp_path / "signoff", predictions)
    report = json.loads((folder / "report.json").read_text())
    del report["figures"]["spec.sigma_i"]
    (folder / "report.json").write_text(json.dumps(report))
    assert "spec.sigma_i" in error_line(folder, capsys)


def test_report_from_another_run_fails(tmp_path, capsys, predictions):
    folder = write_signoff(tmp_path / "signoff", predictions, figure=max(predictions.values()) * 1.01)
    assert "not from one run" in error_line(folder, capsys)


def test_missing_corner_fails(tmp_path, capsys, predictions):
    lines = [values_line(name, value) for name, value in predictions.items() if name != "fs_hot"]
    folder = write_signoff(tmp_path / "signoff", predictions, lines=lines)
    assert "no sigma_i value at fs_hot" in error_line(folder, capsys)


def test_extra_corner_fails(tmp_path, capsys, predictions):
    lines = [values_line(name, value) for name, value in predictions.items()] + [values_line("tt_warm", 2e-3)]
    folder = write_signoff(tmp_path / "signoff", predictions, lines=lines)
    assert "corner tt_warm is not a corner of the sigma_i row" in error_line(folder, capsys)


def test_corner_twice_fails(tmp_path, capsys, predictions):
    lines = [values_line(name, value) for name, value in predictions.items()] + [values_line("tt", 2e-3)]
    folder = write_signoff(tmp_path / "signoff", predictions, lines=lines)
    assert "corner tt is given twice" in error_line(folder, capsys)


@pytest.mark.parametrize("value", ["0.00x23", "", "nan", "inf", "0", "-0.002"])
def test_garbled_or_non_positive_number_fails(tmp_path, capsys, predictions, value):
    lines = [values_line(name, measured) for name, measured in predictions.items()]
    lines[1] = f'sigma_i,"ss_hot, sigma/mean of 40 samples",{value},,layout'
    folder = write_signoff(tmp_path / "signoff", predictions, lines=lines)
    assert "ss_hot" in error_line(folder, capsys)


@pytest.mark.parametrize("netlist", ["schematic", ""])
def test_netlist_other_than_layout_fails(tmp_path, capsys, predictions, netlist):
    lines = [values_line(name, value, netlist=netlist if name == "tt" else "layout") for name, value in predictions.items()]
    folder = write_signoff(tmp_path / "signoff", predictions, lines=lines)
    assert "tt was measured on the" in error_line(folder, capsys)


def test_other_sample_count_fails(tmp_path, capsys, predictions):
    lines = [values_line(name, value, samples=30 if name == "sf_cold" else 40) for name, value in predictions.items()]
    folder = write_signoff(tmp_path / "signoff", predictions, lines=lines)
    assert "sf_cold has 30 samples, the row 40" in error_line(folder, capsys)


@pytest.mark.parametrize("where", ["tt", "tt, sigma of 40 samples", "tt sample 1"])
def test_unreadable_where_fails(tmp_path, capsys, predictions, where):
    lines = [values_line(name, value) for name, value in predictions.items()]
    lines[0] = f'sigma_i,"{where}",{predictions["tt"]!r},,layout'
    folder = write_signoff(tmp_path / "signoff", predictions, lines=lines)
    assert "cannot read a corner" in error_line(folder, capsys)


def test_garbled_header_fails(tmp_path, capsys, predictions):
    folder = write_signoff(tmp_path / "signoff", predictions)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("netlist", "net", 1))
    assert "the header is not" in error_line(folder, capsys)


# Command line

def test_command_on_a_missing_folder_exits_2(run_temper, tmp_path):
    result = run_temper("compare-sigma", "--signoff", str(tmp_path / "absent"))
    assert result.returncode == 2
    assert result.stdout.strip().startswith("ERROR sigma: ") and len(result.stdout.splitlines()) == 1
    assert "Traceback" not in result.stderr


def test_command_with_a_missing_sizing_exits_2(run_temper, tmp_path):
    result = run_temper("compare-sigma", "--signoff", str(FIXTURE), "--sizing", str(tmp_path / "absent.json"))
    assert result.returncode == 2
    assert "ERROR sigma: " in result.stdout and "absent.json" in result.stdout
