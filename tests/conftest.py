"""Shared test fixtures"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from temper import sizing  # noqa: E402

SIZING = ROOT / "design" / "fbdac4.sizing.json"


@pytest.fixture
def root():
    """Top folder of the project."""
    return ROOT


@pytest.fixture
def committed():
    """Sizing of the committed design file."""
    return sizing.load(SIZING)


@pytest.fixture
def sizing_table():
    """Fresh copy of the committed sizing file as a dict."""
    return json.loads(SIZING.read_text())


@pytest.fixture
def write_sizing(tmp_path):
    """Writer of a sizing table into tmp_path; returns the file's path."""
    def write(table, name="sizing.json"):
        path = tmp_path / name
        path.write_text(json.dumps(table))
        return path

    return write
