"""Design procedure tests"""

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from temper import corners, sizing
from temper.characterise.record import RecordError
from temper.dynamic import calibration
from temper.procedure import area, cascoded, checks, inputs, reference, run, simple, sizing_file, skew, target
from temper.static import saturation
from temper.static.case import CaseError
from temper.static.device import ModelError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "fbdac4.toml"
LIMITS = ROOT / "signoff" / "fbdac4.limits.toml"
RECORD = ROOT / "data" / "sg13g2_hv.json"
CORNERS = [corner.name for corner in corners.load(LIMITS)]
SWITCH = (1.0, 0.5)
TEMPER_LIMIT_S = 120


@pytest.fixture(scope="module")
def spec():
    return inputs.load(SPEC, LIMITS, RECORD)


@pytest.fixture(scope="module")
def target_rel(spec):
    return target.sigma_target(spec.sigma_limit_rel, spec.units, spec.sigma_samples, spec.inl_lsb, spec.inl_yield,
                               spec.bits)[0]


@pytest.fixture(scope="module")
def ratios(spec):
    return run.ratio_range(spec)


@pytest.fixture(scope="module")
def design(spec, target_rel, ratios):
    """The simple cell at one switch size, with its checks."""
    found = simple.size(spec, SWITCH, target_rel, ratios)
    found["checks"] = checks.run(spec, found)
    return found


def size_error(changed, target_rel, ratios):
    """Message of the ModelError that sizing the simple cell at SWITCH on a changed specification raises."""
    with pytest.raises(ModelError) as caught:
        run.size_simple(changed, target_rel, ratios, [SWITCH])
    message = str(caught.value)
    assert "\n" not in message
    return message


def widest(changed, target_rel, ratios):
    """The simple cell at the table's largest W/L, the least CS overdrive, at SWITCH."""
    s_row = simple.coverage(changed)
    return simple.at_ratio(changed, lambda w, l: simple.evaluate(changed, SWITCH, w, l, s_row), ratios[1], target_rel)


def with_corners(spec, *names):
    found = {corner.name: corner for corner in spec.corners}
    return dataclasses.replace(spec, corners=tuple(found[name] for name in names))


# A window that closes

def test_window_just_open_at_the_generator_budget(spec, target_rel, ratios):
    room = widest(spec, target_rel, ratios)["spare_v"]
    changed = dataclasses.replace(spec, generator_error_v=spec.generator_error_v + room - 1e-3)
    chosen, _ = run.size_simple(changed, target_rel, ratios, [SWITCH])
    print(f"widest window {room * 1e3:.1f} mV; at 1 mV less error the design is W/L {chosen['ratio']:.4f}")
    assert chosen["spare_v"] >= 0
    assert chosen["spare_v"] == min(point["spare_v"] for point in chosen["corners"].values())


def test_window_just_closed_past_the_generator_budget(spec, target_rel, ratios):
    found = widest(spec, target_rel, ratios)
    changed = dataclasses.replace(spec, generator_error_v=spec.generator_error_v + found["spare_v"] + 1e-3)
    message = size_error(changed, target_rel, ratios)
    print(message)
    assert f"the window is closed at {found['narrowest']} by 1.0 mV" in message
    assert found["narrowest"] in CORNERS


def test_window_closes_at_a_higher_output(spec, target_rel, ratios):
    changed = dataclasses.replace(spec, vout_v=(1.0, 2.6))
    found = widest(changed, target_rel, ratios)
    assert found["spare_v"] < 0
    message = size_error(changed, target_rel, ratios)
    print(message)
    assert f"the window is closed at {found['narrowest']}" in message


@pytest.mark.parametrize("vout_v, corner", [(2.9, "ss_hot"), (1.8, "ff_cold")])
def test_output_without_a_switch_edge_names_sat_margin(spec, target_rel, ratios, vout_v, corner):
    # At 2.9 V the switch has less headroom than vdss and the margin. At 1.8 V and 3.6 V the switch
    # edge lies past the 1.6 V of source-to-bulk voltage that the switch table covers.
    message = size_error(dataclasses.replace(spec, vout_v=(1.0, vout_v)), target_rel, ratios)
    print(message)
    assert f"sat_margin at {corner}, output {vout_v:g} V" in message


