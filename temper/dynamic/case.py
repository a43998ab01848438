"""Case files of the dynamic model"""

import re

from ..static.case import CaseError, known, number, read_toml
from .cell import Cell, load_table

KEYS = ("corner", "iunit_na", "units", "c_dac_out_ff", "c_x_ff", "gm_sw_us", "load")
LOAD_KEYS = ("unity_gain_hz", "c_int_pf", "c_par_pf")
# The corner names the printed lines (corner.name = value), so it takes no dot or space
CORNER_NAME = re.compile(r"[A-Za-z0-9_]+")


def load(path):
    """The Cell of a case file: TOML giving every input of the model explicitly."""
    where = str(path)
    table = read_toml(path)
    known(table, KEYS, where)

    # Check the corner name and the load table
    if "corner" not in table:
        raise CaseError(f"{where}: key 'corner' is missing")
    corner = table["corner"]
    if not isinstance(corner, str) or not CORNER_NAME.fullmatch(corner):
        raise CaseError(f"{where}: corner = {corner!r} must be a name of letters, digits and underscores")
    load_entry = table.get("load")
    if not isinstance(load_entry, dict):
        raise CaseError(f"{where}: table [load] is missing")
    known(load_entry, LOAD_KEYS, f"{where} [load]")
    r_vg_ohm, c_vg_f = load_table(load_entry, f"{where} [load]")

    return Cell(
        corner=corner,
        iunit_a=number(table, "iunit_na", where, positive=True) * 1e-9,
        r_vg_ohm=r_vg_ohm,
        c_vg_f=c_vg_f,
        c_dac_out_f=number(table, "c_dac_out_ff", where, positive=True) * 1e-15,
        c_x_f=number(table, "c_x_ff", where, positive=True) * 1e-15,
        gm_sw_s=number(table, "gm_sw_us", where, positive=True) * 1e-6,
        units=number(table, "units", where, whole=True, positive=True),
    )
