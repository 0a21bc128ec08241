"""Command line of the sizing tool."""

import argparse
import sys
from pathlib import Path

from . import kit, netlist, sizes
from .layout import LayoutError
from .raw import RawError


def run_netlist(args):
    design = sizes.load(args.sizes)
    out = netlist.write(design, args.sizes, args.out or f"cells/{design.name}.spice")
    print(f"netlist: wrote {out}")
    out = netlist.write_bench_bias(design, args.sizes, args.bias or f"benches/{design.name}_bias.inc")
    print(f"netlist: wrote {out}")


def run_layout(args):
    from . import layout
    design = sizes.load(args.sizes)
    out = layout.write(design, args.out or f"build/gds/{design.name}.gds")
    print(f"layout: wrote {out}")


def run_sparams(args):
    from . import sparams
    sparams.report(args.folder)


def run_well_area(args):
    from . import well
    wells = well.measure(args.gds, args.cell)
    out = well.write_geometry(wells, args.gds, args.cell, args.out)
    for item in wells:
        print(f"well-area: {item['area_um2']:g} um2, {item['perimeter_um']:g} um at {item['box_um']}")
    print(f"well-area: wrote {out} with {len(wells)} n-well(s)")


def run_well(args):
    from . import sparams, well
    data = well.junction()
    area, perimeter = well.read_geometry(args.geometry)
    corners, rows = well.limits(args.limits)
    keys = well.pending_keys(args.pending)
    print(f"well: {area:g} um2, {perimeter:g} um, from {args.geometry}")

    # repeat each corner's run with the well added
    plain, added, lines = {}, {}, []
    for corner, temp in corners.items():
        source = Path(args.runs) / corner
        log = source / "run.log"
        if not log.is_file():
            raise well.WellError(f"{source}: no run.log, so the sparam bench did not run at {corner}")
        volts = well.printed(log.read_text(), "vx_v", log)
        farads = well.capacitance(area, perimeter, volts, temp, data)
        plain[corner] = sparams.figures(sparams.s_matrix(sparams.load(source)[1]))
        net, added[corner] = well.rerun(source, Path(args.out) / corner, args.cell, farads)
        lines.append(f"| {corner} | {volts:.3f} | {temp:g} | {farads * 1e15:.2f} | {net} |")
        print(f"well: {corner}, V(X) {volts:.3f} V at {temp:g} C, {farads * 1e15:.2f} fF on {net}")

    # judge the binding rows
    report = ["| Corner | V(X) (V) | Temperature (C) | Well (fF) | Net |", "|---|---|---|---|---|", *lines, "",
              "| Row | " + " | ".join(f"{corner} extracted / with well" for corner in corners) + " | Status |",
              "|---|" + "---|" * len(corners) + "---|"]
    failures = 0
    for name, corner, value, met, problem in well.judge(added, rows):
        figure = next(row[1] for row in rows if row[0] == name)
        cells = []
        for each in corners:
            before, after = plain[each].get(figure), added[each].get(figure)
            cells.append("not printed" if after is None else f"{before:.3f} / {after:.3f}")
        if met:
            status = "met"
        elif well.listed(keys, args.cell, name):
            status = f"missed, pending ({problem or f'{value:.3f} at {corner}'})"
        else:
            status = f"FAIL ({problem or f'{value:.3f} at {corner}'})"
            failures += 1
        report.append(f"| {name} | " + " | ".join(cells) + f" | {status} |")
        print(f"well: row {name}: {status}")
    out = Path(args.out) / "report.md"
    out.write_text("\n".join(report) + "\n")
    print(f"well: wrote {out}")
    print(f"well: {'FAIL' if failures else 'pass'}, {failures} row(s) missed and not pending")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m circulator")
    steps = parser.add_subparsers(dest="step", required=True)

    step = steps.add_parser("netlist", help="write the cell schematic from a sizes file")
    step.add_argument("--sizes", default="design/qcirc_2g4.toml")
    step.add_argument("--out")
    step.add_argument("--bias", help="bench bias stand-in to write")
    step.set_defaults(run=run_netlist)

    step = steps.add_parser("layout", help="draw the cell layout from a sizes file")
    step.add_argument("--sizes", default="design/qcirc_2g4.toml")
    step.add_argument("--out")
    step.set_defaults(run=run_layout)

    step = steps.add_parser("sparams", help="S-parameter figures from the .ac runs of the sparam bench")
    step.add_argument("folder", nargs="?", help="folder of the three port runs (default: $SIGNOFF_DIR)")
    step.set_defaults(run=run_sparams)

    step = steps.add_parser("well-area", help="measure the n-wells of a drawn cell (run under $PYTHON_EXE)")
    step.add_argument("gds")
    step.add_argument("--cell", default="qcirc_2g4")
    step.add_argument("--out", default="build/well/geometry.toml")
    step.set_defaults(run=run_well_area)

    step = steps.add_parser("well", help="re-run the sparam bench with P_CG's well capacitance added")
    step.add_argument("--geometry", default="build/well/geometry.toml")
    step.add_argument("--runs", default="build/well/extracted/spec/sparam", help="folder of the sparam runs by corner")
    step.add_argument("--out", default="build/well/added")
    step.add_argument("--cell", default="qcirc_2g4")
    step.add_argument("--limits", default="signoff/qcirc_2g4.limits.toml")
    step.add_argument("--pending", default="signoff/pending")
    step.set_defaults(run=run_well)

    args = parser.parse_args(argv)
    from .well import WellError
    try:
        return args.run(args) or 0
    except (sizes.SizesError, kit.KitError, RawError, LayoutError, WellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
