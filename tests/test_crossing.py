"""Crossing calibration tests"""

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from temper import corners, netlist, sizing
from temper.dynamic import calibration
from temper.dynamic import cell as dynamic_cell
from temper.dynamic.response import simple_normalised
from temper.static import bias
from temper.static import design as static_design
from temper.transient import crossing, events

ROOT = Path(__file__).resolve().parent.parent
SPEC_CORNERS = tuple(item.name for item in corners.load(ROOT / corners.LIMITS))
NS = 1e-9
PO_RAD_PER_S = 1.0e8
PX_RAD_PER_S = 7.0e8
FINAL_A = 200e-9
R_VG_OHM = 3980.0

# Sizing and record of the provisional design, which the short-gap calibration was written for
PROVISIONAL = Path("tests/cases/provisional.sizing.json")
PROVISIONAL_RECORD = Path("tests/cases/provisional.record.json")
DESIGN_INPUTS = ("design/fbdac4.sizing.json", "data/sg13g2_hv.json", "signoff/fbdac4.limits.toml", "spec/fbdac4.toml")
SMALL_X = ("at the procedure's sizing the charge slope of gaps of 1 to 3 ns reads 76 nA against I_u 200 nA, with v_xi "
           "-96 to -138 mV: C_X is small, so node X leaves the CS's saturation within the gap and the CS no longer "
           "charges it with I_u (compare-dynamic lists the same miss)")


def waveform(gamma_x, start_s=2 * NS, stop_s=80 * NS, step_s=0.05 * NS, v_oi_v=0.8e-3):
    """Current in R_vg that follows (27) from start_s, and holds its t0 value before it."""
    t_s = np.arange(0.0, stop_s + step_s / 2, step_s)
    tau = PO_RAD_PER_S * np.clip(t_s - start_s, 0, None)
    ratio = np.array([simple_normalised(value, PX_RAD_PER_S / PO_RAD_PER_S, gamma_x) for value in tau])
    return t_s, FINAL_A - v_oi_v / R_VG_OHM * ratio


def linear_rows(slope_per_ns=0.1, offset=-0.1, skews_ns=np.arange(-10.0, 4.5, 0.5), codes=(7, 8)):
    return [{"codes": codes, "skew_s": skew * NS, "start_s": 0.0, "v_xi_v": -0.01, "v_oi_v": 0.8e-3,
             "gamma_voltage": slope_per_ns * skew + offset, "gamma_charge": slope_per_ns * skew + offset}
            for skew in skews_ns]


# Charge reading

@pytest.mark.parametrize("gamma_x", [-0.8, 0.0, 0.3])
def test_charge_ratio_returns_the_gamma_of_27(gamma_x):
    t_s, current_a = waveform(gamma_x)
    found = crossing.charge_ratio(t_s, current_a, FINAL_A, 2 * NS, PO_RAD_PER_S)
    print(f"gamma_X {gamma_x:+.2f}: read {found:+.5f}")
    assert found == pytest.approx(gamma_x, abs=2e-3)


def test_charge_ratio_counts_the_tail_past_the_run():
    # A run of 4 time constants ends at 2 % of v_oi; the single-pole tail makes up the rest
    t_s, current_a = waveform(0.0, stop_s=42 * NS)
    assert crossing.charge_ratio(t_s, current_a, FINAL_A, 2 * NS, PO_RAD_PER_S) == pytest.approx(0.0, abs=2e-3)


def test_charge_ratio_tail_just_past_its_limit_raises():
    # e^-3 = 0.0498 is inside the limit of 0.05, e^-2.99 = 0.0503 is past it
    for stop_ns, passes in ((32.0, True), (31.9, False)):
        t_s, current_a = waveform(0.0, stop_s=stop_ns * NS, step_s=0.1 * NS)
        if passes:
            crossing.charge_ratio(t_s, current_a, FINAL_A, 2 * NS, PO_RAD_PER_S)
        else:
            with pytest.raises(crossing.CrossingError, match="run it longer"):
                crossing.charge_ratio(t_s, current_a, FINAL_A, 2 * NS, PO_RAD_PER_S)


def test_charge_ratio_with_the_sign_of_the_step_swapped():
    # A falling output gives the same reading, since v_o/v_oi is a ratio
    t_s, current_a = waveform(-0.5)
    mirrored = 2 * FINAL_A - current_a
    assert crossing.charge_ratio(t_s, mirrored, FINAL_A, 2 * NS, PO_RAD_PER_S) == pytest.approx(-0.5, abs=2e-3)