def test_cascoded_window_without_an_edge_names_sat_margin(spec, design):
    changed = dataclasses.replace(spec, vout_v=(1.0, 1.8))
    with pytest.raises(ModelError, match="sat_margin at ff_cold, output 1.8 V"):
        cascoded.evaluate(changed, SWITCH, SWITCH, design["w_um"], design["l_um"], simple.coverage(changed, "cascoded"))


# A sigma that no area reaches

def floor_sigma(spec, ratios):
    """Least sigma_I/I at the table's largest W/L and length, and its corner."""
    longest = simple.length_range(spec)[1]
    size = area.shape(ratios[1] * longest ** 2, ratios[1])
    return simple.worst_sigma(spec, *size), simple.worst_corner(spec, *size)


def test_sigma_just_reached(spec, ratios):
    floor, _ = floor_sigma(spec, ratios)
    chosen, _ = run.size_simple(spec, floor * (1 + 1e-6), ratios, [SWITCH])
    assert chosen["sigma_worst_rel"] <= floor * (1 + 1e-6)


def test_sigma_just_past_names_sigma_i_and_the_corner(spec, ratios):
    floor, corner = floor_sigma(spec, ratios)
    message = size_error(spec, floor * (1 - 1e-6), ratios)
    print(message)
    assert f"sigma_i at {corner}: no area" in message


def test_tiny_sigma_limit_names_sigma_i(spec, ratios):
    changed = dataclasses.replace(spec, sigma_limit_rel=1e-4)
    found, parts = target.sigma_target(changed.sigma_limit_rel, changed.units, changed.sigma_samples,
                                       changed.inl_lsb, changed.inl_yield, changed.bits)
    assert parts["binding"] == "sigma_i"
    message = size_error(changed, found, ratios)
    assert re.search(r"sigma_i at (\w+): no area", message).group(1) in CORNERS


# A settling that misses

def settle_limit_scale(spec, design):
    """Factor on R_vg at which the worst zero-gamma settling of the design's worst corner meets the limit."""
    worst = max(spec.corners, key=lambda corner: checks.settling(spec, corner, design)["zero"])
    low, high = 1.0, 10.0
    for _ in range(30):
        middle = math.sqrt(low * high)
        changed = dataclasses.replace(spec, r_vg_ohm=spec.r_vg_ohm * middle)
        if checks.settling(changed, worst, design)["zero"] > spec.settle_max_s:
            high = middle
        else:
            low = middle
    return low, high


def settle_misses(changed, design):
    return [row for row in checks.run(changed, design) if row[0] == "settle" and checks.margin(*row[2:5]) < 0]


def test_settling_just_inside_and_just_past(spec, design, target_rel, ratios):
    low, high = settle_limit_scale(spec, design)
    print(f"R_vg may grow {low:.6f} times")
    inside = dataclasses.replace(spec, r_vg_ohm=spec.r_vg_ohm * low * (1 - 2e-5))
    past = dataclasses.replace(spec, r_vg_ohm=spec.r_vg_ohm * high * (1 + 2e-5))
    assert not settle_misses(inside, design)
    missed = settle_misses(past, design)
    assert missed

    run.size_simple(inside, target_rel, ratios, [SWITCH])
    message = size_error(past, target_rel, ratios)
    print(message)
    assert f"settle zero misses at {missed[0][5]}" in message


@pytest.mark.parametrize("key", ["r_vg_ohm", "c_vg_f"])
def test_huge_load_misses_settling(spec, target_rel, ratios, key):
    changed = dataclasses.replace(spec, **{key: getattr(spec, key) * 100})
    message = size_error(changed, target_rel, ratios)
    assert re.search(r"settle (zero|optimum) misses at (\w+)", message).group(2) in CORNERS


# An R_out that misses

def least_rout(design):
    rows = [row for row in design["checks"] if row[0] == "rout"]
    return min(rows, key=lambda row: row[2])


def test_rout_just_inside(spec, design, target_rel, ratios):
    value = least_rout(design)[2]
    chosen, _ = run.size_simple(dataclasses.replace(spec, rout_min_ohm=value * (1 - 1e-6)), target_rel, ratios, [SWITCH])
    assert "reason" not in chosen


