"""Plots of the characterisation record"""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import pelgrom  # noqa: E402

SIZE_IN = (5.0, 3.6)
DPI = 80


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def mismatch_parity(entry, device, path):
    """Measured pair variance of dI/I against the fitted model, every geometry and bias."""
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for width in sorted({observation["w_um"] for observation in entry["observations"]}):
        measured, model = [], []
        for observation in entry["observations"]:
            if observation["w_um"] != width:
                continue
            for bias in observation["biases"]:
                measured.append(bias["var_rel"])
                model.append(pelgrom.var_pair(entry["fit"], observation["w_um"], observation["l_um"],
                                              bias["gm_over_id_per_v"]))
        axes.loglog(model, measured, "o", markersize=3, label=f"W {width:g} um")
    low = min(axes.get_xlim()[0], axes.get_ylim()[0])
    high = max(axes.get_xlim()[1], axes.get_ylim()[1])
    axes.plot([low, high], [low, high], "k-", linewidth=0.8)
    axes.set_xlabel("model var(dI/I) of a pair")
    axes.set_ylabel("ngspice var(dI/I), 200 pairs")
    fit = entry["fit"]
    axes.set_title(f"{device}: A_VT {fit['a_vt_mv_um']['value']:.2f} mV um, A_beta {fit['a_beta_pct_um']['value']:.2f} % um",
                   fontsize=9)
    axes.legend(fontsize=7)
    return _save(figure, path)


def threshold_body(constants, device, path):
    """V_T against source-to-bulk bias at every corner."""
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for name, entry in constants.items():
        vsb, vt = zip(*entry["vt_vs_vsb"])
        axes.plot(vsb, vt, "o-", markersize=3, label=name)
    axes.set_xlabel("|V_SB| (V)")
    axes.set_ylabel("|V_T| (V)")
    axes.set_title(f"{device}: threshold with body effect, W 10 um L 10 um", fontsize=9)
    axes.legend(fontsize=7)
    return _save(figure, path)


def write_all(data, folder):
    """Every plot of a record into folder; returns the paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for device, entry in data["mismatch"].items():
        paths.append(mismatch_parity(entry, device, folder / f"mismatch_{device}.png"))
    for device, constants in data["technology"].items():
        paths.append(threshold_body(constants, device, folder / f"threshold_{device}.png"))
    return paths
