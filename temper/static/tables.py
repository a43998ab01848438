"""Tables of the static model"""

import re

from .. import table, verdict
from . import inl

BIAS = "Bias point and sizes"
ACCURACY = "Accuracy, (1) to (3)"
TARGET = "Size for the wanted sigma, inverse of (1) and (2)"
SATURATION = "Saturation, (12) to (25), at the highest output"
RULES = "CS area by each saturation rule, (15) and (21)"
ROUT = "Output resistance, (4) to (9)"
OTHER = "Other figures"
SECTIONS = (BIAS, ACCURACY, TARGET, SATURATION, RULES, ROUT, OTHER)

# Row of each figure: section, head with its unit, printed value per figure unit (None prints yes or no)
HEADS = {
    "vod_cs_v": (BIAS, "V_OD of the CS (V)", 1),
    "vod_cas_v": (BIAS, "V_OD of the CAS (V)", 1),
    "vod_sw_v": (BIAS, "V_OD of the SW (V)", 1),
    "gm_sw_us": (BIAS, "g_m of the SW (uS)", 1),
    "gm_cas_us": (BIAS, "g_m of the CAS (uS)", 1),
    "area_cs_um2": (BIAS, "CS area, drawn (um2)", 1),
    "vswon_opt_v": (BIAS, "VSWON optimum, (10) or (11) (V)", 1),
    "vswon_v": (BIAS, "VSWON used (V)", 1),
    "vbc_opt_v": (BIAS, "VBC optimum, (11) (V)", 1),
    "vbc_v": (BIAS, "VBC used (V)", 1),
    "sigma_unit_rel": (ACCURACY, "sigma_I/I of a unit, (1) with W and L terms (%)", 100),
    "sigma_unit_rel_eq1": (ACCURACY, "sigma_I/I by (1) alone (%)", 100),
    "sigma_bound_rel": (ACCURACY, "sigma_I/I bound of (3), mid-scale INL (%)", 100),
    "sigma_bound_endpoint_rel": (ACCURACY, "sigma_I/I bound of (3), end-point INL (%)", 100),
    "inl_mid_lsb": (ACCURACY, "mid-scale INL at the yield (LSB)", 1),
    "inl_endpoint_lsb": (ACCURACY, "end-point INL at the yield (LSB)", 1),
    "inl_met": (ACCURACY, "INL bound of (3) met", None),
    "sigma_target_rel": (TARGET, "sigma_I/I wanted, target or bound of (3) (%)", 100),
    "target_w_um": (TARGET, "CS W for it (um)", 1),
    "target_l_um": (TARGET, "CS L for it (um)", 1),
    "target_area_um2": (TARGET, "CS area for it (um2)", 1),
    "target_vod_v": (TARGET, "CS V_OD for it at the drawn area (V)", 1),
    "headroom_v": (SATURATION, "output headroom (V)", 1),
    "window_v": (SATURATION, "window of (13) (mV)", 1e3),
    "window_met": (SATURATION, "window of (13) open", None),
    "margin_cs_v": (SATURATION, "saturation margin of the CS (mV)", 1e3),
    "margin_cas_v": (SATURATION, "saturation margin of the CAS (mV)", 1e3),
    "margin_sw_v": (SATURATION, "saturation margin of the SW (mV)", 1e3),
    "margin_least_v": (SATURATION, "least saturation margin (mV)", 1e3),
    "vswon_low_v": (SATURATION, "VSWON at the SW edge (V)", 1),
    "vswon_high_v": (SATURATION, "VSWON at the CS edge (V)", 1),
    "vswon_mid_v": (SATURATION, "VSWON midpoint of (14) (V)", 1),
    "vswon_psp_low_v": (SATURATION, "VSWON where the SW keeps the row's margin, PSP (V)", 1),
    "vswon_psp_high_v": (SATURATION, "VSWON where the CS keeps the row's margin, PSP (V)", 1),
    "vswon_psp_equal_v": (SATURATION, "VSWON at equal margins of SW and CS, PSP (V)", 1),
    "vbc_low_v": (SATURATION, "VBC at the CAS edge (V)", 1),
    "vbc_high_v": (SATURATION, "VBC at the CS edge (V)", 1),
    "sigma_sw_upper_mv": (SATURATION, "sigma of the SW edge, (17) (mV)", 1),
    "sigma_sw_lower_mv": (SATURATION, "sigma of the SW lower edge, (18) or (24) (mV)", 1),
    "sigma_cas_lower_mv": (SATURATION, "sigma of the CAS lower edge, (24) (mV)", 1),
    "half_window_cas_mv": (SATURATION, "half window of the CAS (mV)", 1),
    "half_window_mv": (SATURATION, "half window, the narrower (mV)", 1),
    "s_available": (SATURATION, "S available in the half window", 1),
    "yield_sw": (SATURATION, "yield of the narrower window, (22) (%)", 100),
    "yield_cell": (SATURATION, "yield of the cell, (22) (%)", 100),
    "s_row": (SATURATION, "S that the sat row needs", 1),
    "row_margin_at_gate_mv": (SATURATION, "sat row margin counted at the gate (mV)", 1),
    "half_window_needed_mv": (SATURATION, "half window needed, S sigma + that margin (mV)", 1),
    "window_spare_mv": (SATURATION, "half window to spare (mV)", 1),
}
SAFETY = re.compile(r"safe_(\d+)mv_(vod_cs_v|area_um2)")
RULE21 = re.compile(r"rule21_(vod_cs_v|area_um2)")
RESISTANCE = re.compile(r"rout_(\d+)v(\d+)_mohm")
RULE_HEADS = {"vod_cs_v": ("V_OD of the CS", "V", 1), "area_um2": ("CS area", "um2", 1)}


