"""Magic Tcl of the unit-source array"""

import os
import shutil
import subprocess
from pathlib import Path

from .. import kit, template


class LayoutError(Exception):
    """Magic did not run or wrote no GDS."""


def render(plan, source, gds):
    """Tcl that draws a plan; gds is the output path as Magic sees it from the script's folder."""
    return template.render(
        "fbdac4_array.tcl.j2",
        source=source, cells=plan.cells, instances=plan.instances, boxes=plan.boxes, labels=plan.labels, gds=gds)


def write_script(plan, source, folder, gds_folder):
    """Write fbdac4_array.tcl into folder; the Tcl names the GDS in gds_folder by its path from folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = (Path(gds_folder) / "fbdac4_array.gds").resolve()
    script = folder / "fbdac4_array.tcl"
    script.write_text(render(plan, source, os.path.relpath(gds, folder.resolve())))
    return script, gds


def run(script, gds, kit_name=kit.KIT, limit_s=600):
    """Run Magic in batch on the script in the script's folder, and check that the GDS was written."""
    magic = shutil.which("magic")
    if not magic:
        raise LayoutError("magic is not on PATH")
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()

    # Remove cells of an earlier run, because Magic's load reads a .mag it finds instead of starting empty
    for stale in script.parent.glob("*.mag"):
        stale.unlink()

    # Run Magic and keep its log
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc(kit_name)), script.name]
    result = subprocess.run(command, cwd=script.parent, capture_output=True, text=True, timeout=limit_s)
    log = script.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds.exists() or gds.stat().st_size == 0:
        raise LayoutError(f"magic failed on {script} (exit {result.returncode}); see {log}")
    return gds
