"""Sizing file written by the procedure"""

import hashlib
import json
from pathlib import Path

from ..sizing import DEVICE

GENERATOR = "`temper size` (temper/procedure); regenerate it, never edit it"
HALVES = 2
# Core of 16 x 2 sites: 15 units and the master, two halves each
CORE = {"rows": 16, "columns": 2}


def fingerprint(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def content(result, inputs, paths, core, kit_name, skew_ns=None):
    """The sizing file's table: units and master as their own entries, switches, cascode, biases and skew."""
    design = result["simple"]
    cascoded = result["cascoded"]
    cs = {"device": DEVICE, "w_um": design["w_um"], "l_um": design["l_um"], "halves": HALVES}
    table = {
        "generator": GENERATOR,
        "inputs": {name: {"path": str(path), "sha256": fingerprint(path)} for name, path in paths.items()},
        "provisional": False,
        "kit": kit_name,
        "iunit_na": round(inputs.iunit_a * 1e9, 6),
        "units": inputs.units,
        "cs": cs,
        "master": dict(cs),
        "sw": {"device": DEVICE, "w_um": design["sw_w_um"], "l_um": design["sw_l_um"]},
        "cas": {"device": DEVICE, "w_um": cascoded["cas_w_um"], "l_um": cascoded["cas_l_um"]},
        "core": core,
        "bias": {name: {"vswon_v": round(point["vswon_equal_v"], 4), "vswon_low_v": round(point["level_low_v"], 4),
                        "vswon_high_v": round(point["level_high_v"], 4), "vbp_v": round(point["vbp_v"], 4)}
                 for name, point in design["corners"].items()},
    }
    if skew_ns is not None:
        table["skew_ns"] = round(skew_ns, 3)
    return table


def write(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=2) + "\n")
    return path
