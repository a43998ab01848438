"""Switching transient tests"""

import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from temper import cli, corners, netlist, spice
from temper.static import frame
from temper.transient import analysis, events, report

UNITS = 15
UNIT_CURRENT_A = 200e-9
VDD_V = 3.3
VSWON_V = 1.73
VOUT_V = 1.65
LIFT_V = VDD_V - VSWON_V
NS = 1e-9


def files(root):
    return {"sizing_path": root / events.SIZING, "limits": root / corners.LIMITS, "array": root / events.ARRAY,
            "switched": root / events.SWITCHED, "load": root / events.LOAD}


def render(root, committed, code_from, code_to, skew_s, held=True, stop_s=20 * NS, **vswon):
    corner = next(item for item in corners.load(root / corners.LIMITS) if item.name == "tt")
    plan = events.plan(code_from, code_to, skew_s, stop_s=stop_s)
    paths = [(root / path).resolve() for path in (events.ARRAY, events.SWITCHED, events.LOAD)]
    return events.deck(committed, corner, VOUT_V, VSWON_V, plan, stop_s, held, *paths, **vswon)


def ramps(text):
    """Ramp sources of a deck by gate net: (rail, dc offset, [(time s, offset V), ...]), offsets from the rail."""
    found = {}
    for net, rail, dc, points in re.findall(r"(?m)^v(g[pn]\d+) \1 (vswon|vdd) dc (\S+) pwl\(([^)]*)\)$", text):
        values = [float(value) for value in points.split()]
        found[net] = (rail, float(dc), list(zip(values[0::2], values[1::2])))
    return found


def middle_s(points):
    """Time of the 50 % point of a ramp given as (0, old), (start, old), (end, new)."""
    (_, old), (start, _), (end, new) = points
    assert old != new
    return (start + end) / 2


def port_nets(text):
    fields = re.search(r"(?m)^xdut (.*) fbdac4_switched$", text).group(1).split()
    return dict(zip([port.lower() for port in netlist.switched_ports(UNITS)], fields))


def synthetic(plan, final, signals, stop_s=20 * NS, held=True, **vswon):
    """Event on the print grid from functions of t (s) for each signal, with the given final values;
    vswon takes the Event's generator, vswon_held and vswon_decap_f."""
    count = events.points(stop_s)
    t_s = (np.arange(count) - round(events.LEAD_S / events.GRID_S)) * events.GRID_S
    arrays = {name: np.asarray(signals.get(name, lambda t: 0 * t)(t_s), dtype=float)
              for name in ("i_outp_a", "i_outn_a", "v_x_v", "v_bp_v", "v_swon_v")}
    values = {"ioutp": 0.0, "ioutn": 0.0, "vx": 2.7, "vbp": 2.4, "vswon": VSWON_V, "gm_sw": 3e-6, "gmb_sw": 1e-6,
              "gds_sw": 0.0, "vds_sw": 1.0, "vdss_sw": 0.14, "rvg_ohm": 3980.0, "cvg_f": 2.5e-12, **final}
    return events.Event(plan, "tt", VDD_V, VOUT_V, VSWON_V, held, t_s, final=values, **arrays, **vswon)


def log_text(stop_s, change=None):
    """Synthetic ngspice log of a run to stop_s: every figure present, the grid times right."""
    lines = ["Note: No compatibility mode selected!"]
    for name in events.FINALS:
        lines.append(f"{name} = 1.0e-06")
    count = events.points(stop_s)
    lines.append(f"points = {count}")
    for k in range(count):
        lines.append(f"time_{k} = {k * events.GRID_S:.12e}")
        for signal in events.GRID_SIGNALS[1:]:
            lines.append(f"{signal}_{k} = {1e-6 + k * 1e-12:.12e}")
    text = "\n".join(lines) + "\n"
    return change(text) if change else text


# Gate timing

@pytest.mark.parametrize("skew_s, on_s, off_s", [(1 * NS, 0.0, 1 * NS), (-1 * NS, 1 * NS, 0.0), (0.0, 0.0, 0.0)])
def test_plan_puts_the_first_edge_at_zero(skew_s, on_s, off_s):
    for code_from, code_to in ((7, 8), (8, 7)):
        plan = events.plan(code_from, code_to, skew_s)
        assert (plan.turn_on_s, plan.turn_off_s) == (on_s, off_s)
        assert plan.turn_off_s - plan.turn_on_s == skew_s
        assert plan.start_s == max(on_s, off_s) + events.EDGE_S / 2


def test_plan_roles_by_direction():
    rising = events.plan(0, 15, 0.0)
    assert rising.units == tuple(range(1, UNITS + 1))
    assert (rising.receiving, rising.turn_on, rising.turn_off) == ("outp", "gp", "gn")
    falling = events.plan(9, 6, 0.0)
    assert (falling.units, falling.receiving, falling.turn_on, falling.turn_off) == ((7, 8, 9), "outn", "gn", "gp")
    assert falling.probe_unit == 7


@pytest.mark.parametrize("codes", [(7, 7), (-1, 3), (3, 16), (True, 3), (2.0, 3)])
def test_plan_bad_codes_raise(codes):
    with pytest.raises(events.TransientError, match="code"):
        events.plan(*codes, 0.0)


def test_plan_edge_just_past_its_limit_raises():
    longest_s = 2 * (events.LEAD_S - events.QUIET_S)
    assert events.plan(7, 8, 0.0, edge_s=longest_s).edge_s == longest_s
    with pytest.raises(events.TransientError, match="too long"):
        events.plan(7, 8, 0.0, edge_s=longest_s * 1.001)