@pytest.mark.parametrize("change, message", [
    (lambda t, i: (t, np.where(np.arange(i.size) == 5, np.nan, i), 2 * NS, 1e8), "not finite"),
    (lambda t, i: (t, i[:-1], 2 * NS, 1e8), "one length"),
    (lambda t, i: (t[::-1], i, 2 * NS, 1e8), "rise strictly"),
    (lambda t, i: (t, i, 90 * NS, 1e8), "outside the run"),
    (lambda t, i: (t, i, 2 * NS, 0.0), "positive"),
    (lambda t, i: (t, i, 2 * NS, math.nan), "finite"),
    (lambda t, i: (t, i, "2n", 1e8), "finite"),
    (lambda t, i: (t, np.full_like(i, FINAL_A), 2 * NS, 1e8), "v_oi is zero"),
])
def test_charge_ratio_bad_inputs_raise(change, message):
    t_s, current_a = waveform(0.0)
    t_s, current_a, start_s, po = change(t_s, current_a)
    with pytest.raises(crossing.CrossingError, match=message):
        crossing.charge_ratio(t_s, current_a, FINAL_A, start_s, po)


# Settings from the curve

def test_skew_for_gamma_interpolates():
    rows = linear_rows()
    assert calibration.skew_for_gamma(rows, -0.85) == pytest.approx(-7.5 * NS)
    assert calibration.skew_for_gamma(rows, -0.6) == pytest.approx(-5.0 * NS)


def test_skew_for_gamma_outside_the_curve_raises():
    rows = linear_rows()
    assert calibration.skew_for_gamma(rows, -1.1) == pytest.approx(-10 * NS)
    with pytest.raises(calibration.CrossingError, match="outside the calibrated"):
        calibration.skew_for_gamma(rows, -1.1001)


@pytest.mark.parametrize("crossings_ns, expected_ns", [((-3.0, 1.0), 1.0), ((-1.0, 3.0), -1.0)])
def test_skew_for_gamma_takes_the_crossing_nearest_zero_skew(crossings_ns, expected_ns):
    # A V-shaped curve that reaches gamma_X = -0.5 at two skews
    low, high = crossings_ns
    middle = (low + high) / 2
    rows = [{"codes": (7, 8), "skew_s": skew * NS, "gamma_charge": -0.5 + 0.1 * (abs(skew - middle) - (high - middle))}
            for skew in np.arange(-6.0, 6.5, 0.5)]
    assert calibration.skew_for_gamma(rows, -0.5) == pytest.approx(expected_ns * NS)


def test_skew_for_gamma_needs_rising_skews():
    rows = linear_rows()[::-1]
    with pytest.raises(calibration.CrossingError, match="rising order"):
        calibration.skew_for_gamma(rows, -0.5)


def test_gamma_at_inside_and_outside():
    rows = linear_rows()
    assert calibration.gamma_at(rows, -2.25 * NS) == pytest.approx(-0.325)
    with pytest.raises(calibration.CrossingError, match="outside the calibration"):
        calibration.gamma_at(rows, 4.1 * NS)


@pytest.mark.parametrize("values", [(-0.05, -0.04), (-0.04, -0.05)])
def test_least_gamma_skew_in_both_orders(values):
    rows = [{"skew_s": 1 * NS, "gamma_charge": values[0]}, {"skew_s": 2 * NS, "gamma_charge": values[1]},
            {"skew_s": -1 * NS, "gamma_charge": -0.2}]
    expected = 1 * NS if abs(values[0]) < abs(values[1]) else 2 * NS
    assert calibration.least_gamma_skew(rows) == expected


def test_least_gamma_skew_tie_takes_the_skew_nearer_zero():
    rows = [{"skew_s": 2 * NS, "gamma_charge": -0.05}, {"skew_s": -1 * NS, "gamma_charge": 0.05}]
    assert calibration.least_gamma_skew(rows) == -1 * NS
    with pytest.raises(calibration.CrossingError, match="empty"):
        calibration.least_gamma_skew([])


