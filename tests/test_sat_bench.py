"""Sat bench tests"""

import os
import subprocess
import sys
from dataclasses import replace

import pytest

from temper import netlist, spice
from temper.block import flatten, roles, sat_bench, schematic, vswon

SOURCE = "design/fbdac4.sizing.json"
CELL_TEXT = """* two levels
.subckt inner A B G VSS
XN1 A G MID VSS sg13_hv_nmos w=1u l=1u
XN2 MID G B VSS sg13_hv_nmos
+ w=1u l=1u ; the second segment
.ends inner
.subckt top P Q VSS G
XI P Q G VSS inner
C1 P Q 1f
.ends top
"""


def block_text(design):
    """The array and the block as one netlist, as signoff hands the schematic."""
    return netlist.render(design, SOURCE) + "\n" + schematic.render(design, SOURCE)


def header_text(corner="tt", vdd_v=3.3, temp_c=27, vout_v=2.3):
    return (f"* header of one run\n{spice.models(corner, False)}\n.option reltol=1e-5 abstol=1e-15\n"
            f".temp {temp_c}\n.param vdd={vdd_v}\n.param vout={vout_v}\n")


def write_inputs(folder, design, header=None):
    """The block's netlist and a header in folder; returns their paths."""
    netlist_path = folder / "cells.spice"
    netlist_path.write_text(block_text(design))
    header_path = folder / "header.spice"
    header_path.write_text(header_text() if header is None else header)
    return netlist_path, header_path


def probe(figure, group, role="r", code=15):
    return sat_bench.Probe(figure, code, role, group, "x", "sg13_hv_pmos")


# Flattening
def test_inner_nets_take_the_instance_path():
    found = flatten.read(CELL_TEXT, "top")[1]
    assert [(device.path, device.drain, device.gate, device.source, device.bulk) for device in found] == [
        (("XI", "XN1"), "P", "G", "XI_MID", "VSS"), (("XI", "XN2"), "XI_MID", "G", "Q", "VSS")]


def test_parasitics_are_skipped_and_ports_read():
    ports, found = flatten.read(CELL_TEXT, "top")
    assert ports == ["P", "Q", "VSS", "G"]
    assert len(found) == 2


