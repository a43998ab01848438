"""Static-model cases of the design and the static command"""

import json
from pathlib import Path

import pytest

from temper.static import design, evaluate
from temper.static.case import CaseError

ROOT = Path(__file__).resolve().parent.parent
PATHS = tuple(str(ROOT / name) for name in ("design/fbdac4.sizing.json", "data/sg13g2_hv.json",
                                           "signoff/fbdac4.limits.toml", "spec/fbdac4.toml"))
PROVISIONAL = tuple(str(ROOT / name) for name in ("tests/cases/provisional.sizing.json",
                                                 "tests/cases/provisional.record.json", "signoff/fbdac4.limits.toml",
                                                 "spec/fbdac4.toml"))


def test_design_cases_follow_the_corners_and_the_record():
    cases = design.cases(*PROVISIONAL)
    assert [item.name for item in cases] == ["tt", "ss_hot", "fs_hot", "ff_cold", "sf_cold"]
    record = json.load(open(PROVISIONAL[1]))
    sw = record["technology"]["sg13_hv_pmos"]["ss_hot"]["cell_devices"]["sw"]
    ss_hot = cases[1]
    assert ss_hot.vdd_v == 3.0
    assert (ss_hot.vout_min_v, ss_hot.vout_max_v) == (1.0, 2.3)
    assert ss_hot.sw.kds_um_per_sqrt_v == sw["kds_um_per_sqrt_v"]
    # The unit is two characterised halves side by side: full width, the half's constants
    assert ss_hot.cs.w_um == 6.0


def test_design_worst_sigma_is_a_cold_corner():
    by_corner = {item.name: evaluate.figures(item)[0] for item in design.cases(*PATHS)}
    worst = {name: corner for name, _, corner in evaluate.worst(by_corner)}
    assert worst["sigma_unit_rel"] in ("ff_cold", "sf_cold")


def _record_copy(tmp_path, edit):
    record = json.load(open(PATHS[1]))
    edit(record)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    return path


def test_design_refuses_a_record_of_another_switch_size(tmp_path, monkeypatch):
    monkeypatch.setattr(design.record, "load", lambda path, kit_name: json.load(open(path)))

    def edit(record):
        record["technology"]["sg13_hv_pmos"]["tt"]["cell_devices"]["sw"]["w_um"] = 2.0

    with pytest.raises(CaseError, match="run `temper characterise` again"):
        design.cases(PATHS[0], _record_copy(tmp_path, edit), *PATHS[2:])


def test_design_refuses_a_record_without_cell_devices(tmp_path, monkeypatch):
    monkeypatch.setattr(design.record, "load", lambda path, kit_name: json.load(open(path)))

    def edit(record):
        del record["technology"]["sg13_hv_pmos"]["ff_cold"]["cell_devices"]

    with pytest.raises(CaseError, match="cell device"):
        design.cases(PATHS[0], _record_copy(tmp_path, edit), *PATHS[2:])


def test_design_refuses_bits_that_do_not_match_the_units(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text("bits = 5\ninl_lsb = 0.5\ninl_yield = 0.99\n")
    with pytest.raises(CaseError, match="5 bits"):
        design.cases(*PATHS[:3], spec)


@pytest.mark.parametrize("text, reason", [
    ("bits = 4\ninl_lsb = 0.5\n", "inl_yield.*missing"),
    ("bits = 4\ninl_lsb = 0.5\ninl_yield = 1.0\n", "inl_yield.*below 1"),
    ("bits = 4\ninl_lsb = -0.5\ninl_yield = 0.99\n", "inl_lsb.*positive"),
])
def test_design_spec_errors(tmp_path, text, reason):
    spec = tmp_path / "spec.toml"
    spec.write_text(text)
    with pytest.raises(CaseError, match=reason):
        design.cases(*PATHS[:3], spec)


def test_static_command_on_a_case_file(run_temper, tmp_path):
    result = run_temper("static", "--case", "tests/cases/static_simple.toml", "--lines",
                        "--json", str(tmp_path / "out.json"))
    assert result.returncode == 0, result.stderr
    assert "static_simple.simple.vswon_opt_v = 1.7087" in result.stdout
    table = json.loads((tmp_path / "out.json").read_text())
    assert table["simple"]["static_simple"]["figures"]["inl_met"] == 1.0


def test_static_command_on_the_design_names_the_worst_corners(run_temper):
    result = run_temper("static", "--lines")
    assert result.returncode == 0, result.stderr
    assert "worst.simple.sigma_unit_rel" in result.stdout
    assert "tt.cascoded.vbc_opt_v" in result.stdout


def test_static_command_refuses_nokit(run_temper, tmp_path):
    text = open(ROOT / "tests/cases/static_simple.toml").read().replace('kit = "ihp-sg13g2"', 'kit = "nokit"')
    path = tmp_path / "nokit.toml"
    path.write_text(text)
    result = run_temper("static", "--case", str(path))
    assert result.returncode == 1
    assert "nokit" in result.stderr
