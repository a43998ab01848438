"""Static-model cases of the design"""

import math
from dataclasses import replace
from pathlib import Path

from .. import corners, sizing
from ..characterise import record
from . import saturation
from .case import Case, CaseError, Device, Mismatch, checked, number, read_toml
from .device import ModelError

SPEC = Path("spec/fbdac4.toml")
PMOS = "sg13_hv_pmos"


def _spec(path):
    where = str(path)
    table = read_toml(path)
    return {"bits": number(table, "bits", where, whole=True, positive=True),
            "inl_lsb": number(table, "inl_lsb", where, positive=True),
            "yield": number(table, "inl_yield", where, low=0, high=1)}


def _limits(path):
    """Output range of the sat row and the sigma_i limit of the locked specification."""
    where = str(path)
    table = read_toml(path)
    rows = {row.get("name"): row for row in table.get("spec", []) if isinstance(row, dict)}
    try:
        vout = [float(value) for value in rows["sat_margin"]["at"]["vout"]]
        margin_v = float(rows["sat_margin"]["min"]) * 1e-3
        samples = int(rows["sat_margin"]["samples"])
        sigma_max = float(rows["sigma_i"]["max"])
    except (KeyError, TypeError, ValueError) as error:
        raise CaseError(f"{where}: no sat_margin output range, margin and samples, or sigma_i limit ({error})") from error
    if len(vout) < 2 or not all(math.isfinite(value) for value in vout) or sigma_max <= 0 or samples < 1:
        raise CaseError(f"{where}: sat_margin needs two outputs and samples, sigma_i a positive limit")
    return {"vout_min": min(vout), "vout_max": max(vout), "sigma_max": sigma_max, "margin_v": margin_v,
            "samples": samples}


def limit(path, row, key, unit):
    """One bound (min or max) of a row of the locked specification, in the unit the row must give."""
    where = str(path)
    table = read_toml(path)
    entries = table.get("spec", [])
    if not isinstance(entries, list):
        entries = []
    rows = {entry.get("name"): entry for entry in entries if isinstance(entry, dict)}
    if row not in rows:
        raise CaseError(f"{where}: no {row} row")
    if rows[row].get("unit") != unit:
        raise CaseError(f"{where}: the {row} row gives unit = {rows[row].get('unit')!r}, not {unit!r}")
    return number(rows[row], key, f"{where} {row} row", positive=True)


def _device(entry, name, w_um, l_um, where):
    """Constants of one cell device, characterised at its own drawn size and current; a record made
    for another size is an error."""
    fitted = entry.get("cell_devices", {}).get(name)
    if not isinstance(fitted, dict):
        raise CaseError(f"{where}: the record has no constants of the cell device {name}")
    if not (math.isclose(fitted.get("w_um", -1), w_um, rel_tol=1e-9)
            and math.isclose(fitted.get("l_um", -1), l_um, rel_tol=1e-9)):
        raise CaseError(f"{where}: the record's {name} is {fitted.get('w_um')} x {fitted.get('l_um')} um, "
                        f"the sizing's {w_um} x {l_um} um; run `temper characterise` again")
    where = f"{where} {name}"
    return Device(
        w_um=w_um,
        l_um=l_um,
        kprime_ua_per_v2=number(fitted, "kprime_ua_per_v2", where, positive=True),
        vt_v=number(fitted, "vt_v", where, positive=True),
        kds_um_per_sqrt_v=number(fitted, "kds_um_per_sqrt_v", where, positive=True),
        phi_o_v=number(fitted, "phi_o_v", where),
        rds_by_vsb=_by_vsb(fitted.get("by_vsb", []), where),
    )


def _by_vsb(entries, where):
    """(|V_SB|, K_ds, phi_o) rows of a device's table, rising in V_SB."""
    if not isinstance(entries, list):
        raise CaseError(f"{where}: by_vsb is not a list")
    rows = [(number(entry, "vsb_v", where), number(entry, "kds_um_per_sqrt_v", where, positive=True),
             number(entry, "phi_o_v", where)) for entry in entries]
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise CaseError(f"{where}: by_vsb does not rise in vsb_v")
    return tuple(rows)


def _replica_sigma_v(constants, transistor):
    """Spread of a bias generator that is not designed yet, V: taken as one device of the size it
    biases, A_VT/sqrt(2 W L)."""
    return constants.a_vt_mv_um * 1e-3 / math.sqrt(2 * transistor.w_um * transistor.l_um)


def _unit(half, w_um):
    """The unit as one device of the full width, with the constants of its characterised half."""
    return replace(half, w_um=w_um)


def cases(sizing_path, record_path, limits_path, spec_path=SPEC, cell="simple"):
    """One case a corner of the specification, in its order, at the optimum biases."""
    design = sizing.load(sizing_path)
    data = record.load(record_path, design.kit)
    spec = _spec(spec_path)
    limits = _limits(limits_path)
    if 2 ** spec["bits"] - 1 != design.units:
        raise CaseError(f"{spec_path}: {spec['bits']} bits do not make {design.units} unary units")
    try:
        fit = data["mismatch"][PMOS]["fit"]
        constants = Mismatch(**{key: number(fit[key], "value", f"{record_path} {key}", positive=True)
                                for key in ("a_vt_mv_um", "a_beta_pct_um", "sigma_w_nm", "sigma_l_nm")})
        technology = data["technology"][PMOS]
    except (KeyError, TypeError) as error:
        raise CaseError(f"{record_path}: no {PMOS} constants ({error})") from error

    # The sigma_i row reads unit 8 against the mean of the other units
    ratio = math.sqrt(1 + 1 / (design.units - 1))
    found = []
    for corner in corners.load(limits_path):
        where = f"{record_path} {PMOS} {corner.name}"
        entry = technology.get(corner.name)
        if not isinstance(entry, dict):
            raise CaseError(f"{where}: corner is missing from the record")
        try:
            table = saturation.load(data.get("saturation"), corner.name)
        except ModelError as error:
            table = f"{record_path}: {error}"
        found.append(checked(Case(
            name=corner.name,
            cell=cell,
            bits=spec["bits"],
            inl_lsb=spec["inl_lsb"],
            yield_fraction=spec["yield"],
            sigma_target_rel=limits["sigma_max"] / ratio,
            iunit_na=design.iunit_na,
            vdd_v=corner.vdd,
            vout_min_v=limits["vout_min"],
            vout_max_v=limits["vout_max"],
            gamma_sqrt_v=number(entry, "gamma_sqrt_v", where, positive=True),
            two_phi_f_v=number(entry, "two_phi_f_v", where, positive=True),
            mismatch=constants,
            cs=_unit(_device(entry, "cs", design.half_w_um, design.l_um, where), design.w_um),
            cs_halves=design.halves,
            sw=_device(entry, "sw", design.sw.w_um, design.sw.l_um, where),
            cas=_device(entry, "cas", design.cas.w_um, design.cas.l_um, where) if cell == "cascoded" else None,
            vswon_v=None,
            vbc_v=None,
            sigma_vswon_v=_replica_sigma_v(constants, design.sw),
            sigma_vbc_v=_replica_sigma_v(constants, design.cas) if cell == "cascoded" else None,
            units=design.units,
            row_samples=limits["samples"],
            row_margin_v=limits["margin_v"],
            saturation=table,
        )))
    return found
