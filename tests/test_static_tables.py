"""Tables and verdicts of the static command"""

import re
from dataclasses import replace
from pathlib import Path

import pytest

from temper import verdict
from temper.static import design, inl, report, tables
from temper.static.case import CaseError

ROOT = Path(__file__).resolve().parent.parent
PATHS = {"sizing": ROOT / "design/fbdac4.sizing.json", "record": ROOT / "data/sg13g2_hv.json",
         "limits": ROOT / "signoff/fbdac4.limits.toml", "spec": ROOT / "spec/fbdac4.toml"}
CASE = ROOT / "tests/cases/static_simple.toml"
LINES = ROOT / "tests/cases/static_design.lines"
ROUT_MIN_MOHM = 500.0


def test_limits_of_the_locked_specification():
    assert design.limit(PATHS["limits"], "rout", "min", "Mohm") == 500.0
    assert design.limit(PATHS["limits"], "settle", "max", "ns") == 250.0


@pytest.mark.parametrize("text, reason", [
    ('[[spec]]\nname = "settle"\nmax = 250\nunit = "ns"\n', "no rout row"),
    ('[[spec]]\nname = "rout"\nmin = 500\nunit = "ohm"\n', "unit = 'ohm', not 'Mohm'"),
    ('[[spec]]\nname = "rout"\nmax = 500\nunit = "Mohm"\n', "key 'min' is missing"),
    ('[[spec]]\nname = "rout"\nmin = "500"\nunit = "Mohm"\n', "is not a finite number"),
    ('[[spec]]\nname = "rout"\nmin = -500\nunit = "Mohm"\n', "must be positive"),
    ('spec = "rout"\n', "no rout row"),
    ('[[spec]\n', "not valid TOML"),
])
def test_garbled_limits_fail(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CaseError, match=reason) as error:
        design.limit(path, "rout", "min", "Mohm")
    assert str(error.value).startswith(str(path))
    with pytest.raises(CaseError, match="file is missing"):
        design.limit(tmp_path / "none.toml", "rout", "min", "Mohm")


def _design():
    cases = report.design_cases({name: str(path) for name, path in PATHS.items()})
    return cases, report.results(cases)


def test_checks_take_their_bounds_from_the_case_and_the_rout_row():
    cases, results = _design()
    tt = cases["simple"][0]
    found = {check.figure + check.share_of: check
             for check in tables.checks({"tt": tt}, {"tt": results["simple"]["tt"]}, ROUT_MIN_MOHM)}
    assert found["sigma_unit_relthe target"].bounds == {"tt": tt.sigma_target_rel}
    assert found["sigma_unit_relthe bound"].bounds == {"tt": inl.sigma_bound(0.5, 0.99, 4)}
    assert found["inl_mid_lsb"].bounds == {"tt": 0.5}
    assert found["window_v"].bounds == found["window_spare_mv"].bounds == {"tt": 0.0}
    assert found["margin_least_v"].bounds == {"tt": 0.05}
    for name in ("rout_1v00_mohm", "rout_1v65_mohm", "rout_2v30_mohm"):
        assert found[name].bounds == {"tt": 500.0} and found[name].sense == verdict.MIN
    assert "yield_cell" not in found
    assert sum(check.sense == verdict.MAX for check in found.values()) == 3


@pytest.mark.parametrize("name, row", [
    ("vod_cs_v", (tables.BIAS, "V_OD of the CS (V)", 1)),
    ("sigma_unit_rel", (tables.ACCURACY, "sigma_I/I of a unit, (1) with W and L terms (%)", 100)),
    ("inl_met", (tables.ACCURACY, "INL bound of (3) met", None)),
    ("safe_300mv_area_um2", (tables.RULES, "CS area, (15) at 300 mV (um2)", 1)),
    ("safe_150mv_vod_cs_v", (tables.RULES, "V_OD of the CS, (15) at 150 mV (V)", 1)),
    ("rule21_area_um2", (tables.RULES, "CS area, (21) with the sat row's S (um2)", 1)),
    ("rout_1v65_mohm", (tables.ROUT, "R_out at 1.65 V (GOhm)", 1e-3)),
    ("rout_mohm", (tables.OTHER, "rout_mohm", 1)),
    ("new_figure_v", (tables.OTHER, "new_figure_v", 1)),
])
def test_heading_of_each_kind_of_figure(name, row):
    assert tables.heading(name) == row


def test_every_figure_of_the_design_has_a_head_with_its_unit():
    _, results = _design()
    for by_corner in results.values():
        for figures, unavailable in by_corner.values():
            for name in [*figures, *unavailable]:
                section, head, _ = tables.heading(name)
                assert section != tables.OTHER and "_" not in head.replace("V_OD", "").replace("g_m", "").replace(
                    "sigma_I", "").replace("R_out", ""), name


def test_labels_of_bounds_that_differ_between_corners():
    cases, results = _design()
    simple = {item.name: item for item in cases["simple"][:2]}
    simple["ss_hot"] = replace(simple["ss_hot"], inl_lsb=0.25, row_margin_v=0.04)
    found = tables.checks(simple, {corner: results["simple"][corner] for corner in simple}, ROUT_MIN_MOHM)
    labels = {check.figure: check.label for check in found}
    assert labels["inl_mid_lsb"] == "mid-scale INL at the yield, at most the INL bound, per corner"
    assert labels["margin_least_v"] == "least saturation margin, at least the sat row's margin, per corner"
    inl_check = next(check for check in found if check.figure == "inl_mid_lsb")
    assert inl_check.bounds == {"tt": 0.5, "ss_hot": 0.25}


