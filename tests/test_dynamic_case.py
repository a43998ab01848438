"""Case files and calibrated skews of the dynamic command"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from temper.dynamic import calibration
from temper.dynamic.calibration import NS
from temper.dynamic import case, cell, skew
from temper.static.case import CaseError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "dynamic_simple.toml"
DESIGN = ("--sizing", str(ROOT / "design/fbdac4.sizing.json"), "--record", str(ROOT / "data/sg13g2_hv.json"),
          "--limits", str(ROOT / "signoff/fbdac4.limits.toml"), "--spec", str(ROOT / "spec/fbdac4.toml"))
DESIGN_CORNERS = ("tt", "ss_hot", "fs_hot", "ff_cold", "sf_cold")
# Synthetic calibration: gamma_X = OFFSET + SLOPE * skew (ns) on the rising event, another line on the falling one
OFFSET = -0.23
SLOPE_PER_NS = 0.1
SKEWS_NS = tuple(range(-16, 5))
EDGE_S = 1e-9
SKEW_LINES = ("gamma_at_zero_skew", "skew_least_ns", "gamma_least", "skew_opt_unit_ns", "skew_opt_full_ns",
              "skew_common_ns")


def _rows(skews_ns=SKEWS_NS, directions=calibration.DIRECTIONS):
    rows = []
    for codes in directions:
        rising = codes == calibration.DIRECTIONS[0]
        for skew_ns in skews_ns:
            gamma = OFFSET + SLOPE_PER_NS * skew_ns if rising else 0.5 + 0.05 * skew_ns
            rows.append({"codes": codes, "skew_s": skew_ns * NS, "start_s": 2 * NS, "v_xi_v": -0.1, "v_oi_v": 8e-4,
                         "gamma_voltage": gamma - 0.1, "gamma_charge": gamma})
    # Store them out of skew order, as a file may hold them
    return rows[::-1]


def _calibration(path, corners=("tt",), **options):
    return calibration.write(path, {corner: _rows(**options) for corner in corners}, 1.65,
                             {corner: 1.73 for corner in corners}, EDGE_S)


def _run(*args, cwd=ROOT):
    print("temper", *args)
    return subprocess.run([sys.executable, "-m", "temper.cli", *args], cwd=cwd, capture_output=True, text=True,
                          timeout=120, env={**os.environ, "PYTHONPATH": str(ROOT)})


def _values(stdout):
    found = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = value
    return found


def test_case_file_by_hand():
    # R_vg = 1/(2 pi 20 MHz 2 pF) = 3978.87 ohm, C_o = 2.0 + 0.4 + 0.1 pF = 2.5 pF,
    # P_o = 2 pi 20 MHz 2 pF/2.5 pF = 2 pi 16 MHz = 1.005310e8 rad/s, P_X = 5 uS/5 fF = 1e9 rad/s, p = 9.94718
    item = case.load(CASE)
    found = cell.figures(item)
    assert item.corner == "tt" and item.units == 15 and item.x_primed_v is None
    assert found["r_vg_ohm"] == pytest.approx(3978.874, rel=1e-6)
    assert found["c_o_pf"] == pytest.approx(2.5, rel=1e-12)
    assert found["po_rad_per_s"] == pytest.approx(1.005310e8, rel=1e-6)
    assert found["px_rad_per_s"] == pytest.approx(1e9, rel=1e-12)
    assert found["p"] == pytest.approx(9.94718, rel=1e-6)

    # (30): overshoot below 1/p - 1 = -0.899469; at gamma_X = 0 one pole, ln(100)/P_o = 45.81 ns
    assert found["gamma_boundary"] == pytest.approx(-0.899469, abs=1e-6)
    assert found["t_zero_unit_ns"] == pytest.approx(45.808, rel=1e-3)
    assert found["t_zero_full_ns"] == pytest.approx(math.log(1500) / 1.005310e8 * 1e9, rel=1e-3)

    # (29): at the optimum the overshoot gamma p X^(p/(p-1)) is exactly -M, X = (1 - (1 - p)/(gamma p))/p
    p = 1e9 / (2 * math.pi * 16e6)
    for label, bound in (("unit", 0.01), ("full", 0.01 / 15)):
        gamma = found[f"gamma_opt_{label}"]
        ratio = (1 - (1 - p) / (gamma * p)) / p
        assert gamma * p * ratio ** (p / (p - 1)) == pytest.approx(-bound, rel=1e-6)
        assert gamma < found["gamma_boundary"]

    # (28): v_xi = gamma v_oi C_o/C_X, v_oi = 200 nA x 3978.87 ohm = 0.795775 mV
    assert found["v_xi_common_mv"] == pytest.approx(found["gamma_common"] * 0.795775 * 2.5e-12 / 5e-15, rel=1e-5)


def test_case_command_matches_the_module():
    result = _run("dynamic", "--case", str(CASE), "--lines")
    assert result.returncode == 0, result.stderr
    printed = _values(result.stdout)
    for name, value in cell.figures(case.load(CASE)).items():
        assert float(printed[f"tt.{name}"]) == pytest.approx(value, rel=1e-5)
    assert not any(name.endswith(SKEW_LINES) or name == "tt.skew" for name in printed)


def _edit(text, key, value):
    """The case text with one key's line replaced (value None drops it)."""
    lines = [line for line in text.splitlines() if not line.startswith(f"{key} =")]
    if value is not None:
        table = "[load]" if key in case.LOAD_KEYS else None
        index = lines.index(table) + 1 if table else 1
        lines.insert(index, f"{key} = {value}")
    return "\n".join(lines) + "\n"


