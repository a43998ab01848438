"""Dynamic-model inputs of the design"""

import json
import math
from pathlib import Path

import pytest

from temper.dynamic import cell
from temper.static.case import CaseError

ROOT = Path(__file__).resolve().parent.parent
PATHS = tuple(str(ROOT / name) for name in ("design/fbdac4.sizing.json", "data/sg13g2_hv.json",
                                           "signoff/fbdac4.limits.toml", "spec/fbdac4.toml"))
PROVISIONAL = tuple(str(ROOT / name) for name in ("tests/cases/provisional.sizing.json",
                                                 "tests/cases/provisional.record.json", "signoff/fbdac4.limits.toml",
                                                 "spec/fbdac4.toml"))


def test_load_model_from_the_spec():
    # R_vg = 1 / (2 pi 20 MHz 2 pF) = 3978.87 ohm, C_vg = 2 + 0.5 pF
    r_vg, c_vg = cell.load_model(PATHS[3])
    assert r_vg == pytest.approx(3978.87, rel=1e-6)
    assert c_vg == pytest.approx(2.5e-12)


def test_load_model_missing(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text("bits = 4\n")
    with pytest.raises(CaseError, match="load"):
        cell.load_model(spec)
    spec.write_text("[load]\nunity_gain_hz = 20e6\nc_int_pf = -2.0\nc_par_pf = 0.5\n")
    with pytest.raises(CaseError, match="c_int_pf"):
        cell.load_model(spec)


def test_node_x_capacitance_at_tt_by_hand():
    # Two CS drains (cjd + cgdol), the on switch at its source-to-bulk voltage (cjs + cgs + cgsol), the off switch
    # (cjs + cgsol), all from the record at the provisional sizing
    record = json.load(open(PROVISIONAL[1]))["technology"]["sg13_hv_pmos"]["tt"]["cell_devices"]
    tt = next(item for item in cell.cells(*PROVISIONAL) if item.corner == "tt")
    half = record["cs"]["op"]
    off = record["sw"]["off"]
    rows = record["sw"]["by_vsb"]
    low, high = [row for row in rows if row["vsb_v"] <= tt.x_primed_v][-1], [row for row in rows if row["vsb_v"] >= tt.x_primed_v][0]
    share = (tt.x_primed_v - low["vsb_v"]) / (high["vsb_v"] - low["vsb_v"])
    on = {key: low["op"][key] + share * (high["op"][key] - low["op"][key]) for key in ("cjs_ff", "cgs_ff", "cgsol_ff")}
    expected = 2 * (half["cjd_ff"] + half["cgdol_ff"]) + sum(on.values()) + off["cjs_ff"] + off["cgsol_ff"]
    assert tt.c_x_f * 1e15 == pytest.approx(expected, rel=1e-9)
    assert 3 < expected < 10


def test_figures_at_tt():
    tt = next(item for item in cell.cells(*PATHS) if item.corner == "tt")
    found = cell.figures(tt)
    # At gamma_X = 0 the output is a single pole: ln(100) / P_o and ln(1500) / P_o
    assert found["t_zero_unit_ns"] == pytest.approx(math.log(100) / tt.po_rad_per_s * 1e9, rel=1e-3)
    assert found["t_zero_full_ns"] == pytest.approx(math.log(1500) / tt.po_rad_per_s * 1e9, rel=1e-3)
    assert found["gamma_common"] < found["gamma_boundary"] < 0
    assert found["t_common_worst_ns"] < found["t_zero_worst_ns"]


def test_dynamic_command(run_temper):
    result = run_temper("dynamic", "--lines")
    assert result.returncode == 0, result.stderr
    assert "ss_hot.gamma_common" in result.stdout


def test_bounds_of_the_settle_row():
    # 15 units: 30 single-unit steps at 1 % and the two full-scale steps at 1 %/15, 32 events
    found = cell.bounds(15)
    assert len(found) == 32
    assert found.count(0.01) == 30
    assert found[-1] == pytest.approx(0.01 / 15)
