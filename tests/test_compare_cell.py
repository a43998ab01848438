"""Output resistance and bias comparison: judges and sweep reading"""

import pytest

from temper.compare import cell as compare_cell


@pytest.mark.parametrize("quotient, passed", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_rout_judge_just_either_side(quotient, passed):
    assert compare_cell.judge_rout(quotient * 1e12, 1e12)[0] is passed


def test_rout_judge_fails_a_model_without_value():
    assert compare_cell.judge_rout("CS: (7) has no value", 1e12) == (False, None)


@pytest.mark.parametrize("measured", [0.0, -1e12, float("nan"), float("inf")])
def test_rout_judge_refuses_a_garbled_measurement(measured):
    with pytest.raises(compare_cell.CompareError):
        compare_cell.judge_rout(1e12, measured)


@pytest.mark.parametrize("error, passed", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
def test_bias_judge_just_either_side(error, passed):
    assert compare_cell.judge_bias(1.7 + error, 1.7)[0] is passed


def _sweep(gates, differences):
    figures = {"points": len(gates)}
    for k, (gate, difference) in enumerate(zip(gates, differences)):
        figures.update({f"gate_{k}": gate, f"margin_cs_{k}": 0.3 + difference / 2, f"margin_sw_{k}": 0.3 - difference / 2})
    return figures


def test_equal_margin_by_interpolation():
    # Difference -0.02 at 1.70 V and +0.06 at 1.72 V: crossing a quarter of the way, at 1.705 V
    figures = _sweep([1.68, 1.70, 1.72, 1.74], [-0.06, -0.02, 0.06, 0.1])
    assert compare_cell.equal_margin_gate_v(figures) == pytest.approx(1.705)


@pytest.mark.parametrize("differences", [[0.1, 0.2, 0.3, 0.4], [-0.1, 0.1, -0.1, 0.1]])
def test_equal_margin_needs_exactly_one_crossing(differences):
    with pytest.raises(compare_cell.CompareError, match="cross"):
        compare_cell.equal_margin_gate_v(_sweep([1.0, 1.1, 1.2, 1.3], differences))


def test_equal_margin_refuses_a_sweep_with_a_point_missing():
    figures = _sweep([1.0, 1.1, 1.2], [-0.1, 0.0, 0.1])
    del figures["margin_sw_1"]
    with pytest.raises(compare_cell.CompareError, match="margin_sw_1"):
        compare_cell.equal_margin_gate_v(figures)


def test_report_lists_misses_and_fails_the_rest():
    rows = [("rout_a", 2e12, 1e12, False, 2.0), ("rout_b", 2e12, 1e12, False, 2.0), ("bias_c", 1.7, 1.6, True, 0.1)]
    lines = compare_cell.report(rows, misses={"rout_a": "known"})
    assert "MISS rout_a: known" in lines
    assert "FAIL rout_b" in lines
    assert "PASS bias_c" in lines


# Exit codes, with the runs replaced

ROWS = [("rout_a", 1.1e12, 1e12, True, 1.1), ("bias_c", 1.7, 1.65, True, 0.05)]


def test_compare_passes_when_every_point_passes(monkeypatch, capsys):
    monkeypatch.setattr(compare_cell, "run", lambda *args, **options: ROWS)
    assert compare_cell.compare(work="unused") == 0
    assert capsys.readouterr().out.splitlines()[-1] == "PASS bias_c"


def test_compare_fails_on_a_point_that_is_not_listed(monkeypatch):
    monkeypatch.setattr(compare_cell, "run", lambda *args, **options: [ROWS[0], ("bias_c", 1.9, 1.65, False, 0.25)])
    assert compare_cell.compare(work="unused") == 1


def test_compare_passes_with_a_listed_miss(monkeypatch, capsys):
    monkeypatch.setattr(compare_cell, "run", lambda *args, **options: [ROWS[0], ("bias_c", 1.9, 1.65, False, 0.25)])
    monkeypatch.setitem(compare_cell.MISSES, "bias_c", "known")
    assert compare_cell.compare(work="unused") == 0
    assert capsys.readouterr().out.splitlines()[-1] == "MISS bias_c: known"


def test_compare_that_cannot_run_is_an_error(monkeypatch, capsys):
    def fail(*args, **options):
        raise compare_cell.CompareError("the sweep has fewer than two points")

    monkeypatch.setattr(compare_cell, "run", fail)
    assert compare_cell.compare(work="unused") == 2
    output = capsys.readouterr().out
    assert output.splitlines()[-1] == "ERROR compare-cell: the sweep has fewer than two points"
    assert "PASS" not in output and "FAIL" not in output
