"""Block schematic tests"""

from collections import Counter

import pytest

from temper import netlist, sizing
from temper.block import schematic, vswon

SOURCE = "design/fbdac4.sizing.json"
UNITS = range(1, 16)
KIT_DEVICES = {"sg13_hv_pmos", "sg13_hv_nmos"}


def bodies(text):
    """Lines of each subcircuit by its name, the .subckt line first."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            assert name not in found, f"{name} defined twice"
            found[name] = [line]
        elif line.startswith(".ends"):
            name = None
        elif name and line and not line.startswith("*"):
            found[name].append(line)
    return found


def devices(lines):
    """Kit device lines as dicts of terminals, model and parameters."""
    found = []
    for line in lines:
        name, *words = line.split()
        if "=" not in line:
            continue
        drain, gate, source, bulk, model, *parameters = words
        found.append({"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
                      "parameters": dict(parameter.split("=", 1) for parameter in parameters)})
    return found


@pytest.fixture
def text(committed):
    return schematic.render(committed, SOURCE)


@pytest.fixture
def block(text):
    return bodies(text)["fbdac4"]


def test_port_order(block):
    expected = ["VDD", "VSS", "VBP", "OUTP", "OUTN", "VSWON", *(f"D{k}" for k in UNITS), *(f"DB{k}" for k in UNITS)]
    assert block[0].split()[2:] == expected


def test_subcircuits_defined_once(text):
    # Expect the generator here and the array only in its own cell file, which signoff supplies
    assert list(bodies(text)) == ["fbdac4", vswon.CELL]


def test_device_counts(block, committed):
    listed = devices(block[1:])
    roles = Counter(device["name"].rstrip("0123456789").split("_")[0] for device in listed)
    assert roles == {"XSW": 15, "XSWB": 15, "XUP": 30, "XDOWN": 30, "XDECAP": schematic.DECAP_COUNT}
    instances = [line.split() for line in block[1:] if "=" not in line]
    assert [(words[0], words[-1]) for words in instances] == [("XARRAY", netlist.ARRAY),
                                                              ("XGENERATOR", vswon.CELL)]
    assert instances[0][1:-1] == netlist.ports(15)
    assert instances[1][1:-1] == vswon.PORTS
    assert len(block) == 1 + 2 + len(listed)


def test_generator_from_its_table(text, committed):
    generator = devices(bodies(text)[vswon.CELL][1:])
    assert [device["name"] for device in generator] == [f"X{device.name}" for device in vswon.devices(committed)]


def test_every_unit_has_one_switch_pair(block, committed):
    size = {"w": f"{committed.sw.w_um:g}u", "l": f"{committed.sw.l_um:g}u"}
    for k in UNITS:
        on_x = [device for device in devices(block[1:]) if device["source"] == f"X{k}"]
        assert sorted((device["drain"], device["gate"]) for device in on_x) == [("OUTN", f"GN{k}"), ("OUTP", f"GP{k}")]
        for device in on_x:
            assert device["model"] == committed.sw.device and device["bulk"] == "VDD"
            assert {key: device["parameters"][key] for key in size} == size


def test_driver_rails(block):
    listed = devices(block[1:])
    for k in UNITS:
        for data, gate in ((f"D{k}", f"GP{k}"), (f"DB{k}", f"GN{k}")):
            driving = sorted(((device["model"], device["gate"], device["source"], device["bulk"])
                              for device in listed if device["drain"] == gate))
            assert driving == [("sg13_hv_nmos", data, "VSWON", "VSS"), ("sg13_hv_pmos", data, "VDD", "VDD")], gate
            assert [device["name"] for device in listed if device["gate"] == gate] == \
                [f"XSW{k}" if gate.startswith("GP") else f"XSWB{k}"]


def test_decoupling_to_vdd(block):
    decaps = [device for device in devices(block[1:]) if device["name"].startswith("XDECAP")]
    assert len(decaps) == schematic.DECAP_COUNT
    for device in decaps:
        assert (device["model"], device["gate"]) == ("sg13_hv_pmos", "VSWON")
        assert {device["drain"], device["source"], device["bulk"]} == {"VDD"}


def test_kit_devices_only(text):
    for name, lines in bodies(text).items():
        for line in lines[1:]:
            assert line.startswith("X"), f"{name}: {line}"
            words = line.split()
            if "=" in line:
                assert words[5] in KIT_DEVICES, line
            else:
                assert words[-1] in (netlist.ARRAY, vswon.CELL), line


def test_no_multiplier(text):
    for lines in bodies(text).values():
        for line in lines[1:]:
            assert not any(word.lower().startswith("m=") for word in line.split()), line


def test_byte_stable(committed, root, text):
    assert schematic.render(committed, SOURCE) == text
    assert (root / "cells" / schematic.FILE).read_text() == text


def test_missing_sizing_writes_no_block(run_temper, tmp_path):
    result = run_temper("netlist", "--sizing", str(tmp_path / "missing.json"), "--out", str(tmp_path))
    assert result.returncode != 0
    assert not (tmp_path / schematic.FILE).exists()


def test_switch_size_follows_sizing(sizing_table, write_sizing):
    sizing_table["sw"].update(w_um=2.0, l_um=0.6)
    block = bodies(schematic.render(sizing.load(write_sizing(sizing_table)), SOURCE))["fbdac4"]
    switches = [device for device in devices(block[1:]) if device["name"].startswith("XSW")]
    assert len(switches) == 30
    assert {(device["parameters"]["w"], device["parameters"]["l"]) for device in switches} == {("2u", "0.6u")}