def test_plan_skew_just_past_the_run_raises():
    events.plan(7, 8, 8.9 * NS, edge_s=1 * NS, stop_s=10 * NS)
    with pytest.raises(events.TransientError, match="do not fit"):
        events.plan(7, 8, -9.0 * NS, edge_s=1 * NS, stop_s=10 * NS)


@pytest.mark.parametrize("value", [math.nan, math.inf, "1n", None])
def test_plan_garbled_skew_raises(value):
    with pytest.raises(events.TransientError, match="skew_s"):
        events.plan(7, 8, value)


# Deck

@pytest.mark.parametrize("skew_s", [2 * NS, -2 * NS], ids=["make_before_break", "break_before_make"])
def test_deck_rising_code_edges(root, committed, skew_s):
    text = render(root, committed, 7, 8, skew_s)
    found = ramps(text)
    assert sorted(found) == ["gn8", "gp8"]

    # SW8 turns on (GP8 falls from VDD to VSWON), SWB8 turns off (GN8 rises from VSWON to VDD)
    assert found["gp8"][:2] == ("vswon", 0.0)
    assert found["gp8"][2][0][1] == pytest.approx(LIFT_V) and found["gp8"][2][-1][1] == 0.0
    assert found["gn8"][:2] == ("vdd", 0.0)
    assert found["gn8"][2][0][1] == pytest.approx(-LIFT_V) and found["gn8"][2][-1][1] == 0.0
    turn_on_s, turn_off_s = middle_s(found["gp8"][2]), middle_s(found["gn8"][2])
    assert turn_off_s - turn_on_s == pytest.approx(skew_s, abs=1e-15)
    assert min(turn_on_s, turn_off_s) == pytest.approx(events.LEAD_S, abs=1e-15)
    for *_, points in found.values():
        assert points[2][0] - points[1][0] == pytest.approx(events.EDGE_S, abs=1e-15)

    # Tie the gates that stay put
    nets = port_nets(text)
    assert nets["gp7"] == "vswon" and nets["gn7"] == "vdd" and nets["gp9"] == "vdd" and nets["gn9"] == "vswon"
    assert nets["gp8"] == "gp8" and nets["gn8"] == "gn8"


@pytest.mark.parametrize("skew_s", [2 * NS, -2 * NS], ids=["make_before_break", "break_before_make"])
def test_deck_falling_code_edges(root, committed, skew_s):
    found = ramps(render(root, committed, 8, 7, skew_s))
    assert sorted(found) == ["gn8", "gp8"]

    # SWB8 turns on (GN8 falls to VSWON), SW8 turns off (GP8 rises to VDD)
    assert found["gn8"][:2] == ("vswon", 0.0) and found["gn8"][2][0][1] == pytest.approx(LIFT_V)
    assert found["gp8"][:2] == ("vdd", 0.0) and found["gp8"][2][0][1] == pytest.approx(-LIFT_V)
    turn_on_s, turn_off_s = middle_s(found["gn8"][2]), middle_s(found["gp8"][2])
    assert turn_off_s - turn_on_s == pytest.approx(skew_s, abs=1e-15)


def test_deck_full_scale_moves_every_gate(root, committed):
    text = render(root, committed, 15, 0, 1 * NS)
    found = ramps(text)
    assert len(found) == 2 * UNITS
    assert {found[f"gn{k}"][0] for k in range(1, UNITS + 1)} == {"vswon"}
    assert {found[f"gp{k}"][0] for k in range(1, UNITS + 1)} == {"vdd"}
    assert [middle_s(found[f"gn{k}"][2]) for k in range(1, UNITS + 1)] == pytest.approx([events.LEAD_S] * UNITS)
    assert [middle_s(found[f"gp{k}"][2]) for k in range(1, UNITS + 1)] == pytest.approx([events.LEAD_S + NS] * UNITS)
    assert "v(xdut.x1)" in text and "@n.xdut.xswb1.nsg13_hv_pmos[gm]" in text


def test_deck_solver_and_load(root, committed):
    text = render(root, committed, 7, 8, 0.0)
    assert re.search(r"(?m)^\.option reltol=1e-06 abstol=1e-15$", text)
    assert re.search(rf"(?m)^tran {events.GRID_S:.9g} {events.LEAD_S + 20 * NS:.9g} 0 1e-10$", text)
    assert f".include {(root / events.LOAD).resolve()}" in text
    assert re.search(r"(?m)^xloadp outp refp integrator_load$", text)
    assert re.search(r"(?m)^iref vbp 0 dc 200n$", text)
    assert not re.search(r"(?i)\bm\s*=", text)


def test_deck_holds_vbp_only_when_asked(root, committed):
    held = render(root, committed, 7, 8, 0.0, held=True)
    assert re.search(r"(?m)^ghold vbp 0 vbp vbphold 0$", held)
    assert held.index("alter ghold gain = 1") > held.index("\nop\n")
    assert held.index("alter ghold gain = 1") < held.index("\ntran ")
    assert "hold" not in render(root, committed, 7, 8, 0.0, held=False)


def test_deck_ideal_vswon_has_no_generator(root, committed):
    text = render(root, committed, 0, 15, 0.0)
    assert re.search(rf"(?m)^vswon vswon 0 dc {VSWON_V:g}$", text)
    for name in ("xvswoncs", "xvswonsw", "ivswon", "cvswon", "swonhold", "alter @v"):
        assert name not in text


