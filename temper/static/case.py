"""Inputs of the static model"""

import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from ..kit import KitError, check_kit
from ..numbers import finite

CELLS = ("simple", "cascoded")

# Keys of a case file, at the top and in each table
KEYS = ("kit", "cell", "bits", "inl_lsb", "yield", "sigma_target_rel", "iunit_na", "vdd_v", "vout_min_v",
        "vout_max_v", "body", "mismatch", "cs", "sw", "cas", "bias", "row")
BODY_KEYS = ("gamma_sqrt_v", "two_phi_f_v")
MISMATCH_KEYS = ("a_vt_mv_um", "a_beta_pct_um", "sigma_w_nm", "sigma_l_nm")
DEVICE_KEYS = ("w_um", "l_um", "kprime_ua_per_v2", "vt_v", "kds_um_per_sqrt_v", "phi_o_v")
BIAS_KEYS = ("vswon_v", "vbc_v", "sigma_vswon_mv", "sigma_vbc_mv")
ROW_KEYS = ("units", "samples", "margin_mv")


class CaseError(Exception):
    """A case is missing an input or holds one that cannot be used."""


@dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float
    kprime_ua_per_v2: float     # K' at the device's own length
    vt_v: float                 # |V_T| at zero source-to-bulk voltage
    kds_um_per_sqrt_v: float    # K_ds of (7) at the device's own length
    phi_o_v: float              # phi_o of (7) at the device's own length, bulk on the source
    rds_by_vsb: tuple = ()      # (|V_SB| V, K_ds, phi_o) of (7) at rising source-to-bulk voltages, if known


@dataclass(frozen=True)
class Mismatch:
    a_vt_mv_um: float           # pair constant
    a_beta_pct_um: float        # pair constant
    sigma_w_nm: float           # per device
    sigma_l_nm: float           # per device


@dataclass(frozen=True)
class Case:
    name: str
    cell: str                   # simple (CS+SW) or cascoded (CS+CAS+SW)
    bits: int
    inl_lsb: float
    yield_fraction: float       # INL yield
    sigma_target_rel: float     # wanted sigma_I/I of a unit, for the inverse of (1)
    iunit_na: float
    vdd_v: float
    vout_min_v: float
    vout_max_v: float
    gamma_sqrt_v: float
    two_phi_f_v: float
    mismatch: Mismatch
    cs: Device
    cs_halves: int
    sw: Device
    cas: Device | None
    vswon_v: float | None       # SW gate node voltage when on; None takes the optimum of (10) or (11)
    vbc_v: float | None         # CAS gate node voltage; None takes the optimum of (11)
    sigma_vswon_v: float        # spread of the VSWON generator, an extension of (17), (18)
    sigma_vbc_v: float | None   # spread of the CAS bias generator, cascoded cell only
    units: int                  # cells of the DAC that the sat row judges
    row_samples: int            # Monte Carlo samples the sat row judges at one corner
    row_margin_v: float         # least margin past the saturation edge that the sat row asks
    saturation: object = None   # PSP table of the corner, or why the record has none; None in a case file

    @property
    def iunit_a(self):
        return self.iunit_na * 1e-9


def number(table, key, where, low=None, high=None, positive=False, whole=False, nonnegative=False):
    """A finite number of a table, with its range checked; anything else is a CaseError. The bounds
    low and high are exclusive."""
    if not isinstance(table, dict) or key not in table:
        raise CaseError(f"{where}: key {key!r} is missing")
    value = table[key]
    finite(value, f"{where}: {key}", CaseError)
    if whole and value != int(value):
        raise CaseError(f"{where}: {key} = {value!r} is not a whole number")
    if positive and value <= 0:
        raise CaseError(f"{where}: {key} = {value!r} must be positive")
    if nonnegative and value < 0:
        raise CaseError(f"{where}: {key} = {value!r} must not be negative")
    if low is not None and value <= low:
        raise CaseError(f"{where}: {key} = {value!r} must be above {low}")
    if high is not None and value >= high:
        raise CaseError(f"{where}: {key} = {value!r} must be below {high}")
    return int(value) if whole else float(value)


def known(table, keys, where):
    unknown = sorted(set(table) - set(keys)) if isinstance(table, dict) else []
    if unknown:
        raise CaseError(f"{where}: unknown key {unknown[0]!r} (the keys are {', '.join(keys)})")


def device(table, where, keys=DEVICE_KEYS):
    if not isinstance(table, dict):
        raise CaseError(f"{where}: not a table")
    known(table, keys, where)
    return Device(
        w_um=number(table, "w_um", where, positive=True),
        l_um=number(table, "l_um", where, positive=True),
        kprime_ua_per_v2=number(table, "kprime_ua_per_v2", where, positive=True),
        vt_v=number(table, "vt_v", where, positive=True),
        kds_um_per_sqrt_v=number(table, "kds_um_per_sqrt_v", where, positive=True),
        phi_o_v=number(table, "phi_o_v", where),
    )


