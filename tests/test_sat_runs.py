"""Saturation margins runner tests"""

import math
import re

import pytest

from temper import corners, netlist, spice
from temper.compare import sat_runs

SOURCE = "design/fbdac4.sizing.json"
UNITS = 15
UNIT_CURRENT_NA = 200.0
CURRENT_TOLERANCE = 0.02


def cells(root):
    return {"array": root / sat_runs.ARRAY, "switched": root / sat_runs.SWITCHED,
            "sizing_path": root / sat_runs.SIZING, "limits": root / corners.LIMITS}


def instance_lines(text):
    """Instance lines as lists of fields."""
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def netlist_devices(root):
    """Conducting devices of the committed switched cell and its array, by path: nets, bulk and parameters.

    Dummies, with every terminal on VDD, conduct nothing and are left out.
    """
    found = {}
    for prefix, name in (("", netlist.SWITCHED_FILE), (f"{netlist.ARRAY_INSTANCE}.", netlist.ARRAY_FILE)):
        for fields in instance_lines((root / "cells" / name).read_text()):
            if fields[0] == netlist.ARRAY_INSTANCE:
                continue
            instance, drain, gate, source, bulk, model, *parameters = fields
            if {drain, gate, source} == {"VDD"}:
                continue
            found[prefix + instance] = {"nets": (drain, gate, source), "bulk": bulk, "model": model,
                                        "parameters": dict(parameter.split("=", 1) for parameter in parameters)}
    return found


