"""Sizing of both cells"""

from ..static import saturation
from ..static.device import ModelError
from . import cascoded, checks, reference, simple, target


def ratio_range(inputs):
    """W/L of the CS that every corner's table covers."""
    ranges = [saturation.cs_ratio_range(corner.saturation) for corner in inputs.corners]
    return max(low for low, _ in ranges), min(high for _, high in ranges)


def switch_sizes(inputs):
    """Switch sizes that every corner's table holds, smallest gate first."""
    sizes = set(saturation.sw_sizes(inputs.corners[0].saturation))
    for corner in inputs.corners[1:]:
        sizes &= set(saturation.sw_sizes(corner.saturation))
    return sorted(sizes, key=lambda size: (size[0] * size[1], size[1]))


def gate_area_um2(design):
    """Gate area of one unit cell: the CS and its two switches."""
    return design["area_um2"] + 2 * design["sw_w_um"] * design["sw_l_um"]


def size_simple(inputs, target_rel, ratios, sizes):
    """Every switch size with its sizing or its reason, and the one of least gate area whose checks pass."""
    candidates = []
    for sw_size in sizes:
        try:
            design = simple.size(inputs, sw_size, target_rel, ratios)
            design["checks"] = checks.run(inputs, design)
        except ModelError as error:
            candidates.append({"sw_w_um": sw_size[0], "sw_l_um": sw_size[1], "reason": str(error)})
            continue
        failed = [row for row in design["checks"] if checks.margin(row[2], row[3], row[4]) < 0]
        if failed:
            figure, setting, value, limit, _, corner = failed[0]
            design["reason"] = f"{figure} {setting} misses at {corner}: {value:.4g} against {limit:.4g}"
        design["cell_area_um2"] = gate_area_um2(design)
        candidates.append(design)
    passing = [item for item in candidates if "reason" not in item]
    if not passing:
        reasons = "; ".join(item["reason"] for item in candidates)
        raise ModelError(f"no switch size gives a simple cell that meets the specification: {reasons}")
    return min(passing, key=lambda item: (item["cell_area_um2"], item["sw_l_um"])), candidates


def procedure(inputs):
    """The whole procedure: target, the simple cell, the cascoded cell's widest window, the margin references."""
    target_rel, parts = target.sigma_target(inputs.sigma_limit_rel, inputs.units, inputs.sigma_samples,
                                            inputs.inl_lsb, inputs.inl_yield, inputs.bits)
    ratios = ratio_range(inputs)
    sizes = switch_sizes(inputs)
    chosen, candidates = size_simple(inputs, target_rel, ratios, sizes)
    sw_size = (chosen["sw_w_um"], chosen["sw_l_um"])

    # Reference sizings by the safety margins of (15), with the same switch
    references = []
    for margin_v in reference.SAFETY_MARGINS_V:
        try:
            references.append(reference.size(inputs, sw_size, target_rel, margin_v, ratios))
        except ModelError as error:
            references.append({"margin_v": margin_v, "reason": str(error)})

    # The cascoded cell: size the pairs whose window opens at the table's largest W/L
    ranked, s_cascoded = cascoded.widest(inputs, target_rel, ratios[1], sizes)
    sized = []
    for item in (entry for entry in ranked if entry["spare_v"] >= 0):
        pair = (item["sw_w_um"], item["sw_l_um"]), (item["cas_w_um"], item["cas_l_um"])
        try:
            sized.append(cascoded.size(inputs, *pair, target_rel, ratios))
        except ModelError as error:
            item["reason"] = str(error)
    cascoded_best = min(sized, key=lambda entry: entry["area_um2"] + 2 * entry["sw_w_um"] * entry["sw_l_um"]
                        + entry["cas_w_um"] * entry["cas_l_um"]) if sized else None
    return {"target_rel": target_rel, "target": parts, "ratio_range": ratios, "simple": chosen,
            "candidates": candidates, "references": references, "cascoded": cascoded_best or ranked[0], "cascoded_sized": cascoded_best is not None,
            "cascoded_ranked": ranked, "s_cascoded": s_cascoded}
