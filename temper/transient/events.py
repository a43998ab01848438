"""Switching transients in ngspice"""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import corners, kit, netlist, sizing, spice, template
from .dynamic.response import DynamicError
from .dynamic.settling import settling_time_sampled
from .static import frame

SIZING = Path("design/fbdac4.sizing.json")
ARRAY = Path("cells") / netlist.ARRAY_FILE
SWITCHED = Path("cells") / netlist.SWITCHED_FILE
LOAD = Path("benches/load_model.sp")
LOAD_CELL = "integrator_load"
LOAD_PORTS = ("IN", "REF")
WORK = Path("build/transient")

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

# Settled means within this fraction of one unit current (review R7)
SETTLE_FRACTION = 0.01
# Starting point of VBP below VDD for the operating point (0.92 V at tt and 27 C)
VSG_GUESS_V = 0.9
# Single-unit event of the crossing calibration
CROSSING_CODES = (7, 8)
# Poles are fitted where a deviation lies between these fractions of its value at t0; the output's window
# starts late enough for the X pole to have died out
X_FIT_FRACTIONS = (0.05, 0.7)
OUTPUT_FIT_FRACTIONS = (0.01, 0.3)
FIT_LEAST_POINTS = 8

# Replica switch of the VSWON generator (architecture, section 2.1); its CS half is the unit's half from the sizing
# file, and the sink carries that half's share of the unit current
REPLICA_SWITCH_W_UM = 0.3
REPLICA_SWITCH_L_UM = 10.0
# The output error of a disturbance must fall below the settling bound this soon after t = 0 for the
# decoupling to count as enough
DISTURBANCE_LIMIT_S = 20e-9
# Runs of the disturbance report: three time constants of the 6.6 us pole of the VBP bus
DISTURBANCE_STOP_S = 20e-6
# Decoupling capacitors from VSWON to VDD tried by the report, F, in steps of about sqrt(10)
VSWON_DECAPS_F = (0.1e-12, 1e-12, 3e-12, 10e-12, 30e-12, 100e-12)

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


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TransientError(f"{name} = {value!r} is not a finite number")
    return float(value)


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
    skew_s = _number(skew_s, "skew_s")
    edge_s = _number(edge_s, "edge_s")
    stop_s = _number(stop_s, "stop_s")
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


def _volts(value):
    return f"{value:.9g}"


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
            ramp = f"0 {_volts(old_v)} {start_s:.9g} {_volts(old_v)} {end_s:.9g} 0"
            nets[net] = net
            sources.append({"source": f"v{net}", "net": net, "reference": reference, "turning": turning,
                            "dc_v": "0", "ramp": ramp})
    ports = [nets.get(port.lower(), port.lower()) for port in netlist.switched_ports(units)]
    return ports, sources


def points(stop_s):
    """Print grid points from t = -LEAD_S to stop_s."""
    return int(round((LEAD_S + stop_s) / GRID_S)) + 1


def figure_names(stop_s):
    """Every figure a deck prints."""
    grid = [f"{signal}_{k}" for k in range(points(stop_s)) for signal in GRID_SIGNALS]
    return (*FINALS, "points", *grid)


def replica(design):
    """Devices of the VSWON generator: the CS half on VBP, the diode-connected replica switch and the sink."""
    def microns(value):
        return f"{round(value, 4):.10g}u"

    return {"cs_w": microns(design.half_w_um), "cs_l": microns(design.l_um), "switch_w": microns(REPLICA_SWITCH_W_UM),
            "switch_l": microns(REPLICA_SWITCH_L_UM), "device": design.device,
            "sink_na": _volts(design.iunit_na / design.halves)}


