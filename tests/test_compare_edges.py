"""Window edges of the procedure against ngspice: crossings, judge, report and exit codes"""

import math
from pathlib import Path

import pytest

from temper import cli, corners, netlist, sizing, spice
from temper.compare import edges
from temper.compare.common import CompareError
from temper.procedure import inputs, simple

ROOT = Path(__file__).resolve().parent.parent
PATHS = {"sizing": ROOT / "design/fbdac4.sizing.json", "record": ROOT / "data/sg13g2_hv.json",
         "limits": ROOT / "signoff/fbdac4.limits.toml", "spec": ROOT / "spec/fbdac4.toml"}
MARGIN_V = 0.05
TOLERANCE_V = edges.TOLERANCE_V


def _sweep(gates, sw, cs):
    figures = {"points": len(gates)}
    for k, (gate, sw_margin, cs_margin) in enumerate(zip(gates, sw, cs)):
        figures.update({f"gate_{k}": gate, f"margin_sw_{k}": sw_margin, f"margin_cs_{k}": cs_margin})
    return figures


def _linear(low_v=1.45, high_v=1.85, points=41):
    """A sweep from 1.3 to 2.1 V whose SW margin reaches 50 mV at low_v and CS margin falls to it at high_v."""
    gates = [1.3 + 0.02 * k for k in range(points)]
    return _sweep(gates, [MARGIN_V + (gate - low_v) for gate in gates], [MARGIN_V + (high_v - gate) for gate in gates])


# Crossings of a sweep

def test_edges_of_a_made_up_sweep():
    found = edges.measured_edges(_linear(1.453, 1.851), MARGIN_V)
    assert found["low"] == pytest.approx(1.453)
    assert found["high"] == pytest.approx(1.851)
    assert found["equal"] == pytest.approx((1.453 + 1.851) / 2)


@pytest.mark.parametrize("offset_v, passed", [(TOLERANCE_V - 1e-4, True), (TOLERANCE_V + 1e-4, False),
                                              (-TOLERANCE_V + 1e-4, True), (-TOLERANCE_V - 1e-4, False)])
@pytest.mark.parametrize("edge", edges.EDGES)
def test_edge_just_inside_and_just_past_the_tolerance(edge, offset_v, passed):
    measured = edges.measured_edges(_linear(1.453, 1.851), MARGIN_V)[edge]
    ok, error = edges.judge(measured + offset_v, measured)
    assert ok is passed
    assert error == pytest.approx(offset_v)


@pytest.mark.parametrize("kind, pattern", [("sw", "SW margin"), ("cs", "CS margin")])
def test_a_sweep_that_never_crosses_cannot_be_read(kind, pattern):
    figures = _linear()
    for k in range(figures["points"]):
        figures[f"margin_{kind}_{k}"] = 0.2 if kind == "sw" else 0.01
    with pytest.raises(CompareError, match=f"{pattern} less the row's crosses zero 0 times"):
        edges.measured_edges(figures, MARGIN_V)


def test_a_margin_crossing_twice_cannot_be_read():
    figures = _linear()
    figures["margin_sw_40"] = -0.1
    with pytest.raises(CompareError, match="2 times"):
        edges.measured_edges(figures, MARGIN_V)


@pytest.mark.parametrize("value", ["abc", float("nan"), float("inf"), None, True])
def test_a_garbled_figure_cannot_be_read(value):
    figures = _linear()
    figures["margin_sw_7"] = value
    with pytest.raises(CompareError, match="margin_sw_7"):
        edges.measured_edges(figures, MARGIN_V)


def test_a_missing_figure_or_a_falling_gate_cannot_be_read():
    figures = _linear()
    del figures["margin_cs_3"]
    with pytest.raises(CompareError, match="margin_cs_3"):
        edges.measured_edges(figures, MARGIN_V)
    figures = _linear()
    figures["gate_5"] = figures["gate_4"]
    with pytest.raises(CompareError, match="does not rise"):
        edges.measured_edges(figures, MARGIN_V)


def test_margin_at_a_gate_by_interpolation():
    figures = _linear(1.45, 1.85)
    assert edges.margin_at(figures, 1.51, "sw") == pytest.approx(MARGIN_V + 0.06)
    assert edges.margin_at(figures, 1.51, "cs") == pytest.approx(MARGIN_V + 0.34)
    assert edges.margin_at(figures, 2.5, "sw") is None


# Judge

@pytest.mark.parametrize("procedure_v, measured_v", [(1.70, 1.75), (1.75, 1.70)])
def test_judge_fails_a_50_mv_error_in_both_directions(procedure_v, measured_v):
    passed, error = edges.judge(procedure_v, measured_v)
    assert not passed
    assert error == pytest.approx(procedure_v - measured_v)