def test_deck_generator_takes_the_place_of_the_source(root, committed):
    text = render(root, committed, 0, 15, 0.0, generator=True)
    assert not re.search(r"(?m)^vswon ", text)

    # Copy the CS half from the sizing file, under a W 0.3 um L 10 um diode and the half's share of the current
    half = f"w={committed.half_w_um:g}u l={committed.l_um:g}u"
    assert re.search(rf"(?m)^xvswoncs vswonx vbp vdd vdd sg13_hv_pmos {half} ng=1$", text)
    assert re.search(r"(?m)^xvswonsw vswon vswon vswonx vdd sg13_hv_pmos w=0\.3u l=10u ng=1$", text)
    assert re.search(r"(?m)^ivswon vswon 0 dc 100n$", text)
    assert "cvswon" not in text

    # Hold VSWON and rewrite every ramp from its level after the op, before the transient
    op, tran = text.index("\nop\n"), text.index("\ntran ")
    assert re.search(r"(?m)^gswonhold vswon 0 vswon vswonheld 0$", text)
    assert op < text.index("alter gswonhold gain = 1") < tran
    for k in range(1, UNITS + 1):
        assert op < text.index(f"alter @vgp{k}[pwl] = ramp_on\n") < tran
        assert op < text.index(f"alter @vgn{k}[pwl] = ramp_off\n") < tran
    assert re.search(rf"(?m)^let ramp_on\[1\] = {VDD_V:g} - final_vswon$", text)
    assert re.search(rf"(?m)^let ramp_off\[3\] = final_vswon - {VDD_V:g}$", text)
    assert re.search(r"(?m)^let ramp_on\[4\] = 5\.5e-09$", text)


def test_deck_generator_free_and_decoupled(root, committed):
    text = render(root, committed, 0, 15, 0.0, generator=True, vswon_held=False, vswon_decap_f=2.2e-12)
    assert re.search(r"(?m)^cvswon vswon vdd 2\.2p$", text)
    assert "swonhold" not in text


@pytest.mark.parametrize("options, reason", [
    ({"vswon_held": False}, "only on its generator"),
    ({"vswon_decap_f": 1e-12}, "only on its generator"),
    ({"generator": True, "vswon_decap_f": -1e-12}, "must not be negative"),
    ({"generator": True, "vswon_decap_f": math.nan}, "not a finite number"),
    ({"generator": "yes"}, "not true or false"),
])
def test_deck_bad_vswon_options_raise(root, committed, options, reason):
    with pytest.raises(events.TransientError, match=reason):
        render(root, committed, 0, 15, 0.0, **options)


def test_bad_vswon_request_raises_before_any_run(root, tmp_path):
    request = {"code_from": 0, "code_to": 15, "skew_s": 0.0, "vswon_held": False}
    with pytest.raises(events.TransientError, match="only on its generator"):
        events.events(tmp_path, "tt", VOUT_V, VSWON_V, [request], **files(root))
    assert not any(tmp_path.iterdir())


def test_job_names_tell_the_vswon_feeds_apart():
    plan = events.plan(0, 15, 0.0)
    names = {events.job_name(plan, events.STOP_S, True),
             events.job_name(plan, events.STOP_S, True, True),
             events.job_name(plan, events.STOP_S, True, True, False),
             events.job_name(plan, events.STOP_S, True, True, False, 1e-12),
             events.job_name(plan, events.STOP_S, True, True, False, 0.1e-12),
             events.job_name(plan, events.STOP_S, False, True, False, 1e-12)}
    assert len(names) == 6
    assert events.job_name(plan, events.STOP_S, True, True, False, 0.1e-12).endswith("_vswonfree_decap100ff")


def test_load_model_values(root):
    text = (root / events.LOAD).read_text()
    assert re.search(r"(?m)^\.subckt integrator_load IN REF$", text)
    assert re.search(r"(?m)^R_VG IN REF 3\.98k$", text) and re.search(r"(?m)^C_VG IN REF 2\.5p$", text)
    # R_vg = 1/(2 pi f_u C_int), C_vg = C_int + C_par
    assert 1 / (2 * math.pi * 20e6 * 2e-12) == pytest.approx(3.98e3, rel=1e-3)


def test_missing_load_model_raises(root, tmp_path):
    paths = {**files(root), "load": tmp_path / "absent.sp"}
    with pytest.raises(events.TransientError, match="netlist is missing"):
        events.events(tmp_path, "tt", VOUT_V, VSWON_V, [{"code_from": 7, "code_to": 8, "skew_s": 0.0}], **paths)


def test_unknown_request_key_raises(root, tmp_path):
    with pytest.raises(events.TransientError, match="unknown keys"):
        events.events(tmp_path, "tt", VOUT_V, VSWON_V, [{"code_from": 7, "code_to": 8, "skew": 0.0}], **files(root))


def test_unknown_corner_raises(root, tmp_path):
    with pytest.raises(events.TransientError, match="no corner 'hot'"):
        events.events(tmp_path, "hot", VOUT_V, VSWON_V, [{"code_from": 7, "code_to": 8, "skew_s": 0.0}],
                      **files(root))


# Reader

def test_reader_takes_a_synthetic_log():
    arrays = events.read_log(log_text(10 * NS), 10 * NS)
    count = events.points(10 * NS)
    assert count == 61 and arrays["t_s"].size == count
    assert arrays["t_s"][0] == pytest.approx(-events.LEAD_S) and arrays["t_s"][20] == 0.0
    assert arrays["i_outp_a"][-1] == pytest.approx(1e-6 + 60e-12)
    assert arrays["final"]["ioutp"] == 1e-6 and arrays["final"]["rvg_ohm"] == 1e-6


def test_reader_copes_with_a_full_run():
    arrays = events.read_log(log_text(events.STOP_S), events.STOP_S)
    assert arrays["t_s"][-1] == pytest.approx(events.STOP_S)