def _vswon_options(generator, vswon_held, vswon_decap_f):
    """(generator, held, decap F) of VSWON after checking them: holding and decoupling need the generator."""
    for name, value in (("generator", generator), ("vswon_held", vswon_held)):
        if not isinstance(value, bool):
            raise TransientError(f"{name} = {value!r} is not true or false")
    decap_f = _number(vswon_decap_f, "vswon_decap_f")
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
    times = {turning: [f"{time_s:.9g}" for time_s in pair] for turning, pair in ramp_times(event_plan).items()}
    return template.render(
        "dyn_event.sp.j2", code_from=event_plan.code_from, code_to=event_plan.code_to,
        skew_ns=f"{event_plan.skew_s * 1e9:g}", edge_ns=f"{event_plan.edge_s * 1e9:g}", lead_ns=f"{LEAD_S * 1e9:g}",
        models=spice.models(corner.process, False), array=array, switched=switched, load=load,
        reltol=f"{RELTOL:g}", abstol=f"{ABSTOL_A:g}", temperature_c=_volts(corner.temp),
        vbp_guess_v=_volts(corner.vdd - VSG_GUESS_V), vdd_v=_volts(corner.vdd), vswon_v=_volts(vswon_v),
        iunit_na=_volts(design.iunit_na), vout_v=_volts(vout_v), held=held,
        generator=generator, replica=replica(design), vswon_held=vswon_held,
        decap_pf=f"{vswon_decap_f * 1e12:.9g}" if vswon_decap_f else "", ramp_times=times,
        gates=sources, ports=ports, cell=netlist.SWITCHED,
        probe_node=f"xdut.x{probe}", on_switch=f"@n.xdut.{on_switch}.nsg13_hv_pmos",
        grid_s=f"{GRID_S:.9g}", stop_s=f"{LEAD_S + stop_s:.9g}", max_step_s=f"{max_step_s:.9g}")


def read(figures, stop_s):
    """Grid arrays and final values of one deck's figures; the grid must be the one asked for."""
    def value(name):
        found = figures.get(name)
        if found is None:
            raise TransientError(f"figure {name} is missing")
        return _number(found, name)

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
    _number(vout_v, "vout_v")
    _number(vswon_v, "vswon_v")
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
           array=ARRAY, switched=SWITCHED, load=LOAD):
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
    figures = spice.run_all([job for *_, job in prepared], work, workers or len(os.sched_getaffinity(0)))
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


def settled_after(t_s, values, final, bound):
    """Last time from t = 0 on at which |values - final| > bound (0 when never); the run must end inside."""
    t_s = np.asarray(t_s, dtype=float)
    after = t_s >= 0
    if not np.any(after) or t_s[after][0] != 0:
        raise TransientError("the waveform has no sample at t = 0")
    try:
        return settling_time_sampled(t_s[after], np.asarray(values, dtype=float)[after], final, bound)
    except DynamicError as error:
        raise TransientError(str(error)) from error


def settling(result, iunit_a, fraction=SETTLE_FRACTION):
    """Settling times (s, from t = 0) of the receiving output and of the other one, each against its DC final.

    The bound is fraction of one unit current, whatever the number of units switched (review R7).
    """
    bound = _number(fraction, "fraction") * _number(iunit_a, "iunit_a")
    if bound <= 0:
        raise TransientError(f"the settling bound {bound} A must be positive")
    times = {output: settled_after(result.t_s, getattr(result, f"i_{output}_a"), result.final[f"i{output}"], bound)
             for output in ("outp", "outn")}
    other = "outn" if result.plan.receiving == "outp" else "outp"
    return {"receiving": times[result.plan.receiving], "other": times[other], "receiving_output": result.plan.receiving}


