"""Poles and charge ratios of the cell"""


from .response import DynamicError, check_coefficient as _finite, check_positive as _positive


def output_capacitance_f(c_vg_f, c_dac_out_f):
    """C_o, the virtual-ground capacitance plus the DAC's own output capacitance."""
    return _positive(c_vg_f, "C_vg (F)") + _positive(c_dac_out_f, "C_dac_out (F)")


def output_pole_rad_per_s(r_vg_ohm, c_vg_f, c_dac_out_f):
    """P_o = 1/(R_vg C_o), (28) with R_L = R_vg."""
    # (28)
    return 1 / (_positive(r_vg_ohm, "R_vg (ohm)") * output_capacitance_f(c_vg_f, c_dac_out_f))


def switch_pole_rad_per_s(gm_sw_s, c_x_f):
    """P_X = g_mSW/C_X, (28). g_mSW is the switch current's slope against its source voltage."""
    # (28)
    return _positive(gm_sw_s, "g_mSW (S)") / _positive(c_x_f, "C_X (F)")


def cascode_pole_rad_per_s(gm_cas_s, c_y_f):
    """P_Y = g_mCAS/C_Y, below (31)."""
    return _positive(gm_cas_s, "g_mCAS (S)") / _positive(c_y_f, "C_Y (F)")


def _charge_ratio(v_node_v, c_node_f, v_oi_v, c_o_f, names):
    v_node_v = _finite(v_node_v, names[0])
    c_node_f = _positive(c_node_f, names[1])
    v_oi_v = _finite(v_oi_v, "v_oi (V)")
    if v_oi_v == 0:
        raise DynamicError("v_oi must not be zero: the event moves no charge onto the output")
    return v_node_v * c_node_f / (v_oi_v * _positive(c_o_f, "C_o (F)"))


def gamma_x(v_xi_v, c_x_f, v_oi_v, c_o_f):
    """gamma_X = v_xi C_X/(v_oi C_o), (28); deviations from the final values at the start of phase 2."""
    # (28)
    return _charge_ratio(v_xi_v, c_x_f, v_oi_v, c_o_f, ("v_xi (V)", "C_X (F)"))


def gamma_y(v_yi_v, c_y_f, v_oi_v, c_o_f):
    """gamma_Y = v_yi C_Y/(v_oi C_o), below (31)."""
    return _charge_ratio(v_yi_v, c_y_f, v_oi_v, c_o_f, ("v_yi (V)", "C_Y (F)"))
