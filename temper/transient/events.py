"""Switching events in ngspice"""

import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import corners, netlist, numbers, sizing, spice, template

SIZING = Path("design/fbdac4.sizing.json")
ARRAY = Path("cells") / netlist.ARRAY_FILE
SWITCHED = Path("cells") / netlist.SWITCHED_FILE
LOAD = Path("benches/load_model.sp")
LOAD_CELL = "integrator_load"
LOAD_PORTS = ("IN", "REF")

# Units of the block; events() takes the count from the sizing file
UNITS = 15
REQUEST_KEYS = {"code_from", "code_to", "skew_s", "edge_s", "stop_s", "held", "max_step_s", "generator", "vswon_held",
                "vswon_decap_f"}

# Print grid from t = -LEAD_S, and the solver's limits
LEAD_S = 5e-9
GRID_S = 0.25e-9
STOP_S = 500e-9
EDGE_S = 1e-9
MAX_STEP_S = 0.1e-9
RELTOL = 1e-6
ABSTOL_A = 1e-15
# The gate ramp must start at least this long after the start of the run
QUIET_S = 1e-9

# Starting point of VBP below VDD for the operating point (0.92 V at tt and 27 C)
VSG_GUESS_V = 0.9

# Diode-connected replica switch of the VSWON generator. It sits on a copy of the unit's CS half, and its sink
# carries that half's share of the unit current.
REPLICA_SWITCH_W_UM = 0.3
REPLICA_SWITCH_L_UM = 10.0

GRID_SIGNALS = ("time", "ioutp", "ioutn", "vx", "vbp", "vswon")
FINALS = ("final_ioutp", "final_ioutn", "final_vx", "final_vbp", "final_vswon", "final_gm_sw", "final_gmb_sw",
          "final_gds_sw", "final_vds_sw", "final_vdss_sw", "rvg_ohm", "cvg_f")
# Node of each hold flag of an Event
HOLDS = {"vbp": "held", "vswon": "vswon_held"}


class TransientError(Exception):
    """An event cannot be set up, did not run, or printed what cannot be read."""


@dataclass(frozen=True)
class Plan:
    """Gate timing of one event. Times are the 50 % points of the input edges, with t = 0 at the first."""

    code_from: int
    code_to: int
    skew_s: float
    edge_s: float
    units: tuple           # units that change side
    receiving: str         # "outp" or "outn", the output whose current grows
    turn_on: str           # gate kind of the switch turned on, "gp" or "gn"
    turn_off: str
    turn_on_s: float
    turn_off_s: float

    @property
    def start_s(self):
        """End of the later edge: the start of phase 2 of the dynamic model."""
        return max(self.turn_on_s, self.turn_off_s) + self.edge_s / 2

    @property
    def probe_unit(self):
        """Unit whose node X is printed: the lowest one that changes."""
        return self.units[0]


@dataclass
class Event:
    """One event on the print grid: currents in each R_vg (A), V_X of the probed unit, VBP and VSWON (V).

    vswon_v is the level of the ideal source, or the generator's operating point when generator is set.
    held and vswon_held tell whether VBP and VSWON were held at their operating points in the transient.
    """

    plan: Plan
    corner: str
    vdd_v: float
    vout_v: float
    vswon_v: float
    held: bool
    t_s: np.ndarray
    i_outp_a: np.ndarray
    i_outn_a: np.ndarray
    v_x_v: np.ndarray
    v_bp_v: np.ndarray
    final: dict = field(default_factory=dict)
    run_s: float = math.nan
    v_swon_v: np.ndarray = None
    generator: bool = False
    vswon_held: bool = True
    vswon_decap_f: float = 0.0


def plan(code_from, code_to, skew_s, edge_s=EDGE_S, units=UNITS, stop_s=STOP_S):
    """Gate timing of the event code_from -> code_to.

    Unit k steers to OUTP when k <= code. On a rising code the changing units turn SW on (GP falls to
    VSWON) and SWB off (GN rises to VDD); on a falling code the roles swap. The skew is the turn-off edge
    time minus the turn-on edge time in both directions, so a positive skew keeps both switches on for
    a while (make before break) and a negative one leaves both off (break before make).
    """
    for name, code in (("code_from", code_from), ("code_to", code_to)):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= units:
            raise TransientError(f"{name} = {code!r} is not a code from 0 to {units}")
    if code_from == code_to:
        raise TransientError(f"code {code_from} to itself is no event")
    skew_s = numbers.finite(skew_s, "skew_s", TransientError)
    edge_s = numbers.finite(edge_s, "edge_s", TransientError)
    stop_s = numbers.finite(stop_s, "stop_s", TransientError)
    if edge_s <= 0:
        raise TransientError(f"edge_s = {edge_s} must be positive")
    if edge_s / 2 > LEAD_S - QUIET_S:
        raise TransientError(f"edge_s = {edge_s} is too long for a lead of {LEAD_S} s")
    if abs(skew_s) + edge_s >= stop_s:
        raise TransientError(f"skew {skew_s} s and edge {edge_s} s do not fit in a run of {stop_s} s")

    # Name the switches that turn on and off
    rising = code_to > code_from
    changing = tuple(range(min(code_from, code_to) + 1, max(code_from, code_to) + 1))
    turn_on, turn_off = ("gp", "gn") if rising else ("gn", "gp")

    # Put the earlier edge at t = 0
    turn_on_s, turn_off_s = (0.0, skew_s) if skew_s >= 0 else (-skew_s, 0.0)
    return Plan(code_from, code_to, skew_s, edge_s, changing, "outp" if rising else "outn", turn_on, turn_off,
                turn_on_s, turn_off_s)


