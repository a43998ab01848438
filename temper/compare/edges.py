"""Window edges of the procedure against ngspice"""

from dataclasses import replace
from itertools import zip_longest
from pathlib import Path

from .. import corners, kit, netlist, numbers, sizing, spice, template
from ..characterise.record import RecordError
from ..procedure import inputs as procedure_inputs, simple
from ..static import psp_window as window
from ..static import design, evaluate, saturation
from ..static.case import CaseError, checked
from ..static.device import ModelError
from .cell import CELL_FILES, single_crossing, sweep
from .common import FAILED, NOT_RUN, PASSED, PATHS, CompareError, error_line, point, verdict

# A procedure edge within 12 mV of the nominal sweep passes. The tables read the SW at 0.8 V from drain
# to source and the CS as one device of the unit's width, while at the switch edge the SW has 0.15 to
# 0.2 V and the cell draws the CS as two halves. For a switch 0.5 um long PSP then gives a |V_GS| 6 to
# 8 mV higher, which moves the switch edge as much, and for halves 0.8 um wide a vdss 5 to 6 mV lower,
# which reaches the gate about 1.5 times larger through the switch's body effect. Interpolation adds
# under 1 mV. A 50 mV error fails, and so do swapped edges, which an open window keeps more than twice
# the generator's 25 mV systematic error apart.
TOLERANCE_V = 0.012
EDGES = ("low", "high", "equal")
GATE_STEP_V = 0.001
# The sweep starts this far below the output, so that at 1.0 V it reaches the switch edge, whose
# |V_GS| there is about 1.4 V with body effect
GATE_BELOW_OUTPUT_V = 2.0
VERDICT = "edges"
WORK = Path("build/compare/edges")

# The switch table and the procedure's search of V'_X stop at 1.6 V below VDD. At the lowest output
# the switch edge lies near V'_X 1.8 to 2.4 V, so window.edges gives no figure there. Such a point
# stays in as a miss while the procedure has no value; once it has one, it is judged as any other.
LOWEST_OUTPUT_MISS = ("window.edges gives no figure at 1.0 V, whose switch edge lies past V'_X 1.6 V, the end "
                      "of the procedure's search and of the SW table")
MISSES = {f"edge_{corner}_1v00_{edge}": LOWEST_OUTPUT_MISS
          for corner in ("tt", "ss_hot", "fs_hot", "ff_cold", "sf_cold") for edge in EDGES}


def point_name(corner, vout_v, edge):
    return f"edge_{corner}_{evaluate._vout_name(vout_v)}_{edge}"


def unit_cell(path, design_sizing):
    """The unit cell's netlist, whose devices must be the sizing's; its absolute path."""
    path = Path(path)
    cell = spice.subcircuit_file(path, netlist.UNIT, netlist.UNIT_PORTS[netlist.UNIT])
    found = [line.split() for line in path.read_text().splitlines() if line.upper().startswith("X")]
    wanted = [line.split() for line in netlist.render_unit(design_sizing, "").splitlines() if line.startswith("X")]
    if found != wanted:
        differing = next((" ".join(have), " ".join(want)) for have, want in zip_longest(found, wanted, fillvalue=[])
                         if have != want)
        raise CompareError(f"{path} does not hold the sizing's devices ({differing[0] or 'nothing'!r} where the "
                           f"sizing gives {differing[1]!r}); run `make promote`")
    return cell


# Procedure figures

def procedure_edges(data, design_sizing, outputs_v):
    """The procedure's VSWON edges (V) by (corner, output, edge), or the reason it gives none; and VBP by corner.

    At the highest output they are simple.evaluate's at the sizing; at another output, window.edges' there.
    """
    sw_size = (design_sizing.sw.w_um, design_sizing.sw.l_um)
    result = simple.evaluate(data, sw_size, design_sizing.w_um, design_sizing.l_um, simple.coverage(data))
    found, vbp = {}, {}
    for corner in data.corners:
        entry = result["corners"][corner.name]
        vbp[corner.name] = entry["vbp_v"]
        cs = saturation.cs_point(corner.saturation, design_sizing.w_um, design_sizing.l_um)

        def switch(x_primed_v, table=corner.saturation):
            return saturation.sw_point(table, *sw_size, x_primed_v)

        for vout in outputs_v:
            if vout == data.vout_max_v:
                edge = entry
            else:
                try:
                    edge = window.edges(switch, cs, corner.vdd_v, vout, data.sat_margin_v)
                except ModelError as error:
                    edge = {f"vswon_{name}_v": f"window.edges at {vout:g} V: {error}" for name in EDGES}
            for name in EDGES:
                found[(corner.name, vout, name)] = edge[f"vswon_{name}_v"]
    return found, vbp


