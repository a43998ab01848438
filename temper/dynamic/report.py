"""Dynamic-model report"""

from .. import table, verdict
from . import cell, skew

POLES = "Load and poles, (28)"
OPTIMUM = "Optimum gamma_X and settling, (27) to (30)"
SKEWS = "Calibrated D/DB skews"
OTHER = "Other figures"
SECTIONS = (POLES, OPTIMUM, SKEWS, OTHER)

# Row of each figure: section, head with its unit, printed value per figure unit
HEADS = {
    "r_vg_ohm": (POLES, "R_vg of the integrator input (kOhm)", 1e-3),
    "c_o_pf": (POLES, "C_o of each output (pF)", 1),
    "c_x_ff": (POLES, "C_X of node X (fF)", 1),
    "gm_sw_us": (POLES, "g_m + g_mb of the on switch (uS)", 1),
    "po_rad_per_s": (POLES, "P_o (Mrad/s)", 1e-6),
    "px_rad_per_s": (POLES, "P_X (Mrad/s)", 1e-6),
    "p": (POLES, "P_X/P_o", 1),
    "gamma_boundary": (OPTIMUM, "gamma_X at the overshoot boundary, (30)", 1),
    "gamma_opt_unit": (OPTIMUM, "gamma_X optimum, one unit, (29)", 1),
    "t_zero_unit_ns": (OPTIMUM, "t_s at gamma_X = 0, one unit (ns)", 1),
    "t_opt_unit_ns": (OPTIMUM, "t_s at the one-unit optimum (ns)", 1),
    "gamma_opt_full": (OPTIMUM, "gamma_X optimum, full scale, (29)", 1),
    "t_zero_full_ns": (OPTIMUM, "t_s at gamma_X = 0, full scale (ns)", 1),
    "t_opt_full_ns": (OPTIMUM, "t_s at the full-scale optimum (ns)", 1),
    "gamma_common": (OPTIMUM, "common gamma_X of every event", 1),
    "t_common_worst_ns": (OPTIMUM, "worst t_s at the common gamma_X (ns)", 1),
    "t_zero_worst_ns": (OPTIMUM, "worst t_s at gamma_X = 0 (ns)", 1),
    "v_xi_common_mv": (OPTIMUM, "v'_xi of the common gamma_X per unit, (28) (mV)", 1),
    "gamma_at_zero_skew": (SKEWS, "gamma_X at zero skew", 1),
    "skew_least_ns": (SKEWS, "skew of the least |gamma_X| (ns)", 1),
    "gamma_least": (SKEWS, "the least gamma_X", 1),
    "skew_opt_unit_ns": (SKEWS, "skew of the one-unit optimum (ns)", 1),
    "skew_opt_full_ns": (SKEWS, "skew of the full-scale optimum (ns)", 1),
    "skew_common_ns": (SKEWS, "skew of the common gamma_X, recommended (ns)", 1),
}
# Settling times that the settle row judges: every event at the block's one setting
SETTLING = ("t_common_worst_ns", "t_zero_worst_ns")
NOT_CALIBRATED = "the calibration holds no such corner"
# ngspice settles far slower than predicted at the recommended skew, so the table prints that miss with it
KNOWN_MISS = ("Known miss of the recommended skew: at the tool's own skew ngspice settles the 0->15 event in "
              "38 ns (tt) and 46 ns (ss_hot) against 15 ns predicted (temper compare-dynamic at the procedure's "
              "sizing, committed with 0c0c915, doc/dynamic-model.md).")


def heading(name):
    """Section, head and scale of a figure's row; a figure the table does not know keeps its name."""
    return HEADS.get(name, (OTHER, name, 1))


def lines(items, calibrations=None):
    """Lines corner.name = value of every figure of each Cell, and with calibrations ({corner: rows})
    the calibrated skews of its corner."""
    found = []
    for item in items:
        figures = cell.figures(item)
        found += [f"{item.corner}.{name} = {float(value):.6g}" for name, value in figures.items()]
        if calibrations is not None:
            found += skew.lines(item.corner, figures, calibrations)
    return found


def columns(items, calibrations=None):
    """(figures, unavailable) of each corner: the model's figures, and with calibrations the skews,
    each without a value given with its reason."""
    found = {}
    for item in items:
        figures = dict(cell.figures(item))
        unavailable = {}
        if calibrations is not None and item.corner not in calibrations:
            unavailable = {name: NOT_CALIBRATED for name, (section, _, _) in HEADS.items() if section == SKEWS}
        elif calibrations is not None:
            for name, (value, reason) in skew.figures(figures, calibrations[item.corner]).items():
                if reason is None:
                    figures[name] = value
                else:
                    unavailable[name] = reason
        found[item.corner] = (figures, unavailable)
    return found


def checks(corners, settle_max_ns):
    """The settling times that the settle row judges, against its bound at every corner (ns)."""
    return [verdict.Check(f"{heading(name)[1].removesuffix(' (ns)')}, at most the settle row's maximum, "
                          f"{table.short(settle_max_ns)} ns", name, verdict.MAX,
                          {corner: settle_max_ns for corner in corners}, "ns")
            for name in SETTLING]


def table_lines(items, settle_max_ns, calibrations=None, source=None):
    """A table of the Cells with the corners as columns, the reasons of the figures without a value
    under it, the verdicts of the settling times, and with calibrations (read from source) the
    skews and the known miss of the recommended one."""
    by_corner = columns(items, calibrations)
    notes = []
    rows = table.figure_rows(by_corner, SECTIONS, heading, notes)
    found = table.render("simple cell, switching", list(by_corner), rows)
    found += table.note_lines(notes)
    if calibrations is not None:
        found += ["", f"The skews come from the calibration {source}, with the skew that doc/dynamic-model.md "
                      "defines.", KNOWN_MISS]
    found += ["", "Verdicts"]
    values = {corner: figures for corner, (figures, _) in by_corner.items()}
    found += [table.INDENT + line for line in verdict.lines(checks(by_corner, settle_max_ns), values)]
    return found
