"""Look-up of the PSP saturation tables"""

import math
from dataclasses import dataclass

from .device import ModelError

CS_KEYS = ("w_um", "l_um", "vgs_v", "vdss_v", "vth_v", "gm_us", "gds_us")
SW_KEYS = ("vsb_v", "vgs_v", "vdss_v", "vth_v", "gm_us", "gmb_us")
POSITIVE = ("w_um", "l_um", "vgs_v", "vdss_v", "gm_us", "gds_us", "gmb_us")

# Relative slack on a grid edge, so that a size read back from the table itself lies inside
EDGE = 1e-9


@dataclass(frozen=True)
class Table:
    corner: str
    cs: tuple       # (L um, ((log W/L, row), ...) rising) rising in L
    sw: dict        # (W um, L um) -> ((V_SB V, row), ...) rising in V_SB


def _number(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ModelError(f"{where}: key {key!r} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}.{key} = {value!r} is not a finite number")
    if key in POSITIVE and value <= 0:
        raise ModelError(f"{where}.{key} = {value!r} is not positive")
    return float(value)


def _list(table, key, where):
    if not isinstance(table, dict) or not isinstance(table.get(key), list) or not table[key]:
        raise ModelError(f"{where}: key {key!r} is missing or not a list of entries")
    return table[key]


def _rising(values, key, where):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ModelError(f"{where}: {key} does not rise from entry to entry")


def _rows(entry, keys, where):
    return [{key: _number(point, key, f"{where}.points[{k}]") for key in keys}
            for k, point in enumerate(_list(entry, "points", where))]


def load(record_table, corner_name):
    """Table of one corner from the record's saturation entry, checked."""
    where = "saturation.corners"
    if not isinstance(record_table, dict) or not isinstance(record_table.get("corners"), dict):
        raise ModelError(f"{where}: key 'corners' is missing from the saturation table")
    corners = record_table["corners"]
    if corner_name not in corners:
        raise ModelError(f"{where}: corner {corner_name!r} is missing (the table holds {', '.join(corners)})")
    entry = corners[corner_name]
    where = f"{where}.{corner_name}"

    # Read the current sources by length
    cs = []
    for index, block in enumerate(_list(entry, "cs", where)):
        at = f"{where}.cs[{index}]"
        l_um = _number(block, "l_um", at)
        rows = _rows(block, CS_KEYS, at)
        for k, row in enumerate(rows):
            if not math.isclose(row["l_um"], l_um, rel_tol=EDGE):
                raise ModelError(f"{at}.points[{k}].l_um = {row['l_um']:g} is not the block's {l_um:g} um")
        ratios = [math.log(row["w_um"] / row["l_um"]) for row in rows]
        _rising(ratios, "W/L", at)
        cs.append((l_um, tuple(zip(ratios, rows))))
    _rising([l_um for l_um, _ in cs], "l_um", f"{where}.cs")

    # Read the switches by size
    sw = {}
    for index, block in enumerate(_list(entry, "sw", where)):
        at = f"{where}.sw[{index}]"
        size = (_number(block, "w_um", at), _number(block, "l_um", at))
        if size in sw:
            raise ModelError(f"{at}: size W {size[0]:g} um L {size[1]:g} um is listed twice")
        rows = _rows(block, SW_KEYS, at)
        _rising([row["vsb_v"] for row in rows], "vsb_v", at)
        sw[size] = tuple((row["vsb_v"], row) for row in rows)
    return Table(corner=corner_name, cs=tuple(cs), sw=sw)


def _between(grid, x, what, unit, where):
    """Index i and weight t of x between grid[i] and grid[i + 1]; outside the grid is a ModelError."""
    low, high = grid[0], grid[-1]
    slack = EDGE * max(abs(low), abs(high), 1.0)
    if not low - slack <= x <= high + slack:
        raise ModelError(f"{where}: {what} {x:.6g}{unit} lies outside the table's {low:.6g} to {high:.6g}{unit}")
    for i in range(len(grid) - 1):
        if x <= grid[i + 1] or i == len(grid) - 2:
            weight = min(max((x - grid[i]) / (grid[i + 1] - grid[i]), 0.0), 1.0)

            # Take a point on the upper grid value as that value itself, so that grid points read back exactly
            return (i + 1, 0.0) if weight == 1.0 else (i, weight)
    return 0, 0.0


def _blend(low, high, weight, keys):
    return {key: low[key] + weight * (high[key] - low[key]) for key in keys}


def _along(points, x, keys, what, unit, where):
    grid = [point[0] for point in points]
    i, weight = _between(grid, x, what, unit, where)
    high = points[min(i + 1, len(points) - 1)][1]
    return _blend(points[i][1], high, weight, keys)


def _checked_size(w_um, l_um, where):
    for name, value in (("W", w_um), ("L", l_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{where}: {name} = {value!r} um is not a positive number")


def cs_point(table, w_um, l_um):
    """PSP values of a current source of W and L (um) at the table's current and |VDS|: linear in log(W/L) along
    each length, then linear in L between the two nearest lengths."""
    where = f"CS table at {table.corner}"
    _checked_size(w_um, l_um, where)
    keys = ("vgs_v", "vdss_v", "vth_v", "gm_us", "gds_us")
    lengths = [l_grid for l_grid, _ in table.cs]
    i, weight = _between(lengths, l_um, "L", " um", where)
    ratio = math.log(w_um / l_um)

    # Interpolate along each of the two lengths, or along the one length that the size lies on
    found = []
    for l_grid, points in table.cs[i:i + 2] if weight > 0 else table.cs[i:i + 1]:
        ratios = [point[0] for point in points]
        at = f"{where}, L {l_grid:g} um"
        if not ratios[0] - EDGE <= ratio <= ratios[-1] + EDGE:
            raise ModelError(f"{at}: W/L {w_um / l_um:.6g} lies outside the table's {math.exp(ratios[0]):.6g} to "
                             f"{math.exp(ratios[-1]):.6g}")
        found.append(_along(points, ratio, keys, "log W/L", "", at))
    value = _blend(found[0], found[-1], weight, keys)
    return {"vgs_v": value["vgs_v"], "vdss_v": value["vdss_v"], "vth_v": value["vth_v"],
            "gm_s": value["gm_us"] * 1e-6, "gds_s": value["gds_us"] * 1e-6}


def sw_sizes(table):
    """(W um, L um) of every switch of the table, in its order."""
    return list(table.sw)


def sw_point(table, w_um, l_um, vsb_v):
    """PSP values of a switch of one of the table's sizes at a source-to-bulk voltage (V), linear in V_SB."""
    where = f"switch table at {table.corner}"
    _checked_size(w_um, l_um, where)
    size = next((size for size in table.sw
                 if math.isclose(size[0], w_um, rel_tol=EDGE) and math.isclose(size[1], l_um, rel_tol=EDGE)), None)
    if size is None:
        sizes = ", ".join(f"{w:g}x{l:g}" for w, l in table.sw)
        raise ModelError(f"{where}: W {w_um:g} um L {l_um:g} um is not one of its sizes (W x L um: {sizes})")
    if isinstance(vsb_v, bool) or not isinstance(vsb_v, (int, float)) or not math.isfinite(vsb_v):
        raise ModelError(f"{where}: V_SB = {vsb_v!r} V is not a finite number")
    keys = ("vgs_v", "vdss_v", "vth_v", "gm_us", "gmb_us")
    value = _along(table.sw[size], vsb_v, keys, "V_SB", " V", f"{where}, W {w_um:g} um L {l_um:g} um")
    return {"vgs_v": value["vgs_v"], "vdss_v": value["vdss_v"], "vth_v": value["vth_v"],
            "gm_s": value["gm_us"] * 1e-6, "gmb_s": value["gmb_us"] * 1e-6}


def cs_ratio_range(table):
    """W/L of the CS that every length of the table covers."""
    lows = [math.exp(points[0][0]) for _, points in table.cs]
    highs = [math.exp(points[-1][0]) for _, points in table.cs]
    return max(lows), min(highs)


def cs_length_range(table):
    """Least and greatest CS length of the table, um."""
    return table.cs[0][0], table.cs[-1][0]