def square_law(paths, names, outputs_v):
    """(10) and (14) of the static model by (corner, output), each a value (V) or the reason it has none."""
    try:
        cases = {case.name: case for case in design.cases(paths["sizing"], paths["record"], paths["limits"],
                                                          paths["spec"], "simple")}
    except (CaseError, RecordError, ModelError) as error:
        return {(name, vout): {"eq10": str(error), "eq14": str(error)} for name in names for vout in outputs_v}
    found = {}
    for name in names:
        for vout in outputs_v:
            case = cases[name]
            if vout != case.vout_max_v:
                case = checked(replace(case, vout_min_v=min(case.vout_min_v, vout - 0.1), vout_max_v=vout))
            figures, unavailable = evaluate.figures(case)
            found[(name, vout)] = {key: figures.get(figure, unavailable.get(figure, "not evaluated"))
                                   for key, figure in (("eq10", "vswon_opt_v"), ("eq14", "vswon_mid_v"))}
    return found


# Sweeps

def job(corner, design_sizing, cell_file, vout_v, vbp_guess_v):
    """Nominal DC sweep of the SW gate of the unit cell, the master diode at its own size sunk by I_u."""
    deck = template.render(
        "static_bias.sp.j2", models=spice.models(corner.process, False), corner=corner.name,
        temperature_c=corner.temp, vdd_v=corner.vdd, iunit_na=design_sizing.iunit_na,
        halves=design_sizing.master_halves, device=design_sizing.device,
        half_w_um=numbers.deck(round(design_sizing.master_half_w_um, 4)),
        l_um=numbers.deck(round(design_sizing.master_l_um, 4)), vbp_guess_v=round(vbp_guess_v, 4),
        cell_file=cell_file, vout_v=vout_v, gate_start_v=round(vout_v - GATE_BELOW_OUTPUT_V, 4),
        gate_stop_v=round(corner.vdd - 0.5, 4), gate_step_v=GATE_STEP_V)
    return spice.Job(f"edges_{corner.name}_{evaluate._vout_name(vout_v)}", deck, ("points",))


def read_sweep(figures):
    """Gate voltages and the CS and SW margins of a sweep, V, checked to be numbers on a rising gate."""
    gate, cs, sw = sweep(figures)
    for name, values in (("gate", gate), ("margin_cs", cs), ("margin_sw", sw)):
        for k, value in enumerate(values):
            numbers.finite(value, f"the sweep's {name}_{k}", CompareError)
    if any(later <= earlier for earlier, later in zip(gate, gate[1:])):
        raise CompareError("the sweep's gate voltage does not rise from point to point")
    return gate, cs, sw


def measured_edges(figures, margin_v):
    """VSWON (V) where the SW keeps margin_v (low), where the CS does (high), and where both keep the same."""
    gate, cs, sw = read_sweep(figures)
    return {"low": single_crossing(gate, [value - margin_v for value in sw], "the SW margin less the row's"),
            "high": single_crossing(gate, [value - margin_v for value in cs], "the CS margin less the row's"),
            "equal": single_crossing(gate, [a - b for a, b in zip(cs, sw)], "the margins' difference")}


def margin_at(figures, gate_v, device):
    """Margin (V) of the CS or the SW at a gate voltage, by linear interpolation; None outside the sweep."""
    gate, cs, sw = read_sweep(figures)
    values = cs if device == "cs" else sw
    for k in range(len(gate) - 1):
        if gate[k] <= gate_v <= gate[k + 1]:
            share = (gate_v - gate[k]) / (gate[k + 1] - gate[k])
            return values[k] + share * (values[k + 1] - values[k])
    return None


def judge(procedure_v, ngspice_v, tolerance_v=TOLERANCE_V):
    """(passed, procedure minus ngspice in V) of one edge; a procedure figure without a value fails."""
    if isinstance(procedure_v, str):
        return False, None
    error = procedure_v - ngspice_v
    return abs(error) <= tolerance_v, error


# Comparison