def test_rout_just_past_names_rout_and_the_corner(spec, design, target_rel, ratios):
    _, setting, value, _, _, corner = least_rout(design)
    message = size_error(dataclasses.replace(spec, rout_min_ohm=value * (1 + 1e-6)), target_rel, ratios)
    print(message)
    assert f"rout {setting} misses at {corner}" in message


# Worst corners, in both orders

@pytest.mark.parametrize("names", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_evaluate_takes_the_narrowest_corner(spec, design, names):
    found = simple.evaluate(with_corners(spec, *names), SWITCH, design["w_um"], design["l_um"], design["s_row"])
    spares = {name: point["spare_v"] for name, point in found["corners"].items()}
    assert spares["ss_hot"] < spares["tt"]
    assert found["narrowest"] == "ss_hot" and found["spare_v"] == spares["ss_hot"]


@pytest.mark.parametrize("names", [("tt", "ss_hot"), ("ss_hot", "tt"), ("ff_cold", "sf_cold"), ("sf_cold", "ff_cold")])
def test_least_ratio_takes_the_binding_corner(spec, names):
    alone = {name: reference.least_ratio(with_corners(spec, name), SWITCH, 0.3, 20.0)[0] for name in names}
    assert alone[names[0]] != alone[names[1]]
    ratio, binding = reference.least_ratio(with_corners(spec, *names), SWITCH, 0.3, 20.0)
    assert binding == max(alone, key=alone.get) and ratio == alone[binding]


def made_up_calibration(spec, design, offsets_ns):
    """Rows whose gamma_charge crosses each corner's common gamma_X at the given skew, 0.05 per ns."""
    found = {}
    for corner in spec.corners:
        gamma = checks.settling(spec, corner, design)["gamma_common"]
        found[corner.name] = [{"codes": (7, 8), "skew_s": skew_ns * 1e-9,
                               "gamma_charge": gamma + 0.05 * (skew_ns - offsets_ns[corner.name])}
                              for skew_ns in range(-20, 1)]
    return found


@pytest.mark.parametrize("offsets_ns, chosen", [({"tt": -10.0, "ss_hot": -9.0}, "ss_hot"),
                                                ({"tt": -9.0, "ss_hot": -10.0}, "tt")])
@pytest.mark.parametrize("names", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_block_skew_takes_the_largest(spec, design, offsets_ns, chosen, names):
    changed = with_corners(spec, *names)
    found, by_corner = skew.block_skew_ns(changed, design, made_up_calibration(changed, design, offsets_ns))
    assert by_corner == pytest.approx(offsets_ns, abs=1e-9)
    assert found == pytest.approx(offsets_ns[chosen], abs=1e-9)


def test_block_skew_refuses_a_missing_corner(spec, design):
    changed = with_corners(spec, "tt", "ss_hot")
    rows = made_up_calibration(changed, design, {"tt": -10.0, "ss_hot": -9.0})
    del rows["ss_hot"]
    with pytest.raises(calibration.CrossingError, match="no corner ss_hot"):
        skew.block_skew_ns(changed, design, rows)


def cs_block(l_um, widths_um):
    return {"l_um": l_um, "points": [{"w_um": w, "l_um": l_um, "vgs_v": 1.2 - 0.01 * k, "vdss_v": 0.3, "vth_v": 0.6,
                                      "gm_us": 2.0 + k, "gds_us": 0.001} for k, w in enumerate(widths_um)]}


def sw_block(w_um, l_um):
    return {"w_um": w_um, "l_um": l_um, "points": [
        {"vsb_v": vsb, "vgs_v": 0.7 + 0.3 * vsb, "vdss_v": 0.1, "vth_v": 0.6, "gm_us": 3.0, "gmb_us": 1.0}
        for vsb in (0.0, 1.0)]}


def made_up_corner(name, cs, sizes):
    table = {"corners": {name: {"cs": cs, "sw": [sw_block(*size) for size in sizes]}}}
    return inputs.Corner(name, 3.3, 27.0, {}, saturation.load(table, name))


# W/L 0.1 to 0.4 in one corner and 0.2 to 0.8 in the other; switch sizes that only partly agree
FIRST = made_up_corner("first", [cs_block(10.0, [1.0, 2.0, 4.0]), cs_block(20.0, [1.0, 4.0, 16.0])],
                       [(1.0, 1.0), (2.0, 0.5), (0.5, 2.0), (4.0, 4.0), (1.0, 0.5)])
SECOND = made_up_corner("second", [cs_block(10.0, [2.0, 4.0, 8.0]), cs_block(20.0, [2.0, 8.0, 32.0])],
                        [(0.5, 2.0), (1.0, 1.0), (3.0, 3.0), (1.0, 0.5), (2.0, 0.5)])


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)])
def test_ratio_range_every_corner_covers(spec, order):
    assert saturation.cs_ratio_range(FIRST.saturation) == pytest.approx((0.1, 0.4))
    assert saturation.cs_ratio_range(SECOND.saturation) == pytest.approx((0.2, 0.8))
    assert run.ratio_range(dataclasses.replace(spec, corners=order)) == pytest.approx((0.2, 0.4))


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)])
def test_switch_sizes_every_corner_holds(spec, order):
    found = run.switch_sizes(dataclasses.replace(spec, corners=order))
    assert found == [(1.0, 0.5), (2.0, 0.5), (1.0, 1.0), (0.5, 2.0)]


