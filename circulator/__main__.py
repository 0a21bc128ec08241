"""Command line of the sizing tool."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit, netlist, sizes
from .layout import LayoutError
from .raw import RawError


def run_netlist(args):
    design = sizes.load(args.sizes)
    out = netlist.write(design, args.sizes, args.out or f"cells/{design.name}.spice")
    print(f"netlist: wrote {out}")
    out = netlist.write_bias(design, args.sizes, args.bias or f"cells/{design.name}_bias.spice")
    print(f"netlist: wrote {out}")
    out = netlist.write_loop_load(design, args.sizes, args.load or "benches/servo_load.inc")
    print(f"netlist: wrote {out}")


def run_rail(args):
    from . import railcurve
    return railcurve.main(["--sizes", args.sizes, "--out", args.out, "--curve", args.curve])


def run_layout(args):
    from . import layout
    design = sizes.load(args.sizes)
    out = layout.write(design, args.out or f"build/gds/{design.name}.gds")
    print(f"layout: wrote {out} and {out.with_name(f'{design.name}_bias{out.suffix}')}")


def run_sparams(args):
    from . import sparams
    sparams.report(args.folder, args.vdd)


def run_well_area(args):
    from . import well
    wells = well.measure(args.gds, args.cell, args.skip)
    out = well.write_geometry(wells, args.gds, args.cell, args.out)
    for item in wells:
        print(f"well-area: {item['area_um2']:g} um2, {item['perimeter_um']:g} um at {item['box_um']}")
    print(f"well-area: wrote {out} with {len(wells)} n-well(s)")


def run_well(args):
    from . import well
    data = well.junction()
    area, perimeter = well.read_geometry(args.geometry)
    corners, rows = well.limits(args.limits)
    keys = well.pending_keys(args.pending)
    print(f"well: {area:g} um2, {perimeter:g} um, from {args.geometry}")

    # find each corner's well, then repeat the corners' runs with it added, side by side
    plain, added, lines, jobs = {}, {}, [], {}
    for corner, temp in corners.items():
        source = Path(args.runs) / corner
        log = source / "run.log"
        if not log.is_file():
            raise well.WellError(f"{source}: no run.log, so the sparam bench did not run at {corner}")
        # the bench prints the voltage of each net that the well can sit on
        cells = source / "cells.spice"
        if not cells.is_file():
            raise well.WellError(f"{source}: no cells.spice, so the well's net is unknown")
        # an extracted net carries the schematic's name ahead of its node suffix
        tie = well.well_net(cells.read_text(), args.cell).split("__")[0].upper()
        if tie not in well.PRINTED:
            raise well.WellError(f"{source}: the well sits on {tie}, and the bench prints no voltage for it")
        volts = well.printed(log.read_text(), well.PRINTED[tie], log)
        farads = well.capacitance(area, perimeter, volts, temp, data)
        plain[corner] = well.figures_of(source)
        jobs[corner] = (source, volts, temp, farads)
    with ThreadPoolExecutor(max_workers=len(jobs) or 1) as pool:
        found = {corner: pool.submit(well.rerun, source, Path(args.out) / corner, args.cell, farads)
                 for corner, (source, _, _, farads) in jobs.items()}
        for corner, (_, volts, temp, farads) in jobs.items():
            net, added[corner] = found[corner].result()
            lines.append(f"| {corner} | {volts:.3f} | {temp:g} | {farads * 1e15:.2f} | {net} |")
            print(f"well: {corner}, {volts:.3f} V on the well at {temp:g} C, {farads * 1e15:.2f} fF on {net}")

    # judge the binding rows
    report = ["| Corner | Well voltage (V) | Temperature (C) | Well (fF) | Net |", "|---|---|---|---|---|", *lines, "",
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


def run_tables(args):
    from . import tables
    tables.generate(args.out, args.limits, args.corner or None, args.workers, args.kit)


def run_headroom(args):
    from . import headroom, tables
    rows, flagged = headroom.report(lambda corner: tables.load(corner, args.tables))
    text = headroom.markdown(rows)
    print(text, end="")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("# Stack current from the gm/ID tables\n\n"
                   f"Generated by 'python -m circulator headroom' from the tables in {args.tables}; do not edit.\n"
                   "M_CD has its gate and drain at VDD and its body at VSS. P_CG has its well at X and its drain "
                   f"at {headroom.DRAIN_V:g} V. Both are {headroom.LENGTH_UM:g} um long.\n\n" + text)
    print(f"headroom: wrote {out}, {len(flagged)} figure(s) more than 10 % from the architecture's table")


def run_size(args):
    from . import engine
    spec = engine.load_spec(args.spec)
    corners = engine.locked_corners(spec, args.tables, args.passives)
    crossings = engine.crossing_corners(spec, args.tables, args.passives)
    known = {corner.name: corner for corner in crossings}
    unknown = [name for name in args.crossing if name not in known]
    if unknown:
        raise engine.SpecError(f"unknown crossing {', '.join(unknown)}: the study has {', '.join(known)}")
    corners += [known[name] for name in args.crossing]
    print(f"size: {len(corners)} corners ({', '.join(corner.name for corner in corners)}), {len(crossings)} "
          f"crossings reported, {len(engine.VARIABLES)} variables")
    first = None
    if args.start:
        first = engine.point_from_sizes(sizes.load(args.start))
        print(f"size: starting from {args.start}")
    if args.recount:
        if first is None:
            raise engine.SpecError("--recount needs --start, the sizes whose bias is drawn again")
        return _write_sizes(args, spec, corners, crossings, engine.recounted(spec, corners, first),
                            "size: the recounted point of")
    try:
        point = engine.size(spec, corners, iterations=args.iterations, first=first)
    except engine.Infeasible as error:
        print(f"size: infeasible: {error}")
        for value, label in error.binding:
            print(f"size:   {label} misses by {-value:.3f}" if value < 0 else f"size:   {label} holds by {value:.3f}")
        found = engine.evaluate_many([error.point], corners, engine.band(spec))[0]
        for corner, result in zip(corners, found):
            if result is None:
                print(f"size:   {corner.name}: no operating point")
                continue
            op = result["op"]
            print(f"size:   {corner.name}: stack {op['stack'] * 1e3:.3f} mA of {op['target'] * 1e3:.3f} mA"
                  f"{', railed' if op['railed'] else ''}, " + ", ".join(f"{name} {result[name]:.2f}"
                                                                         for name in engine.ROWS))
        return 1
    centre = float(engine.band(spec).mean())
    untrimmed = point
    point, wanted = engine.with_trim(point, corners, centre)
    for corner, (code, spread) in zip(corners, wanted):
        print(f"size: {corner.name} wants code {code:.2f}, mismatch adds {spread:.2f} codes at 3 sigma")

    # a wide trim range can take M_CS or P_CG out of saturation at code 0 or 15, so it is narrowed until
    # every constraint holds again, as the sizes file rounds it
    def holds(share):
        return not engine.check(spec, engine.as_written(spec, engine.narrowed(untrimmed, point, share), corners[0]), corners,
                                engine.band(spec))

    low, high = 0.0, 1.0
    if holds(1.0):
        low = 1.0
    for _ in range(0 if low == 1.0 else 6):
        share = (low + high) / 2
        if holds(share):
            low = share
        else:
            high = share
    point = engine.narrowed(untrimmed, point, low)
    if low < 1.0:
        print(f"size: the trim range is narrowed to {low * 100:.0f} % of the spread, LSB {point.trim_lsb:.4f} I_REF")
    return _write_sizes(args, spec, corners, crossings, point, "size: the trimmed point of")


def _write_sizes(args, spec, corners, crossings, point, what):
    """Check the point as the sizes file holds it, with its bias drawn as whole fingers, and write it."""
    from . import engine
    point = engine.as_written(spec, point, corners[0])
    misses = engine.check(spec, point, corners, engine.band(spec))
    if misses:
        print(f"{what} {args.out} misses " + ", ".join(f"{label} by {-value:.3f}" for label, value in misses))
        return 1
    text, predicted, _ = engine.report(spec, point, corners, crossings)
    out = Path(args.out)
    out.write_text(engine.sizes_text(spec, point, predicted, args.start) + "\n")
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(f"# Predicted figures of {out}\n\nArea {engine.area(point):.0f} um2 of gates and MIM, "
                      f"cell {engine.cell_side(point):.1f} um square.\n\n" + text)
    print(text, end="")
    print(f"size: wrote {out} and {report}, area {engine.area(point):.0f} um2, cell {engine.cell_side(point):.1f} um")
    return 0


def run_parasitics(args):
    from . import parasitics
    grounded, coupled = parasitics.measure(args.netlist, args.cell)
    print(parasitics.toml(grounded, coupled, args.netlist), end="")


def _engine_setup(args):
    from . import benchmark, engine
    spec = engine.load_spec(args.spec)
    corners = engine.locked_corners(spec, args.tables, args.passives)
    return spec, corners, benchmark.design_point(args.sizes)


def run_benchmark(args):
    """Brute force and the ngspice loop against the engine; a benchmark, which CI does not run."""
    from . import benchmark, engine, grid
    spec, corners, centre = _engine_setup(args)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    lines = ["# The engine against brute force and an ngspice loop", "",
             f"Generated by 'python -m circulator benchmark' from {args.sizes} and {args.spec}; do not edit.", "",
             "## Brute force", "", f"The engine's point: {engine.area(centre):.0f} um2.", ""]
    best = None
    for shares, steps in ((grid.CAP_SHARES, grid.FINGER_STEPS), (grid.FINE_CAP_SHARES, grid.FINE_FINGER_STEPS)):
        found, row = benchmark.run_grid(spec, corners, centre, shares, steps, args.workers)
        lines += found
        if row is not None and (best is None or row[0] < best[0]):
            best = row
    if best is None:
        print("benchmark: no grid point meets every constraint")
        (out / "report.md").write_text("\n".join(lines) + "\n")
        return 1
    point = grid.point_of(centre, best[1])
    resim, _ = benchmark.resimulate(spec, corners, {"engine": centre, "grid": point}, out / "resim", args.workers)
    lines += ["Both points in ngspice, on the written netlist with the specification's wiring caps and P_CG's "
              "well added, at the locked corners (the power bench at each corner's own supply):", ""] + resim
    race, ratios, ended = benchmark.run_race(spec, corners, centre, out, args.iterations, args.workers)
    lines += ["## ngspice loop", ""] + race
    if args.sizes_out:
        whole = grid.point_of(ended, [getattr(ended, name) for name in grid.CAPS]
                              + [float(round(getattr(ended, name))) for name in grid.FINGERS])
        Path(args.sizes_out).write_text(grid.sizes_text(spec, whole, "python -m circulator benchmark (the loop's end, "
                                                                     "fingers rounded)") + "\n")
    report = out / "report.md"
    report.write_text("\n".join(lines) + "\n")
    print(f"benchmark: engine {engine.area(centre):.0f} um2, grid {best[0]:.0f} um2; the loop took {ratios[0]:.2f} "
          f"times the engine's wall time to reach its six-variable area and {ratios[1]:.2f} times to its own end; "
          f"wrote {report}")
    return 0


def run_grid(args):
    """Brute force alone, on the engine's model; exits non-zero when no grid point meets every constraint."""
    from . import benchmark, grid
    spec, corners, centre = _engine_setup(args)
    shares = grid.CAP_SHARES if args.cap_shares is None else tuple(float(item) for item in args.cap_shares.split(","))
    steps = grid.FINGER_STEPS if args.finger_steps is None else tuple(int(item) for item in args.finger_steps.split(","))
    axes = grid.axes(spec, centre, shares, steps)
    rows = grid.search(spec, corners, centre, axes, args.workers)
    print(f"grid: {grid.summary(rows, axes)}")
    try:
        area, values, least, label = grid.best(rows)
    except grid.GridError as error:
        print(f"grid: {error}")
        return 1
    print(f"grid: least area {area:.0f} um2 at {grid.format_values(values)}, least slack {least:.3f} ({label}); "
          f"the engine's point has {benchmark.engine.area(centre):.0f} um2")
    if args.out:
        command = " ".join(["python -m circulator grid", f"--sizes {args.sizes}",
                            f"--cap-shares {','.join(f'{value:g}' for value in shares)}",
                            f"--finger-steps={','.join(str(value) for value in steps)}"])
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(grid.sizes_text(spec, grid.point_of(centre, values), command) + "\n")
        print(f"grid: wrote {out}")
    return 0