def log_text(design, values=None):
    """Synthetic ngspice log printing every figure, 100 unless values say otherwise."""
    values = values or {}
    lines = ["Note: No compatibility mode selected!", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for name in sat_runs.figure_names(design):
        lines.append(f"{name} = {values.get(name, 100.0)}")
    return "\n".join(lines) + "\n"


def margins_sample(values):
    """One sample of margins: unit k takes the kind's value from values, else 100 mV."""
    return {k: {kind: values.get((k, kind), 100.0) for kind in sat_runs.KINDS} for k in range(1, UNITS + 1)}


# Switched cell and its map

def test_committed_switched_cell_is_current(committed, root):
    assert (root / "cells" / netlist.SWITCHED_FILE).read_text() == netlist.render_switched(committed, SOURCE)


def test_switched_cell_ports_and_array(root):
    text = (root / "cells" / netlist.SWITCHED_FILE).read_text()
    subckt = [line.split() for line in text.splitlines() if line.startswith(".subckt")]
    assert subckt == [[".subckt", "fbdac4_switched", "VDD", "VSS", "VBP", "OUTP", "OUTN",
                       *(f"GP{k}" for k in range(1, UNITS + 1)), *(f"GN{k}" for k in range(1, UNITS + 1))]]
    arrays = [fields for fields in instance_lines(text) if fields[0] == "XARRAY"]
    assert arrays == [["XARRAY", "VDD", "VSS", "VBP", *(f"X{k}" for k in range(1, UNITS + 1)), "fbdac4_array"]]
    assert not re.search(r"(?im)^\s*\.include", text)


def test_map_and_netlists_agree(committed, root):
    listed = netlist_devices(root)
    mapped = {entry["path"]: entry for entry in netlist.switched_devices(committed).values()}
    assert sorted(listed) == sorted(mapped)
    for path, entry in mapped.items():
        assert listed[path]["nets"] == (entry["drain"], entry["gate"], entry["source"]), path
        assert path.split(".")[-1] == entry["name"], path
        assert listed[path]["bulk"] == "VDD", path


def test_map_roles(committed):
    roles = netlist.switched_devices(committed)
    expected = ["master_a", "master_b"] + [role for k in range(1, UNITS + 1)
                                           for role in (f"cs{k}a", f"cs{k}b", f"sw{k}", f"swb{k}")]
    assert list(roles) == expected
    assert roles["cs8a"] == {"name": "XU8_A", "path": "XARRAY.XU8_A", "drain": "X8", "gate": "VBP", "source": "VDD"}
    assert roles["sw8"] == {"name": "XSW8", "path": "XSW8", "drain": "OUTP", "gate": "GP8", "source": "X8"}
    assert roles["swb8"] == {"name": "XSWB8", "path": "XSWB8", "drain": "OUTN", "gate": "GN8", "source": "X8"}
    assert roles["master_b"]["drain"] == roles["master_b"]["gate"] == "VBP"


def test_switches_follow_sizing_file(root, sizing_table):
    sw = sizing_table["sw"]
    for path, device in netlist_devices(root).items():
        if path.startswith("XSW"):
            assert device["model"] == sw["device"], path
            assert (device["parameters"]["w"], device["parameters"]["l"]) == (f"{sw['w_um']:g}u", f"{sw['l_um']:g}u")
            assert device["parameters"]["ng"] == "1", path


def test_no_multiplier_in_switched_cell(root):
    assert not re.search(r"(?i)\bm\s*=", (root / "cells" / netlist.SWITCHED_FILE).read_text())


# Seeds and inputs

def test_seeds_are_the_runner_slice():
    assert spice.seed_slice(sat_runs.SEED_FIRST, sat_runs.SAMPLES, sat_runs.SAMPLES) == spice.SEEDS[440:480]
    assert spice.seed_slice(sat_runs.SEED_FIRST, 2, sat_runs.SAMPLES) == spice.SEEDS[440:442]


@pytest.mark.parametrize("samples", [0, 41, True, 2.0])
def test_seeds_bad_count_raises(samples, root, tmp_path):
    with pytest.raises(sat_runs.CompareError, match="sample count"):
        sat_runs.run(tmp_path, "tt", 3.3, 1.65, 1.7, samples=samples, **cells(root))


def test_unknown_corner_raises(root, tmp_path):
    with pytest.raises(sat_runs.CompareError, match="no corner 'hot'"):
        sat_runs.run(tmp_path, "hot", 3.3, 1.65, 1.7, samples=1, **cells(root))


@pytest.mark.parametrize("vdd_v", [math.nan, math.inf, "3.3"])
def test_bad_supply_raises(root, tmp_path, vdd_v):
    with pytest.raises(sat_runs.CompareError, match="vdd_v"):
        sat_runs.run(tmp_path, "tt", vdd_v, 1.65, 1.7, samples=1, **cells(root))


def test_missing_switched_cell_raises(root, tmp_path):
    paths = {**cells(root), "switched": tmp_path / "absent.spice"}
    with pytest.raises(sat_runs.CompareError, match="netlist is missing"):
        sat_runs.run(tmp_path, "tt", 3.3, 1.65, 1.7, samples=1, **paths)


def test_switched_cell_with_swapped_ports_raises(root, tmp_path):
    path = tmp_path / "switched.spice"
    path.write_text((root / sat_runs.SWITCHED).read_text().replace("OUTP OUTN GP1", "OUTN OUTP GP1", 1))
    with pytest.raises(sat_runs.CompareError, match="the bench expects"):
        sat_runs.check_cell(path, netlist.SWITCHED, netlist.switched_ports(UNITS))


# Reader

def test_reader_takes_the_lesser_half(committed):
    for low, high in ((40.0, 60.0), (60.0, 40.0)):
        text = log_text(committed, {"c15_cs8a_mv": low, "c15_cs8b_mv": high, "c0_cs3a_mv": high, "c0_cs3b_mv": low})
        margins, currents = sat_runs.read_log(text, committed)
        assert margins[8]["cs15"] == 40.0 and margins[3]["cs0"] == 40.0
        assert margins[8]["sw"] == margins[8]["swb"] == 100.0
        assert sorted(margins) == list(range(1, UNITS + 1))
        assert currents == {"c15_ioutp_na": 100.0, "c0_ioutn_na": 100.0}


@pytest.mark.parametrize("name", ["c15_sw8_mv", "c0_cs15b_mv", "c0_ioutn_na"])
def test_reader_missing_figure_raises(committed, name):
    text = "\n".join(line for line in log_text(committed).splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(sat_runs.CompareError, match=f"missing from the log: {name}"):
        sat_runs.read_log(text, committed)


@pytest.mark.parametrize("value, reason", [("abc", "not a number"), ("1.0.0", "not a number"), ("nan", "not finite"),
                                           ("12 mV", "more than a number")])
def test_reader_garbled_value_raises(committed, value, reason):
    text = log_text(committed).replace("c0_swb8_mv = 100.0", f"c0_swb8_mv = {value}")
    with pytest.raises(sat_runs.CompareError, match=reason):
        sat_runs.read_log(text, committed)


@pytest.mark.parametrize("value", [None, math.inf, True, "100"])
def test_reader_bad_figure_value_raises(committed, value):
    figures = spice.parse(log_text(committed))
    figures["c15_cs4b_mv"] = value
    with pytest.raises(sat_runs.CompareError, match="c15_cs4b_mv"):
        sat_runs.read(figures, committed)


# Least margins

@pytest.mark.parametrize("order", [(10.0, 20.0), (20.0, 10.0)], ids=["first_less", "second_less"])
def test_least_over_samples(order):
    samples = [margins_sample({(5, "sw"): order[0]}), margins_sample({(9, "sw"): order[1]})]
    least = sat_runs.least(samples)
    assert least["sw"] == ((10.0, 1, 5) if order[0] < order[1] else (10.0, 2, 9))
    assert least["cs0"] == (100.0, 1, 1)


@pytest.mark.parametrize("order", [(-5.0, 3.0), (3.0, -5.0)], ids=["first_less", "second_less"])
def test_least_over_units(order):
    least = sat_runs.least([margins_sample({(2, "cs15"): order[0], (14, "cs15"): order[1]})])
    assert least["cs15"] == (-5.0, 1, 2 if order[0] < order[1] else 14)


def test_least_of_nothing_raises():
    with pytest.raises(sat_runs.CompareError, match="no samples"):
        sat_runs.least([])


# ngspice

def test_two_samples_at_tt(root, tmp_path):
    result = sat_runs.run(tmp_path, "tt", 3.3, 1.65, 1.7, samples=2, mismatch=True, **cells(root))
    assert len(result["margins"]) == len(result["currents"]) == 2
    for index, (margins, currents) in enumerate(zip(result["margins"], result["currents"]), 1):
        print(f"sample {index}: least {min(value for unit in margins.values() for value in unit.values()):.1f} mV, "
              f"currents {currents}")
        assert sorted(margins) == list(range(1, UNITS + 1))
        for unit, kinds in margins.items():
            assert all(kinds[kind] > 0 for kind in sat_runs.KINDS), (index, unit, kinds)
        for value in currents.values():
            assert abs(value - UNITS * UNIT_CURRENT_NA) <= CURRENT_TOLERANCE * UNITS * UNIT_CURRENT_NA

    # Expect mismatch to set the two samples apart
    assert result["margins"][0] != result["margins"][1]


def test_source_past_its_edge_reads_negative(root, tmp_path):
    result = sat_runs.run(tmp_path, "tt", 3.3, 1.65, 2.4, samples=1, mismatch=False, **cells(root))
    margins, currents = result["margins"][0], result["currents"][0]
    print(f"cs15 of unit 8: {margins[8]['cs15']:.1f} mV, current {currents['c15_ioutp_na']:.0f} nA")
    assert all(kinds["cs15"] < 0 and kinds["cs0"] < 0 and kinds["sw"] > 0 for kinds in margins.values())
    assert currents["c15_ioutp_na"] < (1 - CURRENT_TOLERANCE) * UNITS * UNIT_CURRENT_NA


def test_unconverged_operating_point_raises(committed, root, tmp_path):
    corner = next(item for item in corners.load(root / corners.LIMITS) if item.name == "tt")
    text = sat_runs.deck(committed, corner, 3.3, 1.65, 1.7, spice.SEEDS[440], True,
                         (root / sat_runs.ARRAY).resolve(), (root / sat_runs.SWITCHED).resolve())
    # Skip plain Newton, gmin and source stepping, so only the transient fallback is left
    forced = text.replace(".option reltol=1e-6", ".option reltol=1e-6 noopiter gminsteps=0 srcsteps=0")
    assert forced != text
    job = spice.Job("forced", forced, sat_runs.figure_names(committed))
    with pytest.raises(spice.SpiceError, match="Transient op started"):
        spice.run(job, tmp_path / job.name)
