"""DC figures of the VSWON generator"""

import math
import tomllib
from pathlib import Path

from .. import corners, numbers, sizing, spice, table, template, verdict
from . import vswon

SAMPLES = 40
# Samples take spice.SEEDS[480:520], after the sat margins' slice
SEED_FIRST = 480
NOMINAL = "tt"
# Charge that the switches push into VSWON each clock, fC
CHARGE_PER_CLOCK_FC = {"busy": 17.5, "overload": 65.0}
# Starting points of the operating point: the follower's gate this far below VSWON
GATE_BELOW_V = 0.8
VBP_BELOW_V = 1.1
WORK = Path("build/vswon")
SIZING = Path("design/fbdac4.sizing.json")
SPEC = Path("spec/fbdac4.toml")
ROWS = (("target_v", "target", 1.0, "V"), ("low_v", "window low edge", 1.0, "V"),
        ("high_v", "window high edge", 1.0, "V"), ("level_v", "level", 1.0, "V"),
        ("error_mv", "error", 1.0, "mV"), ("error_busy_mv", "error at the busy loop", 1.0, "mV"),
        ("mc_mean_v", "Monte Carlo mean", 1.0, "V"), ("mc_sigma_mv", "Monte Carlo sigma", 1.0, "mV"),
        ("shift_busy_mv", "shift at the busy loop", 1.0, "mV"), ("shift_overload_mv", "shift at the overload", 1.0, "mV"),
        ("current_ua", "current", 1.0, "uA"))


class VswonError(Exception):
    """The generator's runs cannot be judged: an input or a figure is missing or garbled."""


def targets(path=SPEC):
    """The procedure's assumptions on the generator: sigma and systematic error, mV, and current, uA."""
    path = Path(path)
    try:
        entry = tomllib.loads(path.read_text())["vswon"]
        return {name: numbers.finite(entry[name], f"{path} [vswon] {name}", VswonError)
                for name in ("sigma_mv", "systematic_mv", "current_ua")}
    except FileNotFoundError as error:
        raise VswonError(f"{path}: file is missing") from error
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise VswonError(f"{path}: no readable [vswon] table ({error})") from error


def clock_hz(path=SPEC):
    """The modulator's clock of the design targets, Hz."""
    path = Path(path)
    try:
        value = tomllib.loads(path.read_text())["clock_hz"]
    except FileNotFoundError as error:
        raise VswonError(f"{path}: file is missing") from error
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise VswonError(f"{path}: no readable clock_hz ({error})") from error
    value = numbers.finite(value, f"{path} clock_hz", VswonError)
    if value <= 0:
        raise VswonError(f"{path}: clock_hz = {value:g} is not positive")
    return value


def injections_na(clock):
    """Currents forced into VSWON at the clock, nA, by pattern."""
    return {name: charge * 1e-15 * clock * 1e9 for name, charge in CHARGE_PER_CLOCK_FC.items()}


def deck(design, corner, cell_file, currents_na, seed=None):
    """One corner's deck: nominal with the currents currents_na forced in by turn, or one mismatch draw
    without them."""
    bias = design.bias[corner.name]
    injections = [] if seed else [{"name": f"level_{name}_v", "current_na": numbers.deck(value, 6)}
                                  for name, value in currents_na.items()]
    return template.render(
        "vswon_bench.sp.j2", corner=corner.name, mismatch=seed is not None, seed=seed,
        models=spice.models(corner.process, seed is not None), temperature_c=numbers.deck(corner.temp, 6),
        cell_file=cell_file, vdd_v=numbers.deck(corner.vdd, 6), iunit_na=numbers.deck(design.iunit_na, 6),
        halves=design.master_halves, device=design.device, half_w_um=numbers.deck(round(design.master_half_w_um, 4)),
        l_um=numbers.deck(round(design.master_l_um, 4)), cell=vswon.CELL,
        vbp_guess_v=numbers.deck(corner.vdd - VBP_BELOW_V, 6), vswon_guess_v=numbers.deck(bias.vswon_v, 6),
        guesses=guesses(bias), injections=injections)


def guesses(bias):
    """Starting points of the generator's internal nodes, V."""
    found = {"gate": numbers.deck(bias.vswon_v - GATE_BELOW_V, 6)}
    found.update({node.lower(): numbers.deck(value, 6) for node, value in vswon.GUESS_V.items()})
    return found


def nominal_names():
    return ("level_v", "current_ua", *(f"level_{name}_v" for name in CHARGE_PER_CLOCK_FC))


def jobs(design, corner_list, cell_file, currents_na, samples=SAMPLES):
    """The nominal run and the Monte Carlo samples of every corner, the same seeds at each."""
    seeds = spice.seed_slice(SEED_FIRST, samples, SAMPLES)
    found = []
    for corner in corner_list:
        if corner.name not in design.bias:
            raise VswonError(f"the sizing has no bias at corner {corner.name}")
        found.append(spice.Job(f"{corner.name}_nominal", deck(design, corner, cell_file, currents_na),
                               nominal_names()))
        found += [spice.Job(f"{corner.name}_sample{index:02d}_seed{seed}", deck(design, corner, cell_file, {}, seed),
                            ("level_v", "current_ua")) for index, seed in enumerate(seeds, 1)]
    return found


