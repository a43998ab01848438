"""Whole characterisation run and its rerun check"""

import math
from pathlib import Path

from .. import corners, sizing
from . import cell_devices, mismatch, pelgrom, record, saturation, technology

# Unit 8 against the mean of the other 14: the mc bench's ratio widens sigma by sqrt(1 + 1/14)
RATIO_FACTOR = math.sqrt(1 + 1 / 14)


def characterise(sizing_path, work, workers=None, progress=None):
    """Mismatch of both hv devices at tt, their technology constants and the pmos saturation tables at every
    corner, as one record."""
    design = sizing.load(sizing_path)
    work = Path(work)

    # Mismatch pairs and constant-current decks
    decks = [deck for device in mismatch.DEVICES for deck in mismatch.plan(device, sizing_path)]
    observations = mismatch.reduce(decks, mismatch.run(decks, work / "mismatch", workers, progress))
    fits = {}
    for device in mismatch.DEVICES:
        own = [entry for entry in observations if entry["device"] == device]
        constants = pelgrom.fit(own)
        check = pelgrom.avt_check(constants, own)
        if not check["passed"]:
            raise pelgrom.PelgromError(f"{device}: A_VT from dVGS {check['a_vt_check_mv_um']:.2f} mV um disagrees with "
                                       f"the fit {check['a_vt_fit_mv_um']:.2f} mV um beyond {check['tolerance']:.0%}")
        fits[device] = {"fit": constants, "per_width": pelgrom.fit_per_width(own), "avt_check": check,
                        "observations": own}

    # Technology constants per corner
    corner_list = corners.load()
    figures = technology.run(corner_list, design, work / "technology", workers, progress=progress)
    constants = technology.reduce(corner_list, figures, design)

    # Cell devices at their own geometry and current
    cells = cell_devices.run(corner_list, design, work / "cell_devices", workers, progress)
    for name, found in cell_devices.reduce(corner_list, cells, design).items():
        constants[technology.PMOS][name]["cell_devices"] = found

    # PSP saturation tables at the unit current of the specification
    tables = saturation.characterise(corner_list, constants[technology.PMOS], work / "saturation", workers,
                                     progress=progress)

    return {
        **record.header("temper characterise"),
        "pairs": mismatch.PAIRS,
        "mismatch_conditions": {"process": mismatch.PROCESS, "temperature_c": mismatch.TEMPERATURE_C,
                                "gate_biases_v": list(mismatch.GATE_BIASES_V), "drain_bias_v": mismatch.DRAIN_BIAS_V,
                                "widths_um": list(mismatch.WIDTHS_UM), "lengths_um": list(mismatch.LENGTHS_UM)},
        "mismatch": fits,
        "technology_conditions": {**technology.conditions(design), "cell_devices": cell_devices.conditions(design)},
        "technology": constants,
        "predicted_unit": predicted_unit(fits[technology.PMOS]["fit"], constants[technology.PMOS], design),
        "saturation": tables,
    }


def predicted_unit(constants, technology_pmos, design):
    """sigma/I of one unit (two halves) at each corner's gm/I of the CS half, and the mc bench's ratio figure."""
    found = {}
    for name, entry in technology_pmos.items():
        unit = pelgrom.sigma_unit_rel(constants, design.half_w_um, design.l_um, entry["gm_over_id_per_v"], design.halves)
        found[name] = {"gm_over_id_per_v": entry["gm_over_id_per_v"], "sigma_unit_rel": unit,
                       "iunit_rel_sigma": {key: value * RATIO_FACTOR for key, value in unit.items()}}
    return found


def rerun_check(record_path, sizing_path, work, workers=None, progress=None):
    """The sized CS half drawn again with other fixed seeds, against the committed constants."""
    committed = record.load(record_path)
    design = sizing.load(sizing_path)
    only = [(design.half_w_um, design.l_um)]
    decks = mismatch.plan(technology.PMOS, sizing_path, purpose="rerun", only=only)
    measurement = mismatch.reduce(decks, mismatch.run(decks, Path(work) / "rerun", workers, progress))[0]
    try:
        constants = committed["mismatch"][technology.PMOS]["fit"]
    except (KeyError, TypeError) as error:
        raise record.RecordError(f"{record_path}: no fitted constants of {technology.PMOS}") from error
    return pelgrom.rerun_check(constants, measurement)