# Inputs that are missing or garbled

def spec_copy(tmp_path, old, new):
    text = SPEC.read_text()
    assert len(re.findall(old, text, re.M)) == 1
    path = tmp_path / "fbdac4.toml"
    path.write_text(re.sub(old, new, text, flags=re.M))
    return path


def load_error(error, spec_path=SPEC, limits_path=LIMITS, record_path=RECORD):
    with pytest.raises(error) as caught:
        inputs.load(spec_path, limits_path, record_path)
    message = str(caught.value)
    print(message)
    assert "\n" not in message
    return message


@pytest.mark.parametrize("key", ["sigma_mv", "systematic_mv", "current_ua"])
def test_missing_generator_key(tmp_path, key):
    path = spec_copy(tmp_path, rf"^{key} = .*$", "")
    assert load_error(CaseError, path) == f"{path} [vswon]: key '{key}' is missing"


def test_missing_unit_current(tmp_path):
    path = spec_copy(tmp_path, r"^iunit_na = .*$", "")
    assert load_error(CaseError, path) == f"{path}: key 'iunit_na' is missing"


@pytest.mark.parametrize("key, where", [("sigma_mv", " [vswon]"), ("iunit_na", "")])
@pytest.mark.parametrize("garbled, shown", [('"abc"', "'abc'"), ("nan", "nan")])
def test_garbled_number(tmp_path, key, where, garbled, shown):
    path = spec_copy(tmp_path, rf"^{key} = .*$", f"{key} = {garbled}")
    assert load_error(CaseError, path) == f"{path}{where}: {key} = {shown} is not a finite number"


@pytest.mark.parametrize("key", ["sigma_mv", "systematic_mv"])
def test_negative_generator_budget(tmp_path, key):
    # A negative systematic error would widen the window rather than narrow it
    path = spec_copy(tmp_path, rf"^{key} = .*$", f"{key} = -25.0")
    message = load_error(CaseError, path)
    assert message.startswith(f"{path} [vswon]: {key} = -25.0")


def test_missing_sat_margin_row(tmp_path):
    path = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    assert text.count('name = "sat_margin"') == 1
    path.write_text(text.replace('name = "sat_margin"', 'name = "sat_margin_dropped"'))
    assert load_error(CaseError, limits_path=path) == f"{path}: the specification has no row sat_margin"


def test_garbled_sat_margin_limit(tmp_path):
    path = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    old = 'figure = "sat.margin_mv"\nmin = 50'
    assert text.count(old) == 1
    path.write_text(text.replace(old, 'figure = "sat.margin_mv"\nmin = "abc"'))
    assert load_error(CaseError, limits_path=path) == f"{path} sat_margin: min = 'abc' is not a finite number"