def run_scaling(args):
    from . import benchmark, engine
    spec, corners, centre = _engine_setup(args)
    crossings = engine.crossing_corners(spec, args.tables, args.passives)
    lines = benchmark.run_scaling(spec, corners, crossings, centre, args.iterations)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("# How the engine's cost grows\n\nGenerated by 'python -m circulator scaling'; do not edit.\n\n"
                   + "\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"scaling: wrote {out}")
    return 0


def engine_arguments(step):
    """The specification, the sizes at the centre, and the tables and passives that the engine reads."""
    step.add_argument("--spec", default="specs/qcirc_2g4.toml")
    step.add_argument("--sizes", default="design/qcirc_2g4.toml")
    step.add_argument("--tables", default="build/tables")
    step.add_argument("--passives", default="build/passives")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m circulator")
    steps = parser.add_subparsers(dest="step", required=True)

    step = steps.add_parser("rail", help="measure the servo's stack current near its rail in ngspice")
    step.add_argument("--sizes", default="design/qcirc_2g4.toml")
    step.add_argument("--out", default="build/rail")
    step.add_argument("--curve", default="design/qcirc_2g4_rail.toml")
    step.set_defaults(run=run_rail)

    step = steps.add_parser("netlist", help="write the cell schematic from a sizes file")
    step.add_argument("--sizes", default="design/qcirc_2g4.toml")
    step.add_argument("--out")
    step.add_argument("--bias", help="bias cell schematic to write")
    step.add_argument("--load", help="servo bench load to write")
    step.set_defaults(run=run_netlist)

    step = steps.add_parser("layout", help="draw the cell layout from a sizes file")
    step.add_argument("--sizes", default="design/qcirc_2g4.toml")
    step.add_argument("--out")
    step.set_defaults(run=run_layout)

    step = steps.add_parser("sparams", help="S-parameter figures from the .ac runs of the sparam bench")
    step.add_argument("folder", nargs="?", help="folder of the bench's runs (default: $SIGNOFF_DIR)")
    step.add_argument("--vdd", type=float, help="the run's supply in V (default: $SIGNOFF_VDD)")
    step.set_defaults(run=run_sparams)

    step = steps.add_parser("well-area", help="measure the n-wells of a drawn cell (run under $PYTHON_EXE)")
    step.add_argument("gds")
    step.add_argument("--cell", default="qcirc_2g4")
    step.add_argument("--out", default="build/well/geometry.toml")
    step.add_argument("--skip", action="append", default=[], help="a subcell whose wells are left out")
    step.set_defaults(run=run_well_area)

    step = steps.add_parser("well", help="re-run the sparam bench with P_CG's well capacitance added")
    step.add_argument("--geometry", default="build/well/geometry.toml")
    step.add_argument("--runs", default="build/well/extracted/spec/sparam", help="folder of the sparam runs by corner")
    step.add_argument("--out", default="build/well/added")
    step.add_argument("--cell", default="qcirc_2g4")
    step.add_argument("--limits", default="signoff/qcirc_2g4.limits.toml")
    step.add_argument("--pending", default="signoff/pending")
    step.set_defaults(run=run_well)

    step = steps.add_parser("tables", help="run the gm/ID sweeps and write one table a corner")
    step.add_argument("--out", default="build/tables")
    step.add_argument("--limits", default="signoff/qcirc_2g4.limits.toml")
    step.add_argument("--corner", action="append", help="only this corner (repeatable)")
    step.add_argument("--workers", type=int, help="ngspice runs at once (default: one a core)")
    step.add_argument("--kit", default="ihp-sg13g2")
    step.set_defaults(run=run_tables)

    step = steps.add_parser("headroom", help="stack current from the tables against the architecture's table")
    step.add_argument("--tables", default="build/tables")
    step.add_argument("--out", default="build/tables/headroom.md")
    step.set_defaults(run=run_headroom)

    step = steps.add_parser("size", help="size the block for least area at every locked corner")
    step.add_argument("--spec", default="specs/qcirc_2g4.toml")
    step.add_argument("--tables", default="build/tables")
    step.add_argument("--passives", default="build/passives")
    step.add_argument("--out", default="design/qcirc_2g4.toml")
    step.add_argument("--report", default="build/size/report.md")
    step.add_argument("--iterations", type=int, default=60)
    step.add_argument("--start", help="a sizes file to start from instead of the built-in start point")
    step.add_argument("--crossing", action="append", default=[],
                      help="also hold every row at this crossing of the study (repeatable)")
    step.add_argument("--recount", action="store_true",
                      help="keep --start's sizes and draw only its bias again as whole fingers, without sizing")
    step.set_defaults(run=run_size)

    step = steps.add_parser("parasitics", help="wiring capacitance by net of an extracted cell, for the specification")
    step.add_argument("netlist")
    step.add_argument("--cell", default="qcirc_2g4")
    step.set_defaults(run=run_parasitics)

    for name, run, out, iterations, text in (
            ("benchmark", run_benchmark, "build/benchmark", 30,
             "the engine against a grid and an ngspice loop (not run by CI)"),
            ("scaling", run_scaling, "build/benchmark/scaling.md", 5,
             "time the engine with 1 to 8 corners and 3 or 6 variables (not run by CI)")):
        step = steps.add_parser(name, help=text)
        engine_arguments(step)
        step.add_argument("--out", default=out)
        step.add_argument("--iterations", type=int, default=iterations)
        if name == "benchmark":
            step.add_argument("--workers", type=int, help="processes or ngspice runs at once (default: one a core)")
            step.add_argument("--sizes-out", help="write the loop's last point, with whole fingers, as a sizes file")
        step.set_defaults(run=run)

    step = steps.add_parser("grid", help="the brute-force grid alone, on the engine's model, around --sizes")
    engine_arguments(step)
    step.add_argument("--cap-shares", help="each cap's values as shares of the centre's, comma-separated")
    step.add_argument("--finger-steps", help="finger counts to add to the centre's, comma-separated")
    step.add_argument("--workers", type=int)
    step.add_argument("--out", help="write the least grid point as a sizes file")
    step.set_defaults(run=run_grid)

    args = parser.parse_args(argv)
    from .engine import SpecError
    from .parasitics import ParasiticsError
    from .model import ModelError
    from .passives import PassivesError
    from .tables import TableError
    from .well import WellError
    from .bench import BenchError
    from .grid import GridError
    try:
        return args.run(args) or 0
    except (sizes.SizesError, kit.KitError, RawError, LayoutError, WellError, TableError, SpecError, ModelError,
            PassivesError, ParasiticsError, BenchError, GridError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
