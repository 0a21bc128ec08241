"""Command line of the sizing tool."""

import argparse
import sys

from . import kit, netlist, sizes


def run_netlist(args):
    design = sizes.load(args.sizes)
    out = netlist.write(design, args.sizes, args.out or f"cells/{design.name}.spice")
    print(f"netlist: wrote {out}")


def run_layout(args):
    from . import layout
    design = sizes.load(args.sizes)
    out = layout.write(design, args.out or f"build/gds/{design.name}.gds")
    print(f"layout: wrote {out}")


def run_sparams(args):
    from . import sparams
    sparams.report(args.folder, args.center)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m circulator")
    steps = parser.add_subparsers(dest="step", required=True)

    step = steps.add_parser("netlist", help="write the cell schematic from a sizes file")
    step.add_argument("--sizes", default="design/qcirc_2g4.toml")
    step.add_argument("--out")
    step.set_defaults(run=run_netlist)

    step = steps.add_parser("layout", help="draw the cell layout from a sizes file")
    step.add_argument("--sizes", default="design/qcirc_2g4.toml")
    step.add_argument("--out")
    step.set_defaults(run=run_layout)

    step = steps.add_parser("sparams", help="S-parameter figures from the .ac runs of the sparam bench")
    step.add_argument("folder", help="folder holding the raw files of the three port runs")
    step.add_argument("--center", type=float, default=2.4e9, help="calibration frequency in Hz")
    step.set_defaults(run=run_sparams)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (sizes.SizesError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