@pytest.mark.parametrize("name", ["ioutp_17", "vx_60", "vswon_33", "final_ioutn", "final_vswon", "points", "rvg_ohm"])
def test_reader_missing_figure_raises(name):
    text = log_text(10 * NS, lambda text: re.sub(rf"(?m)^{name} = .*\n", "", text))
    with pytest.raises(events.TransientError, match=f"missing from the log: {name}"):
        events.read_log(text, 10 * NS)


@pytest.mark.parametrize("value, reason", [("abc", "not a number"), ("nan", "not finite"), ("1e-6 A", "more than")])
def test_reader_garbled_value_raises(value, reason):
    text = log_text(10 * NS, lambda text: re.sub(r"(?m)^vbp_5 = .*$", f"vbp_5 = {value}", text))
    with pytest.raises(events.TransientError, match=reason):
        events.read_log(text, 10 * NS)


def test_reader_wrong_grid_raises():
    shifted = log_text(10 * NS, lambda text: text.replace("time_30 = 7.5", "time_30 = 7.6"))
    with pytest.raises(events.TransientError, match="not the print grid"):
        events.read_log(shifted, 10 * NS)
    short = log_text(10 * NS, lambda text: text.replace("points = 61", "points = 60"))
    with pytest.raises(events.TransientError, match="printed 60 grid points"):
        events.read_log(short, 10 * NS)


def test_reader_error_line_raises():
    text = log_text(10 * NS) + "doAnalyses: TRAN:  Timestep too small; time = 5.5e-09\n"
    with pytest.raises(events.TransientError, match="ngspice error"):
        events.read_log(text, 10 * NS)


def test_elapsed_time_without_a_log_raises(tmp_path):
    with pytest.raises(events.TransientError, match="no deck or log"):
        events.elapsed_s(tmp_path)


# Settling

def step(final, size, tau_s):
    """Current reaching final from final - size at t = 0 with time constant tau_s, flat before."""
    return lambda t: final - size * np.exp(-np.clip(t, 0, None) / tau_s)


@pytest.mark.parametrize("taus_s", [(10 * NS, 6 * NS), (6 * NS, 10 * NS)], ids=["receiving_slower", "other_slower"])
def test_settling_reports_both_outputs(taus_s):
    plan = events.plan(7, 8, 0.0, stop_s=200 * NS)
    result = synthetic(plan, {"ioutp": 1.6e-6, "ioutn": 1.4e-6},
                       {"i_outp_a": step(1.6e-6, UNIT_CURRENT_A, taus_s[0]),
                        "i_outn_a": step(1.4e-6, -UNIT_CURRENT_A, taus_s[1])}, stop_s=200 * NS)
    times = analysis.settling(result, UNIT_CURRENT_A)
    assert times["receiving_output"] == "outp"
    assert times["receiving"] == pytest.approx(taus_s[0] * math.log(100), rel=2e-3)
    assert times["other"] == pytest.approx(taus_s[1] * math.log(100), rel=2e-3)


def test_settling_bound_is_one_unit_whatever_the_step():
    plan = events.plan(15, 0, 0.0, stop_s=200 * NS)
    size = UNITS * UNIT_CURRENT_A
    result = synthetic(plan, {"ioutp": 0.0, "ioutn": 3e-6},
                       {"i_outn_a": step(3e-6, size, 10 * NS), "i_outp_a": step(0.0, -size, 10 * NS)}, stop_s=200 * NS)
    times = analysis.settling(result, UNIT_CURRENT_A)
    assert times["receiving_output"] == "outn"
    assert times["receiving"] == pytest.approx(10 * NS * math.log(1500), rel=2e-3)


def test_settling_just_inside_and_outside_at_the_end():
    plan = events.plan(7, 8, 0.0, stop_s=20 * NS)
    bound = 0.01 * UNIT_CURRENT_A
    for offset, settles in ((0.99 * bound, True), (1.01 * bound, False)):
        result = synthetic(plan, {"ioutp": 1.6e-6, "ioutn": 1.4e-6},
                           {"i_outp_a": lambda t, offset=offset: 1.6e-6 - offset + 0 * t,
                            "i_outn_a": lambda t: 1.4e-6 + 0 * t}, stop_s=20 * NS)
        if settles:
            assert analysis.settling(result, UNIT_CURRENT_A)["receiving"] == 0.0
        else:
            with pytest.raises(events.TransientError, match="still outside"):
                analysis.settling(result, UNIT_CURRENT_A)


# Initial deviations, sign convention (26) in the PMOS frame

@pytest.mark.parametrize("above_v", [0.02, -0.02], ids=["x_above_final", "x_below_final"])
def test_v_xi_sign(above_v):
    plan = events.plan(7, 8, -2 * NS, stop_s=20 * NS)
    result = synthetic(plan, {"vx": 2.7, "ioutp": 1.6e-6, "ioutn": 1.4e-6},
                       {"v_x_v": lambda t: 2.7 + above_v * np.exp(-np.clip(t - plan.start_s, 0, None) / NS),
                        "i_outp_a": lambda t: 1.6e-6 - 1e-7 + 0 * t})
    v_xi, v_oi = analysis.initial_deviations(result)
    # X nearer VDD than its final value reads as a negative v_xi
    assert v_xi == pytest.approx(-above_v)
    assert v_oi == pytest.approx(3980.0 * 1e-7)
    assert analysis.relaxation_pole(result) == pytest.approx(1 / NS, rel=1e-6)


