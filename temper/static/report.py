"""Static-model report"""

import json
from pathlib import Path

from . import case, design, evaluate

CELLS = ("simple", "cascoded")


def design_cases(paths):
    """Cases of both cells at every corner of the design: {cell: [case of each corner]}."""
    return {cell: design.cases(paths["sizing"], paths["record"], paths["limits"], paths["spec"], cell)
            for cell in CELLS}


def file_cases(path):
    """The case of one case file: {cell: [case]}."""
    item = case.load(path)
    return {item.cell: [item]}


def results(cases):
    """Figures of the cases of each cell: {cell: {case name: (figures, unavailable)}}."""
    return {cell: {item.name: evaluate.figures(item) for item in items} for cell, items in cases.items()}


def design_results(paths):
    """Figures of both cells at every corner of the design: {cell: {corner: (figures, unavailable)}}."""
    return results(design_cases(paths))


def case_results(path):
    """Figures of one case file: {cell: {case name: (figures, unavailable)}}."""
    return results(file_cases(path))


def lines(results):
    """Report lines: 'name = value' for every figure, the reason for every figure missing, and the
    worst corner of the figures that evaluate.WORST names."""
    found = []
    for cell, by_corner in results.items():
        for corner, (figures, unavailable) in by_corner.items():
            found += [f"{corner}.{cell}.{name} = {value:.6g}" for name, value in figures.items()]
            found += [f"{corner}.{cell}.{name}: no value: {reason}" for name, reason in unavailable.items()]
        if len(by_corner) > 1:
            worst = evaluate.worst({corner: figures for corner, (figures, _) in by_corner.items()})
            found += [f"worst.{cell}.{name} = {value:.6g} ({corner})" for name, value, corner in worst]
    return found


def write_json(results, path):
    """The results as JSON: cell, corner, figures and the figures without a value."""
    table = {cell: {corner: {"figures": figures, "unavailable": unavailable}
                    for corner, (figures, unavailable) in by_corner.items()}
             for cell, by_corner in results.items()}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=1, allow_nan=False) + "\n")
    return path