def initial_deviations(result):
    """(v_xi, v_oi) in V at t0, the end of the later edge: (26) in the PMOS frame V' = VDD - V.

    v_xi = V'_X(t0) - V'_X0 is negative when X starts above (nearer VDD than) its final value.
    v_oi = V'_O(t0) - V'_O0 = R_vg (i(inf) - i(t0)) of the receiving output, since V_O - vout = R_vg i
    there; it is positive while that output still lacks current.
    """
    start_s = result.plan.start_s
    v_x = float(np.interp(start_s, result.t_s, result.v_x_v))
    # (26)
    v_xi = frame.primed(result.vdd_v, v_x) - frame.primed(result.vdd_v, result.final["vx"])
    output = result.plan.receiving
    current = float(np.interp(start_s, result.t_s, getattr(result, f"i_{output}_a")))
    v_oi = result.final["rvg_ohm"] * (result.final[f"i{output}"] - current)
    return v_xi, v_oi


def _decay_rate(times, sizes, fractions):
    """Rate (1/s) of a straight line through log sizes over the first unbroken stretch of samples that lie
    between the two fractions of sizes[0]; nan when the stretch is too short or does not fall."""
    if not sizes.size or sizes[0] <= 0:
        return math.nan
    inside = (sizes >= fractions[0] * sizes[0]) & (sizes <= fractions[1] * sizes[0])
    first = int(np.argmax(inside))
    if not inside[first]:
        return math.nan
    last = first
    while last + 1 < inside.size and inside[last + 1]:
        last += 1
    if last - first + 1 < FIT_LEAST_POINTS:
        return math.nan
    slope = np.polyfit(times[first:last + 1], np.log(sizes[first:last + 1]), 1)[0]
    return -slope if slope < 0 else math.nan


def relaxation_pole(result):
    """P_X (rad/s) fitted to the decay of V'_X after t0, or nan when it cannot be fitted."""
    after = result.t_s >= result.plan.start_s
    deviation = np.abs(result.v_x_v - result.final["vx"])[after]
    return _decay_rate(result.t_s[after], deviation, X_FIT_FRACTIONS)


def output_pole(result):
    """P_o (rad/s) fitted to the tail of the receiving output's current after t0, or nan."""
    after = result.t_s >= result.plan.start_s
    output = result.plan.receiving
    deviation = np.abs(getattr(result, f"i_{output}_a") - result.final[f"i{output}"])[after]
    return _decay_rate(result.t_s[after], deviation, OUTPUT_FIT_FRACTIONS)


def pole_fit(result):
    """v_xi, v_oi (V), the fitted poles, C_X, C_o and gamma_X of one event, with the event itself.

    C_X is g_mSW/P_X per unit, with g_mSW = gm + gmb + gds of the on switch at the final operating
    point (the current's slope against its source, with the bulk on VDD). C_o is 1/(R_vg P_o). Each of
    the n changing units holds the probed unit's v_xi, so the charge on the X nodes is n C_X v_xi.
    """
    v_xi, v_oi = initial_deviations(result)
    p_x = relaxation_pole(result)
    p_o = output_pole(result)
    gm_sw = result.final["gm_sw"] + result.final["gmb_sw"] + result.final["gds_sw"]
    c_x = gm_sw / p_x if p_x > 0 else math.nan
    c_o = 1 / (result.final["rvg_ohm"] * p_o) if p_o > 0 else math.nan
    # (28)
    gamma = math.nan
    if v_oi and math.isfinite(c_x) and math.isfinite(c_o):
        gamma = len(result.plan.units) * v_xi * c_x / (v_oi * c_o)
    return {"skew_s": result.plan.skew_s, "start_s": result.plan.start_s, "v_xi_v": v_xi, "v_oi_v": v_oi,
            "p_x_rad_per_s": p_x, "p_o_rad_per_s": p_o, "gm_sw_s": gm_sw, "c_x_f": c_x, "c_o_f": c_o,
            "gamma_x": gamma, "event": result}


def _same_event(held_result, free_result):
    """Raise unless the two runs are the same event of the same circuit on the same grid."""
    if held_result.plan != free_result.plan or not np.array_equal(held_result.t_s, free_result.t_s):
        raise TransientError("the two runs are not the same event on the same grid")
    for name in ("corner", "vdd_v", "vout_v", "generator"):
        if getattr(held_result, name) != getattr(free_result, name):
            raise TransientError(f"the two runs differ in {name}: {getattr(held_result, name)!r} and "
                                 f"{getattr(free_result, name)!r}")
    if not held_result.generator and held_result.vswon_v != free_result.vswon_v:
        raise TransientError(f"the two runs have VSWON {held_result.vswon_v} V and {free_result.vswon_v} V")


