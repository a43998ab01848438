"""Command line of temper"""

import argparse
import sys
from pathlib import Path

from . import corners, kit, netlist, placement, sizing, spice
from .characterise import mismatch, pelgrom, record, study, technology
from .check import extract, layers, matching
from .compare import cell as compare_cell, edges as compare_edges, inl as compare_inl, sat as compare_sat, sat_runs
from .compare.common import CompareError
from .block import schematic, vswon_check
from .layout import array, magic
from .static import case, inl, report
from .static.device import ModelError
from .dynamic.response import DynamicError
from .transient import analysis as transient_analysis, events as transient_events, report as transient_report

SIZING = "design/fbdac4.sizing.json"
ERRORS = (sizing.SizingError, kit.KitError, placement.PlacementError, magic.LayoutError, extract.CheckError,
          layers.LayerError, spice.SpiceError, corners.CornerError, mismatch.MismatchError, pelgrom.PelgromError,
          record.RecordError, technology.TechnologyError, case.CaseError, ModelError, inl.InlError, CompareError,
          DynamicError, vswon_check.VswonError)


def _netlist(args):
    design = sizing.load(args.sizing)
    for path in [*netlist.write_all(design, args.sizing, Path(args.out)), schematic.write(design, args.sizing, args.out)]:
        print(f"temper netlist: wrote {path}")


def _layout(args):
    design = sizing.load(args.sizing)
    plan = array.plan_for(design)
    script, gds = magic.write_script(plan, args.sizing, args.script_dir, args.out)
    print(f"temper layout: wrote {script}")
    if not args.script_only:
        magic.run(script, gds, design.kit)
        print(f"temper layout: wrote {gds}")


def _check_layout(args):
    report = matching.check(args.gds, tolerance_um=args.tolerance_um)
    print(f"temper check-layout: {args.gds}: {report.devices} devices on a grid of {report.grid[0]} x {report.grid[1]} sites")
    print(f"temper check-layout: array centre ({report.centre[0]:.3f}, {report.centre[1]:.3f}) um")
    for net, (x, y, error) in report.centroids.items():
        print(f"temper check-layout: {net:>4} centroid ({x:.4f}, {y:.4f}) um, {error:.4f} um from the centre")
    for fault in report.faults:
        print(f"temper check-layout: FAIL {fault}")
    print(f"temper check-layout: {'PASS' if report.passed else 'FAIL'}")
    return 0 if report.passed else 1


def _characterise(args):
    # Import matplotlib only where plots are written, not for the rerun check
    from .characterise import plots

    if args.check:
        result = study.rerun_check(args.record, args.sizing, args.work, args.workers, "characterise")
        for bias in result["biases"]:
            print(f"temper characterise: W {result['w_um']} um L {result['l_um']} um gm/I {bias['gm_over_id_per_v']:.2f} /V: "
                  f"var {bias['var_rel']:.3e}, interval {bias['low_var_rel']:.3e} to {bias['high_var_rel']:.3e}: "
                  f"{'pass' if bias['passed'] else 'FAIL'}")
        print(f"temper characterise: rerun {'PASS' if result['passed'] else 'FAIL'}")
        return 0 if result["passed"] else 1

    data = study.characterise(args.sizing, args.work, args.workers, "characterise")
    print(f"temper characterise: wrote {record.write(data, args.record)}")
    for path in plots.write_all(data, args.plots):
        print(f"temper characterise: wrote {path}")
    return 0


def _static(args):
    from .static import design, tables

    if args.case:
        cases = report.file_cases(args.case)
    else:
        paths = {"sizing": args.sizing, "record": args.record, "limits": args.limits, "spec": args.spec}
        cases = report.design_cases(paths)
    results = report.results(cases)
    if args.lines:
        printed = report.lines(results)
    else:
        printed = tables.lines(cases, results, design.limit(args.limits, "rout", "min", "Mohm"))
    for line in printed:
        print(line)
    if args.json:
        print(f"temper static: wrote {report.write_json(results, args.json)}")
    return 0


