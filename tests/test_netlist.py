"""Netlist tests"""

import re
from collections import Counter

import pytest

from temper import netlist, sizing, spice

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
    for name in ("cs", "master"):
        sizing_table[name]["w_um"] = 8
        sizing_table[name]["l_um"] = 20
    design = sizing.load(write_sizing(sizing_table))
    sizes = {(device["parameters"]["w"], device["parameters"]["l"]) for device in instances(netlist.render(design, SOURCE))}
    assert sizes == {("4u", "20u")}


def test_length_on_grid_kept(sizing_table, write_sizing):
    sizing_table["cs"]["l_um"] = 30.125
    sizing_table["master"]["l_um"] = 30.125
    design = sizing.load(write_sizing(sizing_table))
    lengths = {microns(device["parameters"]["l"]) for device in instances(netlist.render(design, SOURCE))}
    assert lengths == {30.125}


@pytest.mark.parametrize("unit_l, master_l", [(15, 30), (30, 15)], ids=["master-longer", "master-shorter"])
def test_master_at_its_own_size(provisional_table, write_sizing, unit_l, master_l):
    provisional_table["cs"]["l_um"] = unit_l
    provisional_table["master"].update(w_um=8, l_um=master_l)
    design = sizing.load(write_sizing(provisional_table))
    sizes = {}
    for device in instances(netlist.render(design, SOURCE)):
        role = "master" if device["drain"] == "VBP" else "dummy" if device["drain"] == "VDD" else "unit"
        sizes.setdefault(role, set()).add((device["parameters"]["w"], device["parameters"]["l"]))
    unit = {("3u", f"{unit_l}u")}
    assert sizes == {"master": {("4u", f"{master_l}u")}, "unit": unit, "dummy": unit}

    # Expect the unit cells and the switched array's switches at the units' and switches' sizes
    for cascoded in UNIT_FILES:
        unit = by_name(netlist.render_unit(design, SOURCE, cascoded))
        assert {(unit[name]["parameters"]["w"], unit[name]["parameters"]["l"]) for name in ["XCS_A", "XCS_B"]} == \
            {("3u", f"{unit_l}u")}
    text = netlist.render_switched(design, SOURCE)
    switches = instances("\n".join(line for line in text.splitlines() if line.startswith("XSW")))
    assert len(switches) == 30
    assert {(device["parameters"]["w"], device["parameters"]["l"]) for device in switches} == {("1u", "1u")}


def test_committed_netlist_is_current(committed, root):
    committed_text = (root / "cells" / "fbdac4_array.spice").read_text()
    assert committed_text == netlist.render(committed, SOURCE)


# Unit cells

UNIT_FILES = {False: "fbdac4_unit.spice", True: "fbdac4_unit_cascoded.spice"}
UNIT_OP_IOUT_NA = 200.0
UNIT_OP_TOLERANCE = 0.02
UNIT_OP_LEAK_NA = 1.0


def subckt(text):
    """Name and ports of the one .subckt line."""
    lines = [line.split() for line in text.splitlines() if line.startswith(".subckt")]
    assert len(lines) == 1
    return lines[0][1], lines[0][2:]


def by_name(text):
    return {device["name"]: device for device in instances(text)}


def terminals(device):
    return device["drain"], device["gate"], device["source"], device["bulk"]


@pytest.mark.parametrize("cascoded, name, ports", [
    (False, "fbdac4_unit", ["VDD", "VBP", "VGP", "VGN", "OUTP", "OUTN"]),
    (True, "fbdac4_unit_cascoded", ["VDD", "VBP", "VBC", "VGP", "VGN", "OUTP", "OUTN"]),
])
def test_unit_ports_and_header(committed, cascoded, name, ports):
    text = netlist.render_unit(committed, SOURCE, cascoded)
    assert subckt(text) == (name, ports)
    lines = text.splitlines()
    assert lines[0].startswith(f"* {name}: ")
    assert lines[1] == f"* Generated by `temper netlist` from {SOURCE}; edit the sizing file, not this netlist."
    assert "not signed off" in lines[2]
    assert lines[-1] == f".ends {name}"


def test_unit_connections(committed):
    devices = by_name(netlist.render_unit(committed, SOURCE))
    assert list(devices) == ["XCS_A", "XCS_B", "XSW", "XSWB"]
    assert terminals(devices["XCS_A"]) == ("X", "VBP", "VDD", "VDD")
    assert terminals(devices["XCS_B"]) == ("X", "VBP", "VDD", "VDD")
    assert terminals(devices["XSW"]) == ("OUTP", "VGP", "X", "VDD")
    assert terminals(devices["XSWB"]) == ("OUTN", "VGN", "X", "VDD")


def test_cascoded_unit_connections(committed):
    devices = by_name(netlist.render_unit(committed, SOURCE, cascoded=True))
    assert list(devices) == ["XCS_A", "XCS_B", "XCAS", "XSW", "XSWB"]
    assert terminals(devices["XCS_A"]) == ("Y", "VBP", "VDD", "VDD")
    assert terminals(devices["XCS_B"]) == ("Y", "VBP", "VDD", "VDD")
    assert terminals(devices["XCAS"]) == ("X", "VBC", "Y", "VDD")
    assert terminals(devices["XSW"]) == ("OUTP", "VGP", "X", "VDD")
    assert terminals(devices["XSWB"]) == ("OUTN", "VGN", "X", "VDD")


