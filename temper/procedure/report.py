"""Report of the design procedure"""

MV = 1e3


def _met(margin):
    return "met" if margin >= 0 else "NOT MET"


def simple_lines(result):
    """Per corner: sigma, window edges, level and spare, and the binding row, for the chosen simple cell."""
    design = result["simple"]
    target = result["target_rel"]
    lines = [f"simple cell: CS W {design['w_um']:.3f} um (two halves of {design['w_um'] / 2:.3f} um) x L "
             f"{design['l_um']:.3f} um, {design['area_um2']:.1f} um2, W/L {design['ratio']:.4f}; "
             f"SW {design['sw_w_um']:g} x {design['sw_l_um']:g} um",
             f"sigma target {target * 100:.4f} % ({result['target']['binding']} binds: the row's "
             f"{result['target']['row_rel'] * 100:.4f} %, (3)'s {result['target']['bound_rel'] * 100:.3f} %), "
             f"S {design['s_row']:.3f}"]
    header = f"{'corner':8} {'sigma %':>8} {'margin':>8} {'vdss CS':>8} {'VSWON lo':>9} {'level':>8} {'VSWON hi':>9} " \
             f"{'spare mV':>9}"
    lines.append(header)
    for name, point in design["corners"].items():
        lines.append(f"{name:8} {point['sigma_unit_rel'] * 100:8.4f} {point['margin_equal_v'] * MV:8.1f} "
                     f"{point['vdss_cs_v'] * MV:8.1f} {point['level_low_v']:9.4f} {point['vswon_equal_v']:8.4f} "
                     f"{point['level_high_v']:9.4f} {point['spare_v'] * MV:9.1f}")
    lines.append(f"binding: the window (sat_margin) at {design['narrowest']}, "
                 f"{design['spare_v'] * MV:.1f} mV to spare; sigma_i at the worst corner "
                 f"{design['sigma_worst_rel'] * 100:.4f} % against the target {target * 100:.4f} %")
    for figure, setting, value, limit, sense, corner in design["checks"]:
        scale, unit = {"rout": (1e-9, "GOhm"), "settle": (1e9, "ns"), "idd": (1e6, "uA")}[figure]
        margin = value - limit if sense == "min" else limit - value
        lines.append(f"check {figure} {setting} {corner}: {value * scale:.4g} {unit} against "
                     f"{'at least' if sense == 'min' else 'at most'} {limit * scale:.4g} {unit}: {_met(margin)}")
    return lines


def candidate_lines(result):
    lines = ["switch sizes tried:"]
    for item in result["candidates"]:
        size = f"SW {item['sw_w_um']:g} x {item['sw_l_um']:g} um"
        if "reason" in item and "area_um2" not in item:
            lines.append(f"  {size}: {item['reason']}")
        else:
            note = f", {item['reason']}" if "reason" in item else ""
            lines.append(f"  {size}: CS {item['area_um2']:.1f} um2, cell {item['cell_area_um2']:.1f} um2{note}")
    return lines


def reference_lines(result):
    design = result["simple"]
    lines = ["margin-based reference (15), same switch and sigma relation:"]
    for item in result["references"]:
        if "reason" in item:
            lines.append(f"  dV_safe {item['margin_v'] * MV:.0f} mV: {item['reason']}")
            continue
        lines.append(f"  dV_safe {item['margin_v'] * MV:.0f} mV: W/L {item['ratio']:.4f} ({item['binding']} binds), "
                     f"CS {item['area_um2']:.1f} um2, {item['area_um2'] / design['area_um2']:.2f} times the procedure's")
    return lines


def cascoded_lines(result):
    best = result["cascoded"]
    sizes = (f"SW {best['sw_w_um']:g} x {best['sw_l_um']:g} um, CAS {best['cas_w_um']:g} x {best['cas_l_um']:g} um, "
             f"CS W {best['w_um']:.3f} x L {best['l_um']:.3f} um, {best['area_um2']:.1f} um2, S {result['s_cascoded']:.3f}")
    if result["cascoded_sized"]:
        lines = [f"cascoded cell, sized (reported, not drawn): {sizes}"]
    else:
        lines = [f"cascoded cell, no SW and CAS size opens the window; the widest, at the table's largest W/L: {sizes}"]
    for name, point in best["corners"].items():
        lines.append(f"  {name:8} equal margin {point['margin_equal_v'] * MV:7.1f} mV, VBC {point['vbc_v']:.4f} V, "
                     f"VSWON {point['vswon_v']:.4f} V, SW spare {point['spare_sw_v'] * MV:7.1f} mV, CAS spare "
                     f"{point['spare_cas_v'] * MV:7.1f} mV")
    verdict = "is open" if best["spare_v"] >= 0 else "stays closed"
    lines.append(f"  the window {verdict} at {best['narrowest']}: {best['spare_v'] * MV:.1f} mV to spare")
    return lines


def lines(result):
    return simple_lines(result) + candidate_lines(result) + reference_lines(result) + cascoded_lines(result)