def test_direction_rows_filter_and_sort():
    rows = linear_rows(codes=(8, 7))[::-1] + linear_rows(skews_ns=[0.0])
    found = calibration.direction_rows(rows, (8, 7))
    assert [item["skew_s"] for item in found] == sorted(item["skew_s"] for item in found)
    assert all(item["codes"] == (8, 7) for item in found)
    with pytest.raises(calibration.CrossingError, match="at least 2"):
        calibration.direction_rows(rows, (7, 8))


# Calibration file and curve

def test_write_and_read_round_trip(tmp_path):
    rows = linear_rows() + linear_rows(codes=(8, 7))
    path = calibration.write(tmp_path / "cal.json", {"tt": rows}, 1.65, {"tt": 1.73}, events.EDGE_S)
    assert "temper compare-dynamic --calibration" in json.loads(path.read_text())["generated_by"]
    conditions, calibrations = calibration.read(path, SPEC_CORNERS)
    assert conditions == {"vout_v": 1.65, "edge_s": 1e-9, "vswon_v": {"tt": 1.73}}
    assert calibrations["tt"][3]["skew_s"] == rows[3]["skew_s"]
    assert calibrations["tt"][-1]["codes"] == (8, 7)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("vout_v"), "not a calibration file"),
    (lambda data: data["corners"]["tt"]["rows"][0].update(v_xi_v="-10m"), "not a finite number"),
    (lambda data: data["corners"]["tt"]["rows"][0].update(codes=[7]), "two integers"),
    (lambda data: data["corners"]["tt"]["rows"][0].update(codes=[True, 8]), r"tt codes \[True, 8\] are not two"),
    (lambda data: data["corners"]["tt"]["rows"][0].update(codes=[7, False]), r"tt codes \[7, False\] are not two"),
    (lambda data: data["corners"]["tt"]["rows"][0].pop("gamma_charge"), "not a calibration file"),
    (lambda data: data.update(corners={}), "no corner"),
    (lambda data: data["corners"].update(hot=data["corners"]["tt"]), "'hot', which is not a corner of the spec"),
])
def test_read_garbled_file_raises(tmp_path, change, message):
    path = calibration.write(tmp_path / "cal.json", {"tt": linear_rows()}, 1.65, {"tt": 1.73}, events.EDGE_S)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(calibration.CrossingError, match=message) as error:
        calibration.read(path, SPEC_CORNERS)
    print(error.value)
    assert str(error.value).startswith(f"{path}: ") and "\n" not in str(error.value)


def test_read_takes_every_corner_of_the_specification_and_only_those(tmp_path):
    every = {corner: linear_rows() for corner in SPEC_CORNERS}
    path = calibration.write(tmp_path / "cal.json", every, 1.65, dict.fromkeys(SPEC_CORNERS, 1.73), events.EDGE_S)
    assert list(calibration.read(path, SPEC_CORNERS)[1]) == list(SPEC_CORNERS)
    with pytest.raises(calibration.CrossingError, match=re.escape(f"{path}: corners holds 'tt'")):
        calibration.read(path, SPEC_CORNERS[1:])


def test_dynamic_refuses_a_calibration_of_a_corner_outside_the_specification(run_temper, tmp_path):
    path = calibration.write(tmp_path / "cal.json", {"tt": linear_rows(), "hot": linear_rows()}, 1.65,
                             {"tt": 1.73, "hot": 1.73}, events.EDGE_S)
    result = run_temper("dynamic", "--calibration", str(path))
    print(result.stderr)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.splitlines() == [f"temper dynamic: error: {path}: corners holds 'hot', which is not a corner "
                                          f"of the specification ({', '.join(SPEC_CORNERS)})"]


def test_read_missing_or_broken_file_raises(tmp_path):
    with pytest.raises(calibration.CrossingError):
        calibration.read(tmp_path / "none.json", SPEC_CORNERS)
    (tmp_path / "broken.json").write_text("{\"vout_v\": 1.65,")
    with pytest.raises(calibration.CrossingError, match="not a calibration file"):
        calibration.read(tmp_path / "broken.json", SPEC_CORNERS)


