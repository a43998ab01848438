"""Netlist tests"""

from collections import Counter

import pytest

from temper import netlist, sizing

SOURCE = "design/fbdac4.sizing.json"
OUTPUTS = [f"X{unit}" for unit in range(1, 16)]


def instances(text):
    """Instance lines as dicts of terminals, model and parameters."""
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        name, drain, gate, source, bulk, model, *parameters = line.split()
        found.append({"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
                      "parameters": dict(parameter.split("=", 1) for parameter in parameters)})
    return found


def microns(value):
    """Length in um from a SPICE value with the u suffix."""
    assert value.endswith("u")
    return float(value[:-1])


@pytest.fixture
def devices(committed):
    return instances(netlist.render(committed, SOURCE))


def test_device_count(devices, sizing_table):
    rows, columns = sizing_table["core"]["rows"], sizing_table["core"]["columns"]
    dummies = (rows + 2) * (columns + 2) - rows * columns
    assert len(devices) == 32 + dummies


def test_sizes_follow_sizing_file(devices, sizing_table):
    cs = sizing_table["cs"]
    assert {microns(device["parameters"]["w"]) for device in devices} == {cs["w_um"] / cs["halves"]}
    assert {microns(device["parameters"]["l"]) for device in devices} == {cs["l_um"]}


def test_two_halves_per_drain(devices):
    drains = Counter(device["drain"] for device in devices if device["drain"] != "VDD")
    assert drains == {net: 2 for net in ["VBP", *OUTPUTS]}


def test_master_is_diode(devices):
    master = [device for device in devices if device["drain"] == "VBP"]
    assert [device["gate"] for device in master] == ["VBP", "VBP"]


def test_units_terminals(devices):
    for device in devices:
        if device["drain"] in ["VBP", *OUTPUTS]:
            assert (device["gate"], device["source"], device["bulk"]) == ("VBP", "VDD", "VDD"), device["name"]


def test_dummies_on_vdd(devices, sizing_table):
    rows, columns = sizing_table["core"]["rows"], sizing_table["core"]["columns"]
    dummies = [device for device in devices if device["drain"] not in ["VBP", *OUTPUTS]]
    assert len(dummies) == (rows + 2) * (columns + 2) - rows * columns
    for device in dummies:
        assert {device["drain"], device["gate"], device["source"], device["bulk"]} == {"VDD"}, device["name"]


def test_no_multiplier(devices, committed):
    for device in devices:
        multiplier = device["parameters"].get("m")
        assert multiplier is None or (device["model"] == committed.device and multiplier == "1"), device["name"]


def test_port_list(committed):
    text = netlist.render(committed, SOURCE)
    subckt = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert subckt.split()[2:] == ["VDD", "VSS", "VBP", *OUTPUTS]


def test_other_size(sizing_table, write_sizing):
    sizing_table["cs"]["w_um"] = 8
    sizing_table["cs"]["l_um"] = 20
    design = sizing.load(write_sizing(sizing_table))
    sizes = {(device["parameters"]["w"], device["parameters"]["l"]) for device in instances(netlist.render(design, SOURCE))}
    assert sizes == {("4u", "20u")}


def test_length_on_grid_kept(sizing_table, write_sizing):
    sizing_table["cs"]["l_um"] = 30.125
    design = sizing.load(write_sizing(sizing_table))
    lengths = {microns(device["parameters"]["l"]) for device in instances(netlist.render(design, SOURCE))}
    assert lengths == {30.125}


def test_committed_netlist_is_current(committed, root):
    committed_text = (root / "cells" / "fbdac4_array.spice").read_text()
    assert committed_text == netlist.render(committed, SOURCE)
