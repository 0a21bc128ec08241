"""Command line of the sizing tool."""

import argparse
import sys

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

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (sizes.SizesError, kit.KitError, RawError, LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
