"""Output impedance"""

from .bias import output_headroom_v, source_primed
from .device import ModelError, output_resistance_ohm, overdrive_v, transconductance_s


def margins_simple(case, vswon_v, vout_v):
    """Margins V_DS - V_OD of CS and SW (V, from VDD down) at a SW gate bias and output."""
    x_primed = source_primed(case, case.sw, vswon_v)
    headroom = output_headroom_v(case, vout_v)
    return {"cs": x_primed - overdrive_v(case.cs, case.iunit_a),
            "sw": headroom - x_primed - overdrive_v(case.sw, case.iunit_a)}


def margins_cascoded(case, vbc_v, vswon_v, vout_v):
    """Margins V_DS - V_OD of CS, CAS and SW (V) at the two gate biases and an output."""
    if case.cas is None:
        raise ModelError(f"{case.name}: the cascoded cell needs a cas device")
    y_primed = source_primed(case, case.cas, vbc_v)
    x_primed = source_primed(case, case.sw, vswon_v)
    headroom = output_headroom_v(case, vout_v)
    return {"cs": y_primed - overdrive_v(case.cs, case.iunit_a),
            "cas": x_primed - y_primed - overdrive_v(case.cas, case.iunit_a),
            "sw": headroom - x_primed - overdrive_v(case.sw, case.iunit_a)}


def _rds(case, device, margin_v, name, vsb_v=0.0):
    vod = overdrive_v(device, case.iunit_a)
    return output_resistance_ohm(device, case.iunit_a, margin_v + vod, vod, name, vsb_v)


def rout_simple_ohm(case, vswon_v, vout_v):
    """R_out = g_mSW r_dsSW r_dsCS, (4) and (8), with (7) at each device's own size and source-to-bulk voltage."""
    margin = margins_simple(case, vswon_v, vout_v)
    x_primed = source_primed(case, case.sw, vswon_v)
    return (transconductance_s(case.sw, case.iunit_a)
            * _rds(case, case.sw, margin["sw"], "SW", x_primed) * _rds(case, case.cs, margin["cs"], "CS"))


def rout_cascoded_ohm(case, vbc_v, vswon_v, vout_v):
    """R_out = g_mSW g_mCAS r_dsSW r_dsCAS r_dsCS, (5) and (9)."""
    margin = margins_cascoded(case, vbc_v, vswon_v, vout_v)
    x_primed = source_primed(case, case.sw, vswon_v)
    y_primed = source_primed(case, case.cas, vbc_v)
    return (transconductance_s(case.sw, case.iunit_a) * transconductance_s(case.cas, case.iunit_a)
            * _rds(case, case.sw, margin["sw"], "SW", x_primed) * _rds(case, case.cas, margin["cas"], "CAS", y_primed)
            * _rds(case, case.cs, margin["cs"], "CS"))
