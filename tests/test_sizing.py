"""Sizing file tests"""

from pathlib import Path

import pytest

from temper import kit, sizing

SIZING = Path(__file__).resolve().parent.parent / "design" / "fbdac4.sizing.json"

# Section of the sizing file and the size fields it holds
FIELDS = [(None, "iunit_na"), (None, "units"), ("cs", "w_um"), ("cs", "l_um"), ("cs", "halves"),
          ("master", "w_um"), ("master", "l_um"), ("master", "halves"),
          ("sw", "w_um"), ("sw", "l_um"), ("cas", "w_um"), ("cas", "l_um"), ("core", "rows"), ("core", "columns")]
DEVICES = ["cs", "master", "sw", "cas"]


def section(table, name):
    return table if name is None else table[name]


def load_error(path):
    with pytest.raises(sizing.SizingError) as caught:
        sizing.load(path)
    return str(caught.value)


def test_committed_file_loads(committed, sizing_table):
    assert (committed.w_um, committed.l_um) == (sizing_table["cs"]["w_um"], sizing_table["cs"]["l_um"])
    assert committed.halves == 2
    assert committed.provisional is False
    for name in ("sw", "cas"):
        expected = sizing.Transistor(*(sizing_table[name][key] for key in sizing.TRANSISTOR_KEYS))
        assert getattr(committed, name) == expected, name


def test_committed_master_equals_the_units(committed):
    assert (committed.master_w_um, committed.master_l_um, committed.master_halves) == \
        (committed.w_um, committed.l_um, committed.halves)
    assert (committed.master_half_w_um, committed.master_l_um) == (committed.half_w_um, committed.l_um)
    assert committed.generator.startswith("`temper size`")
    assert committed.inputs and committed.bias and committed.skew_ns is not None


def test_provisional_file_loads(provisional):
    assert provisional.w_um == 6
    assert provisional.l_um == 30
    assert provisional.halves == 2
    assert provisional.provisional is True
    assert provisional.sw == sizing.Transistor("sg13_hv_pmos", 1.0, 1.0)
    assert provisional.cas == sizing.Transistor("sg13_hv_pmos", 1.0, 2.0)


def test_provisional_master_equals_the_units(provisional):
    assert (provisional.master_w_um, provisional.master_l_um, provisional.master_halves) == (6, 30, 2)
    assert (provisional.master_half_w_um, provisional.master_l_um) == (provisional.half_w_um, provisional.l_um)
    assert provisional.generator.startswith("provisional")
    assert (provisional.inputs, provisional.bias, provisional.skew_ns) == ({}, {}, None)


