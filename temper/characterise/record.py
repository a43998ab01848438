"""Characterisation record: data/sg13g2_hv.json"""

import datetime
import hashlib
import json
import math
from pathlib import Path

from .. import jsonfile, kit

RECORD = Path("data/sg13g2_hv.json")
MODEL_FILES = ("cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_mod_mismatch.lib", "sg13g2_moshv_mismatch.lib",
               "sg13g2_moshv_parm.lib")


class RecordError(Exception):
    """The record is missing, garbled or holds a value that is not a finite number."""


def models_fingerprint(kit_name=kit.KIT):
    """SHA-256 of the kit's hv MOS model files, which names the model version the record was made with."""
    digest = hashlib.sha256()
    for name in MODEL_FILES:
        digest.update(kit.kit_file("libs.tech", "ngspice", "models", name, kit=kit_name).read_bytes())
    return digest.hexdigest()


def header(command, kit_name=kit.KIT, date=None):
    """First entries of the record: what wrote it, when, and on which models."""
    return {
        "generated_by": f"`{command}` (temper/characterise); regenerate it, never edit it",
        "date": (date or datetime.date.today()).isoformat(),
        "kit": kit_name,
        "models_sha256": models_fingerprint(kit_name),
    }


def _finite(value, where):
    if isinstance(value, dict):
        for key, item in value.items():
            _finite(item, f"{where}.{key}")
    elif isinstance(value, list):
        for index, item in enumerate(value):
            _finite(item, f"{where}[{index}]")
    elif isinstance(value, float) and not math.isfinite(value):
        raise RecordError(f"{where} is {value}, not a finite number")


def write(record, path=RECORD):
    """Write the record as JSON; a non-finite number anywhere is an error."""
    _finite(record, "record")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1, allow_nan=False) + "\n")
    return path


def load(path=RECORD, kit_name=kit.KIT):
    """Read the record and check that it was made on this kit's models."""
    path = Path(path)
    record = jsonfile.read(path, RecordError)
    if not isinstance(record, dict) or record.get("kit") != kit_name:
        raise RecordError(f"{path}: not a record of kit {kit_name}")
    if record.get("models_sha256") != models_fingerprint(kit_name):
        raise RecordError(f"{path}: made on other model files than the kit's now; run `temper characterise` again")
    return record
