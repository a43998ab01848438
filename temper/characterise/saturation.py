"""PSP saturation tables of the hv pmos"""

import math
import tomllib
from pathlib import Path

from .. import kit, numbers, spice, template
from .technology import PMOS, TechnologyError, _tag

SPEC = Path("spec/fbdac4.toml")

# Current source: one device a length and aspect ratio at |VDS| CS_VDS_V, source and bulk on VDD
CS_VDS_V = 0.5
CS_LENGTHS_UM = (10.0, 15.0, 20.0, 30.0, 40.0)
CS_RATIO_RANGE = (0.03, 3.0)
CS_RATIO_POINTS = 21
CS_QUANTITIES = ("ids", "vds", "vsb", "vgs", "vdss", "vth", "gm", "gds")

# Switch: every size with its source swept down from VDD, the bulk left on VDD and the drain held below the source
SW_WIDTHS_UM = (0.5, 1.0, 2.0, 4.0)
SW_LENGTHS_UM = (0.5, 1.0, 2.0, 4.0)
SW_VSB_STEP_V = 0.1
SW_VSB_POINTS = 17
SW_DRAIN_BELOW_SOURCE_V = 0.8
SW_QUANTITIES = ("ids", "vds", "vsb", "vgs", "vdss", "vth", "gm", "gmb")

# Gate servo of every device, started from the square-law |VGS| of its size
LOOP_GAIN = 1e5
RELTOL = 1e-6

# Checks of every point
CURRENT_TOLERANCE = 1e-3
BIAS_TOLERANCE_V = 1e-3


class SaturationError(TechnologyError):
    """A saturation table cannot be planned, or a point of its run is off its bias or not a number."""


