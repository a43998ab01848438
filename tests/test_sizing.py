"""Sizing file tests"""

from pathlib import Path

import pytest

from temper import kit, sizing

SIZING = Path(__file__).resolve().parent.parent / "design" / "fbdac4.sizing.json"

# Section of the sizing file and the size fields it holds
FIELDS = [(None, "iunit_na"), (None, "units"), ("cs", "w_um"), ("cs", "l_um"), ("cs", "halves"),
          ("sw", "w_um"), ("sw", "l_um"), ("cas", "w_um"), ("cas", "l_um"), ("core", "rows"), ("core", "columns")]


def section(table, name):
    return table if name is None else table[name]


def load_error(path):
    with pytest.raises(sizing.SizingError) as caught:
        sizing.load(path)
    return str(caught.value)


def test_committed_file_loads(committed):
    assert committed.w_um == 6
    assert committed.l_um == 30
    assert committed.halves == 2
    assert committed.provisional is True
    assert committed.sw == sizing.Transistor("sg13_hv_pmos", 1.0, 1.0)
    assert committed.cas == sizing.Transistor("sg13_hv_pmos", 1.0, 2.0)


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


@pytest.mark.parametrize("name, key, value", [("cs", "halves", 2.5), (None, "units", 15.5)])
def test_count_not_whole(sizing_table, write_sizing, name, key, value):
    section(sizing_table, name)[key] = value
    message = load_error(write_sizing(sizing_table))
    assert key in message and "whole" in message


@pytest.mark.parametrize("name", ["cs", "sw", "cas"])
def test_wrong_device(sizing_table, write_sizing, name):
    sizing_table[name]["device"] = "sg13_lv_pmos"
    message = load_error(write_sizing(sizing_table))
    assert f" {name}: device" in message and "sg13_lv_pmos" in message


@pytest.mark.parametrize("name", ["sw", "cas"])
def test_missing_device_section(sizing_table, write_sizing, name):
    del sizing_table[name]
    message = load_error(write_sizing(sizing_table))
    assert repr(name) in message and "missing" in message


@pytest.mark.parametrize("name", ["sw", "cas"])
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
    loaded = sizing.load(write_sizing(sizing_table))
    assert loaded.half_w_um == least["w_um"] and loaded.l_um == sizing.LARGEST_UM


@pytest.mark.parametrize("key", ["w_um", "l_um"])
@pytest.mark.parametrize("name", ["cs", "sw", "cas"])
def test_size_just_below_the_kit_least(sizing_table, write_sizing, least, name, key):
    sizing_table[name][key] = least[key] * (1 - 1e-6)
    path = write_sizing(sizing_table)
    message = load_error(path)
    assert message.startswith(f"{path} {name}: {key} = ") and "below the kit's least sg13_hv_pmos" in message


def test_half_width_just_below_the_kit_least(sizing_table, write_sizing, least):
    sizing_table["cs"]["w_um"] = 2 * least["w_um"] * (1 - 1e-6)
    message = load_error(write_sizing(sizing_table))
    assert " cs: w_um / halves = " in message and "below the kit's least sg13_hv_pmos width 0.3 um" in message


@pytest.mark.parametrize("key", ["w_um", "l_um"])
@pytest.mark.parametrize("name", ["cs", "sw", "cas"])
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
def test_sizes_in_metres_stop_the_command_with_one_line(run_temper, sizing_table, write_sizing, tmp_path, command):
    for name in ("cs", "sw", "cas"):
        sizing_table[name]["w_um"] *= 1e-6
        sizing_table[name]["l_um"] *= 1e-6
    path = write_sizing(sizing_table)
    result = run_temper(*command, "--sizing", str(path), "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [
        f"temper {command[0]}: error: {path} cs: w_um = 6e-06 is below the kit's least sg13_hv_pmos width 0.3 um"]
    assert not (tmp_path / "out").exists()
