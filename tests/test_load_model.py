"""Integrator load of the benches against the specification"""

import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "fbdac4.toml"
LOAD = ROOT / "benches" / "load_model.sp"
TOLERANCE = 1e-3
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class LoadError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise LoadError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def bench_values(path):
    """R_VG (ohm) and C_VG (F) of the integrator_load subcircuit."""
    text = path.read_text()
    body = re.search(r"(?ims)^\.subckt\s+integrator_load\s+IN\s+REF\s*$(.*?)^\.ends", text)
    if not body:
        raise LoadError(f"{path}: no .subckt integrator_load IN REF")
    found = {}
    for name in ("R_VG", "C_VG"):
        lines = re.findall(rf"(?im)^{name}\s+IN\s+REF\s+(\S+)\s*$", body.group(1))
        if len(lines) != 1:
            raise LoadError(f"{path}: {len(lines)} lines of {name} IN REF, not one")
        found[name] = spice_number(lines[0])
    return found["R_VG"], found["C_VG"]


def spec_values(path):
    """R_vg = 1/(2 pi f_u C_int) (ohm) and C_vg = C_int + C_par (F) of the specification's [load]."""
    try:
        load = tomllib.loads(path.read_text())["load"]
        unity_gain_hz, c_int_f, c_par_f = load["unity_gain_hz"], load["c_int_pf"] * 1e-12, load["c_par_pf"] * 1e-12
    except (KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise LoadError(f"{path}: [load] lacks or garbles {error}") from error
    for name, value in (("unity_gain_hz", unity_gain_hz), ("c_int_pf", c_int_f), ("c_par_pf", c_par_f)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LoadError(f"{path}: [load] {name} = {value!r} is not a positive number")
    return 1 / (2 * math.pi * unity_gain_hz * c_int_f), c_int_f + c_par_f


def mismatches(spec_path, load_path, tolerance=TOLERANCE):
    """Names of the bench values more than tolerance off the specification's."""
    found = []
    for name, bench, spec in zip(("R_VG", "C_VG"), bench_values(load_path), spec_values(spec_path)):
        if abs(bench - spec) > tolerance * spec:
            found.append(f"{name} {bench:.6g} against {spec:.6g}")
    return found


@pytest.fixture
def copies(tmp_path):
    """Copies of the specification and the load bench in tmp_path."""
    spec, load = tmp_path / "fbdac4.toml", tmp_path / "load_model.sp"
    shutil.copy(SPEC, spec)
    shutil.copy(LOAD, load)
    return spec, load


def test_bench_load_matches_the_specification():
    r_vg_ohm, c_vg_f = spec_values(SPEC)
    print(f"spec R_vg {r_vg_ohm:.2f} ohm, C_vg {c_vg_f * 1e12:.3f} pF; bench {bench_values(LOAD)}")
    assert mismatches(SPEC, LOAD) == []


@pytest.mark.parametrize("key, value, names", [("unity_gain_hz", "10e6", ["R_VG"]), ("c_int_pf", "2.2", ["R_VG", "C_VG"]),
                                               ("c_par_pf", "0.6", ["C_VG"])])
def test_changed_specification_fails(copies, key, value, names):
    spec, load = copies
    text = spec.read_text()
    changed = re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", text)
    assert changed != text
    spec.write_text(changed)
    assert [item.split()[0] for item in mismatches(spec, load)] == names


@pytest.mark.parametrize("name, index, unit", [("R_VG", 0, ""), ("C_VG", 1, "p")])
@pytest.mark.parametrize("factor, passes", [(1.00099, True), (1.00101, False), (0.99901, True), (0.99899, False)])
def test_bench_value_either_side_of_the_tolerance(copies, name, index, unit, factor, passes):
    spec, load = copies
    value = spec_values(spec)[index] * factor / SUFFIXES.get(unit, 1.0)
    text = load.read_text()
    changed = re.sub(rf"(?m)^{name} IN REF \S+$", f"{name} IN REF {value:.8g}{unit}", text)
    assert changed != text
    load.write_text(changed)
    assert (mismatches(spec, load) == []) is passes


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("C_VG IN REF 2.5p", "C_VG IN REF 2.5pf"), "not a SPICE number"),
    (lambda text: text.replace("R_VG IN REF 3.98k\n", ""), "0 lines of R_VG"),
    (lambda text: text.replace("R_VG IN REF 3.98k\n", "R_VG IN REF 3.98k\nR_VG IN REF 3.98k\n"), "2 lines of R_VG"),
    (lambda text: text.replace(".subckt integrator_load", ".subckt other_load"), "no .subckt"),
], ids=["unit", "missing", "twice", "renamed"])
def test_garbled_bench_fails(copies, change, reason):
    spec, load = copies
    text = load.read_text()
    assert change(text) != text
    load.write_text(change(text))
    with pytest.raises(LoadError, match=reason):
        mismatches(spec, load)


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("c_par_pf = 0.5\n", ""), "c_par_pf"),
    (lambda text: text.replace("unity_gain_hz = 20e6", 'unity_gain_hz = "20e6"'), "unity_gain_hz"),
    (lambda text: text.replace("c_int_pf = 2.0", "c_int_pf = 0.0"), "c_int_pf"),
    (lambda text: text.replace("[load]", "[load"), "garbles"),
], ids=["missing", "text", "zero", "garbled"])
def test_garbled_specification_fails(copies, change, reason):
    spec, load = copies
    text = spec.read_text()
    assert change(text) != text
    spec.write_text(change(text))
    with pytest.raises(LoadError, match=reason):
        mismatches(spec, load)
