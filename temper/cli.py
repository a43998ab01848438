"""Command line of temper"""

import argparse
import sys
from pathlib import Path

from . import kit, netlist, placement, sizing
from .layout import magic

SIZING = "design/fbdac4.sizing.json"


def _netlist(args):
    design = sizing.load(args.sizing)
    path = netlist.write(design, args.sizing, Path(args.out) / "fbdac4_array.spice")
    print(f"temper netlist: wrote {path}")


def _layout(args):
    design = sizing.load(args.sizing)
    plan = magic.plan_for(design)
    script, gds = magic.write_script(plan, args.sizing, args.out, design.units)
    print(f"temper layout: wrote {script}")
    if not args.script_only:
        magic.run(script, gds, design.kit)
        print(f"temper layout: wrote {gds}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="temper", description="Sizing, drawing and hand-over of the fbdac4 current cell.")
    commands = parser.add_subparsers(dest="command", required=True)

    # Netlist
    command = commands.add_parser("netlist", help="write the array's schematic netlist from the sizing file")
    command.add_argument("--sizing", default=SIZING)
    command.add_argument("--out", default="build/cells")
    command.set_defaults(run=_netlist)

    # Layout
    command = commands.add_parser("layout", help="write the array's Magic script and run it to GDS")
    command.add_argument("--sizing", default=SIZING)
    command.add_argument("--out", default="build/layout")
    command.add_argument("--script-only", action="store_true", help="write the Tcl and do not run Magic")
    command.set_defaults(run=_layout)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (sizing.SizingError, kit.KitError, placement.PlacementError, magic.LayoutError) as error:
        print(f"temper {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