# Figure, its value just inside and just past its limit at the design's tt
LIMITS = {
    "target": ("sigma_unit_rel", 0.0057, 0.0059),
    "bound of (3)": ("sigma_unit_rel", 0.0686, 0.0687),
    "INL": ("inl_mid_lsb", 0.4999, 0.5001),
    "window": ("window_v", 1e-6, -1e-6),
    "spare": ("window_spare_mv", 0.01, -0.01),
    "sat row": ("margin_least_v", 0.0501, 0.0499),
    "rout": ("rout_2v30_mohm", 500.1, 499.9),
}


@pytest.mark.parametrize("limit", LIMITS)
def test_a_figure_just_inside_and_just_past_its_limit(limit):
    name, inside, past = LIMITS[limit]
    cases, results = _design()
    tt = cases["simple"][0]
    figures, unavailable = results["simple"]["tt"]
    checks = [check for check in tables.checks({"tt": tt}, {"tt": (figures, unavailable)}, ROUT_MIN_MOHM)
              if check.figure == name and (limit not in ("target", "bound of (3)") or check.share_of.endswith(
                  "target" if limit == "target" else "bound"))]
    assert len(checks) == 1
    for value, words in ((inside, "met, "), (past, "not met by ")):
        found = verdict.margins(checks[0], {"tt": {**figures, name: value}})
        print(limit, value, verdict.words(checks[0], found))
        assert verdict.words(checks[0], found).startswith(words)


def test_tables_of_the_design():
    cases, results = _design()
    found = tables.lines(cases, results, ROUT_MIN_MOHM)
    text = "\n".join(found)
    assert found[0].split() == ["simple", "cell", "tt", "ss_hot", "fs_hot", "ff_cold", "sf_cold"]
    assert any(line.startswith("cascoded cell ") for line in found)
    assert text.count("Verdicts") == 2
    assert "_mohm" not in text and "R_out at 2.30 V (GOhm)" in text

    # Each R_out that (7) cannot give is a marker in its row, with its reason under the table
    cascoded = found[found.index(next(line for line in found if line.startswith("cascoded cell"))):]
    by_corner = results["cascoded"]
    missing = [corner for corner, (figures, _) in by_corner.items() if "rout_1v00_mohm" not in figures]
    row = next(line for line in cascoded if line.strip().startswith("R_out at 1.00 V (GOhm)")).split()[5:]
    assert [cell == "n/a" for cell in row if not cell.startswith("[")] == [corner in missing for corner in by_corner]
    for corner in missing:
        assert f"] {by_corner[corner][1]['rout_1v00_mohm']}" in text
    verdicts = [line.strip() for line in cascoded if line.startswith("  R_out at 1.00 V, at least")]
    assert len(verdicts) == 1
    assert ("no value at " + ", ".join(missing) in verdicts[0]) == bool(missing)

    # A window that shuts at a corner is not met there
    for cell, by_corner in results.items():
        shut = [corner for corner, (figures, _) in by_corner.items() if figures["window_v"] < 0]
        part = found[found.index(next(line for line in found if line.startswith(f"{cell} cell"))):]
        line = next(line.strip() for line in part if line.startswith("  window of (13), at least 0 mV: "))
        assert line.startswith("window of (13), at least 0 mV: not met by" if shut else
                               "window of (13), at least 0 mV: met at every corner"), line


def test_a_figure_without_a_value_stays_in_its_row():
    cases, results = _design()
    figures, unavailable = results["simple"]["ss_hot"]
    figures = {name: value for name, value in figures.items() if name != "inl_mid_lsb"}
    results["simple"]["ss_hot"] = (figures, {**unavailable, "inl_mid_lsb": "no value in this test"})
    found = tables.lines({"simple": cases["simple"]}, {"simple": results["simple"]}, ROUT_MIN_MOHM)
    row = next(line for line in found if line.strip().startswith("mid-scale INL at the yield (LSB)"))
    assert row.split()[-5:-3] == ["n/a", "[1]"]
    assert "[1] no value in this test" in found
    assert any(line.strip().startswith("mid-scale INL at the yield, at most the INL bound, 0.5 LSB: "
                                       "no verdict, no value at ss_hot")
               for line in found)


def test_static_command_prints_tables(run_temper):
    result = run_temper("static")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split()[:2] == ["simple", "cell"]
    assert not any(re.match(r"\S+\.\S+\.\S+ = ", line) for line in lines)
    assert "_mohm" not in result.stdout


def test_static_command_lines_are_the_flat_lines_of_before(run_temper):
    result = run_temper("static", "--lines")
    assert result.returncode == 0, result.stderr
    expected = LINES.read_text().splitlines()
    assert expected[0].startswith("# temper static --lines of the design at ")
    assert result.stdout.splitlines() == expected[1:]
    assert result.stdout.splitlines() == report.lines(_design()[1])


def test_static_command_on_a_case_file_prints_one_column(run_temper, tmp_path):
    result = run_temper("static", "--case", str(CASE), "--json", str(tmp_path / "out.json"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["simple", "cell", "static_simple"]
    assert "  sigma_I/I of a unit, at most the sigma target, 0.5 %: met, 48.5 % of the target to spare" in lines
    assert lines[-1] == f"temper static: wrote {tmp_path / 'out.json'}"


def test_static_tables_need_the_limits(run_temper, tmp_path):
    result = run_temper("static", "--case", str(CASE), "--limits", str(tmp_path / "none.toml"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.strip() == f"temper static: error: {tmp_path / 'none.toml'}: file is missing"
    # The flat lines read no limits, as before
    result = run_temper("static", "--case", str(CASE), "--lines", "--limits", str(tmp_path / "none.toml"))
    assert result.returncode == 0, result.stderr
