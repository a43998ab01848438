"""Optimum gate biases"""

from .device import ModelError, overdrive_v, threshold_v
from .frame import node, primed

ITERATIONS = 100


def _threshold(case, device, vsb_v):
    return threshold_v(device, case.gamma_sqrt_v, case.two_phi_f_v, vsb_v)


def output_headroom_v(case, vout_v):
    """V'_o, the output taken from VDD down; the least, V'_o^min, is at the highest vout."""
    return primed(case.vdd_v, vout_v)


def optimum_simple(case):
    """SW gate node voltage (V) of (10), with the SW threshold at its own source-to-bulk voltage.

    At the optimum both devices have the same margin, so V'_X = (V'_o^min + V_OD^CS - V_OD^SW)/2
    follows without iteration, and V'_gSW = V_T^SW(V'_X) + (V'_o^min + V_OD^CS + V_OD^SW)/2.
    """
    vod_cs = overdrive_v(case.cs, case.iunit_a)
    vod_sw = overdrive_v(case.sw, case.iunit_a)
    headroom = output_headroom_v(case, case.vout_max_v)
    x_primed = (headroom + vod_cs - vod_sw) / 2
    gate_primed = _threshold(case, case.sw, x_primed) + (headroom + vod_cs + vod_sw) / 2   # (10)
    return node(case.vdd_v, gate_primed)


def optimum_cascoded(case):
    """CAS and SW gate node voltages (V) of (11), each threshold at its own source-to-bulk voltage.

    At the optimum the three devices share one margin m = (V'_o^min - sum V_OD)/3.
    """
    if case.cas is None:
        raise ModelError(f"{case.name}: the cascoded cell needs a cas device")
    vod_cs = overdrive_v(case.cs, case.iunit_a)
    vod_cas = overdrive_v(case.cas, case.iunit_a)
    vod_sw = overdrive_v(case.sw, case.iunit_a)
    headroom = output_headroom_v(case, case.vout_max_v)
    margin = (headroom - vod_cs - vod_cas - vod_sw) / 3
    y_primed = vod_cs + margin
    x_primed = y_primed + vod_cas + margin
    cas_primed = _threshold(case, case.cas, y_primed) + (headroom + 2 * vod_cs + 2 * vod_cas - vod_sw) / 3   # (11)
    sw_primed = _threshold(case, case.sw, x_primed) + (2 * headroom + vod_cs + vod_cas + vod_sw) / 3          # (11)
    return node(case.vdd_v, cas_primed), node(case.vdd_v, sw_primed)


def source_primed(case, device, gate_v):
    """V' of a follower's source (SW or CAS) at a gate node voltage: V'_g - V_T(V'_s) - V_OD, solved
    by fixed-point iteration because the threshold depends on the source itself."""
    gate_primed = primed(case.vdd_v, gate_v)
    vod = overdrive_v(device, case.iunit_a)
    source = gate_primed - device.vt_v - vod
    for _ in range(ITERATIONS):
        if source < 0:
            raise ModelError(f"{case.name}: gate at {gate_v:.3f} V leaves no room for the device below VDD")
        updated = gate_primed - _threshold(case, device, source) - vod
        if abs(updated - source) < 1e-12:
            return updated
        source = updated
    raise ModelError(f"{case.name}: source voltage did not converge in {ITERATIONS} iterations")
