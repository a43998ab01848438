"""Mismatch runs of the hv MOS devices"""

from dataclasses import dataclass

import numpy as np

from .. import sizing, spice, template
from . import pelgrom

DEVICES = ("sg13_hv_pmos", "sg13_hv_nmos")
POLARITY = {"sg13_hv_pmos": -1, "sg13_hv_nmos": 1}
WIDTHS_UM = (0.5, 1.0, 2.0, 5.0)
LENGTHS_UM = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 30.0)
GATE_BIASES_V = (0.8, 1.0, 1.3, 1.8)
DRAIN_BIAS_V = 1.5
PAIRS = 200
PROCESS = "tt"
TEMPERATURE_C = 27

# Diode current of the VGS decks per square (W/L = 1). It gives gm/I of 3.8-4.5 /V over the grid and
# 2 I/gm of 0.44-0.53 V.
CURRENT_PER_SQUARE_A = {"sg13_hv_pmos": 3.5e-6, "sg13_hv_nmos": 12e-6}

# First index in spice.SEEDS of the pairs and the VGS decks of each purpose
SEED_BLOCKS = {"fit": (0, 100), "rerun": (200, 300)}
SEED_STRIDE = 50


class MismatchError(Exception):
    """A mismatch run cannot be planned or its figures cannot be reduced."""


@dataclass(frozen=True)
class Deck:
    """One geometry of one device type: a pairs deck and a VGS deck, each with its own seed."""

    purpose: str
    device: str
    w_um: float
    l_um: float
    pairs: int
    pairs_seed: int
    vgs_seed: int

    @property
    def name(self):
        return f"{self.purpose}_{self.device}_w{self.w_um:g}_l{self.l_um:g}"

    @property
    def current_a(self):
        """Current of every diode of the VGS deck, A."""
        return CURRENT_PER_SQUARE_A[self.device] * self.w_um / self.l_um


def geometries(sizing_path):
    """W x L of the grid, um, then the half of the sized current source."""
    design = sizing.load(sizing_path)
    grid = [(w_um, l_um) for w_um in WIDTHS_UM for l_um in LENGTHS_UM]
    half = (design.half_w_um, design.l_um)
    return grid if half in grid else grid + [half]


def plan(device, sizing_path, pairs=PAIRS, purpose="fit", only=None):
    """Decks of one device type; seeds follow each geometry's place in geometries(), so a subset keeps them."""
    if device not in DEVICES:
        raise MismatchError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    if purpose not in SEED_BLOCKS:
        raise MismatchError(f"purpose {purpose!r} is not one of {', '.join(SEED_BLOCKS)}")
    if isinstance(pairs, bool) or not isinstance(pairs, int) or pairs < 3:
        raise MismatchError(f"pair count {pairs!r} is not a whole number of at least 3")
    every = geometries(sizing_path)
    if len(every) > SEED_STRIDE:
        raise MismatchError(f"{len(every)} geometries overrun the seed stride {SEED_STRIDE}")
    wanted = every if only is None else [(float(w_um), float(l_um)) for w_um, l_um in only]
    missing = [geometry for geometry in wanted if geometry not in every]
    if missing:
        raise MismatchError(f"geometries {missing} are not characterised")

    pairs_block, vgs_block = SEED_BLOCKS[purpose]
    offset = DEVICES.index(device) * SEED_STRIDE
    decks = []
    for w_um, l_um in wanted:
        index = offset + every.index((w_um, l_um))
        decks.append(Deck(purpose, device, w_um, l_um, pairs, spice.SEEDS[pairs_block + index],
                          spice.SEEDS[vgs_block + index]))
    return decks


def pairs_names(pairs):
    """Figures the pairs deck prints."""
    names = []
    for bias in range(1, len(GATE_BIASES_V) + 1):
        names += [f"b{bias}_i{n}" for n in range(1, 2 * pairs + 1)]
        names += [f"b{bias}_nom_ids", f"b{bias}_nom_gm"]
    return tuple(names)