def test_cascode_between_source_and_switches(committed):
    text = netlist.render_unit(committed, SOURCE, cascoded=True)
    devices = by_name(text)
    _, ports = subckt(text)
    source_drains = {devices[name]["drain"] for name in ["XCS_A", "XCS_B"]}
    switch_sources = {devices[name]["source"] for name in ["XSW", "XSWB"]}
    assert len(source_drains) == 1 and len(switch_sources) == 1
    assert source_drains.isdisjoint(ports) and switch_sources.isdisjoint(ports)
    assert source_drains != switch_sources
    assert (devices["XCAS"]["source"], devices["XCAS"]["drain"]) == (*source_drains, *switch_sources)

    # Expect each internal node to touch only the cascode and its own side
    for node, expected in [(*source_drains, {"XCS_A", "XCS_B", "XCAS"}), (*switch_sources, {"XCAS", "XSW", "XSWB"})]:
        touching = {name for name, device in devices.items() if node in terminals(device)}
        assert touching == expected, node


@pytest.mark.parametrize("cascoded", [False, True])
def test_unit_device_model(committed, cascoded):
    devices = instances(netlist.render_unit(committed, SOURCE, cascoded))
    assert {device["model"] for device in devices} == {"sg13_hv_pmos"}
    assert {device["parameters"]["ng"] for device in devices} == {"1"}


@pytest.mark.parametrize("cascoded", [False, True])
def test_unit_sizes_follow_sizing_file(committed, sizing_table, cascoded):
    devices = by_name(netlist.render_unit(committed, SOURCE, cascoded))
    cs = sizing_table["cs"]
    for name in ["XCS_A", "XCS_B"]:
        assert microns(devices[name]["parameters"]["w"]) == cs["w_um"] / cs["halves"]
        assert microns(devices[name]["parameters"]["l"]) == cs["l_um"]
    sized = {"XSW": "sw", "XSWB": "sw", **({"XCAS": "cas"} if cascoded else {})}
    for name, key in sized.items():
        assert microns(devices[name]["parameters"]["w"]) == sizing_table[key]["w_um"], name
        assert microns(devices[name]["parameters"]["l"]) == sizing_table[key]["l_um"], name


def test_unit_other_sizes(provisional_table, write_sizing):
    provisional_table["cs"]["w_um"] = 8
    provisional_table["sw"] = {"device": "sg13_hv_pmos", "w_um": 2.5, "l_um": 0.5}
    provisional_table["cas"] = {"device": "sg13_hv_pmos", "w_um": 1.5, "l_um": 3.125}
    devices = by_name(netlist.render_unit(sizing.load(write_sizing(provisional_table)), SOURCE, cascoded=True))
    sizes = {name: (device["parameters"]["w"], device["parameters"]["l"]) for name, device in devices.items()}
    assert sizes == {"XCS_A": ("4u", "30u"), "XCS_B": ("4u", "30u"), "XCAS": ("1.5u", "3.125u"),
                     "XSW": ("2.5u", "0.5u"), "XSWB": ("2.5u", "0.5u")}


def test_no_multiplier_anywhere(committed):
    texts = [netlist.render(committed, SOURCE), *(netlist.render_unit(committed, SOURCE, cascoded) for cascoded in UNIT_FILES)]
    for text in texts:
        assert not re.search(r"(?i)\bm\s*=", text)


@pytest.mark.parametrize("cascoded", [False, True])
def test_committed_unit_is_current(committed, root, cascoded):
    committed_text = (root / "cells" / UNIT_FILES[cascoded]).read_text()
    assert committed_text == netlist.render_unit(committed, SOURCE, cascoded)


def test_write_all(committed, root, tmp_path):
    paths = netlist.write_all(committed, SOURCE, tmp_path / "cells")
    assert [path.name for path in paths] == ["fbdac4_array.spice", *UNIT_FILES.values(), "fbdac4_switched.spice"]
    for path in paths:
        assert path.read_text() == (root / "cells" / path.name).read_text(), path.name


def unit_op_deck(committed, root):
    """Master diode of two halves at the master's size, sunk by the unit current, and one simple cell steering
    into OUTP."""
    w, l = netlist._um(committed.master_half_w_um), netlist._um(committed.master_l_um)
    lines = [
        "* fbdac4_unit operating point",
        spice.models("tt", False),
        f".include {root / 'cells' / UNIT_FILES[False]}",
        "vdd VDD 0 3.3",
        f"ibias VBP 0 {UNIT_OP_IOUT_NA}n",
        f"xm_a VBP VBP VDD VDD {committed.device} w={w} l={l} ng=1",
        f"xm_b VBP VBP VDD VDD {committed.device} w={w} l={l} ng=1",
        "vgp VGP 0 1.6",
        "voutp OUTP 0 1.65",
        "voutn OUTN 0 1.65",
        "xunit VDD VBP VGP VDD OUTP OUTN fbdac4_unit",
        ".control",
        "op",
        "let iout_na = i(voutp) * 1e9",
        "let ioutn_na = i(voutn) * 1e9",
        'echo "iout_na = $&iout_na"',
        'echo "ioutn_na = $&ioutn_na"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_unit_steers_master_current(committed, root, tmp_path):
    job = spice.Job("unit_op", unit_op_deck(committed, root), ("iout_na", "ioutn_na"))
    figures = spice.run(job, tmp_path / job.name)
    print(f"iout_na = {figures['iout_na']:.3f}, ioutn_na = {figures['ioutn_na']:.3e}")
    assert abs(figures["iout_na"] - UNIT_OP_IOUT_NA) <= UNIT_OP_TOLERANCE * UNIT_OP_IOUT_NA
    assert abs(figures["ioutn_na"]) < UNIT_OP_LEAK_NA