BAD = [(key, None, "missing") for key in ("corner", "iunit_na", "units", "c_dac_out_ff", "c_x_ff", "gm_sw_us",
                                          "unity_gain_hz", "c_int_pf", "c_par_pf")]
BAD += [(key, '"5.0"', "not a finite number") for key in ("iunit_na", "c_x_ff", "gm_sw_us", "c_par_pf")]
BAD += [(key, "nan", "not a finite number") for key in ("c_dac_out_ff", "gm_sw_us", "unity_gain_hz")]
BAD += [(key, "-1.0", "must be positive") for key in ("iunit_na", "c_x_ff", "c_dac_out_ff", "c_int_pf")]
BAD += [("gm_sw_us", "0.0", "must be positive"), ("units", "0", "must be positive"), ("units", "1.5", "not a whole number"),
        ("units", "true", "not a finite number"), ("corner", '"t.t"', "corner"), ("corner", "3", "corner"),
        ("vout_v", "1.65", "unknown key 'vout_v'"), ("c_load_pf", "2.0", "unknown key 'c_load_pf'")]


@pytest.mark.parametrize("key, value, message", BAD, ids=[f"{key}={value}" for key, value, _ in BAD])
def test_case_file_refuses(tmp_path, key, value, message):
    path = tmp_path / "bad.toml"
    path.write_text(_edit(CASE.read_text(), key, value))
    with pytest.raises(CaseError, match=message):
        case.load(path)


def test_case_file_refuses_a_bad_table(tmp_path):
    path = tmp_path / "bad.toml"
    text = CASE.read_text()
    for edited, message in ((text.replace("[load]", "[loads]"), "unknown key 'loads'"),
                            (text[:text.index("[load]")], r"\[load\] is missing"),
                            (text.replace("c_par_pf = 0.4", "c_par_pf = 0.4\nr_vg_ohm = 4000.0"),
                             r"\[load\]: unknown key 'r_vg_ohm'"),
                            (text.replace("units = 15", "units = 15\nunits = 16"), "not valid TOML"),
                            (text[:text.index("[load]")] + "load = 3\n", r"\[load\] is missing")):
        path.write_text(edited)
        with pytest.raises(CaseError, match=message):
            case.load(path)
    with pytest.raises(CaseError, match="file is missing"):
        case.load(tmp_path / "none.toml")


@pytest.mark.parametrize("edit", [("gm_sw_us", '"5.0"'), ("c_x_ff", "-5.0"), ("iunit_na", "nan"), ("extra", "1.0"),
                                  ("units", None)])