def test_judge_fails_swapped_edges():
    measured = edges.measured_edges(_linear(1.70, 1.80), MARGIN_V)
    assert edges.judge(measured["low"], measured["low"])[0]
    assert not edges.judge(measured["high"], measured["low"])[0]
    assert not edges.judge(measured["low"], measured["high"])[0]


def test_judge_fails_a_procedure_without_a_value():
    assert edges.judge("window.edges at 1 V: no node X", 1.7) == (False, None)


# Verdict and report

def _row(name, procedure, measured, tolerance_v=TOLERANCE_V):
    return (name, procedure, measured, *edges.judge(procedure, measured, tolerance_v))


def test_listed_miss_is_forgiven_only_without_a_value():
    misses = {"edge_tt_1v00_low": "known"}
    without = [_row("edge_tt_2v30_low", 1.70, 1.701), _row("edge_tt_1v00_low", "no figure", 0.5)]
    assert edges.passes(without, misses)
    assert not edges.passes(without, {})
    valued = [_row("edge_tt_2v30_low", 1.70, 1.701), _row("edge_tt_1v00_low", 0.55, 0.5)]
    assert not edges.passes(valued, misses)
    lines = edges.report(valued, {}, misses)
    assert "FAIL edge_tt_1v00_low" in lines
    assert lines[-1] == "FAIL edges"


def test_report_lines():
    rows = [_row("edge_ss_hot_2v30_low", 1.6964, 1.6908), _row("edge_ss_hot_1v00_low", "no figure", -0.07)]
    notes = {("ss_hot", 2.3): {"eq10": 1.64, "eq14": 1.645, "equal": 1.752, "margin_sw_at_eq14": 0.062},
             ("ss_hot", 1.0): {"eq10": "no record", "eq14": "no record", "equal": 0.855, "margin_sw_at_eq14": None}}
    lines = edges.report(rows, notes, {"edge_ss_hot_1v00_low": "known"})
    assert "edge_ss_hot_2v30_low_procedure = 1.6964" in lines
    assert "edge_ss_hot_2v30_low_error_v = +0.0056" in lines
    assert "PASS edge_ss_hot_2v30_low" in lines
    assert "edge_ss_hot_1v00_low_procedure: no value (no figure)" in lines
    assert "MISS edge_ss_hot_1v00_low: known" in lines
    assert "square_law_ss_hot_2v30_eq14 = 1.645" in lines
    assert "square_law_ss_hot_2v30_equal_minus_eq14_v = +0.107" in lines
    assert "square_law_ss_hot_2v30_margin_sw_at_eq14_v = 0.062" in lines
    assert "square_law_ss_hot_1v00_eq10: no value (no record)" in lines
    assert lines[-1] == "PASS edges"


def test_every_listed_miss_is_a_point_of_the_lowest_output():
    names = [corner.name for corner in corners.load(PATHS["limits"])]
    assert set(edges.MISSES) == {edges.point_name(name, 1.0, edge) for name in names for edge in edges.EDGES}


# Exit codes, with the runs replaced

ROWS = [_row("edge_tt_2v30_low", 1.505, 1.498), _row("edge_tt_2v30_high", 2.159, 2.165)]
NOTES = {("tt", 2.3): {"eq10": 1.70, "eq14": 1.69, "equal": 1.83, "margin_sw_at_eq14": 0.2}}


def test_compare_passes_when_every_point_passes(monkeypatch, capsys):
    monkeypatch.setattr(edges, "run", lambda *args, **options: (ROWS, NOTES))
    assert edges.compare(work="unused") == 0
    assert capsys.readouterr().out.splitlines()[-1] == "PASS edges"


def test_compare_fails_on_one_point(monkeypatch, capsys):
    rows = ROWS + [_row("edge_tt_2v30_equal", 1.88, 1.83)]
    monkeypatch.setattr(edges, "run", lambda *args, **options: (rows, NOTES))
    assert edges.compare(work="unused") == 1
    out = capsys.readouterr().out.splitlines()
    assert "FAIL edge_tt_2v30_equal" in out and out[-1] == "FAIL edges"


@pytest.mark.parametrize("error", [CompareError("tt at 2.3 V: the SW margin crosses zero 0 times"),
                                   spice.SpiceError("edges_tt_2v30: ngspice exited with 1"),
                                   sizing.SizingError("design/fbdac4.sizing.json: field 'sw' is missing")])