def _node_wave(result, node):
    wave = result.v_bp_v if node == "vbp" else result.v_swon_v
    if wave is None or np.shape(wave) != np.shape(result.t_s):
        raise TransientError(f"the free run holds no waveform of {node} on its grid")
    return np.asarray(wave, dtype=float)


def disturbance(held_result, free_result, iunit_a, fraction=SETTLE_FRACTION):
    """Share of an event due to the bias nodes that free_result leaves free and held_result holds.

    Returns {node}_move_v, the greatest |V - V(op)| of each freed node (vbp, vswon) from t = 0 on, and
    settled_s, the last time at which the output error exceeds fraction of a unit. The error is the
    free run's current minus the held run's, on each output. settled_s is inf when the error is still
    outside at the end of the run; error_at_stop_a and stop_s say where that was.
    """
    _same_event(held_result, free_result)
    freed = [node for node, flag in HOLDS.items() if getattr(held_result, flag) and not getattr(free_result, flag)]
    reversed_nodes = [node for node, flag in HOLDS.items()
                      if not getattr(held_result, flag) and getattr(free_result, flag)]
    if reversed_nodes:
        raise TransientError(f"the free run holds {', '.join(reversed_nodes)}, which the held run leaves free")
    if not freed:
        raise TransientError("the free run leaves no node free that the held run holds")

    # Match the capacitors of a VSWON that both leave free; one on a held VSWON carries no current
    if not held_result.vswon_held and held_result.vswon_decap_f != free_result.vswon_decap_f:
        raise TransientError("the two runs leave VSWON free with different decoupling")

    # Read the moves of the freed nodes
    after = free_result.t_s >= 0
    figures = {}
    for node in freed:
        final = free_result.final.get(node)
        if final is None:
            raise TransientError(f"the free run has no final value of {node}")
        figures[f"{node}_move_v"] = float(np.max(np.abs(_node_wave(free_result, node)[after] - final)))

    # Settle the output error on both outputs
    bound = _number(fraction, "fraction") * _number(iunit_a, "iunit_a")
    if bound <= 0:
        raise TransientError(f"the settling bound {bound} A must be positive")
    times, ends = [], []
    for name in ("i_outp_a", "i_outn_a"):
        error = np.asarray(getattr(free_result, name), dtype=float) - np.asarray(getattr(held_result, name), dtype=float)
        ends.append(abs(float(error[-1])))
        times.append(math.inf if ends[-1] > bound else settled_after(free_result.t_s, error, 0.0, bound))
    return {**figures, "settled_s": max(times), "stop_s": float(free_result.t_s[-1]), "error_at_stop_a": max(ends)}


def _numbers(text, scale, name):
    try:
        values = [float(item) * scale for item in text.split(",")]
    except ValueError as error:
        raise TransientError(f"{name} {text!r} is not a list of numbers") from error
    return [_number(value, name) for value in values]


def _request_key(request):
    """A request as a sorted tuple, its times and capacitors rounded to the femto unit, so that a stop
    given in ns finds the same run as one given in s."""
    return tuple(sorted((name, round(value, 15) if isinstance(value, float) else value)
                        for name, value in request.items()))


