"""Planted faults still apply"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_patch_applies_to_the_tree(patch):
    # Dry run only: a patch that no longer applies would make signoff's fault check error out
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_fault_patch_says_it_is_deliberate():
    for patch in PATCHES:
        assert patch.read_text().lower().startswith("deliberate test bug"), patch.name
