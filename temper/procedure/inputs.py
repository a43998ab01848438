"""Inputs of the design procedure"""

from dataclasses import dataclass
from pathlib import Path

from .. import corners
from ..characterise import record
from ..dynamic.cell import load_table
from ..static import saturation
from ..static.case import CaseError, Mismatch, number, read_toml
from ..static.device import ModelError

PMOS = "sg13_hv_pmos"
SPEC = Path("spec/fbdac4.toml")
LIMITS = corners.LIMITS
RECORD = record.RECORD


@dataclass(frozen=True)
class Corner:
    name: str
    vdd_v: float
    temp_c: float
    technology: dict        # the record's sg13_hv_pmos entry of the corner
    saturation: object      # PSP look-up table of the corner


@dataclass(frozen=True)
class Inputs:
    bits: int
    units: int
    iunit_a: float
    inl_lsb: float
    inl_yield: float
    sigma_limit_rel: float
    sigma_samples: int
    sat_margin_v: float
    sat_samples: int
    vout_v: tuple           # outputs of the sat row
    rout_vout_v: tuple      # outputs of the rout row
    rout_min_ohm: float
    settle_max_s: float
    idd_max_a: float
    generator_sigma_v: float
    generator_error_v: float
    generator_current_a: float
    r_vg_ohm: float
    c_vg_f: float
    mismatch: Mismatch
    corners: tuple

    @property
    def vout_max_v(self):
        return max(self.vout_v)

    @property
    def vout_min_v(self):
        return min(self.vout_v)


def _rows(path):
    table = read_toml(path)
    rows = {row.get("name"): row for row in table.get("spec", []) if isinstance(row, dict)}
    for name in ("sigma_i", "sat_margin", "rout", "settle", "idd"):
        if name not in rows:
            raise CaseError(f"{path}: the specification has no row {name}")
    return rows


def _outputs(row, name, where):
    values = row.get("at", {}).get("vout") if isinstance(row.get("at"), dict) else None
    if not isinstance(values, list) or not values:
        raise CaseError(f"{where}: row {name} has no outputs in at.vout")
    return tuple(number({"vout": value}, "vout", f"{where} {name}", positive=True) for value in values)


def _mismatch(data, where):
    try:
        fit = data["mismatch"][PMOS]["fit"]
    except (KeyError, TypeError) as error:
        raise CaseError(f"{where}: no {PMOS} mismatch fit ({error})") from error
    return Mismatch(**{key: number(fit.get(key), "value", f"{where} {key}", positive=True)
                       for key in ("a_vt_mv_um", "a_beta_pct_um", "sigma_w_nm", "sigma_l_nm")})


def load(spec_path=SPEC, limits_path=LIMITS, record_path=RECORD):
    """Design targets, the rows of the locked specification and the kit's constants at every corner."""
    spec = read_toml(spec_path)
    where = str(spec_path)
    generator = spec.get("vswon")
    if not isinstance(generator, dict):
        raise CaseError(f"{where}: table [vswon] is missing")
    rows = _rows(limits_path)
    limits = str(limits_path)
    data = record.load(record_path)
    bits = number(spec, "bits", where, whole=True, positive=True)
    r_vg, c_vg = load_table(spec.get("load"), f"{where} [load]") if isinstance(spec.get("load"), dict) else (None, None)
    if r_vg is None:
        raise CaseError(f"{where}: table [load] is missing")

    found = []
    for corner in corners.load(limits_path):
        entry = data.get("technology", {}).get(PMOS, {}).get(corner.name)
        if not isinstance(entry, dict):
            raise CaseError(f"{record_path}: {PMOS} has no technology entry at {corner.name}")
        try:
            table = saturation.load(data.get("saturation"), corner.name)
        except ModelError as error:
            raise ModelError(f"{record_path}: {error}") from error
        found.append(Corner(corner.name, corner.vdd, corner.temp, entry, table))

    return Inputs(
        bits=bits,
        units=2 ** bits - 1,
        iunit_a=number(spec, "iunit_na", where, positive=True) * 1e-9,
        inl_lsb=number(spec, "inl_lsb", where, positive=True),
        inl_yield=number(spec, "inl_yield", where, low=0, high=1),
        sigma_limit_rel=number(rows["sigma_i"], "max", f"{limits} sigma_i", positive=True),
        sigma_samples=number(rows["sigma_i"], "samples", f"{limits} sigma_i", whole=True, positive=True),
        sat_margin_v=number(rows["sat_margin"], "min", f"{limits} sat_margin", positive=True) * 1e-3,
        sat_samples=number(rows["sat_margin"], "samples", f"{limits} sat_margin", whole=True, positive=True),
        vout_v=_outputs(rows["sat_margin"], "sat_margin", limits),
        rout_vout_v=_outputs(rows["rout"], "rout", limits),
        rout_min_ohm=number(rows["rout"], "min", f"{limits} rout", positive=True) * 1e6,
        settle_max_s=number(rows["settle"], "max", f"{limits} settle", positive=True) * 1e-9,
        idd_max_a=number(rows["idd"], "max", f"{limits} idd", positive=True) * 1e-6,
        generator_sigma_v=number(generator, "sigma_mv", f"{where} [vswon]", nonnegative=True) * 1e-3,
        generator_error_v=number(generator, "systematic_mv", f"{where} [vswon]", nonnegative=True) * 1e-3,
        generator_current_a=number(generator, "current_ua", f"{where} [vswon]", positive=True) * 1e-6,
        r_vg_ohm=r_vg,
        c_vg_f=c_vg,
        mismatch=_mismatch(data, str(record_path)),
        corners=tuple(found),
    )


def by_length(corner, l_um):
    """K', |V_T|, K_ds and phi_o of (2) and (7) at a length, linear between the record's lengths."""
    rows = corner.technology.get("by_length")
    if not isinstance(rows, list) or len(rows) < 2:
        raise CaseError(f"{corner.name}: the record has no by_length table")
    keys = ("kprime_ua_per_v2", "vt_v", "kds_um_per_sqrt_v", "phi_o_v")
    lengths = [row["l_um"] for row in rows]
    if not lengths[0] <= l_um <= lengths[-1]:
        raise CaseError(f"{corner.name}: L {l_um} um lies outside the record's {lengths[0]} to {lengths[-1]} um")
    for low, high in zip(rows, rows[1:]):
        if low["l_um"] <= l_um <= high["l_um"]:
            share = (l_um - low["l_um"]) / (high["l_um"] - low["l_um"])
            return {key: low[key] + share * (high[key] - low[key]) for key in keys}
    raise CaseError(f"{corner.name}: by_length does not rise in l_um")