def test_missing_file(tmp_path):
    assert "missing" in load_error(tmp_path / "absent.json")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"kit": "ihp-sg13g2", "cs": {')
    assert "JSON" in load_error(path)


@pytest.mark.parametrize("name, key", FIELDS)
def test_missing_field(sizing_table, write_sizing, name, key):
    del section(sizing_table, name)[key]
    message = load_error(write_sizing(sizing_table))
    assert key in message and "missing" in message


@pytest.mark.parametrize("value", [0, -6, "6", float("nan")], ids=["zero", "negative", "string", "nan"])
@pytest.mark.parametrize("name, key", FIELDS)
def test_field_not_a_size(sizing_table, write_sizing, name, key, value):
    section(sizing_table, name)[key] = value
    message = load_error(write_sizing(sizing_table))
    assert key in message and "positive" in message


def test_nan_is_written_as_token(sizing_table, write_sizing):
    sizing_table["cs"]["w_um"] = float("nan")
    assert '"w_um": NaN' in write_sizing(sizing_table).read_text()


@pytest.mark.parametrize("name, key, value", [("cs", "halves", 2.5), ("master", "halves", 2.5), (None, "units", 15.5)])
def test_count_not_whole(sizing_table, write_sizing, name, key, value):
    section(sizing_table, name)[key] = value
    message = load_error(write_sizing(sizing_table))
    assert key in message and "whole" in message


@pytest.mark.parametrize("name", DEVICES)
def test_wrong_device(sizing_table, write_sizing, name):
    sizing_table[name]["device"] = "sg13_lv_pmos"
    message = load_error(write_sizing(sizing_table))
    assert f" {name}: device" in message and "sg13_lv_pmos" in message


@pytest.mark.parametrize("name", ["master", "sw", "cas"])
def test_missing_device_section(sizing_table, write_sizing, name):
    del sizing_table[name]
    message = load_error(write_sizing(sizing_table))
    assert repr(name) in message and "missing" in message


@pytest.mark.parametrize("name", ["master", "sw", "cas"])
def test_missing_device_name(sizing_table, write_sizing, name):
    del sizing_table[name]["device"]
    message = load_error(write_sizing(sizing_table))
    assert f" {name}: field 'device' is missing" in message


def test_garbled_cascode_width(sizing_table, write_sizing):
    sizing_table["cas"]["w_um"] = "1 um"
    message = load_error(write_sizing(sizing_table))
    assert " cas: field 'w_um'" in message and "positive" in message


def test_section_not_a_table(sizing_table, write_sizing):
    sizing_table["sw"] = 1.0
    assert "sw: field 'device' is missing" in load_error(write_sizing(sizing_table))


def test_core_too_small(sizing_table, write_sizing):
    sizing_table["core"] = {"rows": 8, "columns": 2}
    assert "does not hold" in load_error(write_sizing(sizing_table))


def test_other_kit_fails(sizing_table, write_sizing):
    sizing_table["kit"] = "nokit"
    message = load_error(write_sizing(sizing_table))
    assert "nokit" in message and "not supported" in message


def test_check_kit_refuses_other_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.check_kit("nokit")


def test_root_refuses_other_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.root("nokit")


@pytest.fixture
def least():
    """Least drawn W and L of the kit, by the sizing key they bound."""
    return dict(zip(("w_um", "l_um"), sizing.least_sizes_um(kit.KIT)))


def test_least_sizes_come_from_the_kit_generator():
    assert sizing.least_sizes_um(kit.KIT) == (0.3, 0.4)


def test_sizes_at_the_least_and_the_largest_load(sizing_table, write_sizing, least):
    for name in ("sw", "cas"):
        sizing_table[name].update(least)
    sizing_table["cs"].update(w_um=2 * least["w_um"], l_um=sizing.LARGEST_UM)
    sizing_table["master"].update(w_um=sizing.LARGEST_UM, l_um=least["l_um"])
    loaded = sizing.load(write_sizing(sizing_table))
    assert loaded.half_w_um == least["w_um"] and loaded.l_um == sizing.LARGEST_UM
    assert loaded.master_w_um == sizing.LARGEST_UM and loaded.master_l_um == least["l_um"]


@pytest.mark.parametrize("key", ["w_um", "l_um"])
@pytest.mark.parametrize("name", DEVICES)
def test_size_just_below_the_kit_least(sizing_table, write_sizing, least, name, key):
    sizing_table[name][key] = least[key] * (1 - 1e-6)
    path = write_sizing(sizing_table)
    message = load_error(path)
    assert message.startswith(f"{path} {name}: {key} = ") and "below the kit's least sg13_hv_pmos" in message


@pytest.mark.parametrize("name", ["cs", "master"])
def test_half_width_just_below_the_kit_least(sizing_table, write_sizing, least, name):
    sizing_table[name]["w_um"] = 2 * least["w_um"] * (1 - 1e-6)
    message = load_error(write_sizing(sizing_table))
    assert f" {name}: w_um / halves = " in message and "below the kit's least sg13_hv_pmos width 0.3 um" in message


@pytest.mark.parametrize("key", ["w_um", "l_um"])
@pytest.mark.parametrize("name", DEVICES)
def test_size_just_above_the_largest(sizing_table, write_sizing, name, key):
    sizing_table[name][key] = sizing.LARGEST_UM * (1 + 1e-6)
    path = write_sizing(sizing_table)
    message = load_error(path)
    assert message.startswith(f"{path} {name}: {key} = ") and "above the largest size 100 um" in message


def _kit_with_parameters(tmp_path, monkeypatch, text):
    path = tmp_path / "pdk" / kit.KIT / Path(*sizing.GENERATOR_PARAMETERS)
    path.parent.mkdir(parents=True)
    if text is not None:
        path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


@pytest.mark.parametrize("text, says", [
    (None, "is missing"),
    ("{", "no techParams"),
    ('{"techParams": {"pmosHV_model": "sg13_hv_pmos", "pmosHV_minL": "0.40u"}}', "pmosHV_minW = None"),
    ('{"techParams": {"pmosHV_model": "sg13_hv_pmos", "pmosHV_minW": "0.3", "pmosHV_minL": "0.40u"}}',
     "pmosHV_minW = '0.3'"),
    ('{"techParams": {"pmosHV_model": "sg13_hv_nmos", "pmosHV_minW": "0.30u", "pmosHV_minL": "0.40u"}}',
     "is not sg13_hv_pmos"),
])
def test_missing_or_garbled_kit_generator_parameters_fail(tmp_path, monkeypatch, text, says):
    _kit_with_parameters(tmp_path, monkeypatch, text)
    path = tmp_path / "sizing.json"
    path.write_text(SIZING.read_text())
    message = load_error(path)
    assert message.startswith(f"{path}: ") and says in message


@pytest.mark.parametrize("command", [["netlist"], ["layout", "--script-only"]])
def test_sizes_in_metres_stop_the_command_with_one_line(run_temper, provisional_table, write_sizing, tmp_path,
                                                        command):
    for name in ("cs", "sw", "cas"):
        provisional_table[name]["w_um"] *= 1e-6
        provisional_table[name]["l_um"] *= 1e-6
    path = write_sizing(provisional_table)
    result = run_temper(*command, "--sizing", str(path), "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [
        f"temper {command[0]}: error: {path} cs: w_um = 6e-06 is below the kit's least sg13_hv_pmos width 0.3 um"]
    assert not (tmp_path / "out").exists()


# Master, origin, inputs, biases and skew

SHA256 = "0123456789abcdef" * 4
BIAS = {"vswon_v": 1.75, "vswon_low_v": 1.6, "vswon_high_v": 1.9, "vbp_v": 2.1}


@pytest.fixture
def generated(sizing_table):
    """The committed table as the procedure writes it: not provisional, with inputs, biases and skew."""
    sizing_table.update(
        provisional=False,
        generator="temper size",
        inputs={"spec": {"path": "spec/fbdac4.toml", "sha256": SHA256},
                "kit": {"path": "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib", "sha256": SHA256}},
        bias={"tt": dict(BIAS), "ss_hot": {**BIAS, "vbp_v": 1.95}},
        skew_ns=-0.4,
    )
    return sizing_table


def test_generated_file_loads(generated, write_sizing):
    loaded = sizing.load(write_sizing(generated))
    assert loaded.provisional is False and loaded.generator == "temper size"
    assert loaded.inputs["spec"] == sizing.Input("spec/fbdac4.toml", SHA256)
    assert loaded.inputs["kit"].path.startswith("$PDK_ROOT/")
    assert loaded.bias["tt"] == sizing.Bias(1.75, 1.6, 1.9, 2.1)
    assert loaded.bias["ss_hot"].vbp_v == 1.95
    assert loaded.skew_ns == -0.4


def test_master_of_its_own_size_loads(provisional_table, write_sizing):
    provisional_table["cs"]["l_um"] = 15.0
    loaded = sizing.load(write_sizing(provisional_table))
    assert (loaded.l_um, loaded.master_l_um) == (15.0, 30.0)
    assert (loaded.half_w_um, loaded.master_half_w_um) == (3.0, 3.0)


def test_skew_is_optional(generated, write_sizing):
    del generated["skew_ns"]
    assert sizing.load(write_sizing(generated)).skew_ns is None


def test_missing_master(sizing_table, write_sizing):
    del sizing_table["master"]
    path = write_sizing(sizing_table)
    assert load_error(path) == f"{path}: field 'master' is missing"


def test_master_halves_other_than_two(sizing_table, write_sizing):
    sizing_table["master"]["halves"] = 4
    message = load_error(write_sizing(sizing_table))
    assert " master: field 'halves' = 4" in message and "exactly 2" in message


@pytest.mark.parametrize("name", [None, "cs", "master", "sw", "cas", "core", "inputs spec", "bias tt"])
def test_unknown_key_at_each_level(generated, write_sizing, name):
    table = generated
    for part in (name.split() if name else []):
        table = table[part]
    table["drawn_by"] = 1
    path = write_sizing(generated)
    message = load_error(path)
    where = f"{path} {name}" if name else str(path)
    assert message == f"{where}: unknown key 'drawn_by'"
    assert "\n" not in message


@pytest.mark.parametrize("value", [None, 3, "", "  "], ids=["null", "number", "empty", "blank"])
def test_garbled_generator(sizing_table, write_sizing, value):
    sizing_table["generator"] = value
    message = load_error(write_sizing(sizing_table))
    assert "'generator'" in message and "not a text" in message


def test_missing_generator(sizing_table, write_sizing):
    del sizing_table["generator"]
    assert "field 'generator' is missing" in load_error(write_sizing(sizing_table))


@pytest.mark.parametrize("key", ["inputs", "bias"])
def test_generated_file_needs_inputs_and_bias(generated, write_sizing, key):
    del generated[key]
    path = write_sizing(generated)
    assert load_error(path) == f"{path}: field {key!r} is missing"


@pytest.mark.parametrize("key", ["inputs", "bias"])
@pytest.mark.parametrize("value", [[], "spec", 1], ids=["list", "text", "number"])
def test_inputs_and_bias_not_a_table(generated, write_sizing, key, value):
    generated[key] = value
    path = write_sizing(generated)
    assert load_error(path) == f"{path}: field {key!r} is not a table"


@pytest.mark.parametrize("key", ["inputs", "bias"])
def test_provisional_file_with_garbled_inputs_or_bias_fails(sizing_table, write_sizing, key):
    sizing_table[key] = "none"
    assert f"field {key!r} is not a table" in load_error(write_sizing(sizing_table))


@pytest.mark.parametrize("key", ["inputs", "bias"])
def test_entry_not_a_table(generated, write_sizing, key):
    first = next(iter(generated[key]))
    generated[key][first] = 1.0
    path = write_sizing(generated)
    assert load_error(path) == f"{path} {key} {first}: entry is not a table"


@pytest.mark.parametrize("value", [None, 1, "0123", SHA256.upper(), SHA256 + "0", SHA256[:-1] + "g"],
                         ids=["null", "number", "short", "upper", "long", "not-hex"])
def test_garbled_input_hash(generated, write_sizing, value):
    generated["inputs"]["spec"]["sha256"] = value
    message = load_error(write_sizing(generated))
    assert " inputs spec: field 'sha256'" in message and "64 lower-case hex digits" in message


@pytest.mark.parametrize("value", [None, 1, ""], ids=["null", "number", "empty"])
def test_garbled_input_path(generated, write_sizing, value):
    generated["inputs"]["spec"]["path"] = value
    message = load_error(write_sizing(generated))
    assert " inputs spec: field 'path'" in message and "not a text" in message


def test_input_on_a_machine_path(generated, write_sizing):
    generated["inputs"]["spec"]["path"] = "/srv/fbdac4/spec/fbdac4.toml"
    message = load_error(write_sizing(generated))
    assert " inputs spec: field 'path'" in message and "machine path" in message


@pytest.mark.parametrize("key", ["path", "sha256"])
def test_input_field_missing(generated, write_sizing, key):
    del generated["inputs"]["spec"][key]
    path = write_sizing(generated)
    assert load_error(path) == f"{path} inputs spec: field {key!r} is missing"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf"), "1.7", True, None],
                         ids=["nan", "inf", "-inf", "string", "bool", "null"])
@pytest.mark.parametrize("key", list(BIAS))
def test_garbled_bias(generated, write_sizing, key, value):
    generated["bias"]["ss_hot"][key] = value
    message = load_error(write_sizing(generated))
    assert f" bias ss_hot: field {key!r}" in message and "not a finite number" in message


@pytest.mark.parametrize("key", list(BIAS))
def test_bias_field_missing(generated, write_sizing, key):
    del generated["bias"]["tt"][key]
    path = write_sizing(generated)
    assert load_error(path) == f"{path} bias tt: field {key!r} is missing"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.4", False, None],
                         ids=["nan", "inf", "string", "bool", "null"])
def test_garbled_skew(generated, write_sizing, value):
    generated["skew_ns"] = value
    message = load_error(write_sizing(generated))
    assert "field 'skew_ns'" in message and "not a finite number" in message


def test_file_not_a_table(tmp_path):
    path = tmp_path / "list.json"
    path.write_text("[]")
    assert load_error(path) == f"{path}: not a table of fields"