def test_primed_frame():
    assert frame.primed(3.3, 3.0) == pytest.approx(0.3)
    assert frame.primed(3.3, 2.7) > frame.primed(3.3, 2.8)


def test_relaxation_too_short_to_fit():
    plan = events.plan(7, 8, 0.0, stop_s=20 * NS)
    result = synthetic(plan, {"vx": 2.7}, {"v_x_v": lambda t: 2.7 + 0.02 * (t <= plan.start_s)})
    assert math.isnan(analysis.relaxation_pole(result))


# Disturbances of VBP and VSWON

BOUND_A = 0.01 * UNIT_CURRENT_A
GENERATOR_HELD = {"generator": True}
VSWON_FREE = {"generator": True, "vswon_held": False, "vswon_decap_f": 1e-12}


def kick(size, tau_s, late=0.0):
    """Output error of size at t = 0 decaying with tau_s, plus a constant late offset."""
    return lambda t: size * np.exp(-np.clip(t, 0, None) / tau_s) * (t >= 0) + late * (t >= 0)


def pair(errors, stop_s=100 * NS, held_vswon=GENERATOR_HELD, free_vswon=VSWON_FREE, free_vbp_held=True):
    """(held, free) runs of 0 -> 15 whose outputs differ by errors[output](t); the held run holds VBP."""
    plan = events.plan(0, 15, 0.0, stop_s=stop_s)
    base = {"i_outp_a": step(3e-6, 3e-6, 10 * NS), "i_outn_a": step(0.0, -3e-6, 10 * NS)}
    held = synthetic(plan, {"ioutp": 3e-6}, base, stop_s=stop_s, **held_vswon)
    free_signals = {name: (lambda t, name=name: base[name](t) + errors.get(name, lambda t: 0 * t)(t)) for name in base}
    free_signals["v_swon_v"] = lambda t: VSWON_V + 0.05 * (t >= 0)
    free_signals["v_bp_v"] = lambda t: 2.4 + 1e-4 * (np.abs(t - NS) < 0.1 * NS)
    free = synthetic(plan, {"ioutp": 3e-6}, free_signals, stop_s=stop_s, held=free_vbp_held, **free_vswon)
    return held, free


def test_disturbance_of_vbp_reads_the_difference_of_two_runs():
    plan = events.plan(0, 15, 0.0, stop_s=100 * NS)
    held = synthetic(plan, {"vbp": 2.4}, {"i_outp_a": step(3e-6, 3e-6, 10 * NS)}, stop_s=100 * NS)
    free = synthetic(plan, {"vbp": 2.4}, {"i_outp_a": lambda t: step(3e-6, 3e-6, 10 * NS)(t) + kick(10e-9, 2 * NS)(t),
                                          "v_bp_v": lambda t: 2.4 + 1e-4 * (np.abs(t - NS) < 0.1 * NS)},
                     stop_s=100 * NS, held=False)
    figures = analysis.disturbance(held, free, UNIT_CURRENT_A)
    assert figures["vbp_move_v"] == pytest.approx(1e-4) and "vswon_move_v" not in figures
    assert figures["settled_s"] == pytest.approx(2 * NS * math.log(5), rel=1e-3)
    assert figures["stop_s"] == pytest.approx(100 * NS)


def test_disturbance_of_vswon_reads_its_move():
    held, free = pair({"i_outp_a": kick(-10e-9, 2 * NS)})
    figures = analysis.disturbance(held, free, UNIT_CURRENT_A)
    assert figures["vswon_move_v"] == pytest.approx(0.05) and "vbp_move_v" not in figures
    assert figures["settled_s"] == pytest.approx(2 * NS * math.log(5), rel=1e-3)


def test_disturbance_of_both_nodes_reads_both_moves():
    held, free = pair({"i_outn_a": kick(10e-9, 2 * NS)}, free_vbp_held=False)
    figures = analysis.disturbance(held, free, UNIT_CURRENT_A)
    assert figures["vbp_move_v"] == pytest.approx(1e-4) and figures["vswon_move_v"] == pytest.approx(0.05)


@pytest.mark.parametrize("late, settles", [(0.99, True), (1.01, False)], ids=["just_inside", "just_outside"])
def test_disturbance_just_inside_and_outside_the_bound_at_the_stop(late, settles):
    held, free = pair({"i_outp_a": kick(10e-9, 2 * NS, late * BOUND_A)})
    figures = analysis.disturbance(held, free, UNIT_CURRENT_A)
    assert figures["error_at_stop_a"] == pytest.approx(late * BOUND_A)
    if settles:
        # 10 nA e^(-t/2 ns) + 0.99 bound falls to the bound where the kick is 0.01 bound
        assert figures["settled_s"] == pytest.approx(2 * NS * math.log(10e-9 / (0.01 * BOUND_A)), rel=1e-3)
    else:
        assert math.isinf(figures["settled_s"])


@pytest.mark.parametrize("taus_s", [(2 * NS, 5 * NS), (5 * NS, 2 * NS)], ids=["outn_slower", "outp_slower"])
def test_disturbance_takes_the_slower_output(taus_s):
    held, free = pair({"i_outp_a": kick(10e-9, taus_s[0]), "i_outn_a": kick(-10e-9, taus_s[1])})
    figures = analysis.disturbance(held, free, UNIT_CURRENT_A)
    assert figures["settled_s"] == pytest.approx(max(taus_s) * math.log(5), rel=1e-3)


