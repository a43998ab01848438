"""Square-law device relations"""

import math


class ModelError(Exception):
    """The static model cannot be evaluated at these inputs."""


def threshold_v(device, gamma_sqrt_v, two_phi_f_v, vsb_v):
    """|V_T| with body effect at a source-to-bulk voltage vsb_v (source below the VDD well), V."""
    if vsb_v < -two_phi_f_v:
        raise ModelError(f"source-to-bulk voltage {vsb_v:.3f} V forward-biases the junction past 2 phi_F")
    return device.vt_v + gamma_sqrt_v * (math.sqrt(two_phi_f_v + vsb_v) - math.sqrt(two_phi_f_v))


def overdrive_v(device, current_a):
    """Overdrive at a drain current, (2): I = K'/2 W/L V_OD^2."""
    beta = device.kprime_ua_per_v2 * 1e-6 * device.w_um / device.l_um
    return math.sqrt(2 * current_a / beta)


def transconductance_s(device, current_a):
    """g_m = 2 I / V_OD = sqrt(2 I K' W/L), (6)."""
    return 2 * current_a / overdrive_v(device, current_a)


def rds_constants(device, vsb_v):
    """K_ds and phi_o of (7) at a source-to-bulk voltage, interpolated linearly in the device's table;
    without a table, the constants with the bulk on the source."""
    table = device.rds_by_vsb
    if not table:
        return device.kds_um_per_sqrt_v, device.phi_o_v
    if not table[0][0] - 1e-9 <= vsb_v <= table[-1][0] + 1e-9:
        raise ModelError(f"source-to-bulk voltage {vsb_v:.3f} V lies outside the characterised "
                         f"{table[0][0]} to {table[-1][0]} V")
    for (low_v, low_kds, low_phi), (high_v, high_kds, high_phi) in zip(table, table[1:]):
        if vsb_v <= high_v + 1e-9:
            share = min(max((vsb_v - low_v) / (high_v - low_v), 0.0), 1.0)
            return low_kds + share * (high_kds - low_kds), low_phi + share * (high_phi - low_phi)
    return table[-1][1], table[-1][2]


def output_resistance_ohm(device, current_a, vds_v, vod_v, name, vsb_v=0.0):
    """r_ds = 1/(lambda I), lambda = K_ds / (2 L sqrt(V_DS - V_OD + phi_o)), (7); V_DS taken from VDD down."""
    kds_um_per_sqrt_v, phi_o_v = rds_constants(device, vsb_v)
    headroom = vds_v - vod_v + phi_o_v
    if headroom <= 0:
        raise ModelError(f"{name}: V_DS - V_OD + phi_o = {headroom:.3f} V, so (7) has no value "
                         f"(V_DS {vds_v:.3f} V, V_OD {vod_v:.3f} V, phi_o {phi_o_v:.3f} V)")
    lam_per_v = kds_um_per_sqrt_v / (2 * device.l_um * math.sqrt(headroom))
    return 1 / (lam_per_v * current_a)