def record_copy(tmp_path, change):
    data = json.loads(RECORD.read_text())
    change(data)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    return path


def test_record_of_another_kit(tmp_path):
    path = record_copy(tmp_path, lambda data: data.update(kit="nokit"))
    assert load_error(RecordError, record_path=path) == f"{path}: not a record of kit ihp-sg13g2"


def test_record_without_a_saturation_corner(tmp_path):
    path = record_copy(tmp_path, lambda data: data["saturation"]["corners"].pop("ss_hot"))
    message = load_error(ModelError, record_path=path)
    assert message.startswith(f"{path}: saturation.corners: corner 'ss_hot' is missing")


def test_record_with_a_garbled_saturation_point(tmp_path):
    def garble(data):
        data["saturation"]["corners"]["fs_hot"]["cs"][1]["points"][2]["vdss_v"] = "abc"

    path = record_copy(tmp_path, garble)
    message = load_error(ModelError, record_path=path)
    assert message == f"{path}: saturation.corners.fs_hot.cs[1].points[2].vdss_v = 'abc' is not a finite number"


# The command and the sizing file it writes

def temper(*args):
    return subprocess.run([sys.executable, "-m", "temper.cli", *args], cwd=ROOT, env=dict(os.environ),
                          capture_output=True, text=True, timeout=TEMPER_LIMIT_S)


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    """A run of `temper size` and the path of the sizing file it wrote."""
    path = tmp_path_factory.mktemp("size") / "fbdac4.sizing.json"
    return temper("size", "--out", str(path)), path


def test_size_exits_0_and_names_the_binding_row(sized):
    result, path = sized
    assert result.returncode == 0, result.stderr
    binding = [line for line in result.stdout.splitlines() if line.startswith("binding:")]
    assert len(binding) == 1
    print(binding[0])
    assert re.match(r"binding: the window \(sat_margin\) at (\w+),", binding[0]).group(1) in CORNERS
    assert f"temper size: wrote {path}" in result.stdout


def test_sizing_file_loads_back(sized):
    result, path = sized
    assert result.returncode == 0, result.stderr
    loaded = sizing.load(path)
    table = json.loads(path.read_text())
    assert loaded.provisional is False
    assert table["generator"] == sizing_file.GENERATOR
    assert set(loaded.inputs) == {"spec", "limits", "record", "calibration"}
    assert (loaded.master_w_um, loaded.master_l_um, loaded.master_halves) == (loaded.w_um, loaded.l_um, loaded.halves)
    assert table["master"] == table["cs"]
    assert set(loaded.bias) == set(CORNERS)
    for bias in loaded.bias.values():
        assert bias.vswon_low_v < bias.vswon_v < bias.vswon_high_v
    assert loaded.skew_ns is not None


def test_content_keeps_the_master_apart(spec, design, tmp_path):
    result = {"simple": design, "cascoded": {"cas_w_um": 1.0, "cas_l_um": 0.5}}
    table = sizing_file.content(result, spec, {"spec": SPEC}, sizing_file.CORE, "ihp-sg13g2", -9.8)
    assert table["master"] == table["cs"] and table["master"] is not table["cs"]
    table["cs"]["l_um"] /= 2
    assert table["master"]["l_um"] == design["l_um"]
    assert set(table["bias"]) == set(CORNERS)


def test_size_with_a_garbled_calibration_exits_1(tmp_path):
    garbled = tmp_path / "calibration.json"
    garbled.write_text("{not json")
    out = tmp_path / "fbdac4.sizing.json"
    result = temper("size", "--calibration", str(garbled), "--out", str(out))
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    print(lines)
    assert len(lines) == 1 and lines[0].startswith(f"temper size: error: {garbled}: not a calibration file")
    assert not out.exists()


def test_size_with_a_missing_key_exits_1(tmp_path):
    path = spec_copy(tmp_path, r"^iunit_na = .*$", "")
    out = tmp_path / "fbdac4.sizing.json"
    result = temper("size", "--spec", str(path), "--out", str(out))
    assert result.returncode == 1
    assert result.stderr.splitlines() == [f"temper size: error: {path}: key 'iunit_na' is missing"]
    assert not out.exists()