def test_plot_writes_a_png(tmp_path):
    rows = linear_rows() + linear_rows(codes=(8, 7))
    path = crossing.plot({"tt": rows}, tmp_path / "curve.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# Calibration of the switched array in ngspice

def design_cell(root):
    """The dynamic model's cell of the design at tt, and the files of its transients."""
    item = next(found for found in dynamic_cell.cells(root / "design/fbdac4.sizing.json", root / "data/sg13g2_hv.json",
                                                      root / "signoff/fbdac4.limits.toml", root / "spec/fbdac4.toml")
                if found.corner == "tt")
    files = {"sizing_path": root / events.SIZING, "limits": root / "signoff/fbdac4.limits.toml",
             "array": root / events.ARRAY, "switched": root / events.SWITCHED, "load": root / events.LOAD}
    return item, files


def provisional_cell(root, folder):
    """The cell of the provisional sizing at tt, from the record at its size, and the files of its transients with
    its netlists written into folder."""
    sizing_path, record_path = root / PROVISIONAL, root / PROVISIONAL_RECORD
    item = next(found for found in dynamic_cell.cells(sizing_path, record_path, root / "signoff/fbdac4.limits.toml",
                                                      root / "spec/fbdac4.toml")
                if found.corner == "tt")
    cells = netlist.write_all(sizing.load(sizing_path), str(PROVISIONAL), folder)
    paths = {path.name: path for path in cells}
    files = {"sizing_path": sizing_path, "limits": root / "signoff/fbdac4.limits.toml",
             "array": paths[netlist.ARRAY_FILE], "switched": paths[netlist.SWITCHED_FILE], "load": root / events.LOAD}
    return item, files


def short_gap_slope(work, item, vswon_v, files):
    """Calibrate 7 to 8 at gaps of 1 to 3 ns and fit the charge against the skew; the rows and the slope in A."""
    rows = crossing.calibrate(work, "tt", 1.65, vswon_v, item, [-3 * NS, -2 * NS, -1 * NS], directions=((7, 8),),
                              stop_s=60 * NS, **files)
    charges = [row["gamma_charge"] * item.c_o_f * row["v_oi_v"] for row in rows]
    slope_a = np.polyfit([row["skew_s"] for row in rows], charges, 1)[0]
    for row in rows:
        print(f"skew {row['skew_s'] / NS:+g} ns: v_xi {row['v_xi_v'] * 1e3:+.1f} mV, gamma_X (28) "
              f"{row['gamma_voltage']:+.3f}, charge {row['gamma_charge']:+.3f}")
    print(f"charge slope {slope_a * 1e9:.1f} nA against I_u {item.iunit_a * 1e9:.0f} nA")
    return rows, slope_a


@pytest.mark.ngspice
def test_calibration_of_short_gaps_stores_the_unit_current(root, tmp_path):
    item, files = provisional_cell(root, tmp_path / "cells")
    rows, slope_a = short_gap_slope(tmp_path / "calibration", item, 1.73, files)
    assert all(row["codes"] == (7, 8) and row["v_xi_v"] < 0 and row["gamma_charge"] < 0 for row in rows)
    assert slope_a == pytest.approx(item.iunit_a, rel=0.15)


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=SMALL_X)
def test_calibration_of_short_gaps_stores_the_unit_current_at_the_design(root, tmp_path):
    item, files = design_cell(root)
    tt = next(case for case in static_design.cases(*(root / name for name in DESIGN_INPUTS)) if case.name == "tt")
    rows, slope_a = short_gap_slope(tmp_path, item, bias.optimum_simple(tt), files)
    assert all(row["codes"] == (7, 8) and row["v_xi_v"] < 0 and row["gamma_charge"] < 0 for row in rows)
    assert slope_a == pytest.approx(item.iunit_a, rel=0.15)


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="v_xi stays negative on both sides: an overlap leaves X above its final value "
                                       "at the end of the later edge, because the turning-off gate's rise pushes X "
                                       "up. At tt v_xi is -130 mV at -4 ns and -24 mV at +4 ns; runs from -16 to "
                                       "+8 ns and with edges of 0.2 to 4 ns never gave a positive v_xi")
def test_swapped_edges_swap_the_sign_of_v_xi(root, tmp_path):
    item, files = design_cell(root)
    rows = crossing.calibrate(tmp_path, "tt", 1.65, 1.73, item, [-4 * NS, 4 * NS], directions=((7, 8),),
                              stop_s=60 * NS, **files)
    for row in rows:
        print(f"skew {row['skew_s'] / NS:+g} ns: v_xi {row['v_xi_v'] * 1e3:+.2f} mV, charge {row['gamma_charge']:+.3f}")
    assert np.sign(rows[0]["v_xi_v"]) == -np.sign(rows[1]["v_xi_v"]) != 0