def vgs_names(pairs):
    """Figures the VGS deck prints."""
    return tuple(f"v{n}" for n in range(1, 2 * pairs + 1)) + ("nom_vgs", "nom_ids", "nom_gm")


def jobs(decks):
    """The pairs job and the VGS job of every deck, in the decks' order."""
    models = spice.models(PROCESS, mismatch=True)
    found = []
    for deck in decks:
        polarity = POLARITY[deck.device]
        common = {"device": deck.device, "w_um": f"{deck.w_um:g}", "l_um": f"{deck.l_um:g}", "pairs": deck.pairs,
                  "models": models, "temperature_c": TEMPERATURE_C}
        pairs_deck = template.render("mismatch_pairs.sp.j2", seed=deck.pairs_seed,
                                  gate_v=[f"{polarity * bias:g}" for bias in GATE_BIASES_V],
                                  drain_v=f"{polarity * DRAIN_BIAS_V:g}", **common)
        vgs_deck = template.render("mismatch_vgs.sp.j2", seed=deck.vgs_seed, polarity=polarity,
                                current_a=f"{deck.current_a:.6g}", **common)
        found.append(spice.Job(f"{deck.name}_pairs", pairs_deck, pairs_names(deck.pairs)))
        found.append(spice.Job(f"{deck.name}_vgs", vgs_deck, vgs_names(deck.pairs)))
    return found


def run(decks, folder, workers=None, progress=None):
    """Figures of every job of the decks, one ngspice run a worker."""
    return spice.run_all(jobs(decks), folder, workers, progress=progress)


def _positive(figures, name, where):
    value = figures[name]
    if not value > 0:
        raise MismatchError(f"{where}: {name} = {value} is not positive")
    return value


def _observation(deck, pairs_figures, vgs_figures):
    where = deck.name
    count = 2 * deck.pairs

    # Read pair currents and the nominal device at each gate bias
    biases, first, second = [], [], []
    for index, gate_v in enumerate(GATE_BIASES_V, 1):
        currents = np.array([_positive(pairs_figures, f"b{index}_i{n}", where) for n in range(1, count + 1)])
        first.append(currents[0::2])
        second.append(currents[1::2])
        nominal = _positive(pairs_figures, f"b{index}_nom_ids", where)
        gain = _positive(pairs_figures, f"b{index}_nom_gm", where) / nominal
        biases.append({"vgs_v": gate_v, "vds_v": DRAIN_BIAS_V, "nominal_current_a": nominal,
                       "gm_over_id_per_v": gain})
    try:
        statistics = pelgrom.pair_statistics(first, second)
    except pelgrom.PelgromError as error:
        raise MismatchError(f"{where}: {error}") from error
    for bias, variance in zip(biases, statistics["var_rel"]):
        bias["var_rel"] = variance

    # Take pair differences of VGS at constant current
    voltages = np.array([_positive(vgs_figures, f"v{n}", where) for n in range(1, count + 1)])
    variance = float(np.var(voltages[0::2] - voltages[1::2], ddof=1))
    nominal = _positive(vgs_figures, "nom_ids", where)
    vgs = {"pairs": deck.pairs, "current_a": deck.current_a, "nominal_vgs_v": _positive(vgs_figures, "nom_vgs", where),
           "gm_over_id_per_v": _positive(vgs_figures, "nom_gm", where) / nominal,
           "var_dvgs_v2": variance, "sigma_dvgs_v": variance ** 0.5}

    return {"device": deck.device, "w_um": deck.w_um, "l_um": deck.l_um, "pairs": deck.pairs,
            "pairs_seed": deck.pairs_seed, "vgs_seed": deck.vgs_seed, "process": PROCESS,
            "temperature_c": TEMPERATURE_C, "biases": biases, "cov_rel": statistics["cov_rel"], "vgs": vgs}


def reduce(decks, figures):
    """Observations of every geometry from the figures of run(), as plain dicts and floats."""
    if len(figures) != 2 * len(decks):
        raise MismatchError(f"{len(figures)} sets of figures for {len(decks)} decks; expected two a deck")
    return [_observation(deck, figures[2 * index], figures[2 * index + 1]) for index, deck in enumerate(decks)]