def unit_current_na(path=SPEC):
    """Unit current of the specification, nA."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError as error:
        raise SaturationError(f"{path}: file is missing") from error
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SaturationError(f"{path}: not valid TOML ({error})") from error
    if "iunit_na" not in table:
        raise SaturationError(f"{path}: key 'iunit_na' is missing")
    current_na = numbers.finite(table["iunit_na"], f"{path}: iunit_na", SaturationError)
    if current_na <= 0:
        raise SaturationError(f"{path}: iunit_na = {current_na:g} must be positive")
    return current_na


# Grids

def cs_ratios(low=CS_RATIO_RANGE[0], high=CS_RATIO_RANGE[1], points=CS_RATIO_POINTS):
    """Aspect ratios W/L on a log grid from low to high."""
    step = math.log(high / low) / (points - 1)
    return tuple(round(low * math.exp(step * k), 6) for k in range(points))


def vsb_grid():
    return tuple(round(SW_VSB_STEP_V * k, 9) for k in range(SW_VSB_POINTS))


def cs_probes(lengths_um=CS_LENGTHS_UM, ratios=None, kit_name=kit.KIT):
    """One current source a length and ratio, W = ratio x L rounded to 0.1 nm; a width below the kit's least
    active width is an error."""
    rules = kit.drc_rules(kit_name)
    if "Act_a" not in rules:
        raise SaturationError(f"the kit {kit_name} states no least active width (Act_a)")
    least_um = rules["Act_a"]
    ratios = ratios or cs_ratios()
    probes = []
    for l_um in lengths_um:
        for k, ratio in enumerate(ratios):
            w_um = round(ratio * l_um, 4)
            if w_um < least_um:
                raise SaturationError(f"CS W {w_um:g} um at L {l_um:g} um is below the kit's least width {least_um:g} um")
            probes.append({"name": f"l{_tag(l_um)}_r{k}", "w_um": w_um, "l_um": l_um})
    return probes


def sw_probes(sizes=None):
    sizes = sizes or [(w_um, l_um) for w_um in SW_WIDTHS_UM for l_um in SW_LENGTHS_UM]
    return [{"name": f"w{_tag(w_um)}_l{_tag(l_um)}", "w_um": w_um, "l_um": l_um} for w_um, l_um in sizes]


# Decks

def job_name(corner_name):
    return f"saturation_{corner_name}"


def gate_guess_v(probe, current_na, kprime_ua_per_v2, vt_v):
    """|VGS| (V) of (2) at the current: V_T + sqrt(2 I L / (K' W))."""
    return vt_v + math.sqrt(2 * current_na * 1e-9 * probe["l_um"] / (kprime_ua_per_v2 * 1e-6 * probe["w_um"]))


def deck(corner, current_na, cs, sw, kprime_ua_per_v2, vt_v):
    """Job of one corner: the current sources cs at their operating point and the switches sw over the source
    sweep (lists from cs_probes and sw_probes). K' (uA/V^2) and V_T (V) place each servo's first gate."""
    if not cs or not sw:
        raise SaturationError(f"{corner.name}: a saturation deck needs current sources and switches")
    volts = numbers.deck

    def guess_v(probe):
        return gate_guess_v(probe, current_na, kprime_ua_per_v2, vt_v)

    # Start each gate at its square-law bias, the switches' offsets riding on the source
    cs = [{**probe, "gate_v": volts(corner.vdd - guess_v(probe))} for probe in cs]
    sw = [{**probe, "gate_v": volts(corner.vdd - guess_v(probe)), "offset_v": volts(-guess_v(probe))} for probe in sw]
    nodes = {
        "vdd": volts(corner.vdd),
        "cs_target": volts(corner.vdd - CS_VDS_V),
        "sw_drain": volts(-SW_DRAIN_BELOW_SOURCE_V),
        "sw_drain_start": volts(corner.vdd - SW_DRAIN_BELOW_SOURCE_V),
        "source_stop": volts(corner.vdd - vsb_grid()[-1]),
        "source_step": volts(-SW_VSB_STEP_V),
    }
    text = template.render("saturation_table.sp.j2", device=PMOS, corner=corner.name,
                           models=spice.models(corner.process, False), temperature_c=corner.temp,
                           current_na=volts(current_na), cs_vds_v=CS_VDS_V, drain_below_v=SW_DRAIN_BELOW_SOURCE_V,
                           points=SW_VSB_POINTS, loop_gain=volts(LOOP_GAIN), reltol=RELTOL, nodes=nodes,
                           cs=cs, sw=sw, cs_quantities=CS_QUANTITIES, sw_quantities=SW_QUANTITIES)
    expected = [f"cs_{probe['name']}_{quantity}" for probe in cs for quantity in CS_QUANTITIES]
    expected.append("sw_points")
    for k in range(SW_VSB_POINTS):
        expected.append(f"sw_vsb_{k}")
        expected += [f"sw_{probe['name']}_{quantity}_{k}" for probe in sw for quantity in SW_QUANTITIES]
    return spice.Job(job_name(corner.name), text, tuple(expected))


def run(corner_list, current_na, technology_pmos, folder, workers=None, progress=None):
    """Figures of every corner's deck, by job name; technology_pmos holds each corner's K' and V_T."""
    cs, sw = cs_probes(), sw_probes()
    jobs = [deck(corner, current_na, cs, sw, *_square_law(technology_pmos, corner.name)) for corner in corner_list]
    return dict(zip([job.name for job in jobs], spice.run_all(jobs, Path(folder), workers, progress=progress)))


# Reduction

def _read(figures, name, where):
    if name not in figures:
        raise SaturationError(f"{where}: figure {name} is missing")
    return numbers.finite(figures[name], f"{where}: figure {name}", SaturationError)


def _point(figures, prefix, quantities, where, current_na, vds_v, vsb_v, suffix=""):
    """Quantities of one device at one bias, after checking its current, |VDS|, |V_SB| and vdss."""
    found = {quantity: _read(figures, f"{prefix}_{quantity}{suffix}", where) for quantity in quantities}
    current_a = current_na * 1e-9
    if abs(found["ids"] / current_a - 1) > CURRENT_TOLERANCE:
        raise SaturationError(f"{where}: drain current {found['ids']:g} A is off {current_a:g} A by more than "
                              f"{CURRENT_TOLERANCE:g}")
    if abs(abs(found["vds"]) - vds_v) > BIAS_TOLERANCE_V:
        raise SaturationError(f"{where}: |VDS| is {abs(found['vds']):g} V, not {vds_v:g} V")
    if abs(abs(found["vsb"]) - vsb_v) > BIAS_TOLERANCE_V:
        raise SaturationError(f"{where}: |V_SB| is {abs(found['vsb']):g} V, not {vsb_v:g} V")
    if found["vdss"] <= 0:
        raise SaturationError(f"{where}: vdss = {found['vdss']:g} V is not positive")
    return found


def reduce_cs(figures, corner_name, current_na, kprime_ua_per_v2, cs):
    """CS rows by length, rising in W/L, with the square-law V_OD at K' (uA/V^2) beside PSP's values."""
    by_length = {}
    for probe in cs:
        w_um, l_um = probe["w_um"], probe["l_um"]
        where = f"{corner_name}: cs W {w_um:g} um L {l_um:g} um at |VDS| {CS_VDS_V:g} V"
        found = _point(figures, f"cs_{probe['name']}", CS_QUANTITIES, where, current_na, CS_VDS_V, 0.0)
        by_length.setdefault(l_um, []).append({
            "w_um": w_um,
            "l_um": l_um,
            "vgs_v": abs(found["vgs"]),
            "vdss_v": found["vdss"],
            "vth_v": abs(found["vth"]),
            "gm_us": found["gm"] * 1e6,
            "gds_us": found["gds"] * 1e6,
            "vod_square_v": math.sqrt(2 * current_na * 1e-9 * l_um / (kprime_ua_per_v2 * 1e-6 * w_um)),
        })
    return [{"l_um": l_um, "points": sorted(rows, key=lambda row: row["w_um"])}
            for l_um, rows in sorted(by_length.items())]


def reduce_sw(figures, corner_name, current_na, sw):
    """Switch rows by size, rising in V_SB."""
    where = f"{corner_name}: sw"
    points = _read(figures, "sw_points", where)
    if points != SW_VSB_POINTS:
        raise SaturationError(f"{where}: the source sweep ran {points:g} points, not {SW_VSB_POINTS}")
    grid = vsb_grid()
    for k, vsb_v in enumerate(grid):
        swept_v = _read(figures, f"sw_vsb_{k}", where)
        if abs(swept_v - vsb_v) > BIAS_TOLERANCE_V:
            raise SaturationError(f"{where}: source level {k} lies {swept_v:g} V below VDD, not {vsb_v:g} V")
    found = []
    for probe in sw:
        rows = []
        for k, vsb_v in enumerate(grid):
            where = (f"{corner_name}: sw W {probe['w_um']:g} um L {probe['l_um']:g} um at V_SB {vsb_v:g} V, "
                     f"|VDS| {SW_DRAIN_BELOW_SOURCE_V:g} V")
            point = _point(figures, f"sw_{probe['name']}", SW_QUANTITIES, where, current_na, SW_DRAIN_BELOW_SOURCE_V,
                           vsb_v, suffix=f"_{k}")
            rows.append({"vsb_v": vsb_v, "vgs_v": abs(point["vgs"]), "vdss_v": point["vdss"],
                         "vth_v": abs(point["vth"]), "gm_us": point["gm"] * 1e6, "gmb_us": point["gmb"] * 1e6})
        found.append({"w_um": probe["w_um"], "l_um": probe["l_um"], "points": rows})
    return found


def _square_law(technology_pmos, corner_name):
    """K' (uA/V^2) and V_T (V) of the technology entry of a corner."""
    found = []
    for key in ("kprime_ua_per_v2", "vt_v"):
        where = f"{key} of {PMOS} at {corner_name}"
        try:
            value = technology_pmos[corner_name][key]
        except (KeyError, TypeError) as error:
            raise SaturationError(f"no {where} in the technology constants") from error
        value = numbers.finite(value, where, SaturationError)
        if value <= 0:
            raise SaturationError(f"{where} is {value:g}, not positive")
        found.append(value)
    return tuple(found)


def reduce(corner_list, figures, technology_pmos, current_na, cs=None, sw=None):
    """Tables of every corner, keyed by corner name; technology_pmos holds each corner's K'."""
    cs, sw = cs or cs_probes(), sw or sw_probes()
    found = {}
    for corner in corner_list:
        name = job_name(corner.name)
        if name not in figures:
            raise SaturationError(f"{corner.name}: no figures of {name}")
        found[corner.name] = {
            "vdd_v": corner.vdd,
            "temp_c": corner.temp,
            "cs": reduce_cs(figures[name], corner.name, current_na, _square_law(technology_pmos, corner.name)[0],
                            cs),
            "sw": reduce_sw(figures[name], corner.name, current_na, sw),
        }
    return found


def conditions(current_na):
    return {
        "device": PMOS,
        "current_na": current_na,
        "current": f"iunit_na of {SPEC}",
        "gate": f"servoed (gain {LOOP_GAIN:g}) so that each device carries the current at its own |VDS|",
        "reltol": RELTOL,
        "current_tolerance": CURRENT_TOLERANCE,
        "signs": "PSP's |vgs|, vdss and |vth| of the pmos, gm, gds and gmb at the point",
        "cs": {"source": "VDD", "bulk": "VDD", "vds_v": CS_VDS_V, "lengths_um": list(CS_LENGTHS_UM),
               "ratios": list(cs_ratios()), "width": "W = W/L x L, rounded to 0.1 nm",
               "vod_square": "sqrt(2 I L / (K' W)) with the corner's K' of the technology entry"},
        "sw": {"bulk": "VDD", "source": "VDD - V_SB", "drain_below_source_v": SW_DRAIN_BELOW_SOURCE_V,
               "widths_um": list(SW_WIDTHS_UM), "lengths_um": list(SW_LENGTHS_UM), "vsb_v": list(vsb_grid())},
    }


def characterise(corner_list, technology_pmos, folder, workers=None, spec_path=SPEC, progress=None):
    """Record entry of the tables: their conditions and every corner's tables."""
    current_na = unit_current_na(spec_path)
    figures = run(corner_list, current_na, technology_pmos, folder, workers, progress)
    return {"conditions": conditions(current_na),
            "corners": reduce(corner_list, figures, technology_pmos, current_na)}
