"""Sizing file tests"""

import pytest

from temper import kit, sizing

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
