"""Command line tests"""

import pytest


def test_missing_sizing_exits_1(run_temper, tmp_path):
    missing = tmp_path / "absent.json"
    result = run_temper("netlist", "--sizing", str(missing), "--out", str(tmp_path))
    assert result.returncode == 1
    assert "file is missing" in result.stderr and str(missing) in result.stderr
    assert not (tmp_path / "fbdac4_array.spice").exists()


def test_netlist_writes_file(run_temper, root, tmp_path):
    result = run_temper("netlist", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    for name in ["fbdac4_array.spice", "fbdac4_unit.spice", "fbdac4_unit_cascoded.spice", "fbdac4_switched.spice",
                 "fbdac4.spice"]:
        written = (tmp_path / name).read_text()
        assert written == (root / "cells" / name).read_text(), name
        assert f"wrote {tmp_path / name}" in result.stdout


def test_layout_script_only(run_temper, tmp_path):
    result = run_temper("layout", "--script-only", "--script-dir", str(tmp_path / "layout"), "--out", str(tmp_path / "gds"))
    assert result.returncode == 0, result.stderr
    assert "getcell cs_half" in (tmp_path / "layout" / "fbdac4_array.tcl").read_text()

    # Expect no GDS, because Magic did not run
    assert not (tmp_path / "gds").exists()


def test_four_halves_give_one_line_error(run_temper, sizing_table, write_sizing, tmp_path):
    sizing_table["cs"]["halves"] = 4
    sizing_table["core"] = {"rows": 8, "columns": 8}
    result = run_temper("netlist", "--sizing", str(write_sizing(sizing_table)), "--out", str(tmp_path))
    assert result.returncode == 1
    assert "error:" in result.stderr and "Traceback" not in result.stderr


def test_layout_writes_the_gds_into_out(run_temper, tmp_path):
    result = run_temper("layout", "--script-dir", str(tmp_path / "script"), "--out", str(tmp_path / "chip"))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "chip" / "fbdac4_array.gds").stat().st_size > 0
    assert "gds write ../chip/fbdac4_array.gds" in (tmp_path / "script" / "fbdac4_array.tcl").read_text()

    # Expect nothing beside the script folder but the GDS folder
    assert sorted(path.name for path in tmp_path.iterdir()) == ["chip", "script"]


@pytest.mark.parametrize("command, options", [
    ("characterise", ["--workers", "--check", "--work"]),
    ("compare-inl", ["--workers", "--work", "--array", "--samples"]),
    ("compare-cell", ["--workers", "--work"]),
    ("compare-sat", ["--workers", "--work", "--samples"]),
    ("compare-dynamic", ["--workers", "--work", "--plot", "--calibration", "--sizing"]),
    ("sat-runs", ["--workers", "--work", "--corner", "--vdd", "--vout", "--vswon", "--samples", "--nominal"]),
])
def test_every_option_is_reachable(run_temper, command, options):
    result = run_temper(command, "--help")
    assert result.returncode == 0, result.stderr
    for option in options:
        assert option in result.stdout, option


@pytest.mark.parametrize("count", ["0", "-2", "two"])
def test_workers_below_one_or_garbled_are_refused(run_temper, tmp_path, count):
    result = run_temper("compare-inl", "--work", str(tmp_path), "--workers", count)
    assert result.returncode == 2
    assert "--workers" in result.stderr and "Traceback" not in result.stderr
    assert not any(tmp_path.iterdir())


def test_sat_runs_without_a_point_is_refused(run_temper):
    result = run_temper("sat-runs", "--vdd", "3.3", "--vout", "1.65")
    assert result.returncode == 2 and "--vswon" in result.stderr


@pytest.mark.ngspice
def test_sat_runs_prints_margins_and_progress(run_temper, tmp_path):
    result = run_temper("sat-runs", "--vdd", "3.3", "--vout", "1.65", "--vswon", "1.7", "--samples", "2", "--workers", "1",
                        "--work", str(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    names = {line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line}
    assert {"least_sw_mv", "least_cs0_unit", "c15_ioutp_na_min", "run_s"} <= names
    assert [line.split(",")[0] for line in result.stderr.splitlines()] == [
        "temper sat-runs: 1 of 2 runs done", "temper sat-runs: 2 of 2 runs done"]