def test_disturbance_of_mismatched_runs_raises():
    held, free = pair({})
    with pytest.raises(events.TransientError, match="not the same event"):
        analysis.disturbance(held, synthetic(events.plan(0, 15, 1 * NS, stop_s=100 * NS), {}, {}, stop_s=100 * NS,
                                             **VSWON_FREE), UNIT_CURRENT_A)
    with pytest.raises(events.TransientError, match="differ in generator"):
        analysis.disturbance(pair({}, held_vswon={})[0], free, UNIT_CURRENT_A)
    with pytest.raises(events.TransientError, match="holds vswon, which the held run leaves free"):
        analysis.disturbance(free, held, UNIT_CURRENT_A)
    with pytest.raises(events.TransientError, match="leaves no node free"):
        analysis.disturbance(held, held, UNIT_CURRENT_A)
    held, free = pair({}, held_vswon={**VSWON_FREE, "vswon_decap_f": 2e-12}, free_vbp_held=False)
    with pytest.raises(events.TransientError, match="different decoupling"):
        analysis.disturbance(held, free, UNIT_CURRENT_A)


def test_disturbance_with_a_missing_figure_raises():
    held, free = pair({})
    free.v_swon_v = None
    with pytest.raises(events.TransientError, match="no waveform of vswon"):
        analysis.disturbance(held, free, UNIT_CURRENT_A)
    held, free = pair({})
    del free.final["vswon"]
    with pytest.raises(events.TransientError, match="no final value of vswon"):
        analysis.disturbance(held, free, UNIT_CURRENT_A)


@pytest.mark.parametrize("order", [(1e-12, 10e-12, 30e-12), (30e-12, 10e-12, 1e-12)], ids=["rising", "falling"])
def test_smallest_decap_that_settles_in_time(order):
    settled = {1e-12: 50 * NS, 10e-12: 20 * NS, 30e-12: 15 * NS}
    figures = {decap_f: {"settled_s": settled[decap_f]} for decap_f in order}
    assert analysis.smallest_decap(figures, 20 * NS) == 10e-12
    assert analysis.smallest_decap(figures, 19.99 * NS) == 30e-12
    assert analysis.smallest_decap({**figures, 30e-12: {"settled_s": math.inf}}, 19.99 * NS) is None


def test_disturbance_requests_pair_each_free_run_with_its_reference():
    requests = report.disturbance_requests(NS, 2000 * NS, [1e-12, 10e-12])
    assert set(requests) == {"ideal_held", "vbp_free", "generator_held", "vbp_free_generator", "vswon_free",
                             "vswon_decap_0", "vswon_decap_1"}
    assert requests["vbp_free"] == {**requests["ideal_held"], "held": False}
    assert requests["generator_held"] == {**requests["ideal_held"], "generator": True}
    assert requests["vswon_decap_1"] == {**requests["generator_held"], "vswon_held": False, "vswon_decap_f": 10e-12}
    assert all(request["stop_s"] == 2000 * NS for request in requests.values())


# Report

def fake_events(calls, charge_c=400e-21, conditions=None):
    """Stand-in for events.events: each output steps with 10 ns. A free VSWON rises by 65 fC over its
    capacitor and adds charge_c / decap (A per F) to OUTP, decaying with 10 ns. conditions, when given,
    collects the work folder, corner, levels and workers of each call."""
    def run(work, corner_name, vout_v, vswon_v, requests, workers=None, **options):
        calls.append(requests)
        if conditions is not None:
            conditions.append((work, corner_name, vout_v, vswon_v, workers))
        found = []
        for request in requests:
            stop_s = request.get("stop_s", events.STOP_S)
            plan = events.plan(request["code_from"], request["code_to"], request["skew_s"],
                               request.get("edge_s", events.EDGE_S), stop_s=stop_s)
            final_p = request["code_to"] * UNIT_CURRENT_A
            final_n = (UNITS - request["code_to"]) * UNIT_CURRENT_A
            start_p = request["code_from"] * UNIT_CURRENT_A
            vswon = {key: request[key] for key in ("generator", "vswon_held", "vswon_decap_f") if key in request}
            signals = {"i_outp_a": step(final_p, final_p - start_p, 10 * NS),
                       "i_outn_a": step(final_n, start_p - final_p, 10 * NS),
                       "v_bp_v": lambda t: 2.4 + 0 * t, "v_swon_v": lambda t: VSWON_V + 0 * t}
            if not request.get("vswon_held", True):
                decap_f = request.get("vswon_decap_f", 0.0)
                # Leave the undecoupled node 5 nA off for good
                size, late = (charge_c / decap_f, 0.0) if decap_f else (1e-6, 5e-9)
                signals["i_outp_a"] = (lambda t, size=size, late=late, base=signals["i_outp_a"]:
                                       base(t) + kick(size, 10 * NS, late)(t))
                move_v = 65e-15 / decap_f if decap_f else 1.0
                signals["v_swon_v"] = lambda t, move_v=move_v: VSWON_V + move_v * (t >= 0)
            found.append(synthetic(plan, {"ioutp": final_p, "ioutn": final_n}, signals, stop_s=stop_s,
                                   held=request.get("held", True), **vswon))
        return found

    return run


def temper_transient(*arguments):
    """Exit status of `temper transient --work unused` with the arguments, run in this process."""
    return cli.main(["transient", "--work", "unused", *arguments])