@pytest.mark.parametrize("text, message", [
    (CELL_TEXT.replace("C1 P Q 1f", "V1 P Q 1"), "V1 is not a subcircuit instance"),
    (CELL_TEXT.replace("XI P Q G VSS inner", "XI P Q G VSS other"), "neither a subcircuit of the netlist nor a kit MOS"),
    (CELL_TEXT.replace(".ends inner\n", ""), "opens inside INNER"),
    (CELL_TEXT.replace(".subckt top P Q VSS G", ".subckt"), "has no name"),
    (CELL_TEXT.replace(".ends top\n", ""), "TOP has no .ends"),
    (CELL_TEXT.replace("XI P Q G VSS inner", "XI P Q G inner"), "has 3 nets, inner has 4 ports"),
    (CELL_TEXT.replace("A G MID VSS", "A G MID"), "has 3 nets, a kit MOS has 4"),
    ("+ w=1u\n" + CELL_TEXT, "begins with a continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(flatten.NetlistError, match=message):
        flatten.read(text, "top")[1]


def test_missing_cell_fails():
    with pytest.raises(flatten.NetlistError, match="no subcircuit fbdac4"):
        flatten.read(CELL_TEXT, "fbdac4")[1]


def test_the_block_flattens_to_its_devices(committed):
    found = flatten.read(block_text(committed), schematic.CELL)[1]
    assert len(found) == 72 + 30 + 60 + schematic.DECAP_COUNT + len(vswon.devices(committed))
    shunt = next(device for device in found if device.path == ("XGENERATOR", "XSHUNT"))
    assert (shunt.drain, shunt.gate, shunt.source) == ("VSWON", "XGENERATOR_DRAIN", "VSS")


# The map of the block
def role_table(design):
    return {role.name: role for role in roles.roles(design)}


def test_every_unit_is_judged_at_both_codes(committed):
    table = role_table(committed)
    for k in range(1, 16):
        assert table[f"cs{k}"].count == committed.halves and table[f"cs{k}"].codes == (0, 15)
        assert table[f"sw{k}"].codes == (15,) and table[f"swb{k}"].codes == (0,)
    assert table["master"].count == committed.master_halves


def test_idle_devices_are_not_judged(committed):
    table = role_table(committed)
    idle = [role for role in table.values() if role.group == roles.IDLE]
    assert all(role.codes == () for role in idle)
    assert table["dummy"].count == 72 - 2 * 16
    assert sum(role.count for role in idle if role.name.startswith("driver_")) == 60


def test_only_the_drain_end_of_the_follower_stack_is_judged(committed):
    table = role_table(committed)
    assert table["generator_FOLLOWER1_stacked"].group == roles.IDLE
    assert table["generator_FOLLOWER2"].codes == (0, 15)
    judged = [name for name, role in table.items() if role.group == "generator"]
    assert len(judged) == len(vswon.devices(committed)) - 2  # the bias halves share a role, FOLLOWER1 is idle


def row(name, drain, gate, source, model="sg13_hv_pmos", group="generator"):
    return roles.Role(name, group, model, drain, gate, source, (0, 15), 1)


def test_a_three_segment_stack_has_two_inner_nets():
    rows = [row("A", "N1", "G", "VDD"), row("B", "N2", "G", "N1"), row("C", "OUT", "G", "N2")]
    assert roles.stack_middles(rows, ("VDD", "OUT")) == {"N1", "N2"}


@pytest.mark.parametrize("rows", [
    [row("A", "N1", "G", "VDD"), row("B", "OUT", "N1", "N1")],                                 # a diode
    [row("A", "N1", "G", "VDD"), row("B", "OUT", "H", "N1")],                                  # two gates
    [row("A", "N1", "G", "VDD"), row("B", "OUT", "G", "N1", "sg13_hv_nmos")],                  # two models
    [row("A", "N1", "G", "VDD"), row("B", "OUT", "G", "N1"), row("C", "N1", "G", "VDD")],      # three ends
])
def test_other_shapes_are_not_stacks(rows):
    assert roles.stack_middles(rows, ("VDD", "OUT")) == set()


def test_halves_merge_into_one_role_with_their_count():
    merged = roles.merge([row("A", "N1", "G", "VDD"), row("B", "VDD", "G", "N1"), row("C", "OUT", "G", "VDD")])
    assert [(role.name, role.count) for role in merged] == [("A+B", 2), ("C", 1)]


def test_same_nets_in_two_groups_fail():
    with pytest.raises(roles.RoleError, match="A and B have the same nets"):
        roles.merge([row("A", "N1", "G", "VDD"), row("B", "N1", "G", "VDD", group="switch")])


def test_one_name_for_two_sets_of_nets_fails():
    with pytest.raises(roles.RoleError, match="role A stands for devices of different nets"):
        roles.merge([row("A", "N1", "G", "VDD"), row("A", "N2", "G", "VDD")])


def test_a_port_is_never_a_stack_middle():
    rows = [row("A", "N1", "G", "VDD"), row("B", "OUT", "G", "N1")]
    assert roles.stack_middles(rows, ("VDD", "OUT", "N1")) == set()


# Matching the netlist against the map
def test_the_committed_block_matches(committed):
    listed = roles.roles(committed)
    found = sat_bench.match(flatten.read(block_text(committed), schematic.CELL)[1], listed)
    assert [device.path for device in found["cs8"]] == [("XARRAY", "XU8_A"), ("XARRAY", "XU8_B")]
    full = sat_bench.probes(found, listed, 15)
    zero = sat_bench.probes(found, listed, 0)
    assert sum(probe.group == "switch" for probe in full) == 15 == sum(probe.group == "switch" for probe in zero)
    assert {probe.role for probe in full if probe.group == "switch"} == {f"sw{k}" for k in range(1, 16)}
    assert sum(probe.group == "cs" for probe in full) == 30
    assert len({probe.figure for probe in full + zero}) == len(full + zero)


def test_a_device_with_drain_and_source_swapped_is_found(committed):
    devices = flatten.read(block_text(committed), schematic.CELL)[1]
    devices = [replace(device, drain=device.source, source=device.drain) if device.path == ("XSW8",) else device
               for device in devices]
    found = sat_bench.match(devices, roles.roles(committed))
    assert [device.path for device in found["sw8"]] == [("XSW8",)]


def test_a_missing_half_fails(committed):
    devices = [device for device in flatten.read(block_text(committed), schematic.CELL)[1]
               if device.path != ("XARRAY", "XU8_B")]
    with pytest.raises(sat_bench.BenchError, match="role cs8 .* has 1 devices in the netlist, the block has 2"):
        sat_bench.match(devices, roles.roles(committed))


def test_an_unknown_device_fails(committed):
    devices = flatten.read(block_text(committed), schematic.CELL)[1]
    devices.append(replace(devices[0], path=("XEXTRA",), drain="OUTP"))
    with pytest.raises(sat_bench.BenchError, match="XEXTRA .* has no role"):
        sat_bench.match(devices, roles.roles(committed))


# Picking the least margin
@pytest.mark.parametrize("values", [(60.0, 48.0), (48.0, 60.0)])
def test_least_margin_in_both_orders(values):
    chosen = [probe("a", "cs"), probe("b", "switch")]
    figures = dict(zip(("a", "b"), values))
    found, worst = sat_bench.summary(figures, chosen)
    assert found == {"margin_mv": 48.0, "margin_cs_mv": values[0], "margin_switch_mv": values[1]}
    assert worst.figure == ("b" if values[1] < values[0] else "a")


@pytest.mark.parametrize("values", [(0.2, 900.0), (900.0, 0.2)])
def test_largest_gate_error_in_both_orders(values):
    gate_list = [sat_bench.Gate("g0", "gp1", "vswon"), sat_bench.Gate("g1", "gn1", "vdd")]
    figures = {"a": 60.0, **dict(zip(("g0", "g1"), values))}
    found, _ = sat_bench.summary(figures, [probe("a", "cs")], gate_list)
    assert found["gate_error_uv"] == 900.0


def test_missing_gate_figure_fails():
    with pytest.raises(sat_bench.BenchError, match="gate figure g1 is missing"):
        sat_bench.largest_gate_error({"g0": 1.0}, [sat_bench.Gate("g0", "gp1", "vswon"),
                                                   sat_bench.Gate("g1", "gn1", "vdd")])


def test_on_gates_are_read_from_vswon_and_off_gates_from_vdd(committed):
    listed = roles.roles(committed)
    full = {gate.net: gate.rail for gate in sat_bench.gates(listed, 15)}
    zero = {gate.net: gate.rail for gate in sat_bench.gates(listed, 0)}
    assert full["gp8"] == "vswon" and full["gn8"] == "vdd"
    assert zero["gp8"] == "vdd" and zero["gn8"] == "vswon"
    assert len(full) == len(zero) == 30


def test_negative_margin_is_the_least():
    assert sat_bench.least({"a": 0.5, "b": -120.0}, [probe("a", "cs"), probe("b", "cs")])[0] == -120.0


def test_missing_figure_fails():
    with pytest.raises(sat_bench.BenchError, match="figure b of r at code 15 is missing"):
        sat_bench.least({"a": 1.0}, [probe("a", "cs"), probe("b", "cs")])


def test_no_probe_fails():
    with pytest.raises(sat_bench.BenchError, match="no device is judged"):
        sat_bench.least({}, [])


# Inputs of the run
def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(sat_bench.BenchError, match="SIGNOFF_NETLIST is not set"):
        sat_bench.setting(None, "netlist")


def test_missing_netlist_fails(tmp_path, root):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(sat_bench.BenchError, match="netlist .* cannot be read"):
        sat_bench.run(tmp_path / "none.spice", header, tmp_path, root / SOURCE, root / sat_bench.LOAD_MODEL)


def test_ports_in_another_order_fail(tmp_path, root, committed):
    text = block_text(committed).replace(".subckt fbdac4 VDD VSS VBP", ".subckt fbdac4 VSS VDD VBP")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(sat_bench.BenchError, match="has ports VSS VDD VBP .* the bench expects VDD VSS VBP"):
        sat_bench.run(path, header, tmp_path, root / SOURCE, root / sat_bench.LOAD_MODEL)


# Runs in ngspice
def single_device_deck(model, drain_v, gate_v, source_v, bulk_v, w, l):
    return f"""* one device at the terminal voltages of the block
{spice.models("tt", False)}
.temp 27
vd d 0 {drain_v}
vg g 0 {gate_v}
vs s 0 {source_v}
vb b 0 {bulk_v}
xone d g s b {model} w={w} l={l} ng=1
.control
op
let margin_mv = (abs(@n.xone.n{model}[vds]) - abs(@n.xone.n{model}[vdss])) * 1e3
echo "margin_mv = $&margin_mv"
.endc
.end
"""


@pytest.mark.ngspice
def test_one_point_against_a_single_device(tmp_path, root, committed):
    netlist_path, header = write_inputs(tmp_path, committed)

    # Print the terminal voltages of SW8 and CS8 at code 15
    listed = roles.roles(committed)
    found = sat_bench.match(flatten.read(netlist_path.read_text(), schematic.CELL)[1], listed)
    full, zero = sat_bench.probes(found, listed, 15), sat_bench.probes(found, listed, 0)
    text = sat_bench.deck(committed, schematic.ports(15), header, netlist_path, root / sat_bench.LOAD_MODEL, full,
                          zero)
    nets = {"vdd": "v(vdd)", "x8": "v(xdut.x8)", "outp": "v(outp)", "gp8": "v(xdut.gp8)", "vbp": "v(vbp)"}
    prints = "".join(f'echo "node_{name} = $&{vector}"\n' for name, vector in nets.items())
    text = text.replace("* Read code 0", prints + "* Read code 0", 1)
    figures = spice.run(spice.Job("sat", text, tuple(probe.figure for probe in full + zero)), tmp_path / "bench")
    node = {name: figures[f"node_{name}"] for name in nets}

    # Read the same devices alone at those voltages
    sw8 = next(probe for probe in full if probe.role == "sw8")
    cs8 = next(probe for probe in full if probe.role == "cs8")
    alone_sw = spice.run(spice.Job("sw", single_device_deck(
        "sg13_hv_pmos", node["outp"], node["gp8"], node["x8"], node["vdd"], "1u", "0.5u"), ("margin_mv",)),
        tmp_path / "sw")["margin_mv"]
    alone_cs = spice.run(spice.Job("cs", single_device_deck(
        "sg13_hv_pmos", node["x8"], node["vbp"], node["vdd"], node["vdd"], f"{committed.half_w_um}u",
        f"{committed.l_um}u"), ("margin_mv",)), tmp_path / "cs")["margin_mv"]
    assert figures[sw8.figure] == pytest.approx(alone_sw, abs=0.05)
    assert figures[cs8.figure] == pytest.approx(alone_cs, abs=0.05)
    assert 20 < alone_sw < 1000 and 20 < alone_cs < 1000


def bench_command(netlist_path, header, work, root):
    """The bench as signoff starts it, from the project's root with its SIGNOFF_ variables."""
    env = {"SIGNOFF_NETLIST": str(netlist_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(work)}
    return subprocess.run([sys.executable, "-m", "temper.block.sat_bench"], cwd=root,
                          env={**os.environ, **env}, capture_output=True, text=True, timeout=300)


@pytest.mark.ngspice
def test_the_bench_as_signoff_starts_it(tmp_path, root, committed):
    netlist_path, header = write_inputs(tmp_path, committed)
    result = bench_command(netlist_path, header, tmp_path, root)
    assert result.returncode == 0, result.stderr
    figures = spice.parse(result.stdout, ("margin_mv", "margin_cs_mv", "margin_master_mv", "margin_switch_mv",
                                          "margin_generator_mv", "gate_error_uv"))
    assert figures["margin_mv"] == min(value for name, value in figures.items() if name.startswith("margin_"))
    assert 0 <= figures["gate_error_uv"] < 1000
    assert "sat: least margin" in result.stdout


@pytest.mark.ngspice
def test_a_failed_simulation_exits_non_zero(tmp_path, root, committed):
    netlist_path, header = write_inputs(tmp_path, committed, header_text().replace("mos_tt", "mos_none"))
    result = bench_command(netlist_path, header, tmp_path, root)
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout
    assert "sat bench: error" in result.stderr


def test_missing_load_model_fails(tmp_path, root, committed):
    netlist_path, header = write_inputs(tmp_path, committed)
    with pytest.raises(sat_bench.BenchError, match="load model .* is missing"):
        sat_bench.run(netlist_path, header, tmp_path, root / SOURCE, tmp_path / "none.sp")
