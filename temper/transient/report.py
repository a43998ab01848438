"""Report set of the switching events"""

import math
import time

from .. import kit, numbers, spice
from . import events
from .analysis import disturbance, initial_deviations, pole_fit, settling, smallest_decap
from .events import HOLDS, STOP_S, TransientError

# Levels of both loads and of an on switch's gate, V
VOUT_V = 1.65
VSWON_V = 1.73
# Single-unit event reported beside full scale
CROSSING_CODES = (7, 8)
# Runs of the disturbance report: three time constants of the 6.6 us pole of the VBP bus
DISTURBANCE_STOP_S = 20e-6
# Decoupling capacitors from VSWON to VDD tried by the report, F, in steps of about sqrt(10)
VSWON_DECAPS_F = (0.1e-12, 1e-12, 3e-12, 10e-12, 30e-12, 100e-12)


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


def _disturbance_line(label, figures, result):
    moves = ", ".join(f"{node.upper()} moves {figures[f'{node}_move_v'] * 1e3:.4f} mV" for node in HOLDS
                      if f"{node}_move_v" in figures)
    if math.isinf(figures["settled_s"]):
        settles = f"output error still {figures['error_at_stop_a'] * 1e9:.3f} nA at the stop"
    else:
        settles = f"output error below 0.01 I_u from {figures['settled_s'] * 1e9:.2f} ns on"
    return f"{label}: {moves}; {settles}; stop {figures['stop_s'] * 1e9:.0f} ns, run {result.run_s:.1f} s"


def report(work, corner, vout_v, vswon_v, edge_s, skews_s, disturbance_stop_s, decaps_f, disturbance_limit_s,
           workers):
    """Print the report set and return the exit status, 2 when it cannot run.

    The set is 7 -> 8 and 0 -> 15 at each skew, and the disturbances of 0 -> 15 by VBP and VSWON.
    """
    print(f"temper transient: {corner}, vout {vout_v:g} V, VSWON {vswon_v:g} V, edge {edge_s * 1e9:g} ns", flush=True)
    started = time.monotonic()
    try:
        skews_s = [numbers.finite(skew_s, "skews", TransientError) for skew_s in skews_s]
        decaps_f = [numbers.finite(decap_f, "decaps", TransientError) for decap_f in decaps_f]
        decaps_pf = ",".join(f"{decap_f * 1e12:g}" for decap_f in decaps_f)
        if not skews_s or not decaps_f:
            raise TransientError("the report needs at least one skew and one capacitor")
        if any(decap_f <= 0 for decap_f in decaps_f):
            raise TransientError(f"decaps {decaps_pf} pF must be positive")
        limit_s = numbers.finite(disturbance_limit_s, "disturbance limit", TransientError)
        iunit_a = events.unit_current_a()

        # Run the events at each skew with the disturbance set
        requests = [{"code_from": a, "code_to": b, "skew_s": skew, "edge_s": edge_s, "stop_s": STOP_S}
                    for a, b in (CROSSING_CODES, (0, 15)) for skew in skews_s]
        labelled = disturbance_requests(edge_s, disturbance_stop_s, decaps_f)
        keys = []
        for request in [*requests, *labelled.values()]:
            if _request_key(request) not in keys:
                keys.append(_request_key(request))
        results = events.events(work, corner, vout_v, vswon_v, [dict(key) for key in keys], workers,
                                progress="transient")
        runs = {label: results[keys.index(_request_key(request))] for label, request in labelled.items()}
        standard = [results[keys.index(_request_key(request))] for request in requests]

        # Print settling and initial deviations
        for result in standard:
            times = settling(result, iunit_a)
            v_xi, v_oi = initial_deviations(result)
            name = f"c{result.plan.code_from}to{result.plan.code_to}_skew{result.plan.skew_s * 1e9:+g}ns"
            print(f"{name}: t_receiving {times['receiving'] * 1e9:.2f} ns, t_other {times['other'] * 1e9:.2f} ns, "
                  f"v_xi {v_xi * 1e3:+.3f} mV, v_oi {v_oi * 1e3:+.4f} mV, final {result.final['ioutp'] * 1e9:.3f} / "
                  f"{result.final['ioutn'] * 1e9:.3f} nA, run {result.run_s:.1f} s")

        # Print the pole fits
        for result in standard:
            row = pole_fit(result)
            print(f"c{result.plan.code_from}to{result.plan.code_to} skew {row['skew_s'] * 1e9:+g} ns: "
                  f"P_X {row['p_x_rad_per_s']:.4g} rad/s, "
                  f"g_mSW {row['gm_sw_s'] * 1e6:.3f} uS, C_X {row['c_x_f'] * 1e15:.2f} fF, "
                  f"P_o {row['p_o_rad_per_s']:.4g} rad/s, C_o {row['c_o_f'] * 1e12:.4f} pF, "
                  f"gamma_X {row['gamma_x']:+.4f}")

        # Compare the operating points of the two VSWON feeds
        for label, feed in (("ideal_held", f"ideal source at {vswon_v:g} V"), ("generator_held", "generator")):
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
            print(f"(d) no capacitor of {decaps_pf} pF settles the VSWON error by {limit_s * 1e9:g} ns; "
                  f"the largest is taken")
        both = events.events(work, corner, vout_v, vswon_v,
                             [{**labelled["generator_held"], "held": False, "vswon_held": False,
                               "vswon_decap_f": chosen_f}], workers, progress="transient")[0]
        figures = disturbance(runs["generator_held"], both, iunit_a)
        print(_disturbance_line(f"(d) VBP and VSWON free, {chosen_f * 1e12:g} pF to VDD", figures, both))
    except (TransientError, spice.SpiceError, kit.KitError, OSError) as error:
        print(f"ERROR transient: {error}")
        return 2
    print(f"run_s = {time.monotonic() - started:.1f}")
    return 0
