"""Tables and verdicts of the dynamic command"""

import json
import re
from pathlib import Path

import pytest

from temper import verdict
from temper.dynamic import case, cell, report

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/dynamic_simple.toml"
CALIBRATION = ROOT / "data/crossing_calibration.json"
LINES = ROOT / "tests/cases/dynamic_design.lines"
SKEW_HEADS = [head for section, head, _ in report.HEADS.values() if section == report.SKEWS]


def _calibration(path, corners):
    """The committed calibration cut down to some corners."""
    data = json.loads(CALIBRATION.read_text())
    data["corners"] = {corner: entry for corner, entry in data["corners"].items() if corner in corners}
    path.write_text(json.dumps(data))
    return path


def test_lines_are_the_flat_lines_of_each_figure():
    item = case.load(CASE)
    expected = [f"tt.{name} = {float(value):.6g}" for name, value in cell.figures(item).items()]
    assert report.lines([item]) == expected
    assert report.lines([item], {"ss_hot": []}) == expected + ["tt.skew = not calibrated"]


@pytest.mark.parametrize("value, words", [(249.9, "met, 0.100 ns to spare"), (250.0, "met, 0 ns to spare"),
                                          (250.1, "not met by 0.100 ns")])
def test_settling_just_inside_and_just_past_the_settle_row(value, words):
    checks = report.checks(["tt"], 250.0)
    assert [check.figure for check in checks] == ["t_common_worst_ns", "t_zero_worst_ns"]
    for check in checks:
        assert check.sense == verdict.MAX and check.bounds == {"tt": 250.0}
        assert verdict.words(check, verdict.margins(check, {"tt": {check.figure: value}})) == words


def test_settling_worst_corner_in_either_order():
    check = report.checks(["tt", "ss_hot"], 250.0)[0]
    for first, second, worst in ((9.0, 11.0, "ss_hot"), (11.0, 9.0, "tt")):
        found = verdict.margins(check, {"tt": {check.figure: first}, "ss_hot": {check.figure: second}})
        assert verdict.worst(found) == worst
        assert verdict.words(check, found) == f"met at every corner, 239 ns to spare at {worst}, the worst"


def test_columns_mark_a_corner_the_calibration_does_not_hold():
    item = case.load(CASE)
    by_corner = report.columns([item], {"ss_hot": []})
    figures, unavailable = by_corner["tt"]
    assert set(unavailable) == {name for name, (section, _, _) in report.HEADS.items() if section == report.SKEWS}
    assert set(unavailable.values()) == {report.NOT_CALIBRATED}
    assert figures == cell.figures(item)
    assert report.columns([item]) == {"tt": (cell.figures(item), {})}


def test_table_of_a_case_file(run_temper, tmp_path):
    result = run_temper("dynamic", "--case", str(CASE))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["simple", "cell,", "switching", "tt"]
    assert not any(head in result.stdout for head in SKEW_HEADS)
    assert report.KNOWN_MISS not in result.stdout
    assert "  worst t_s at the common gamma_X, at most the settle row's maximum, 250 ns: met, 244 ns to spare" in lines

    # A calibration without the case's corner marks every skew, with one note
    path = _calibration(tmp_path / "ss.json", ("ss_hot",))
    result = run_temper("dynamic", "--case", str(CASE), "--calibration", str(path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    for head in SKEW_HEADS:
        assert re.fullmatch(rf"  {re.escape(head)} +n/a \[1\]", next(line for line in lines if head in line))
    assert f"[1] {report.NOT_CALIBRATED}" in lines
    assert report.KNOWN_MISS in lines


def test_table_of_the_design(run_temper):
    result = run_temper("dynamic")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["simple", "cell,", "switching", "tt", "ss_hot", "fs_hot", "ff_cold", "sf_cold"]
    row = next(line for line in lines if line.startswith("  skew of the common gamma_X, recommended (ns)"))
    assert len(row.split()) == len(report.HEADS["skew_common_ns"][1].split()) + 5
    assert report.KNOWN_MISS in lines
    assert f"The skews come from the calibration {CALIBRATION.relative_to(ROOT)}" in result.stdout
    verdicts = [line for line in lines if line.startswith("  worst t_s at ") and ", at most the settle row's" in line]
    assert len(verdicts) == 2


def test_dynamic_command_lines_are_the_flat_lines_of_before(run_temper):
    result = run_temper("dynamic", "--lines")
    assert result.returncode == 0, result.stderr
    expected = LINES.read_text().splitlines()
    assert expected[0].startswith("# temper dynamic --lines of the design and data/crossing_calibration.json on commit "
                                  "0c0c915, 2026-12-23")
    assert result.stdout.splitlines() == expected[1:]


def test_dynamic_tables_need_the_limits(run_temper, tmp_path):
    result = run_temper("dynamic", "--case", str(CASE), "--limits", str(tmp_path / "none.toml"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip() == f"temper dynamic: error: {tmp_path / 'none.toml'}: file is missing"
    result = run_temper("dynamic", "--case", str(CASE), "--lines", "--limits", str(tmp_path / "none.toml"))
    assert result.returncode == 0, result.stderr
