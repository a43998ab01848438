"""Plot of CS area against overdrive"""

from pathlib import Path

from ..static.device import ModelError
from . import area, reference, simple

POINTS = 40


def curve(inputs, target_rel, ratios, corner_name):
    """(square-law V_OD at the corner in V, least CS area in um2) over the table's W/L."""
    corner = next(item for item in inputs.corners if item.name == corner_name)
    shortest, longest = simple.length_range(inputs)
    low, high = ratios
    found = []
    for k in range(POINTS):
        ratio = low * (high / low) ** (k / (POINTS - 1))
        try:
            area_um2 = area.area_for(lambda w, l: simple.worst_sigma(inputs, w, l), target_rel, ratio,
                                     ratio * shortest ** 2, ratio * longest ** 2)
        except ModelError:
            continue
        kprime = corner.technology["kprime_ua_per_v2"]
        found.append((reference.square_law_vod_v(inputs.iunit_a, kprime, ratio), area_um2))
    return found


def write(result, inputs, path):
    """PNG of the least CS area against the square-law overdrive at the narrowest corner, with the
    procedure's design and the margin-based references marked."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    design = result["simple"]
    corner_name = design["narrowest"]
    kprime = next(item for item in inputs.corners if item.name == corner_name).technology["kprime_ua_per_v2"]
    points = curve(inputs, result["target_rel"], result["ratio_range"], corner_name)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.plot([x for x, _ in points], [y for _, y in points], color="0.3", label="least CS area for the sigma target")
    vod = reference.square_law_vod_v(inputs.iunit_a, kprime, design["ratio"])
    axes.plot([vod], [design["area_um2"]], "o", color="C0", label="statistical design, (21) to (25) with PSP edges")
    for item, colour in zip(result["references"], ("C1", "C2", "C3")):
        if "reason" in item:
            continue
        x = reference.square_law_vod_v(inputs.iunit_a, kprime, item["ratio"])
        axes.plot([x], [item["area_um2"]], "s", color=colour,
                  label=f"margin design (15), {item['margin_v'] * 1e3:.0f} mV")
    axes.set_yscale("log")
    axes.set_xlabel(f"square-law V_OD of the CS at {corner_name} (V)")
    axes.set_ylabel("CS gate area (um2)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path