def _value(found, name, where):
    if name not in found:
        raise VswonError(f"{where}: figure {name} is missing")
    return numbers.finite(found[name], f"{where}: {name}", VswonError)


def figures(bias, nominal, samples):
    """A corner's figures from its sizing bias, its nominal run and its samples' runs."""
    if len(samples) < 2:
        raise VswonError(f"{len(samples)} Monte Carlo samples give no sigma")
    level = _value(nominal, "level_v", "nominal run")
    busy = _value(nominal, "level_busy_v", "nominal run")
    overload = _value(nominal, "level_overload_v", "nominal run")
    levels = [_value(sample, "level_v", f"sample {index}") for index, sample in enumerate(samples, 1)]
    mean = sum(levels) / len(levels)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in levels) / (len(levels) - 1))
    return {"target_v": bias.vswon_v, "low_v": bias.vswon_low_v, "high_v": bias.vswon_high_v, "level_v": level,
            "error_mv": (level - bias.vswon_v) * 1e3, "error_busy_mv": (busy - bias.vswon_v) * 1e3,
            "mc_mean_v": mean, "mc_sigma_mv": sigma * 1e3, "shift_busy_mv": (busy - level) * 1e3,
            "shift_overload_mv": (overload - level) * 1e3, "current_ua": _value(nominal, "current_ua", "nominal run")}


def checks(names, limits):
    """The limits on the generator at each corner of names; the current only at the nominal corner."""
    budget, sigma = limits["systematic_mv"], limits["sigma_mv"]
    return [
        verdict.Check(f"level within {table.short(budget)} mV of the target", "error_size_mv", verdict.MAX,
                      {name: budget for name in names}, "mV"),
        verdict.Check(f"level at the busy loop within {table.short(budget)} mV of the target",
                      "error_busy_size_mv", verdict.MAX, {name: budget for name in names}, "mV"),
        verdict.Check(f"Monte Carlo sigma at most {table.short(sigma)} mV", "mc_sigma_mv", verdict.MAX,
                      {name: sigma for name in names}, "mV"),
        verdict.Check(f"current at most {table.short(limits['current_ua'])} uA at {NOMINAL}", "current_ua",
                      verdict.MAX, {NOMINAL: limits["current_ua"]}, "uA"),
    ]


def judged(by_corner):
    """Figures with the sizes of the errors, which the checks bound; a missing error stays missing."""
    found = {}
    for name, values in by_corner.items():
        found[name] = dict(values)
        for error, size in (("error_mv", "error_size_mv"), ("error_busy_mv", "error_busy_size_mv")):
            if error in values:
                found[name][size] = abs(values[error])
    return found


def verdicts(names, by_corner, limits):
    """(passed, line) for each check: PASS or FAIL and the verdict in words."""
    values = judged(by_corner)
    found = []
    for check in checks(names, limits):
        margins = verdict.margins(check, values)
        passed = verdict.met(margins)
        found.append((passed, f"{'PASS' if passed else 'FAIL'} {check.label}: {verdict.words(check, margins)}"))
    return found


def report_lines(by_corner, limits):
    """Figure lines, the table and the verdict lines; True where every check passes."""
    names = list(by_corner)
    lines = [f"{name}_{figure} = {values[figure]:.6g}" for name, values in by_corner.items()
             for figure, *_ in ROWS if figure in values]
    rows = [(f"{head}, {unit}", [table.number(by_corner[name][figure] * scale) if figure in by_corner[name]
                                  else table.MISSING for name in names]) for figure, head, scale, unit in ROWS]
    lines += ["", *table.render("VSWON generator", names, rows), ""]
    found = verdicts(names, by_corner, limits)
    return all(passed for passed, _ in found), lines + [line for _, line in found]


def run(currents_na, work=WORK, workers=None, sizing_path=SIZING, limits=corners.LIMITS, samples=SAMPLES,
        progress=None):
    """Figures of every corner, by corner name, from runs in work."""
    design = sizing.load(sizing_path)
    corner_list = corners.load(limits)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    cell_file = work / vswon.FILE
    cell_file.write_text(vswon.render(design, str(sizing_path)))
    batch = jobs(design, corner_list, cell_file.resolve(), currents_na, samples)
    results = dict(zip((job.name for job in batch), spice.run_all(batch, work, workers, progress=progress)))
    found = {}
    for corner in corner_list:
        samples_found = [results[name] for name in results if name.startswith(f"{corner.name}_sample")]
        try:
            found[corner.name] = figures(design.bias[corner.name], results[f"{corner.name}_nominal"], samples_found)
        except VswonError as error:
            raise VswonError(f"{corner.name}: {error}") from error
    return found


def main(work=WORK, workers=None, progress=None):
    """Run, print and judge; 0 when every check passes, 1 otherwise."""
    limits = targets()
    clock = clock_hz()
    currents_na = injections_na(clock)
    passed, lines = report_lines(run(currents_na, work, workers, progress=progress), limits)
    currents = ", ".join(f"{name} {value:g} nA" for name, value in currents_na.items())
    print("\n".join([f"forced into VSWON at the {clock / 1e6:g} MHz clock: {currents}", *lines]))
    return 0 if passed else 1