def run(work, paths=PATHS, workers=None, progress=None):
    """Points and square-law figures of every corner and output of the sat row.

    Returns rows (name, procedure, ngspice, passed, error) in order, and notes by (corner, output) of
    (10), (14), the sweep's equal-margin point and the SW's margin at (14).
    """
    design_sizing = sizing.load(paths["sizing"])
    data = procedure_inputs.load(paths["spec"], paths["limits"], paths["record"])
    if abs(design_sizing.iunit_na - data.iunit_a * 1e9) > 1e-9 * design_sizing.iunit_na:
        raise CompareError(f"{paths['sizing']} gives I_u {design_sizing.iunit_na:g} nA, {paths['spec']} "
                           f"{data.iunit_a * 1e9:g} nA")
    outputs_v = (data.vout_max_v, data.vout_min_v)
    predicted, vbp = procedure_edges(data, design_sizing, outputs_v)
    names = [corner.name for corner in data.corners]
    laws = square_law(paths, names, outputs_v)

    # Sweep every corner at both outputs
    cell_file = unit_cell(CELL_FILES["simple"], design_sizing)
    by_name = {corner.name: corner for corner in corners.load(paths["limits"])}
    plan = [(name, vout) for name in names for vout in outputs_v]
    jobs = [job(by_name[name], design_sizing, cell_file, vout, vbp[name]) for name, vout in plan]
    results = spice.run_all(jobs, Path(work), workers, progress=progress)

    # Judge each edge, and note the square law beside the sweep's equal-margin point
    rows, notes = [], {}
    for (name, vout), figures in zip(plan, results):
        try:
            measured = measured_edges(figures, data.sat_margin_v)
        except CompareError as error:
            raise CompareError(f"{name} at {vout:g} V: {error}") from error
        for edge in EDGES:
            procedure_v = predicted[(name, vout, edge)]
            passed, error = judge(procedure_v, measured[edge])
            rows.append((point_name(name, vout, edge), procedure_v, measured[edge], passed, error))
        law = laws[(name, vout)]
        sw_margin = margin_at(figures, law["eq14"], "sw") if not isinstance(law["eq14"], str) else None
        notes[(name, vout)] = {**law, "equal": measured["equal"], "margin_sw_at_eq14": sw_margin}
    return rows, notes


def passes(rows, misses=MISSES):
    """Whether every point passes; a listed miss is forgiven only while the procedure gives it no value."""
    return all(passed or (name in misses and isinstance(procedure, str))
               for name, procedure, _, passed, _ in rows)


def report(rows, notes, misses=MISSES):
    """Lines of every point and of the square law at each corner and output, then the verdict."""
    found = []
    for name, procedure, measured, passed, error in rows:
        found.append(f"{name}_procedure = {procedure:.6g}" if not isinstance(procedure, str)
                     else f"{name}_procedure: no value ({procedure})")
        found.append(f"{name}_ngspice = {measured:.6g}")
        if error is not None:
            found.append(f"{name}_error_v = {error:+.4g}")
        found.append(point(name, passed, misses if isinstance(procedure, str) else {}))
    for (corner, vout), note in notes.items():
        prefix = f"square_law_{corner}_{evaluate._vout_name(vout)}"
        for key, equation in (("eq10", "(10)"), ("eq14", "(14)")):
            value = note[key]
            if isinstance(value, str):
                found.append(f"{prefix}_{key}: no value ({value})")
                continue
            found.append(f"{prefix}_{key} = {value:.6g}")
            found.append(f"{prefix}_equal_minus_{key}_v = {note['equal'] - value:+.4g}")
        if note["margin_sw_at_eq14"] is not None:
            found.append(f"{prefix}_margin_sw_at_eq14_v = {note['margin_sw_at_eq14']:.4g}")
    found.append(verdict(VERDICT, passes(rows, misses)))
    return found


def compare(work=WORK, workers=None, progress=None, paths=PATHS):
    """Run the comparison and print its lines; returns 0 on PASS, 1 on FAIL and 2 when it cannot run."""
    print(f"temper compare-edges: the procedure's VSWON edges within {TOLERANCE_V * 1e3:.0f} mV of a nominal "
          f"ngspice sweep of the unit cell, every corner", flush=True)
    try:
        rows, notes = run(work, paths, workers, progress)
    except (CompareError, spice.SpiceError, CaseError, ModelError, RecordError, sizing.SizingError,
            corners.CornerError, kit.KitError, OSError) as error:
        print(error_line(VERDICT, error))
        return NOT_RUN
    print("\n".join(report(rows, notes)))
    return PASSED if passes(rows) else FAILED