def heading(name):
    """Section, head and scale of a figure's row; a figure the tables do not know keeps its name."""
    if name in HEADS:
        return HEADS[name]
    found = SAFETY.fullmatch(name)
    if found:
        what, unit, scale = RULE_HEADS[found[2]]
        return RULES, f"{what}, (15) at {found[1]} mV ({unit})", scale
    found = RULE21.fullmatch(name)
    if found:
        what, unit, scale = RULE_HEADS[found[1]]
        return RULES, f"{what}, (21) with the sat row's S ({unit})", scale
    found = RESISTANCE.fullmatch(name)
    if found:
        return ROUT, f"R_out at {found[1]}.{found[2]} V (GOhm)", 1e-3
    return OTHER, name, 1


def _bound(bounds, scale, unit):
    """A bound in words where every corner has the same one."""
    values = set(bounds.values())
    if len(values) != 1:
        return "per corner"
    return f"{table.short(values.pop() * scale)} {unit}".rstrip()


def checks(cases, by_corner, rout_min_mohm):
    """The figures of one cell that a limit or target judges, and their bounds at each corner.

    cases maps a corner to its Case, by_corner to (figures, unavailable). yield_cell is printed and
    judged by no check.
    """
    def each(function):
        return {corner: function(item) for corner, item in cases.items()}

    target = each(lambda item: item.sigma_target_rel)
    bound = each(lambda item: inl.sigma_bound(item.inl_lsb, item.yield_fraction, item.bits))     # (3)
    inl_lsb = each(lambda item: item.inl_lsb)
    row_margin = each(lambda item: item.row_margin_v)
    zero = each(lambda item: 0.0)
    found = [
        verdict.Check(f"sigma_I/I of a unit, at most the sigma target, {_bound(target, 100, '%')}",
                      "sigma_unit_rel", verdict.MAX, target, share_of="the target"),
        verdict.Check(f"sigma_I/I of a unit, at most the INL bound of (3), {_bound(bound, 100, '%')}",
                      "sigma_unit_rel", verdict.MAX, bound, share_of="the bound"),
        verdict.Check(f"mid-scale INL at the yield, at most the INL bound, {_bound(inl_lsb, 1, 'LSB')}",
                      "inl_mid_lsb", verdict.MAX, inl_lsb, "LSB"),
        verdict.Check("window of (13), at least 0 mV", "window_v", verdict.MIN, zero, "mV", 1e3),
        verdict.Check("half window to spare, at least 0 mV", "window_spare_mv", verdict.MIN, zero, "mV"),
        verdict.Check(f"least saturation margin, at least the sat row's margin, {_bound(row_margin, 1e3, 'mV')}",
                      "margin_least_v", verdict.MIN, row_margin, "mV", 1e3),
    ]

    # Judge every R_out against the rout row
    for name in table.names(by_corner, SECTIONS, heading):
        if RESISTANCE.fullmatch(name):
            label = (f"{heading(name)[1].removesuffix(' (GOhm)')}, at least the rout row's minimum, "
                     f"{table.short(rout_min_mohm)} MOhm")
            found.append(verdict.Check(label, name, verdict.MIN, each(lambda item: rout_min_mohm), "GOhm", 1e-3))
    return found


def lines(cases, results, rout_min_mohm):
    """A table of each cell with the cases as columns, the reasons of the figures without a value
    under it, and the verdict of every figure that a limit or target judges.

    cases is {cell: [Case]} and results {cell: {case name: (figures, unavailable)}}; rout_min_mohm is
    the least R_out of the rout row, MOhm.
    """
    found = []
    for cell, by_corner in results.items():
        notes = []
        rows = table.figure_rows(by_corner, SECTIONS, heading, notes)
        by_name = {item.name: item for item in cases[cell]}
        judged = checks({corner: by_name[corner] for corner in by_corner}, by_corner, rout_min_mohm)
        values = {corner: figures for corner, (figures, _) in by_corner.items()}

        # Print the table, its notes and its verdicts, a blank line between the cells
        found += [""] if found else []
        found += table.render(f"{cell} cell", list(by_corner), rows) + table.note_lines(notes)
        found += ["", "Verdicts"] + [table.INDENT + line for line in verdict.lines(judged, values)]
    return found