def test_report_picks_the_least_capacitor_that_settles_in_time(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(events, "events", fake_events(calls))
    assert temper_transient("--skews", "0", "--disturbance-stop", "300", "--decaps", "100,1,10") == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))

    # 400 nA on 1 pF settles in 10 ns ln(200), 40 nA on 10 pF in 10 ns ln(20) and 4 nA on 100 pF in 10 ns ln(2)
    found = {line.split(":")[0]: line for line in lines if line.startswith("(")}
    assert ("VSWON moves 65.0000 mV; output error below 0.01 I_u from 52.98 ns on; stop 300 ns"
            in found["(c) VSWON free, 1 pF to VDD"])
    assert "from 29.96 ns on" in found["(c) VSWON free, 10 pF to VDD"]
    assert "from 6.93 ns on" in found["(c) VSWON free, 100 pF to VDD"]
    assert "VSWON moves 1000.0000 mV; output error still 5.000 nA at the stop" in found["(b) VSWON free, no decoupling"]
    assert "VBP moves 0.0000 mV, VSWON moves 0.6500 mV" in found["(d) VBP and VSWON free, 100 pF to VDD"]
    assert len(calls) == 2 and calls[1][0]["vswon_decap_f"] == pytest.approx(100e-12)
    assert (calls[1][0]["held"], calls[1][0]["vswon_held"]) == (False, False)