def ramp_times(event_plan):
    """{"on": (start, end), "off": (start, end)}: simulation times (s) of the ramps of the gates that turn on and off."""
    found = {}
    for turning, edge_s in (("on", event_plan.turn_on_s), ("off", event_plan.turn_off_s)):
        middle_s = LEAD_S + edge_s
        found[turning] = (middle_s - event_plan.edge_s / 2, middle_s + event_plan.edge_s / 2)
    return found


def gate_drive(event_plan, vdd_v, vswon_v, units):
    """(ports, sources): the switched cell's port nets and the ramp sources of the gates that change.

    A gate that stays put is tied to VSWON (on) or VDD (off). A changing gate is driven from the rail of
    its new state, as its driver is: a gate that turns on by a source on VSWON ramping from VDD - VSWON
    to 0, a gate that turns off by a source on VDD ramping from VSWON - VDD to 0. So a turning-on gate's
    charge flows into VSWON and a turning-off gate's into VDD. Each source is 0 in DC, where the op
    solves the new code. A source on every gate, changing or not, left ngspice short of time step at
    the ramp corners at abstol 1e-15, because each holds a branch current of a few fA.
    """
    lift_v = vdd_v - vswon_v
    if lift_v <= 0:
        raise TransientError(f"VSWON {vswon_v} V is not below VDD {vdd_v} V")
    times = ramp_times(event_plan)

    def on(kind, k, code):
        return k <= code if kind == "gp" else k > code

    nets, sources = {}, []
    for kind in ("gp", "gn"):
        for k in range(1, units + 1):
            old, new = on(kind, k, event_plan.code_from), on(kind, k, event_plan.code_to)
            net = f"{kind}{k}"
            if old == new:
                nets[net] = "vswon" if new else "vdd"
                continue
            turning = "on" if new else "off"
            reference, old_v = ("vswon", lift_v) if new else ("vdd", -lift_v)
            start_s, end_s = times[turning]
            level = numbers.deck(old_v)
            ramp = f"0 {level} {numbers.deck(start_s)} {level} {numbers.deck(end_s)} 0"
            nets[net] = net
            sources.append({"source": f"v{net}", "net": net, "reference": reference, "turning": turning,
                            "dc_v": "0", "ramp": ramp})
    ports = [nets.get(port.lower(), port.lower()) for port in netlist.switched_ports(units)]
    return ports, sources


def points(stop_s):
    """Print grid points from t = -LEAD_S to stop_s."""
    return int(round((LEAD_S + stop_s) / GRID_S)) + 1


def figure_names(stop_s):
    grid = [f"{signal}_{k}" for k in range(points(stop_s)) for signal in GRID_SIGNALS]
    return (*FINALS, "points", *grid)


def replica(design):
    """Devices of the VSWON generator: the CS half on VBP, the diode-connected replica switch and the sink."""
    def microns(value):
        return f"{round(value, 4):.10g}u"

    return {"cs_w": microns(design.half_w_um), "cs_l": microns(design.l_um), "switch_w": microns(REPLICA_SWITCH_W_UM),
            "switch_l": microns(REPLICA_SWITCH_L_UM), "device": design.device,
            "sink_na": numbers.deck(design.iunit_na / design.halves)}


def _vswon_options(generator, vswon_held, vswon_decap_f):
    """(generator, held, decap F) of VSWON after checking them: holding and decoupling need the generator."""
    for name, value in (("generator", generator), ("vswon_held", vswon_held)):
        if not isinstance(value, bool):
            raise TransientError(f"{name} = {value!r} is not true or false")
    decap_f = numbers.finite(vswon_decap_f, "vswon_decap_f", TransientError)
    if decap_f < 0:
        raise TransientError(f"vswon_decap_f = {decap_f} must not be negative")
    if not generator and (not vswon_held or decap_f):
        raise TransientError("VSWON can be left free or decoupled only on its generator")
    return generator, vswon_held, decap_f


