"""Checks of a sized simple cell"""

from ..dynamic import cell as dynamic_cell
from ..dynamic import optimum, poles
from ..static import saturation
from ..static.case import Device
from ..static.device import ModelError, output_resistance_ohm
from .inputs import by_length

GAMMA_SETTINGS = ("zero", "optimum")


def _device(corner, w_um, l_um):
    """A device of the static model with the record's constants at the nearest characterised length."""
    lengths = [row["l_um"] for row in corner.technology["by_length"]]
    constants = by_length(corner, min(max(l_um, lengths[0]), lengths[-1]))
    return Device(w_um=w_um, l_um=l_um, kprime_ua_per_v2=constants["kprime_ua_per_v2"], vt_v=constants["vt_v"],
                  kds_um_per_sqrt_v=constants["kds_um_per_sqrt_v"], phi_o_v=constants["phi_o_v"])


def rout(inputs, corner, design):
    """R_out of (8) at each output of the rout row, ohm, and how each was found.

    R_out = r_dsCS (1 + g_mSW r_dsSW), with PSP's r_ds of the CS (the table's, at |V_DS| 0.5 V) and g_m
    of the switch. r_dsSW is (7) with PSP's vdss in place of V_OD; where the switch sits closer to its
    edge than (7)'s fitted phi_o reaches, the switch's term is left out, which only lowers R_out.
    """
    point = design["corners"][corner.name]
    x_primed = point["x_equal_primed_v"]
    cs = saturation.cs_point(corner.saturation, design["w_um"], design["l_um"])
    switch = saturation.sw_point(corner.saturation, design["sw_w_um"], design["sw_l_um"], x_primed)
    device = _device(corner, design["sw_w_um"], design["sw_l_um"])
    found = {}
    for vout in inputs.rout_vout_v:
        vds = corner.vdd_v - vout - x_primed
        try:
            r_sw = output_resistance_ohm(device, inputs.iunit_a, vds, switch["vdss_v"], "SW")     # (7)
            how = "(8)"
        except ModelError:
            r_sw, how = 0.0, "r_ds of the CS alone"
        found[vout] = ((1 + switch["gm_s"] * r_sw) / cs["gds_s"], how)                          # (8)
    return found


def _nearest_op(device, vsb_v):
    rows = device.get("by_vsb") or [device]
    row = min(rows, key=lambda item: abs(item.get("vsb_v", 0.0) - vsb_v))
    return row["op"]


def capacitances_f(corner, design, x_primed_v, halves=2):
    """C_X and the DAC's own capacitance at each output, F, scaled from the record's cell devices.

    Junction and overlap terms scale with width, the switch's intrinsic gate-source term with gate area.
    """
    devices = corner.technology.get("cell_devices", {})
    try:
        cs, sw = devices["cs"], devices["sw"]
        on, off = _nearest_op(sw, x_primed_v), sw["off"]
    except (KeyError, TypeError) as error:
        raise ModelError(f"{corner.name}: the record has no cell device capacitances ({error})") from error
    cs_scale = design["w_um"] / halves / cs["w_um"]
    width = design["sw_w_um"] / sw["w_um"]
    gate = width * design["sw_l_um"] / sw["l_um"]
    c_x_ff = (halves * cs_scale * (cs["op"]["cjd_ff"] + cs["op"]["cgdol_ff"])
              + width * (on["cjs_ff"] + on["cgsol_ff"] + off["cjs_ff"] + off["cgsol_ff"]) + gate * on["cgs_ff"])
    c_out_ff = width * (on["cjd_ff"] + on["cgdol_ff"])
    return c_x_ff * 1e-15, c_out_ff * 1e-15


def settling(inputs, corner, design):
    """Worst settling (s) of the 32 events of (27) at gamma_X zero and at the common optimum."""
    point = design["corners"][corner.name]
    c_x_f, c_out_f = capacitances_f(corner, design, point["x_equal_primed_v"])
    po = poles.output_pole_rad_per_s(inputs.r_vg_ohm, inputs.c_vg_f, inputs.units * c_out_f)
    px = poles.switch_pole_rad_per_s(point["gm_sw_s"] + point["gmb_sw_s"], c_x_f)
    bounds = dynamic_cell.bounds(inputs.units)
    p = px / po
    gamma, worst_s = optimum.best_common_gamma(p, bounds, po)
    return {"zero": optimum.worst_settling(p, 0.0, bounds) / po, "optimum": worst_s, "gamma_common": gamma,
            "po_rad_per_s": po, "px_rad_per_s": px, "c_x_ff": c_x_f * 1e15}


def supply_a(inputs):
    """Supply current, A: every unit and the master at I_u, and the generator's budget."""
    return (inputs.units + 1) * inputs.iunit_a + inputs.generator_current_a


def run(inputs, design):
    """Every check of the design: (figure, value, limit, sense, corner) rows."""
    rows = []
    for corner in inputs.corners:
        for vout, (value, how) in rout(inputs, corner, design).items():
            rows.append(("rout", f"{vout:.2f} V, {how}", value, inputs.rout_min_ohm, "min", corner.name))
        times = settling(inputs, corner, design)
        for setting in GAMMA_SETTINGS:
            rows.append(("settle", setting, times[setting], inputs.settle_max_s, "max", corner.name))
    rows.append(("idd", "budget", supply_a(inputs), inputs.idd_max_a, "max", "every"))
    return rows


def margin(value, limit, sense):
    """Margin of a value to its limit, positive when met."""
    return value - limit if sense == "min" else limit - value