def disturbance_requests(edge_s, stop_s, decaps_f):
    """{label: request} of the disturbance set of 0 -> 15 at skew 0; each label ending in _held is a reference.

    ideal_held and vbp_free have the ideal VSWON source. On the generator, generator_held holds both
    nodes, vbp_free_generator frees VBP, vswon_free frees VSWON without a capacitor and vswon_decap_k
    with decaps_f[k] to VDD.
    """
    base = {"code_from": 0, "code_to": 15, "skew_s": 0.0, "edge_s": edge_s, "stop_s": stop_s}
    found = {"ideal_held": base, "vbp_free": {**base, "held": False}}
    generator = {**base, "generator": True}
    found.update(generator_held=generator, vbp_free_generator={**generator, "held": False},
                 vswon_free={**generator, "vswon_held": False})
    for k, decap_f in enumerate(decaps_f):
        found[f"vswon_decap_{k}"] = {**generator, "vswon_held": False, "vswon_decap_f": decap_f}
    return found


def smallest_decap(figures_by_decap, limit_s=DISTURBANCE_LIMIT_S):
    """The least capacitor (F) whose output error settles by limit_s, or None; keys are capacitors, values
    disturbance figures."""
    settled = [decap_f for decap_f, figures in figures_by_decap.items() if figures["settled_s"] <= limit_s]
    return min(settled) if settled else None


def _disturbance_line(label, figures, result):
    moves = ", ".join(f"{node.upper()} moves {figures[f'{node}_move_v'] * 1e3:.4f} mV" for node in HOLDS
                      if f"{node}_move_v" in figures)
    if math.isinf(figures["settled_s"]):
        settles = f"output error still {figures['error_at_stop_a'] * 1e9:.3f} nA at the stop"
    else:
        settles = f"output error below 0.01 I_u from {figures['settled_s'] * 1e9:.2f} ns on"
    return f"{label}: {moves}; {settles}; stop {figures['stop_s'] * 1e9:.0f} ns, run {result.run_s:.1f} s"


