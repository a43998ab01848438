"""Command line tests"""


def test_missing_sizing_exits_1(run_temper, tmp_path):
    missing = tmp_path / "absent.json"
    result = run_temper("netlist", "--sizing", str(missing), "--out", str(tmp_path))
    assert result.returncode == 1
    assert "file is missing" in result.stderr and str(missing) in result.stderr
    assert not (tmp_path / "fbdac4_array.spice").exists()


def test_netlist_writes_file(run_temper, root, tmp_path):
    result = run_temper("netlist", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    for name in ["fbdac4_array.spice", "fbdac4_unit.spice", "fbdac4_unit_cascoded.spice", "fbdac4_switched.spice"]:
        written = (tmp_path / name).read_text()
        assert written == (root / "cells" / name).read_text(), name
        assert f"wrote {tmp_path / name}" in result.stdout


def test_layout_script_only(run_temper, tmp_path):
    result = run_temper("layout", "--script-only", "--out", str(tmp_path / "layout"))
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
