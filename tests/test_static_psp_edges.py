"""PSP window edges of the static model"""

import json
from dataclasses import replace
from pathlib import Path

import pytest

from temper import sizing
from temper.procedure import inputs, simple
from temper.static import case, design, evaluate, saturation, tables

ROOT = Path(__file__).resolve().parent.parent
PATHS = {"sizing": ROOT / "design/fbdac4.sizing.json", "record": ROOT / "data/sg13g2_hv.json",
         "limits": ROOT / "signoff/fbdac4.limits.toml", "spec": ROOT / "spec/fbdac4.toml"}
CASE = ROOT / "tests/cases/static_simple.toml"
CASCODED = ROOT / "tests/cases/static_cascoded.toml"


def test_case_file_without_tables_gives_no_value_with_its_reason():
    figures, unavailable = evaluate.figures(case.load(CASE))
    for name in evaluate.PSP_EDGES:
        assert name not in figures
        assert unavailable[name] == "the case gives no PSP saturation tables"
    assert "vswon_mid_v" in figures and "vswon_opt_v" in figures


def test_cascoded_cell_gives_no_psp_edges():
    figures, unavailable = evaluate.figures(case.load(CASCODED))
    assert not set(evaluate.PSP_EDGES) & (set(figures) | set(unavailable))


@pytest.fixture(scope="module")
def procedure():
    data = inputs.load(PATHS["spec"], PATHS["limits"], PATHS["record"])
    design_sizing = sizing.load(PATHS["sizing"])
    sw_size = (design_sizing.sw.w_um, design_sizing.sw.l_um)
    result = simple.evaluate(data, sw_size, design_sizing.w_um, design_sizing.l_um, simple.coverage(data))
    return data, design_sizing, result


def test_psp_edges_are_the_procedure_figures_at_the_sizing(procedure):
    data, design_sizing, result = procedure
    base = case.load(CASE)
    for corner in data.corners:
        item = replace(base, vdd_v=corner.vdd_v, vout_max_v=data.vout_max_v, row_margin_v=data.sat_margin_v,
                       cs=replace(base.cs, w_um=design_sizing.w_um, l_um=design_sizing.l_um),
                       sw=replace(base.sw, w_um=design_sizing.sw.w_um, l_um=design_sizing.sw.l_um),
                       saturation=corner.saturation)
        figures, unavailable = evaluate.figures(item)
        entry = result["corners"][corner.name]
        for name in evaluate.PSP_EDGES:
            assert figures[name] == entry[name.replace("_psp", "")], (corner.name, name, unavailable.get(name))
        assert figures["vswon_psp_low_v"] < figures["vswon_psp_equal_v"] < figures["vswon_psp_high_v"]


def test_psp_edges_move_with_the_output(procedure):
    data, design_sizing, _ = procedure
    corner = data.corners[0]
    base = replace(case.load(CASE), vdd_v=corner.vdd_v, saturation=corner.saturation,
                   cs=replace(case.load(CASE).cs, w_um=design_sizing.w_um, l_um=design_sizing.l_um),
                   sw=replace(case.load(CASE).sw, w_um=design_sizing.sw.w_um, l_um=design_sizing.sw.l_um))
    lower = evaluate.figures(replace(base, vout_max_v=2.2))[0]
    higher = evaluate.figures(replace(base, vout_max_v=2.3))[0]

    # A higher output raises the switch edge, more than the output through the body effect, and leaves the CS edge
    assert 0.1 < higher["vswon_psp_low_v"] - lower["vswon_psp_low_v"] < 0.16
    assert higher["vswon_psp_high_v"] == pytest.approx(lower["vswon_psp_high_v"], abs=1e-9)


def test_switch_of_a_size_off_the_table_gives_no_value(procedure):
    data, _, _ = procedure
    item = replace(case.load(CASE), saturation=data.corners[0].saturation, sw=replace(case.load(CASE).sw, w_um=1.3))
    figures, unavailable = evaluate.figures(item)
    assert "vswon_psp_low_v" not in figures
    assert "is not one of its sizes" in unavailable["vswon_psp_low_v"]


def _design_files(tmp_path, record):
    """A sizing at the record's own cell-device sizes, so that the design's cases load from that record."""
    devices = record["technology"]["sg13_hv_pmos"]["tt"]["cell_devices"]
    table = json.loads(PATHS["sizing"].read_text())
    for key in ("cs", "master"):
        table[key].update(w_um=devices["cs"]["w_um"] * table[key]["halves"], l_um=devices["cs"]["l_um"])
    for key in ("sw", "cas"):
        table[key].update(w_um=devices[key]["w_um"], l_um=devices[key]["l_um"])
    sizing_path = tmp_path / "sizing.json"
    sizing_path.write_text(json.dumps(table))
    record_path = tmp_path / "record.json"
    record_path.write_text(json.dumps(record))
    return sizing_path, record_path


def test_design_cases_carry_the_record_tables(tmp_path):
    record = json.loads(PATHS["record"].read_text())
    sizing_path, record_path = _design_files(tmp_path, record)
    cases = design.cases(sizing_path, record_path, PATHS["limits"], PATHS["spec"], "simple")
    assert [type(item.saturation) for item in cases] == [saturation.Table] * len(cases)
    assert [item.saturation.corner for item in cases] == [item.name for item in cases]
    figures, unavailable = evaluate.figures(cases[0])
    assert set(evaluate.PSP_EDGES) <= set(figures), unavailable


def test_record_without_tables_gives_no_value_with_its_reason(tmp_path):
    record = json.loads(PATHS["record"].read_text())
    del record["saturation"]
    sizing_path, record_path = _design_files(tmp_path, record)
    cases = design.cases(sizing_path, record_path, PATHS["limits"], PATHS["spec"], "simple")
    figures, unavailable = evaluate.figures(cases[0])
    for name in evaluate.PSP_EDGES:
        assert name not in figures
        assert unavailable[name].startswith(f"{record_path}: saturation.corners: key 'corners' is missing")
    assert "vswon_mid_v" in figures


@pytest.mark.parametrize("name", evaluate.PSP_EDGES)
def test_psp_edges_sit_under_saturation_after_the_midpoint(name):
    assert tables.heading(name)[0] == tables.SATURATION
    assert tables.heading(name)[1].endswith("PSP (V)")
    heads = list(tables.HEADS)
    assert heads.index("vswon_mid_v") < heads.index(name) < heads.index("vbc_low_v")