def deck(design, corner, vout_v, vswon_v, event_plan, stop_s, held, array, switched, load, max_step_s=MAX_STEP_S,
         generator=False, vswon_held=True, vswon_decap_f=0.0):
    """Text of one event's deck.

    With generator set, VSWON comes from a replica branch in place of an ideal source at vswon_v, which
    then only writes the gate ramps until the op has solved the generator's level.
    """
    if not 0 < max_step_s <= GRID_S:
        raise TransientError(f"max step {max_step_s} s must be positive and at most the grid {GRID_S} s")
    generator, vswon_held, vswon_decap_f = _vswon_options(generator, vswon_held, vswon_decap_f)
    ports, sources = gate_drive(event_plan, corner.vdd, vswon_v, design.units)
    probe = event_plan.probe_unit
    on_switch = f"xsw{probe}" if event_plan.receiving == "outp" else f"xswb{probe}"
    times = {turning: [numbers.deck(time_s) for time_s in pair] for turning, pair in ramp_times(event_plan).items()}
    return template.render(
        "dyn_event.sp.j2", code_from=event_plan.code_from, code_to=event_plan.code_to,
        skew_ns=f"{event_plan.skew_s * 1e9:g}", edge_ns=f"{event_plan.edge_s * 1e9:g}", lead_ns=f"{LEAD_S * 1e9:g}",
        models=spice.models(corner.process, False), array=array, switched=switched, load=load,
        reltol=f"{RELTOL:g}", abstol=f"{ABSTOL_A:g}", temperature_c=numbers.deck(corner.temp),
        vbp_guess_v=numbers.deck(corner.vdd - VSG_GUESS_V), vdd_v=numbers.deck(corner.vdd),
        vswon_v=numbers.deck(vswon_v), iunit_na=numbers.deck(design.iunit_na), vout_v=numbers.deck(vout_v), held=held,
        generator=generator, replica=replica(design), vswon_held=vswon_held,
        decap_pf=numbers.deck(vswon_decap_f * 1e12) if vswon_decap_f else "", ramp_times=times,
        gates=sources, ports=ports, cell=netlist.SWITCHED,
        probe_node=f"xdut.x{probe}", on_switch=f"@n.xdut.{on_switch}.nsg13_hv_pmos",
        grid_s=numbers.deck(GRID_S), stop_s=numbers.deck(LEAD_S + stop_s), max_step_s=numbers.deck(max_step_s))


def read(figures, stop_s):
    """Grid arrays and final values of one deck's figures; the grid must be the one asked for."""
    def value(name):
        found = figures.get(name)
        if found is None:
            raise TransientError(f"figure {name} is missing")
        return numbers.finite(found, name, TransientError)

    count = points(stop_s)
    printed = value("points")
    if printed != count:
        raise TransientError(f"the deck printed {printed:g} grid points, {count} were asked for")
    grid = {signal: np.array([value(f"{signal}_{k}") for k in range(count)]) for signal in GRID_SIGNALS}

    # Check the printed times against the grid
    expected = np.arange(count) * GRID_S
    if np.max(np.abs(grid["time"] - expected)) > 1e-6 * GRID_S:
        raise TransientError("the printed times are not the print grid")
    origin = int(round(LEAD_S / GRID_S))
    return {"t_s": (np.arange(count) - origin) * GRID_S, "i_outp_a": grid["ioutp"], "i_outn_a": grid["ioutn"],
            "v_x_v": grid["vx"], "v_bp_v": grid["vbp"], "v_swon_v": grid["vswon"],
            "final": {name.removeprefix("final_"): value(name) for name in FINALS}}


def read_log(text, stop_s):
    """Grid arrays and final values of one ngspice log."""
    try:
        figures = spice.parse(text, figure_names(stop_s))
    except spice.SpiceError as error:
        raise TransientError(str(error)) from error
    return read(figures, stop_s)


def elapsed_s(folder):
    """Wall time of a run in its folder: from the writing of its deck to the writing of its log."""
    folder = Path(folder)
    try:
        return (folder / "run.log").stat().st_mtime - (folder / "deck.sp").stat().st_mtime
    except FileNotFoundError as error:
        raise TransientError(f"{folder} holds no deck or log") from error


