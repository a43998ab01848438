"""Dynamic-model inputs of the design"""

import math
from dataclasses import dataclass

from ..characterise import record
from ..static import bias, design as static_design
from ..static.case import CaseError, number, read_toml
from . import optimum, poles

PMOS = "sg13_hv_pmos"
# One unit settles to 1 % of itself, so an n-unit event has the bound 0.01/n of its step
UNIT_ERROR = 0.01


@dataclass(frozen=True)
class Cell:
    corner: str
    iunit_a: float
    r_vg_ohm: float
    c_vg_f: float
    c_dac_out_f: float
    c_x_f: float
    gm_sw_s: float          # g_m + g_mb of the on switch: X is its source and its bulk sits at VDD
    units: int              # unary cells of the DAC
    x_primed_v: float | None = None     # node X from VDD down at the optimum bias of (10); a case file has none

    @property
    def po_rad_per_s(self):
        return poles.output_pole_rad_per_s(self.r_vg_ohm, self.c_vg_f, self.c_dac_out_f)

    @property
    def px_rad_per_s(self):
        return poles.switch_pole_rad_per_s(self.gm_sw_s, self.c_x_f)

    @property
    def c_o_f(self):
        return poles.output_capacitance_f(self.c_vg_f, self.c_dac_out_f)


def load_model(spec_path):
    """R_vg (ohm) and C_vg (F) of the integrator input in the specification."""
    table = read_toml(spec_path).get("load")
    if not isinstance(table, dict):
        raise CaseError(f"{spec_path}: table [load] is missing")
    return load_table(table, f"{spec_path} [load]")


def load_table(table, where):
    """R_vg (ohm) and C_vg (F) of a [load] table: 1/(2 pi f_u C_int) and C_int + C_par."""
    unity_hz = number(table, "unity_gain_hz", where, positive=True)
    c_int_f = number(table, "c_int_pf", where, positive=True) * 1e-12
    c_par_f = number(table, "c_par_pf", where, positive=True) * 1e-12
    return 1 / (2 * math.pi * unity_hz * c_int_f), c_int_f + c_par_f


def _op(entry, where):
    table = entry.get("op") if isinstance(entry, dict) else None
    if not isinstance(table, dict):
        raise CaseError(f"{where}: no operating-point table")
    return {key: number(table, key, where, positive=True) for key in table if key.endswith(("_us", "_ff"))}


def _at_vsb(device, vsb_v, where):
    """Operating point of a device's table interpolated linearly at a source-to-bulk voltage."""
    rows = device.get("by_vsb", [])
    if len(rows) < 2:
        raise CaseError(f"{where}: no by_vsb table")
    for low, high in zip(rows, rows[1:]):
        if low["vsb_v"] <= vsb_v <= high["vsb_v"]:
            share = (vsb_v - low["vsb_v"]) / (high["vsb_v"] - low["vsb_v"])
            first, second = _op(low, where), _op(high, where)
            return {key: first[key] + share * (second[key] - first[key]) for key in first}
    raise CaseError(f"{where}: |V_SB| {vsb_v:.3f} V lies outside its table")


def cells(sizing_path, record_path, limits_path, spec_path):
    """One Cell a corner: the load, g_m and the capacitance of node X and of the outputs, from the
    record at each device's own size and bias."""
    cases = static_design.cases(sizing_path, record_path, limits_path, spec_path)
    data = record.load(record_path)
    r_vg, c_vg = load_model(spec_path)
    found = []
    for case in cases:
        where = f"{record_path} {PMOS} {case.name}"
        devices = data["technology"][PMOS][case.name].get("cell_devices", {})
        x_primed = bias.source_primed(case, case.sw, bias.optimum_simple(case))
        on = _at_vsb(devices.get("sw", {}), x_primed, f"{where} sw")
        off = devices.get("sw", {}).get("off")
        half = _op(devices.get("cs", {}), f"{where} cs")
        if not isinstance(off, dict):
            raise CaseError(f"{where}: no off switch")
        off_cgsol = number(off, "cgsol_ff", f"{where} sw off", positive=True)
        off_cjs = number(off, "cjs_ff", f"{where} sw off", positive=True)

        # Add up node X: both CS drains, the on switch's source side, the off switch's source side
        c_x_ff = (case.cs_halves * (half["cjd_ff"] + half["cgdol_ff"])
                  + on["cjs_ff"] + on["cgs_ff"] + on["cgsol_ff"] + off_cjs + off_cgsol)
        # Add up each output: the drains of 15 switches
        c_out_ff = case.units * (on["cjd_ff"] + on["cgdol_ff"])
        found.append(Cell(case.name, case.iunit_a, r_vg, c_vg, c_out_ff * 1e-15, c_x_ff * 1e-15,
                          (on["gm_us"] + on["gmb_us"]) * 1e-6, case.units, x_primed))
    return found


def bounds(units):
    """Error bounds of the events of the settle row, relative to each event's step: the single-unit
    steps up and down the codes and the two full-scale steps (32 events for 15 units)."""
    return [UNIT_ERROR] * (2 * units) + [UNIT_ERROR / units] * 2


def figures(cell):
    """Poles, the optimum gamma_X of one unit and of 15, and settling times, for one corner."""
    p = cell.px_rad_per_s / cell.po_rad_per_s
    found = {"r_vg_ohm": cell.r_vg_ohm, "c_o_pf": cell.c_o_f * 1e12, "c_x_ff": cell.c_x_f * 1e15,
             "gm_sw_us": cell.gm_sw_s * 1e6, "po_rad_per_s": cell.po_rad_per_s, "px_rad_per_s": cell.px_rad_per_s,
             "p": p, "gamma_boundary": optimum.overshoot_boundary(p)}
    for label, bound in (("unit", UNIT_ERROR), ("full", UNIT_ERROR / cell.units)):
        gamma = optimum.optimum_gamma(p, bound)
        found[f"gamma_opt_{label}"] = gamma
        found[f"t_zero_{label}_ns"] = optimum.worst_settling(p, 0.0, [bound]) / cell.po_rad_per_s * 1e9
        found[f"t_opt_{label}_ns"] = optimum.worst_settling(p, gamma, [bound]) / cell.po_rad_per_s * 1e9
    gamma, worst_s = optimum.best_common_gamma(p, bounds(cell.units), cell.po_rad_per_s)
    found["gamma_common"] = gamma
    found["t_common_worst_ns"] = worst_s * 1e9
    found["t_zero_worst_ns"] = optimum.worst_settling(p, 0.0, bounds(cell.units)) / cell.po_rad_per_s * 1e9
    # (28): the X excursion that gives the common gamma, per unit, V from VDD down
    v_oi = cell.iunit_a * cell.r_vg_ohm
    found["v_xi_common_mv"] = gamma * v_oi * cell.c_o_f / cell.c_x_f * 1e3
    return found
