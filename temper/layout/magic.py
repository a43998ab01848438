"""Magic Tcl for the unit-source array"""

import os
import shutil
import subprocess
from pathlib import Path

import jinja2

from .. import kit, placement
from . import array, geometry

TEMPLATES = Path(__file__).parent.parent / "templates"


class LayoutError(Exception):
    """Magic did not run or wrote no GDS."""


def plan_for(sizing):
    """Placement and shapes of the array for a sizing."""
    sites = placement.place(sizing.core_rows, sizing.core_columns, sizing.units, sizing.halves)
    dev = geometry.device(sizing.half_w_um, sizing.l_um, kit.generator_rules(sizing.kit))
    frame = geometry.frame(dev, kit.drc_rules(sizing.kit), kit.generator_rules(sizing.kit))
    return array.build(sites, dev, frame)


def render(plan, source, gds):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("fbdac4_array.tcl.j2").render(
        source=source, half_cell=array.HALF_CELL, w=plan.device.w, l=plan.device.l,
        instances=plan.instances, boxes=plan.boxes, labels=plan.labels, gds=gds)


def ordered_labels(plan, units):
    """Labels in the schematic's port order."""
    order = {"VDD": 0, "VSS": 1, "VBP": 2, **{f"X{k}": 2 + k for k in range(1, units + 1)}}
    return sorted(plan.labels, key=lambda label: order[label.text])


def write_script(plan, source, folder, units):
    """Write build/layout/fbdac4_array.tcl; the GDS goes to ../gds/ beside it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = (folder.parent / "gds" / "fbdac4_array.gds").resolve()
    plan.labels = ordered_labels(plan, units)
    script = folder / "fbdac4_array.tcl"
    script.write_text(render(plan, source, os.path.relpath(gds, folder)))
    return script, gds


def run(script, gds, kit_name=kit.KIT, limit_s=600):
    """Run Magic in batch on the script, in its own folder, and check that the GDS was written."""
    magic = shutil.which("magic")
    if not magic:
        raise LayoutError("magic is not on PATH")
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()

    # Start from empty cells: Magic's load reads a .mag left by an earlier run
    for stale in script.parent.glob("*.mag"):
        stale.unlink()
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc(kit_name)), script.name]
    result = subprocess.run(command, cwd=script.parent, capture_output=True, text=True, timeout=limit_s)
    log = script.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds.exists() or gds.stat().st_size == 0:
        raise LayoutError(f"magic failed on {script} (exit {result.returncode}); see {log}")
    return gds