def main(argv=None):
    """Run the report set: 7 -> 8 and 0 -> 15 at each skew, the crossing calibration and the disturbances of
    0 -> 15 by VBP and VSWON."""
    parser = argparse.ArgumentParser(prog="temper transient", description="Switching events in ngspice")
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vout", type=float, default=1.65, help="DC level of both loads, V")
    parser.add_argument("--vswon", type=float, default=1.73, help="gate of an on switch, V")
    parser.add_argument("--edge", type=float, default=EDGE_S * 1e9, help="full gate ramp, ns")
    parser.add_argument("--skews", default="-2,-1,0,1,2", help="turn-off minus turn-on edge time, ns")
    parser.add_argument("--disturbance-stop", type=float, default=DISTURBANCE_STOP_S * 1e9,
                        help="end of the disturbance runs, ns after the event (%(default)g)")
    parser.add_argument("--decaps", default=",".join(f"{value * 1e12:g}" for value in VSWON_DECAPS_F),
                        help="capacitors from VSWON to VDD, pF (%(default)s)")
    parser.add_argument("--disturbance-limit", type=float, default=DISTURBANCE_LIMIT_S * 1e9,
                        help="settling of the output error that the decoupling must reach, ns (%(default)g)")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    print(f"temper transient: {args.corner}, vout {args.vout:g} V, VSWON {args.vswon:g} V, edge {args.edge:g} ns",
          flush=True)
    started = time.monotonic()
    try:
        skews_s = _numbers(args.skews, 1e-9, "skews")
        decaps_f = _numbers(args.decaps, 1e-12, "decaps")
        if any(decap_f <= 0 for decap_f in decaps_f):
            raise TransientError(f"decaps {args.decaps} must be positive")
        edge_s = args.edge * 1e-9
        limit_s = _number(args.disturbance_limit, "disturbance limit") * 1e-9
        iunit_a = unit_current_a()

        # Run the events at each skew with the disturbance set
        requests = [{"code_from": a, "code_to": b, "skew_s": skew, "edge_s": edge_s, "stop_s": STOP_S}
                    for a, b in (CROSSING_CODES, (0, 15)) for skew in skews_s]
        labelled = disturbance_requests(edge_s, args.disturbance_stop * 1e-9, decaps_f)
        keys = []
        for request in [*requests, *labelled.values()]:
            if _request_key(request) not in keys:
                keys.append(_request_key(request))
        results = events(args.work, args.corner, args.vout, args.vswon, [dict(key) for key in keys], args.workers)
        runs = {label: results[keys.index(_request_key(request))] for label, request in labelled.items()}
        standard = [results[keys.index(_request_key(request))] for request in requests]

        for result in standard:
            times = settling(result, iunit_a)
            v_xi, v_oi = initial_deviations(result)
            name = f"c{result.plan.code_from}to{result.plan.code_to}_skew{result.plan.skew_s * 1e9:+g}ns"
            print(f"{name}: t_receiving {times['receiving'] * 1e9:.2f} ns, t_other {times['other'] * 1e9:.2f} ns, "
                  f"v_xi {v_xi * 1e3:+.3f} mV, v_oi {v_oi * 1e3:+.4f} mV, final {result.final['ioutp'] * 1e9:.3f} / "
                  f"{result.final['ioutn'] * 1e9:.3f} nA, run {result.run_s:.1f} s")
        for result in standard:
            row = pole_fit(result)
            print(f"c{result.plan.code_from}to{result.plan.code_to} skew {row['skew_s'] * 1e9:+g} ns: "
                  f"P_X {row['p_x_rad_per_s']:.4g} rad/s, "
                  f"g_mSW {row['gm_sw_s'] * 1e6:.3f} uS, C_X {row['c_x_f'] * 1e15:.2f} fF, "
                  f"P_o {row['p_o_rad_per_s']:.4g} rad/s, C_o {row['c_o_f'] * 1e12:.4f} pF, "
                  f"gamma_X {row['gamma_x']:+.4f}")

        # Compare the operating points of the two VSWON feeds
        for label, feed in (("ideal_held", f"ideal source at {args.vswon:g} V"), ("generator_held", "generator")):
            final = runs[label].final
            print(f"VSWON from the {feed}: VSWON {final['vswon']:.4f} V, X {final['vx']:.4f} V, on switch "
                  f"|VDS| {abs(final['vds_sw']):.4f} V against VDSsat {abs(final['vdss_sw']):.4f} V at code 15")

        # Report each disturbance against its held run
        reports = {"vbp_free": ("ideal_held", "(a) VBP free, ideal VSWON"),
                   "vbp_free_generator": ("generator_held", "(a) VBP free, VSWON held on the generator"),
                   "vswon_free": ("generator_held", "(b) VSWON free, no decoupling")}
        for k, decap_f in enumerate(decaps_f):
            reports[f"vswon_decap_{k}"] = ("generator_held", f"(c) VSWON free, {decap_f * 1e12:g} pF to VDD")
        by_decap = {}
        for label, (reference, text) in reports.items():
            figures = disturbance(runs[reference], runs[label], iunit_a)
            print(_disturbance_line(text, figures, runs[label]), flush=True)
            if label.startswith("vswon_decap_"):
                by_decap[runs[label].vswon_decap_f] = figures

        # Free both nodes on the least capacitor that settles the VSWON error in time
        chosen_f = smallest_decap(by_decap, limit_s)
        if chosen_f is None:
            chosen_f = max(decaps_f)
            print(f"(d) no capacitor of {args.decaps} pF settles the VSWON error by {args.disturbance_limit:g} ns; "
                  f"the largest is taken")
        both = events(args.work, args.corner, args.vout, args.vswon,
                      [{**labelled["generator_held"], "held": False, "vswon_held": False, "vswon_decap_f": chosen_f}],
                      args.workers)[0]
        figures = disturbance(runs["generator_held"], both, iunit_a)
        print(_disturbance_line(f"(d) VBP and VSWON free, {chosen_f * 1e12:g} pF to VDD", figures, both))
    except (TransientError, spice.SpiceError, kit.KitError, OSError) as error:
        print(f"ERROR transient: {error}")
        return 2
    print(f"run_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
