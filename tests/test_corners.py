"""Corner table tests"""

import pytest

from temper import corners
from temper.corners import Corner

CORNER = """
[[corner]]
name = "tt"
process = "{process}"
vdd = 3.3
temp = 27
"""


@pytest.fixture
def write_limits(tmp_path):
    """Writer of a limits file into tmp_path; returns the file's path."""
    def write(text):
        path = tmp_path / "limits.toml"
        path.write_text(text)
        return path

    return write


# load

def test_load_reads_five_corners_in_order(root):
    assert corners.load(root / corners.LIMITS) == [
        Corner("tt", "tt", 3.3, 27.0),
        Corner("ss_hot", "ss", 3.0, 125.0),
        Corner("fs_hot", "fs", 3.0, 125.0),
        Corner("ff_cold", "ff", 3.6, -40.0),
        Corner("sf_cold", "sf", 3.0, -40.0),
    ]


def test_load_default_path_from_top_folder(root, monkeypatch):
    monkeypatch.chdir(root)
    assert [corner.name for corner in corners.load()] == ["tt", "ss_hot", "fs_hot", "ff_cold", "sf_cold"]


def test_load_missing_file_raises(tmp_path):
    with pytest.raises(corners.CornerError, match="file is missing"):
        corners.load(tmp_path / "absent.toml")


def test_load_garbled_toml_raises(write_limits):
    with pytest.raises(corners.CornerError, match="not valid TOML"):
        corners.load(write_limits("[[corner]\nname = tt\n"))


def test_load_corner_without_vdd_raises(write_limits):
    text = CORNER.format(process="tt").replace("vdd = 3.3\n", "")
    with pytest.raises(corners.CornerError, match="corner tt lacks or garbles 'vdd'"):
        corners.load(write_limits(text))


def test_load_unknown_process_raises(write_limits):
    with pytest.raises(corners.CornerError, match="process 'xx'"):
        corners.load(write_limits(CORNER.format(process="xx")))


def test_load_no_corners_raises(write_limits):
    with pytest.raises(corners.CornerError, match="no \\[\\[corner\\]\\] entries"):
        corners.load(write_limits('kind = "analog"\n'))


def test_load_nan_vdd_raises(write_limits):
    text = CORNER.format(process="tt").replace("vdd = 3.3", "vdd = nan")
    with pytest.raises(corners.CornerError):
        corners.load(write_limits(text))


def test_load_corner_not_table_raises(write_limits):
    with pytest.raises(corners.CornerError):
        corners.load(write_limits("corner = 5\n"))


def test_load_corner_listed_twice_raises(write_limits):
    text = CORNER.format(process="tt") * 2
    with pytest.raises(corners.CornerError, match="listed twice"):
        corners.load(write_limits(text))

