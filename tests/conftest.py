"""Shared test fixtures"""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from temper import sizing  # noqa: E402

SIZING = ROOT / "design" / "fbdac4.sizing.json"

# Provisional sizing and the record at its size, kept as fixed inputs of the worked examples
PROVISIONAL = ROOT / "tests" / "cases" / "provisional.sizing.json"
PROVISIONAL_RECORD = ROOT / "tests" / "cases" / "provisional.record.json"
TEMPER_LIMIT_S = 120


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
def provisional_path():
    """Path of the provisional sizing file in tests/cases."""
    return PROVISIONAL


@pytest.fixture
def provisional():
    """Sizing of the provisional file: CS W 6 x L 30 um in two halves, SW 1 x 1 um, cascode 1 x 2 um."""
    return sizing.load(PROVISIONAL)


@pytest.fixture
def provisional_table():
    """Fresh copy of the provisional sizing file as a dict."""
    return json.loads(PROVISIONAL.read_text())


@pytest.fixture
def provisional_record_path():
    """Path of the trimmed record at the provisional sizing in tests/cases."""
    return PROVISIONAL_RECORD


@pytest.fixture
def write_sizing(tmp_path):
    """Writer of a sizing table into tmp_path; returns the file's path."""
    def write(table, name="sizing.json"):
        path = tmp_path / name
        path.write_text(json.dumps(table))
        return path

    return write


@pytest.fixture
def run_temper():
    """Runner of `python -m temper.cli` in the project's top folder; env adds to the environment, limit_s in s."""
    def run(*args, env=None, limit_s=TEMPER_LIMIT_S):
        return subprocess.run([sys.executable, "-m", "temper.cli", *args], cwd=ROOT, env={**os.environ, **(env or {})},
                              capture_output=True, text=True, timeout=limit_s)

    return run


@pytest.fixture
def centroid():
    """Mean position of the halves of a role and unit; positions maps a site to its (x, y)."""
    def mean(sites, role, unit, positions):
        members = [site for site in sites if site.role == role and site.unit == unit]
        assert members, f"no site holds {role} {unit}"
        points = [positions(site) for site in members]
        return (sum(point[0] for point in points) / len(points), sum(point[1] for point in points) / len(points))

    return mean
