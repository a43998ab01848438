"""Characterisation record tests"""

import json
import math

import pytest

from temper import kit
from temper.characterise import pelgrom, record, study


def write_json(tmp_path, data):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    return path


def test_header_comes_first():
    data = record.header("temper characterise")
    assert list(data)[0] == "generated_by"
    assert data["kit"] == kit.KIT and len(data["models_sha256"]) == 64


def test_write_refuses_nan_deep_inside(tmp_path):
    with pytest.raises(record.RecordError, match=r"record.a\[1\].b"):
        record.write({"a": [1.0, {"b": math.nan}]}, tmp_path / "r.json")


def test_round_trip(tmp_path):
    data = {**record.header("temper characterise"), "value": 1.5, "unresolved": None}
    assert record.load(record.write(data, tmp_path / "r.json")) == data


def test_missing_and_garbled_fail(tmp_path):
    with pytest.raises(record.RecordError, match="missing"):
        record.load(tmp_path / "absent.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(record.RecordError, match="not valid JSON"):
        record.load(tmp_path / "bad.json")


def test_other_kit_fails(tmp_path):
    data = {**record.header("temper characterise"), "kit": "nokit"}
    with pytest.raises(record.RecordError, match="not a record of kit"):
        record.load(write_json(tmp_path, data))


def test_other_models_fail(tmp_path):
    data = {**record.header("temper characterise"), "models_sha256": "0" * 64}
    with pytest.raises(record.RecordError, match="other model files"):
        record.load(write_json(tmp_path, data))


def test_predicted_unit_against_worked_figure(provisional):
    # Card values as pair constants: 4.5 mV um and 0.4 % um per device, 3 nm of W and L
    constants = {
        "a_vt_mv_um": {"value": 4.5 * math.sqrt(2), "low": 4.5 * math.sqrt(2), "high": 4.5 * math.sqrt(2)},
        "a_beta_pct_um": {"value": 0.4 * math.sqrt(2), "low": 0.4 * math.sqrt(2), "high": 0.4 * math.sqrt(2)},
        "sigma_w_nm": {"value": 3.0, "low": 3.0, "high": 3.0},
        "sigma_l_nm": {"value": 3.0, "low": 3.0, "high": 3.0},
    }
    technology = {"tt": {"gm_over_id_per_v": 6.83}}
    predicted = study.predicted_unit(constants, technology, provisional)["tt"]

    # One half of 3 x 30 um: threshold, mobility, width and length terms, then two halves and the ratio
    half = math.sqrt((6.83 * 4.5e-3 / math.sqrt(90)) ** 2 + (0.4e-2 / math.sqrt(90)) ** 2 + (3e-3 / 3) ** 2
                     + (3e-3 / 30) ** 2)
    assert predicted["sigma_unit_rel"]["value"] == pytest.approx(half / math.sqrt(2), rel=1e-3)
    assert predicted["iunit_rel_sigma"]["value"] == pytest.approx(half / math.sqrt(2) * math.sqrt(15 / 14), rel=1e-3)
    assert pelgrom.sigma_single_rel(constants, 3.0, 30.0, 6.83)["value"] == pytest.approx(half, rel=1e-3)