def test_compare_that_cannot_run_is_neither_pass_nor_fail(monkeypatch, capsys, error):
    def fail(*args, **options):
        raise error

    monkeypatch.setattr(edges, "run", fail)
    assert edges.compare(work="unused") == 2
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == f"ERROR edges: {error}"
    assert not any(line.startswith(("PASS", "FAIL")) for line in out)


def test_command_passes_work_and_workers(monkeypatch):
    seen = {}
    monkeypatch.setattr(edges, "compare", lambda **options: seen.update(options) or 1)
    assert cli.main(["compare-edges", "--work", "somewhere", "--workers", "3"]) == 1
    assert seen == {"work": "somewhere", "workers": 3, "progress": "compare-edges"}


def test_missing_sizing_cannot_run(tmp_path, capsys):
    paths = {**{name: str(path) for name, path in PATHS.items()}, "sizing": str(tmp_path / "none.json")}
    assert edges.compare(work=tmp_path, paths=paths) == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("ERROR edges: ")


# Inputs of the sweep

def test_unit_cell_must_hold_the_sizing_devices(tmp_path):
    design = sizing.load(PATHS["sizing"])
    path = tmp_path / "fbdac4_unit.spice"
    path.write_text(netlist.render_unit(design, "design/fbdac4.sizing.json"))
    assert edges.unit_cell(path, design) == path.resolve()
    path.write_text(path.read_text().replace(f"l={netlist._um(design.l_um)}", "l=40u"))
    with pytest.raises(CompareError, match="make promote"):
        edges.unit_cell(path, design)
    path.write_text("\n".join(line for line in netlist.render_unit(design, "x").splitlines() if "XSWB" not in line))
    with pytest.raises(CompareError, match="XSWB"):
        edges.unit_cell(path, design)
    with pytest.raises(spice.SpiceError, match="missing"):
        edges.unit_cell(tmp_path / "none.spice", design)


def test_deck_takes_the_master_from_its_own_entry(sizing_table, write_sizing):
    sizing_table["master"]["l_um"] = sizing_table["cs"]["l_um"] + 1
    design = sizing.load(write_sizing(sizing_table))
    corner = corners.load(PATHS["limits"])[1]
    deck = edges.job(corner, design, Path("/cell.spice"), 2.3, 1.9).deck
    master_l = netlist._um(design.master_l_um)
    assert deck.count(f"l={master_l}") == 2
    assert f"iref vbp 0 {design.iunit_na}n" in deck
    assert f"vdd vdd 0 {corner.vdd}" in deck
    assert "dc vgp 0.3 2.5 0.001" in deck


@pytest.fixture(scope="module")
def procedure():
    data = inputs.load(PATHS["spec"], PATHS["limits"], PATHS["record"])
    design = sizing.load(PATHS["sizing"])
    found, vbp = edges.procedure_edges(data, design, (data.vout_max_v, data.vout_min_v))
    return data, design, found, vbp


def test_procedure_edges_at_the_highest_output_are_the_procedure_figures(procedure):
    data, design, found, vbp = procedure
    result = simple.evaluate(data, (design.sw.w_um, design.sw.l_um), design.w_um, design.l_um, simple.coverage(data))
    for corner in data.corners:
        entry = result["corners"][corner.name]
        for edge in edges.EDGES:
            assert found[(corner.name, data.vout_max_v, edge)] == entry[f"vswon_{edge}_v"]
        assert vbp[corner.name] == entry["vbp_v"]

        # At the lowest output each edge is a figure or the reason the procedure gives none
        for edge in edges.EDGES:
            value = found[(corner.name, data.vout_min_v, edge)]
            assert isinstance(value, float) or value.startswith("window.edges at 1 V: ")


# One corner in ngspice

@pytest.mark.ngspice
def test_one_corner_in_ngspice(procedure, tmp_path):
    data, design, found, vbp = procedure
    cell = tmp_path / "fbdac4_unit.spice"
    cell.write_text(netlist.render_unit(design, "design/fbdac4.sizing.json"))
    corner = next(corner for corner in corners.load(PATHS["limits"]) if corner.name == "ss_hot")
    job = edges.job(corner, design, edges.unit_cell(cell, design), data.vout_max_v, vbp["ss_hot"])
    measured = edges.measured_edges(spice.run(job, tmp_path / "run"), data.sat_margin_v)
    for edge in edges.EDGES:
        procedure_v = found[("ss_hot", data.vout_max_v, edge)]
        assert math.isfinite(measured[edge])
        assert edges.judge(procedure_v, measured[edge])[0], (edge, procedure_v, measured[edge])
    assert measured["low"] < measured["equal"] < measured["high"]