def test_report_without_a_capacitor_in_time_takes_the_largest(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(events, "events", fake_events(calls, charge_c=4e-18))
    assert temper_transient("--skews", "0", "--disturbance-stop", "300", "--decaps", "1,10") == 0
    out = capsys.readouterr().out
    assert "(d) no capacitor of 1,10 pF settles the VSWON error by 20 ns; the largest is taken" in out
    assert calls[1][0]["vswon_decap_f"] == pytest.approx(10e-12)


def test_report_runs_a_request_it_shares_once(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(events, "events", fake_events(calls))
    stop_ns = f"{events.STOP_S * 1e9:g}"
    assert temper_transient("--skews", "0", "--disturbance-stop", stop_ns, "--decaps", "100") == 0
    names = [events.job_name(events.plan(r["code_from"], r["code_to"], r["skew_s"], stop_s=r["stop_s"]),
                             r["stop_s"], r.get("held", True), r.get("generator", False),
                             r.get("vswon_held", True), r.get("vswon_decap_f", 0.0)) for r in calls[0]]
    assert len(names) == len(set(names)) == 2 + 5
    assert sum(line.startswith("c0to15_skew+0ns") for line in capsys.readouterr().out.splitlines()) == 1


@pytest.mark.parametrize("argument", ["--decaps=0,1", "--decaps=-1", "--skews=0,nan", "--disturbance-limit=inf"])
def test_report_garbled_list_fails(monkeypatch, capsys, argument):
    monkeypatch.setattr(events, "events", fake_events([]))
    assert temper_transient(argument) == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("ERROR transient")


@pytest.mark.parametrize("lists", [([], [1e-12]), ([0.0], [])], ids=["no_skew", "no_capacitor"])
def test_report_of_an_empty_list_fails(monkeypatch, capsys, lists):
    calls = []
    monkeypatch.setattr(events, "events", fake_events(calls))
    skews_s, decaps_f = lists
    assert report.report("unused", "tt", VOUT_V, VSWON_V, events.EDGE_S, skews_s, 300 * NS, decaps_f, 20 * NS, 1) == 2
    last = capsys.readouterr().out.splitlines()[-1]
    assert last == "ERROR transient: the report needs at least one skew and one capacitor"
    assert not calls


@pytest.mark.parametrize("argument", ["--decaps=1,x", "--skews=0,,1", "--skews="])
def test_report_unparsed_list_fails(monkeypatch, capsys, argument):
    calls = []
    monkeypatch.setattr(events, "events", fake_events(calls))
    with pytest.raises(SystemExit) as stop:
        temper_transient(argument)
    assert stop.value.code == 2 and not calls
    option, text = argument.split("=")
    assert f"error: argument {option}: {text!r} is not a list of numbers" in capsys.readouterr().err


def test_every_report_option_reaches_the_runs(monkeypatch, capsys):
    calls, conditions = [], []
    monkeypatch.setattr(events, "events", fake_events(calls, conditions=conditions))
    assert cli.main(["transient", "--work", "elsewhere", "--corner", "ss_hot", "--vout", "1.5", "--vswon", "1.6",
                     "--edge", "0.5", "--skews=-1,2", "--disturbance-stop", "300", "--decaps", "1,10",
                     "--disturbance-limit", "40", "--workers", "3"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("temper transient: ss_hot, vout 1.5 V, VSWON 1.6 V, edge 0.5 ns\n")
    assert conditions == [(Path("elsewhere"), "ss_hot", 1.5, 1.6, 3)] * 2
    standard = [request for request in calls[0] if request["stop_s"] == events.STOP_S]
    assert {(r["code_from"], r["code_to"], r["skew_s"]) for r in standard} == {
        (7, 8, -1e-9), (7, 8, 2e-9), (0, 15, -1e-9), (0, 15, 2e-9)}
    assert {request["edge_s"] for request in calls[0]} == {0.5e-9}
    disturbed = [request for request in calls[0] if request["stop_s"] != events.STOP_S]
    assert [request["stop_s"] for request in disturbed] == pytest.approx([300e-9] * 7)
    assert sorted(request["vswon_decap_f"] for request in disturbed if "vswon_decap_f" in request) == \
        pytest.approx([1e-12, 10e-12])

    # 40 nA on 10 pF settles in 29.96 ns, inside 40 ns; 400 nA on 1 pF in 52.98 ns is not
    assert calls[1][0]["vswon_decap_f"] == pytest.approx(10e-12)


def test_report_workers_default_to_the_cpus_this_process_may_use(monkeypatch, capsys):
    conditions = []
    monkeypatch.setattr(events, "events", fake_events([], conditions=conditions))
    assert temper_transient("--skews", "0", "--disturbance-stop", "300", "--decaps", "1") == 0
    assert {workers for *_, workers in conditions} == {len(os.sched_getaffinity(0))}


def test_report_failed_run_fails(monkeypatch, capsys):
    def fail(*args, **options):
        raise spice.SpiceError("code0to15: ngspice exited with 1 (no convergence)")

    monkeypatch.setattr(events, "events", fail)
    assert temper_transient() == 2
    assert "no convergence" in capsys.readouterr().out.splitlines()[-1]


# ngspice

@pytest.mark.ngspice
def test_single_unit_event_at_zero_skew(root, tmp_path):
    result = events.event(tmp_path, "tt", VOUT_V, VSWON_V, 7, 8, 0.0, stop_s=100 * NS, **files(root))
    times = analysis.settling(result, UNIT_CURRENT_A)
    v_xi, v_oi = analysis.initial_deviations(result)
    print(f"7 -> 8: final {result.final['ioutp'] * 1e9:.3f} / {result.final['ioutn'] * 1e9:.3f} nA, settles "
          f"{times['receiving'] * 1e9:.2f} / {times['other'] * 1e9:.2f} ns, v_xi {v_xi * 1e3:+.2f} mV, "
          f"v_oi {v_oi * 1e3:+.4f} mV, run {result.run_s:.1f} s")
    assert result.final["ioutp"] == pytest.approx(8 * UNIT_CURRENT_A, rel=0.01)
    assert result.final["ioutn"] == pytest.approx(7 * UNIT_CURRENT_A, rel=0.01)
    assert (result.final["rvg_ohm"], result.final["cvg_f"]) == (3980.0, pytest.approx(2.5e-12))

    # Start from code 7: the transient's ramps, not the op's dc levels, hold before the edge
    assert result.i_outp_a[0] == pytest.approx(7 * UNIT_CURRENT_A, rel=0.01)
    assert result.i_outn_a[0] == pytest.approx(8 * UNIT_CURRENT_A, rel=0.01)
    assert 0 < times["receiving"] < 100 * NS and 0 < times["other"] < 100 * NS
    assert v_oi > 0

    # Expect the held VBP to stay within a microvolt
    assert np.ptp(result.v_bp_v) < 1e-6


@pytest.mark.ngspice
def test_generator_feeds_vswon_and_takes_the_turning_on_charge(root, tmp_path):
    base = {"code_from": 0, "code_to": 15, "skew_s": 0.0, "stop_s": 20 * NS, "generator": True}
    held, free = events.events(tmp_path, "tt", VOUT_V, VSWON_V,
                                  [base, {**base, "vswon_held": False, "vswon_decap_f": 1e-12}], workers=2,
                               **files(root))
    figures = analysis.disturbance(held, free, UNIT_CURRENT_A)
    print(f"generator: VSWON {held.vswon_v:.4f} V, X {held.final['vx']:.4f} V, on switch |VDS| "
          f"{abs(held.final['vds_sw']):.4f} V, VDSsat {abs(held.final['vdss_sw']):.4f} V; on 1 pF VSWON moves "
          f"{figures['vswon_move_v'] * 1e3:.2f} mV, runs {held.run_s:.1f} / {free.run_s:.1f} s")

    # Read the generator's level, about 1.5 V of replica diode below VBP, with the on switches saturated
    assert held.vswon_v == held.final["vswon"] and 0.5 < held.vswon_v < held.final["vbp"] - 1.0
    assert abs(held.final["vds_sw"]) > abs(held.final["vdss_sw"])

    # Start from code 0: the ramps follow the generator's level, not the ideal one
    assert abs(held.i_outp_a[0]) < 0.01 * UNIT_CURRENT_A
    assert held.i_outn_a[0] == pytest.approx(UNITS * UNIT_CURRENT_A, rel=0.01)
    assert np.ptp(held.v_swon_v) < 1e-3

    # Lift the free VSWON with the turning-on gates' charge, and keep it there
    assert free.v_swon_v[-1] - free.final["vswon"] > 0.02 and figures["vswon_move_v"] > 0.02


@pytest.mark.ngspice
def test_failed_transient_raises(root, committed, tmp_path):
    text = render(root, committed, 7, 8, 0.0)
    # Cut the step limit below ngspice's least step so the transient aborts
    broken = text.replace(" 0 1e-10\n", " 0 1e-30\n")
    assert broken != text
    job = spice.Job("broken", broken, events.figure_names(20 * NS))
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.run(job, tmp_path / job.name)


def test_pole_fit_counts_every_changing_unit():
    plan = events.plan(0, 15, 0.0, stop_s=200 * NS)
    tau_x_s, tau_o_s = 1 * NS, 10 * NS
    result = synthetic(plan, {"vx": 2.7, "ioutp": 3e-6, "gm_sw": 4e-6, "gmb_sw": 1e-6, "gds_sw": 0.0},
                       {"v_x_v": lambda t: 2.7 + 0.02 * np.exp(-np.clip(t - plan.start_s, 0, None) / tau_x_s),
                        "i_outp_a": step(3e-6, 3e-6, tau_o_s)}, stop_s=200 * NS)
    row = analysis.pole_fit(result)
    assert row["c_x_f"] == pytest.approx(5e-6 * tau_x_s, rel=1e-6)
    assert row["c_o_f"] == pytest.approx(tau_o_s / 3980.0, rel=1e-3)
    expected = UNITS * row["v_xi_v"] * row["c_x_f"] / (row["v_oi_v"] * row["c_o_f"])
    assert row["v_xi_v"] < 0 and row["gamma_x"] == pytest.approx(expected) and row["gamma_x"] < 0