def _dynamic(args):
    from .dynamic import calibration as crossing
    from .dynamic import case as dynamic_case, cell, report as dynamic_report
    from .static import design

    # Take the committed calibration for the design only; a case names its own
    calibration = args.calibration
    if calibration is None and not args.case and Path(args.committed_calibration).exists():
        calibration = args.committed_calibration

    # Gather every line first, so that a failure prints no part of the report
    try:
        calibrations = (crossing.read(calibration, [item.name for item in corners.load(args.limits)])[1]
                        if calibration else None)
        if args.case:
            items = [dynamic_case.load(args.case)]
        else:
            items = cell.cells(args.sizing, args.record, args.limits, args.spec)
        if args.lines:
            lines = dynamic_report.lines(items, calibrations)
        else:
            settle_max_ns = design.limit(args.limits, "settle", "max", "ns")
            lines = dynamic_report.table_lines(items, settle_max_ns, calibrations, calibration)
    except crossing.CrossingError as error:
        print(f"temper dynamic: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def _transient(args):
    return transient_report.report(args.work, args.corner, args.vout, args.vswon, args.edge * 1e-9,
                                   [skew * 1e-9 for skew in args.skews], args.disturbance_stop * 1e-9,
                                   [decap * 1e-12 for decap in args.decaps], args.disturbance_limit * 1e-9,
                                   args.workers or spice.available_workers())


def _number_list(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers separated by commas") from None


def _compare_inl(args):
    return compare_inl.compare(work=args.work, array=args.array, samples=args.samples, workers=args.workers,
                               progress="compare-inl")


def _compare_cell(args):
    return compare_cell.compare(work=args.work, workers=args.workers, progress="compare-cell")


def _compare_edges(args):
    return compare_edges.compare(work=args.work, workers=args.workers, progress="compare-edges")


def _compare_sat(args):
    return compare_sat.compare(work=args.work, samples=args.samples, workers=args.workers, progress="compare-sat")


def _sat_runs(args):
    return sat_runs.margins(work=args.work, corner=args.corner, vdd_v=args.vdd, vout_v=args.vout, vswon_v=args.vswon,
                            samples=args.samples, mismatch=not args.nominal, workers=args.workers, progress="sat-runs")


def _compare_dynamic(args):
    from .compare import dynamic as compare_dynamic

    return compare_dynamic.compare(work=args.work, plot=args.plot, calibration=args.calibration,
                                   workers=args.workers, sizing_path=args.sizing, progress="compare-dynamic")


def _vswon(args):
    return vswon_check.main(work=args.work, workers=args.workers, progress="vswon")


def _workers(text):
    try:
        count = int(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from error
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} is fewer than 1 worker")
    return count


def _add_workers(command):
    command.add_argument("--workers", type=_workers, default=None,
                         help=f"parallel ngspice runs (default: the {spice.available_workers()} CPUs this process may use)")


def _size(args):
    from .dynamic import calibration
    from .procedure import inputs, plot, report as size_report, run as procedure, sizing_file, skew

    data = inputs.load(args.spec, args.limits, args.record)
    result = procedure.procedure(data)
    for line in size_report.lines(result):
        print(line)

    # Pick the block's skew from the crossing calibration
    names = [corner.name for corner in data.corners]
    try:
        calibrations = calibration.read(args.calibration, names)[1]
        chosen_ns, by_corner = skew.block_skew_ns(data, result["simple"], calibrations)
    except calibration.CrossingError as error:
        print(f"temper size: error: {error}", file=sys.stderr)
        return 1
    for name, value in by_corner.items():
        print(f"skew of the common gamma_X at {name}: {value:+.3f} ns, {value - chosen_ns:+.3f} ns from the block's")
    print(f"block skew {chosen_ns:+.3f} ns, from {args.calibration}")

    paths = {"spec": args.spec, "limits": args.limits, "record": args.record, "calibration": args.calibration}
    table = sizing_file.content(result, data, paths, sizing_file.CORE, kit.KIT, chosen_ns)
    print(f"temper size: wrote {sizing_file.write(table, args.out)}")
    if args.plot:
        print(f"temper size: wrote {plot.write(result, data, args.plot)}")
    return 0


def _compare_sigma(args):
    from .compare import sigma

    paths = {"sizing": args.sizing, "record": args.record, "limits": args.limits, "spec": args.spec}
    return sigma.main(args.signoff, paths)


def _design_arguments(command):
    """Inputs of a model of the design: sizing, record, specification and design targets."""
    command.add_argument("--sizing", default=SIZING)
    command.add_argument("--record", default="data/sg13g2_hv.json")
    command.add_argument("--limits", default="signoff/fbdac4.limits.toml")
    command.add_argument("--spec", default="spec/fbdac4.toml")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="temper", description="Sizing, drawing and hand-over of the fbdac4 current cell.")
    commands = parser.add_subparsers(dest="command", required=True)

    # Add the netlist command
    command = commands.add_parser("netlist", help="write the schematic netlists of the array, unit cells and switched array from the sizing file")
    command.add_argument("--sizing", default=SIZING)
    command.add_argument("--out", default="build/cells")
    command.set_defaults(run=_netlist)

    # Add the layout command
    command = commands.add_parser("layout", help="write the array's Magic script and run it to GDS")
    command.add_argument("--sizing", default=SIZING)
    command.add_argument("--out", default="build/gds", help="folder of the GDS")
    command.add_argument("--script-dir", default="build/layout", help="folder of the Magic Tcl, its log and cells")
    command.add_argument("--script-only", action="store_true", help="write the Tcl and do not run Magic")
    command.set_defaults(run=_layout)

    # Add the layout check
    command = commands.add_parser("check-layout", help="check guard rings, common centroid and dummies of the array's GDS")
    command.add_argument("gds")
    command.add_argument("--tolerance-um", type=float, default=0.1, help="largest centroid offset from the array centre, um")
    command.set_defaults(run=_check_layout)

    # Add the characterisation
    command = commands.add_parser("characterise", help="extract mismatch and technology constants from the kit's models")
    command.add_argument("--sizing", default=SIZING)
    command.add_argument("--record", default="data/sg13g2_hv.json")
    command.add_argument("--plots", default="doc/characterisation")
    command.add_argument("--work", default="build/characterise")
    command.add_argument("--check", action="store_true", help="rerun the sized CS half with other seeds against the record")
    _add_workers(command)
    command.set_defaults(run=_characterise)

    # Add the static model
    command = commands.add_parser("static", help="evaluate the static model of both cells at every corner, or a case file")
    command.add_argument("--case", help="TOML case file giving every input of the model")
    _design_arguments(command)
    command.add_argument("--lines", action="store_true",
                         help="print a corner.cell.name = value line for each figure, for scripts")
    command.add_argument("--json", help="also write the figures to this JSON file")
    command.set_defaults(run=_static)

    # Add the dynamic model
    command = commands.add_parser("dynamic", help="evaluate the two-pole switching model, the optimum gamma_X and its calibrated skew at every corner, or a case file")
    command.add_argument("--case", help="TOML case file giving every input of the model")
    command.add_argument("--calibration", help="crossing calibration of `temper compare-dynamic` (default "
                                               "data/crossing_calibration.json when it exists and no case is given)")
    command.add_argument("--lines", action="store_true",
                         help="print a corner.name = value line for each figure, for scripts")
    _design_arguments(command)
    command.set_defaults(run=_dynamic, committed_calibration="data/crossing_calibration.json")

    # Add the switching transients
    command = commands.add_parser("transient", help="run switching events of the switched array in ngspice and report settling")
    command.add_argument("--work", type=Path, default=Path("build/transient"), metavar="DIR")
    command.add_argument("--corner", default="tt", metavar="NAME")
    command.add_argument("--vout", type=float, default=transient_report.VOUT_V, metavar="V",
                         help="DC level of both loads, V (%(default)g)")
    command.add_argument("--vswon", type=float, default=transient_report.VSWON_V, metavar="V",
                         help="gate of an on switch, V (%(default)g)")
    command.add_argument("--edge", type=float, default=transient_events.EDGE_S * 1e9, metavar="NS",
                         help="full gate ramp, ns (%(default)g)")
    command.add_argument("--skews", type=_number_list, default="-2,-1,0,1,2", metavar="LIST_NS",
                         help="turn-off minus turn-on edge times, ns, written --skews=-2,-1 when the list "
                              "begins with a minus sign (%(default)s)")
    command.add_argument("--disturbance-stop", type=float, default=transient_report.DISTURBANCE_STOP_S * 1e9,
                         metavar="NS", help="end of the disturbance runs, ns after the event (%(default)g)")
    command.add_argument("--decaps", type=_number_list, metavar="LIST_PF",
                         default=",".join(f"{value * 1e12:g}" for value in transient_report.VSWON_DECAPS_F),
                         help="capacitors from VSWON to VDD, pF (%(default)s)")
    command.add_argument("--disturbance-limit", type=float, default=transient_analysis.DISTURBANCE_LIMIT_S * 1e9,
                         metavar="NS", help="settling of the output error that the decoupling must reach, ns "
                                            "(%(default)g)")
    _add_workers(command)
    command.set_defaults(run=_transient)

    # Add the comparisons of the static model with ngspice
    command = commands.add_parser("compare-inl", help="Monte Carlo INL yield of the array against relation (3)")
    command.add_argument("--work", default=str(compare_inl.WORK), help="folder of the ngspice runs")
    command.add_argument("--array", default=str(compare_inl.ARRAY), help="array netlist")
    command.add_argument("--samples", type=int, default=compare_inl.SAMPLES,
                         help=f"Monte Carlo samples, at most {compare_inl.SAMPLES}")
    _add_workers(command)
    command.set_defaults(run=_compare_inl)
    command = commands.add_parser("compare-cell", help="output resistance and optimum SW bias against ngspice at tt")
    command.add_argument("--work", default=str(compare_cell.WORK))
    _add_workers(command)
    command.set_defaults(run=_compare_cell)
    command = commands.add_parser("compare-edges", help="the procedure's VSWON window edges against a nominal sweep "
                                                        "of the unit cell at every corner")
    command.add_argument("--work", default=str(compare_edges.WORK))
    _add_workers(command)
    command.set_defaults(run=_compare_edges)
    command = commands.add_parser("compare-sat", help="saturation yield of (22) against a Monte Carlo of the switched array")
    command.add_argument("--work", default=str(compare_sat.WORK))
    command.add_argument("--samples", type=int, default=compare_sat.SAMPLES,
                         help=f"Monte Carlo samples a stress point, at most {sat_runs.SAMPLES}")
    _add_workers(command)
    command.set_defaults(run=_compare_sat)

    # Add the saturation margins of one point
    command = commands.add_parser("sat-runs", help="least saturation margins of a Monte Carlo of the switched array at one point")
    command.add_argument("--work", default=str(sat_runs.WORK))
    command.add_argument("--corner", default="tt")
    command.add_argument("--vdd", type=float, required=True, help="supply, V")
    command.add_argument("--vout", type=float, required=True, help="OUTP and OUTN, V")
    command.add_argument("--vswon", type=float, required=True, help="gate of the on switch, V")
    command.add_argument("--samples", type=int, default=sat_runs.SAMPLES, help=f"at most {sat_runs.SAMPLES}")
    command.add_argument("--nominal", action="store_true", help="models without mismatch")
    _add_workers(command)
    command.set_defaults(run=_sat_runs)

    # Add the comparison of the dynamic model with ngspice
    command = commands.add_parser("compare-dynamic", help="crossing calibration, and settling of (27) at gamma_X zero and at the optimum against ngspice")
    command.add_argument("--work", default="build/compare/dynamic")
    command.add_argument("--plot", help="also write the calibration curves to this PNG")
    command.add_argument("--calibration", help="also write the calibration to this JSON file")
    command.add_argument("--sizing", default=SIZING)
    _add_workers(command)
    command.set_defaults(run=_compare_dynamic)

    # Add the design procedure
    command = commands.add_parser("size", help="size the simple and the cascoded cell from the specification by the "
                                               "procedure, and write the sizing file")
    command.add_argument("--spec", default="spec/fbdac4.toml")
    command.add_argument("--limits", default="signoff/fbdac4.limits.toml")
    command.add_argument("--record", default="data/sg13g2_hv.json")
    command.add_argument("--calibration", default="data/crossing_calibration.json",
                         help="crossing calibration that the block's skew is read from")
    command.add_argument("--out", default=SIZING, help="sizing file to write")
    command.add_argument("--plot", help="also write the plot of CS area against overdrive to this PNG")
    command.set_defaults(run=_size)

    # Add the VSWON generator's DC figures
    command = commands.add_parser("vswon", help="level, Monte Carlo spread, shift under injected charge and current "
                                                "of the VSWON generator at every corner")
    command.add_argument("--work", type=Path, default=vswon_check.WORK, metavar="DIR")
    _add_workers(command)
    command.set_defaults(run=_vswon)

    # Add the comparison of the model's sigma/I with sign-off
    command = commands.add_parser("compare-sigma", help="predicted sigma/I at every corner against the Monte Carlo "
                                                        "of signoff's sigma_i row on the extracted array")
    command.add_argument("--signoff", default="build/signoff/fbdac4", help="signoff's output folder of the block")
    _design_arguments(command)
    command.set_defaults(run=_compare_sigma)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except ERRORS as error:
        print(f"temper {args.command}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