def mismatch(table, where):
    """Mismatch constants from a table with the keys of the dataclass. A spread of W or L of zero
    leaves (1) alone."""
    known(table, MISMATCH_KEYS, where)
    return Mismatch(a_vt_mv_um=number(table, "a_vt_mv_um", where, positive=True),
                    a_beta_pct_um=number(table, "a_beta_pct_um", where, positive=True),
                    sigma_w_nm=number(table, "sigma_w_nm", where, nonnegative=True),
                    sigma_l_nm=number(table, "sigma_l_nm", where, nonnegative=True))


def checked(case):
    """The case itself once its inputs agree with each other."""
    if case.cell not in CELLS:
        raise CaseError(f"{case.name}: cell {case.cell!r} is not one of {', '.join(CELLS)}")
    if case.cell == "cascoded" and case.cas is None:
        raise CaseError(f"{case.name}: a cascoded cell needs a [cas] device")
    if not case.vout_min_v < case.vout_max_v < case.vdd_v:
        raise CaseError(f"{case.name}: the output range {case.vout_min_v} to {case.vout_max_v} V must rise "
                        f"and stay below VDD {case.vdd_v} V")
    if case.bits > 16:
        raise CaseError(f"{case.name}: bits = {case.bits} is past what the model is written for")
    return case


def read_toml(path):
    """Table of a TOML file; a missing or garbled file is a CaseError."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise CaseError(f"{path}: file is missing") from error
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CaseError(f"{path}: not valid TOML ({error})") from error


def load(path):
    """A case file: TOML giving every input of the model explicitly."""
    path = Path(path)
    where = str(path)
    table = read_toml(path)
    known(table, KEYS, where)
    for name, keys in (("body", BODY_KEYS), ("cas", DEVICE_KEYS), ("bias", BIAS_KEYS), ("row", ROW_KEYS)):
        known(table.get(name), keys, f"{where} [{name}]")
    try:
        check_kit(table.get("kit"))
    except KitError as error:
        raise CaseError(f"{where}: {error}") from error
    cell = table.get("cell")
    if cell not in CELLS:
        raise CaseError(f"{where}: cell = {cell!r} is not one of {', '.join(CELLS)}")
    bias = table.get("bias")
    if not isinstance(bias, dict):
        raise CaseError(f"{where}: table [bias] is missing")
    cascoded = cell == "cascoded"
    return checked(Case(
        name=path.stem,
        cell=cell,
        bits=number(table, "bits", where, whole=True, positive=True),
        inl_lsb=number(table, "inl_lsb", where, positive=True),
        yield_fraction=number(table, "yield", where, low=0, high=1),
        sigma_target_rel=number(table, "sigma_target_rel", where, positive=True),
        iunit_na=number(table, "iunit_na", where, positive=True),
        vdd_v=number(table, "vdd_v", where, positive=True),
        vout_min_v=number(table, "vout_min_v", where, positive=True),
        vout_max_v=number(table, "vout_max_v", where, positive=True),
        gamma_sqrt_v=number(table.get("body"), "gamma_sqrt_v", f"{where} [body]", nonnegative=True),
        two_phi_f_v=number(table.get("body"), "two_phi_f_v", f"{where} [body]", positive=True),
        mismatch=mismatch(table.get("mismatch"), f"{where} [mismatch]"),
        cs=device(table.get("cs"), f"{where} [cs]", DEVICE_KEYS + ("halves",)),
        cs_halves=number(table.get("cs"), "halves", f"{where} [cs]", whole=True, positive=True),
        sw=device(table.get("sw"), f"{where} [sw]"),
        cas=device(table.get("cas"), f"{where} [cas]") if cascoded else None,
        vswon_v=number(bias, "vswon_v", f"{where} [bias]", positive=True),
        vbc_v=number(bias, "vbc_v", f"{where} [bias]", positive=True) if cascoded else None,
        sigma_vswon_v=number(bias, "sigma_vswon_mv", f"{where} [bias]", nonnegative=True) * 1e-3,
        sigma_vbc_v=number(bias, "sigma_vbc_mv", f"{where} [bias]", nonnegative=True) * 1e-3 if cascoded else None,
        units=number(table.get("row"), "units", f"{where} [row]", whole=True, positive=True),
        row_samples=number(table.get("row"), "samples", f"{where} [row]", whole=True, positive=True),
        row_margin_v=number(table.get("row"), "margin_mv", f"{where} [row]", positive=True) * 1e-3,
    ))


def at_output(case, vout_max_v):
    """The case with its highest output moved, where (10) and (11) and the margins are taken."""
    return checked(replace(case, vout_max_v=vout_max_v))
