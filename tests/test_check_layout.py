"""Tests of `temper check-layout` on synthetic arrays and on the drawn array"""

import re

import pytest

from cases import array_gds
from temper import kit, sizing
from temper.check import extract, matching
from temper.layout import array

PLACE = re.compile(r"\((-?[\d.]+), (-?[\d.]+)\) to \((-?[\d.]+), (-?[\d.]+)\) um")
TEMPER_LIMIT_S = 300


def check(tmp_path, **defects):
    return matching.check(array_gds.write(tmp_path / "case.gds", **defects))


def test_closed_rings_pass_through_cli(run_temper, tmp_path):
    result = run_temper("check-layout", str(array_gds.write(tmp_path / "case.gds")), limit_s=TEMPER_LIMIT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "temper check-layout: PASS"


def test_closed_rings_pass(tmp_path):
    report = check(tmp_path)
    assert report.passed, report.faults
    assert report.devices == array_gds.ROWS * array_gds.COLUMNS
    assert report.grid == (array_gds.ROWS, array_gds.COLUMNS)
    assert report.centre == pytest.approx(array_gds.array_centre(), abs=1e-6)
    assert set(report.centroids) == {"VBP", *(f"X{unit}" for unit in range(1, array_gds.UNITS + 1))}


def test_ring_gap_fails_at_its_place(tmp_path):
    report = check(tmp_path, gap_um=0.5)
    ntap = array_gds.outlines()[0]
    middle = (ntap[0] + ntap[2]) / 2
    faults = [fault for fault in report.faults if fault.startswith("n-tap ring: tap missing")]
    assert faults, report.faults
    x1, y1, x2, y2 = (float(value) for value in PLACE.search(faults[0]).groups())
    assert (x1, x2) == pytest.approx((middle - 0.25, middle + 0.25), abs=0.01)
    assert (y1, y2) == pytest.approx((ntap[1], ntap[1] + array_gds.tap_band()), abs=0.01)


def test_shifted_ring_segment_fails(tmp_path):
    # Move the n-tap ring's left segment out by more than the band width, which opens a gap at both its corners
    report = check(tmp_path, shift_segment_um=0.5)
    assert not report.passed
    assert all(fault.startswith("n-tap ring: ") for fault in report.faults), report.faults


@pytest.mark.parametrize("offset_um, faults", [
    (0.11, ["X3: centroid 0.110 um from the array centre (at most 0.1 um)"]),
    (0.09, []),
])
def test_unit_centroid_tolerance(tmp_path, offset_um, faults):
    # One of two equal halves moves the unit's centroid half as far
    report = check(tmp_path, offsets={3: (2 * offset_um, 0.0)})
    assert report.centroids["X3"][2] == pytest.approx(offset_um, abs=1e-6)
    assert report.faults == faults


@pytest.mark.parametrize("first_um, second_um", [(0.15, 0.30), (0.30, 0.15)])
def test_larger_centroid_fault_first(tmp_path, first_um, second_um):
    # 3-4-5 moves keep each half within half a W of its row and column, so the grid still clusters
    offsets = {unit: (2 * offset * 0.6, 2 * offset * 0.8) for unit, offset in ((3, first_um), (5, second_um))}
    faults = [fault for fault in check(tmp_path, offsets=offsets).faults if "centroid" in fault]
    larger = "X3" if first_um > second_um else "X5"
    assert len(faults) == 2
    assert faults[0].startswith(f"{larger}: centroid {max(first_um, second_um):.3f} um")


def test_swapped_drains_fail(tmp_path):
    report = check(tmp_path, swap=(3, 5))
    assert report.faults
    for fault in report.faults:
        net, finding = fault.split(": ", 1)
        assert net in ("X3", "X5") and ("halves" in finding or "centroid" in finding), fault


def test_missing_edge_dummy_fails(tmp_path):
    report = check(tmp_path, drop_dummy=(0, 1))
    assert len(report.faults) == 1
    assert report.faults[0].startswith("site at row 0 column 1 ") and report.faults[0].endswith(": 0 devices")


def test_source_off_supply_fails(tmp_path):
    report = check(tmp_path, source_nets={3: "X3"})
    assert not report.passed


def test_centroid_at_tolerance_passes_on_both_axes(tmp_path):
    assert check(tmp_path, offsets={3: (0.2, 0.0)}).passed
    assert check(tmp_path, offsets={3: (0.0, 0.2)}).passed


def missing(tmp_path):
    return tmp_path / "absent.gds"


def truncated(tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(array_gds.write(tmp_path / "case.gds").read_bytes()[:100])
    return path


def text(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("fbdac4_array: unit-source array\n")
    return path


def wrong_cell(tmp_path):
    return array_gds.write(tmp_path / "case.gds", cell="fbdac4_array_old")


def no_devices(tmp_path):
    return array_gds.write(tmp_path / "case.gds", devices=False)


def no_labels(tmp_path):
    return array_gds.write(tmp_path / "case.gds", labels=False)


@pytest.mark.parametrize("make, says", [
    (missing, "file is missing"),
    (truncated, "unreadable GDS"),
    (text, "not a GDS file"),
    (wrong_cell, "no cell fbdac4_array"),
    (no_devices, "no devices in fbdac4_array"),
    (no_labels, "labels missing in fbdac4_array"),
])
def test_unusable_input_is_an_error(run_temper, tmp_path, make, says):
    path = make(tmp_path)
    with pytest.raises(extract.CheckError, match=says):
        matching.check(path)

    result = run_temper("check-layout", str(path), limit_s=TEMPER_LIMIT_S)
    assert result.returncode == 1
    assert "error:" in result.stderr and says in result.stderr and "Traceback" not in result.stderr


def test_kit_without_layers_is_an_error(run_temper, tmp_path):
    table = tmp_path / "pdk" / kit.KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    table.parent.mkdir(parents=True)
    table.write_text("<layer-properties/>\n")
    path = array_gds.write(tmp_path / "case.gds")

    result = run_temper("check-layout", str(path), env={"PDK_ROOT": str(tmp_path / "pdk")}, limit_s=TEMPER_LIMIT_S)
    assert result.returncode == 1
    assert "error:" in result.stderr and "Traceback" not in result.stderr


def drawn_array(run_temper, root, tmp_path):
    """The built array GDS, or a fresh one from Magic."""
    built = root / "build" / "gds" / "fbdac4_array.gds"
    if built.is_file():
        return built
    result = run_temper("layout", "--script-dir", str(tmp_path / "layout"), "--out", str(tmp_path / "gds"),
                        limit_s=TEMPER_LIMIT_S)
    assert result.returncode == 0, result.stderr
    return tmp_path / "gds" / "fbdac4_array.gds"


def test_drawn_array_centroids_match_placement(run_temper, root, tmp_path):
    report = matching.check(drawn_array(run_temper, root, tmp_path))
    plan = array.plan_for(sizing.load(root / "design" / "fbdac4.sizing.json"))
    lift = plan.device.gate_centre_y

    # Collect the gate centres of every unit's instances
    members = {}
    for instance in plan.instances:
        if instance.site.role != "dummy":
            members.setdefault(instance.site.net, []).append((instance.x, instance.y + lift))
    assert set(report.centroids) == set(members)
    for net, points in members.items():
        mean = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
        assert report.centroids[net][:2] == pytest.approx(mean, abs=0.005), net

    # Compare with the centre of the first and last sites
    first, last = plan.instances[0], plan.instances[-1]
    assert report.centre[0] == pytest.approx((first.x + last.x) / 2, abs=0.005)
    assert report.centre[1] == pytest.approx((first.y + last.y) / 2 + lift, abs=0.005)
    assert report.passed, report.faults


def test_ring_on_wrong_net_fails(tmp_path):
    report = check(tmp_path, ring_nets=("VDD", "X1"))
    assert any(fault.startswith("p-tap ring: on net X1") for fault in report.faults), report.faults


def test_unequal_halves_fail(tmp_path):
    report = check(tmp_path, lengths={5: 4.5})
    assert any(fault.startswith("halves differ in size") for fault in report.faults), report.faults


def test_master_of_its_own_length_passes(tmp_path):
    report = check(tmp_path, master_length=4.5)
    assert not any(fault.startswith("halves differ in size") for fault in report.faults), report.faults


def test_unequal_master_halves_fail(tmp_path):
    report = check(tmp_path, lengths={0: 4.5})
    assert any(fault.startswith("halves differ in size") and fault.endswith("among the master halves")
               for fault in report.faults), report.faults


def test_unequal_unit_halves_are_named(tmp_path):
    report = check(tmp_path, lengths={5: 4.5})
    assert any(fault.endswith("among the unit halves") for fault in report.faults), report.faults