def _setup(corner_name, vout_v, vswon_v, sizing_path, limits, array, switched, load):
    numbers.finite(vout_v, "vout_v", TransientError)
    numbers.finite(vswon_v, "vswon_v", TransientError)
    try:
        design = sizing.load(sizing_path)
        corner = next((item for item in corners.load(limits) if item.name == corner_name), None)
    except (sizing.SizingError, corners.CornerError) as error:
        raise TransientError(str(error)) from error
    if corner is None:
        raise TransientError(f"{limits} has no corner {corner_name!r}")
    try:
        files = (spice.subcircuit_file(array, netlist.ARRAY, netlist.ports(design.units)),
                 spice.subcircuit_file(switched, netlist.SWITCHED, netlist.switched_ports(design.units)),
                 spice.subcircuit_file(load, LOAD_CELL, LOAD_PORTS))
    except spice.SpiceError as error:
        raise TransientError(str(error)) from error
    return design, corner, files


def job_name(event_plan, stop_s, held, generator=False, vswon_held=True, vswon_decap_f=0.0):
    skew_ps = int(round(event_plan.skew_s * 1e12))
    edge_ps = int(round(event_plan.edge_s * 1e12))
    name = (f"code{event_plan.code_from}to{event_plan.code_to}_skew{'m' if skew_ps < 0 else 'p'}{abs(skew_ps)}ps"
            f"_edge{edge_ps}ps_stop{int(round(stop_s * 1e9))}ns{'' if held else '_vbpfree'}")
    if generator:
        name += f"_generator{'' if vswon_held else '_vswonfree'}"
    if vswon_decap_f:
        name += f"_decap{vswon_decap_f * 1e15:.6g}ff"
    return name


def events(work, corner_name, vout_v, vswon_v, requests, workers=None, sizing_path=SIZING, limits=corners.LIMITS,
           array=ARRAY, switched=SWITCHED, load=LOAD, progress=None):
    """Run events in parallel, one folder and one ngspice thread each; a list of Event in the requests' order.

    Each request is a dict with code_from, code_to and skew_s, and optionally edge_s, stop_s,
    held (VBP held at its operating point, default True), max_step_s, generator (VSWON from the
    replica branch, default False), vswon_held (VSWON held at the generator's operating point,
    default True) and vswon_decap_f (capacitor from VSWON to VDD, default 0).
    """
    design, corner, (array, switched, load) = _setup(corner_name, vout_v, vswon_v, sizing_path, limits, array,
                                                     switched, load)

    # Write a deck per event
    prepared = []
    for request in requests:
        unknown = set(request) - REQUEST_KEYS
        if unknown:
            raise TransientError(f"request {request} holds unknown keys {sorted(unknown)}")
        stop_s = request.get("stop_s", STOP_S)
        held = request.get("held", True)
        if not isinstance(held, bool):
            raise TransientError(f"held = {held!r} is not true or false")
        options = _vswon_options(request.get("generator", False), request.get("vswon_held", True),
                                 request.get("vswon_decap_f", 0.0))
        event_plan = plan(request["code_from"], request["code_to"], request["skew_s"], request.get("edge_s", EDGE_S),
                          design.units, stop_s)
        text = deck(design, corner, vout_v, vswon_v, event_plan, stop_s, held, array, switched, load,
                    request.get("max_step_s", MAX_STEP_S), *options)
        job = spice.Job(job_name(event_plan, stop_s, held, *options), text, figure_names(stop_s))
        prepared.append((event_plan, stop_s, held, options, job))

    # Run them and read each
    work = Path(work)
    figures = spice.run_all([job for *_, job in prepared], work, workers or spice.available_workers(), progress=progress)
    found = []
    for (event_plan, stop_s, held, (generator, vswon_held, decap_f), job), printed in zip(prepared, figures):
        try:
            arrays = read(printed, stop_s)
        except TransientError as error:
            raise TransientError(f"{job.name}: {error}") from error
        level_v = arrays["final"]["vswon"] if generator else vswon_v
        found.append(Event(event_plan, corner.name, corner.vdd, vout_v, level_v, held, run_s=elapsed_s(work / job.name),
                           generator=generator, vswon_held=vswon_held, vswon_decap_f=decap_f, **arrays))
    return found


def event(work, corner_name, vout_v, vswon_v, code_from, code_to, skew_s, edge_s=EDGE_S, stop_s=STOP_S, held=True,
          **options):
    """One event: t, the currents in both R_vg, V_X of the first changing unit, VBP, and the DC final values."""
    request = {"code_from": code_from, "code_to": code_to, "skew_s": skew_s, "edge_s": edge_s, "stop_s": stop_s,
               "held": held}
    return events(work, corner_name, vout_v, vswon_v, [request], workers=1, **options)[0]


def unit_current_a(sizing_path=SIZING):
    try:
        return sizing.load(sizing_path).iunit_na * 1e-9
    except sizing.SizingError as error:
        raise TransientError(str(error)) from error