def test_case_command_fails_in_one_line(tmp_path, edit):
    path = tmp_path / "bad.toml"
    path.write_text(_edit(CASE.read_text(), *edit))
    result = _run("dynamic", "--case", str(path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith(f"temper dynamic: error: {path}")


def test_calibrated_skews_of_a_linear_curve(tmp_path):
    # gamma_X = -0.23 + 0.1 skew_ns: -0.23 at zero skew, least |gamma_X| on the grid at 2 ns (-0.03),
    # and gamma_X is reached at (gamma_X + 0.23)/0.1 ns
    found = cell.figures(case.load(CASE))
    calibrations = calibration.read(_calibration(tmp_path / "cal.json"), DESIGN_CORNERS)[1]
    values = skew.figures(found, calibrations["tt"])
    assert values["gamma_at_zero_skew"] == pytest.approx((-0.23, None))
    assert values["skew_least_ns"] == pytest.approx((2.0, None))
    assert values["gamma_least"] == pytest.approx((-0.03, None))
    for name, gamma_name in (("skew_opt_unit_ns", "gamma_opt_unit"), ("skew_opt_full_ns", "gamma_opt_full"),
                             ("skew_common_ns", "gamma_common")):
        assert values[name] == pytest.approx(((found[gamma_name] + 0.23) / 0.1, None), abs=1e-9)
    # The one-unit optimum asks the longer gap: -6.9 against -6.7 ns
    assert values["skew_opt_unit_ns"][0] < values["skew_opt_full_ns"][0] < 0


def test_calibration_lines_of_the_case(tmp_path):
    path = _calibration(tmp_path / "cal.json")
    result = _run("dynamic", "--case", str(CASE), "--calibration", str(path), "--lines")
    assert result.returncode == 0, result.stderr
    printed = _values(result.stdout)
    gamma = float(printed["tt.gamma_opt_full"])
    assert float(printed["tt.gamma_at_zero_skew"]) == pytest.approx(-0.23, rel=1e-5)
    assert float(printed["tt.skew_least_ns"]) == pytest.approx(2.0)
    assert float(printed["tt.gamma_least"]) == pytest.approx(-0.03, rel=1e-5)
    assert float(printed["tt.skew_opt_full_ns"]) == pytest.approx((gamma + 0.23) / 0.1, rel=1e-5)
    assert float(printed["tt.skew_common_ns"]) == pytest.approx((gamma + 0.23) / 0.1, rel=1e-5)
    assert float(printed["tt.skew_opt_unit_ns"]) == pytest.approx((float(printed["tt.gamma_opt_unit"]) + 0.23) / 0.1,
                                                                  rel=1e-5)


def test_calibration_short_of_the_optimum(tmp_path):
    # -2 to 4 ns reaches gamma_X -0.43 to 0.17 only, short of the optimum near -0.9; -16 to -1 ns misses zero skew
    found = cell.figures(case.load(CASE))
    short = calibration.read(_calibration(tmp_path / "short.json", skews_ns=range(-2, 5)), DESIGN_CORNERS)[1]["tt"]
    lines = skew.lines("tt", found, {"tt": short})
    missing = {line.split(" = ")[0] for line in lines if " = no value: gamma_X" in line}
    assert missing == {"tt.skew_opt_unit_ns", "tt.skew_opt_full_ns", "tt.skew_common_ns"}
    assert len(lines) == len(SKEW_LINES)
    gapped = calibration.read(_calibration(tmp_path / "gap.json", skews_ns=range(-16, 0)), DESIGN_CORNERS)[1]["tt"]
    values = skew.figures(found, gapped)
    assert values["gamma_at_zero_skew"][0] is None and "outside the calibration" in values["gamma_at_zero_skew"][1]
    assert values["skew_least_ns"] == pytest.approx((-1.0, None))
    assert values["skew_opt_full_ns"][1] is None


def test_corner_missing_from_the_calibration(tmp_path):
    path = _calibration(tmp_path / "cal.json", corners=("tt", "ss_hot"))
    result = _run("dynamic", "--calibration", str(path), "--lines", *DESIGN)
    assert result.returncode == 0, result.stderr
    printed = _values(result.stdout)
    for corner in ("fs_hot", "ff_cold", "sf_cold"):
        assert printed[f"{corner}.skew"] == "not calibrated"
        assert not any(f"{corner}.{name}" in printed for name in SKEW_LINES)
    for corner in ("tt", "ss_hot"):
        assert f"{corner}.skew" not in printed
        assert float(printed[f"{corner}.gamma_at_zero_skew"]) == pytest.approx(-0.23, rel=1e-5)
        assert float(printed[f"{corner}.skew_common_ns"]) == pytest.approx(
            (float(printed[f"{corner}.gamma_common"]) + 0.23) / 0.1, rel=1e-5)

    # A case whose corner the file does not hold
    result = _run("dynamic", "--case", str(CASE), "--calibration", str(_calibration(tmp_path / "ss.json", ("ss_hot",))),
                  "--lines")
    assert result.returncode == 0, result.stderr
    assert "tt.skew = not calibrated" in result.stdout.splitlines()


def test_garbled_calibration_fails(tmp_path):
    good = _calibration(tmp_path / "good.json").read_text()
    cases = {"text.json": "not json {",
             "nan.json": good.replace('"vout_v": 1.65', '"vout_v": NaN'),
             "nokey.json": good.replace('"gamma_charge"', '"gamma_q"'),
             "string.json": good.replace('"vswon_v": 1.73', '"vswon_v": "1.73"'),
             "empty.json": '{"vout_v": 1.65, "edge_s": 1e-9, "corners": {}}'}
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
    falling = calibration.write(tmp_path / "falling.json", {"tt": _rows(directions=calibration.DIRECTIONS[1:])}, 1.65,
                                {"tt": 1.73}, EDGE_S)
    for path in [tmp_path / name for name in cases] + [falling, tmp_path / "none.json"]:
        for flags in ((), ("--lines",)):
            result = _run("dynamic", "--case", str(CASE), "--calibration", str(path), *flags)
            assert result.returncode == 1, path
            assert result.stdout == ""
            assert len(result.stderr.strip().splitlines()) == 1, result.stderr
            assert result.stderr.startswith("temper dynamic: error: ")


def test_committed_calibration_serves_the_design_only(tmp_path):
    # data/crossing_calibration.json is looked up where the command runs; a case takes it only when given
    (tmp_path / "data").mkdir()
    _calibration(tmp_path / "data" / "crossing_calibration.json", corners=("tt",))
    design = _values(_run("dynamic", "--lines", *DESIGN, cwd=tmp_path).stdout)
    assert float(design["tt.gamma_at_zero_skew"]) == pytest.approx(-0.23, rel=1e-5)
    assert design["ss_hot.skew"] == "not calibrated"
    result = _run("dynamic", "--case", str(CASE), "--lines", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "skew" not in result.stdout

    # Without the file the design has no skew lines
    (tmp_path / "data" / "crossing_calibration.json").unlink()
    result = _run("dynamic", "--lines", *DESIGN, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 18 * len(DESIGN_CORNERS)
    assert "skew" not in result.stdout
