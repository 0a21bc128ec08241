"""The engine against brute force and against an ngspice loop, and how its cost grows."""

import time
from dataclasses import replace
from pathlib import Path

from . import bench, engine, grid, sizes

FIGURES = engine.ROWS + ("power_mw",)


def design_point(path):
    return engine.point_from_sizes(sizes.load(path))


def figures_table(title, measured):
    """A Markdown table of the bench figures by corner."""
    lines = [f"| {title} | " + " | ".join(FIGURES) + " |", "|---" * (len(FIGURES) + 1) + "|"]
    for corner, values in measured.items():
        lines.append(f"| {corner} | " + " | ".join(f"{values[name]:.2f}" for name in FIGURES) + " |")
    return lines


def misses(spec, measured):
    """Rows that a set of bench figures misses against the locked limits, without margins."""
    found = []
    for corner, values in measured.items():
        for name in engine.ROWS:
            _, low, high = spec["rows"][name]
            if (low is not None and values[name] < low) or (high is not None and values[name] > high):
                found.append(f"{corner}:{name} {values[name]:.2f}")
        if values["power_mw"] > spec["rows"]["power"][2]:
            found.append(f"{corner}:power {values['power_mw']:.2f}")
    return found


def run_grid(spec, corners, centre, folder, workers=None, log=print):
    """The grid around the engine's point; returns the report lines, the best point and its area."""
    axes = grid.axes(spec, centre)
    started = time.monotonic()
    rows = grid.search(spec, corners, centre, axes, workers)
    wall = time.monotonic() - started
    log(f"grid: {grid.summary(rows, axes)}, {wall:.0f} s")
    area, values, least, label = grid.best(rows)
    point = grid.point_of(centre, values)
    engine_area = engine.area(centre)
    log(f"grid: least area {area:.0f} um2 at {grid.format_values(values)}; the engine's point has {engine_area:.0f} um2")
    lines = [f"Grid: {grid.summary(rows, axes)}, {wall:.0f} s on the engine's model.", "",
             "| Variable | Values |", "|---|---|"]
    lines += [f"| {name} | {', '.join(f'{value:g}' for value in axes[name])} |" for name in grid.VARIABLES]
    lines += ["", f"The engine's point: {engine_area:.0f} um2. The grid's least: {area:.0f} um2 at "
                  f"{grid.format_values(values)}, least slack {least:.3f} ({label}).", ""]
    return lines, point, area


def resimulate(spec, corners, points, folder, workers=None, log=print):
    """Both benches at every corner on each named point's netlist, with the wiring and the well added."""
    by_name = {corner.name: corner for corner in corners}
    lines, found = [], {}
    for name, point in points.items():
        measured = bench.simulate(spec, point, Path(folder) / name, spec["corners"], by_name, workers)
        found[name] = measured
        lines += figures_table(f"{name} ({engine.area(point):.0f} um2)", measured)
        missed = misses(spec, measured)
        lines += ["", f"Misses against the limits: {', '.join(missed) or 'none'}.", ""]
        log(f"benchmark: {name}: " + ("misses " + ", ".join(missed) if missed else "meets every row in ngspice"))
    return lines, found


def start_point(centre):
    """A common start for the engine and the loop: the engine's point with every cap 20 % larger and four
    more fingers on M_CD and P_CG."""
    changes = {name: round(getattr(centre, name) * 1.2, 3) for name in grid.CAPS}
    changes.update({name: getattr(centre, name) + 4 for name in grid.FINGERS})
    return replace(centre, **changes)


def run_race(spec, corners, centre, folder, iterations, workers=None, log=print):
    """The engine and the ngspice loop from the same start over the same variables, timed."""
    from . import loop
    start = start_point(centre)
    fixed = [name for name in engine.VARIABLES if name not in grid.VARIABLES]
    started = time.monotonic()
    ours = engine.optimise(spec, corners, start, log, iterations, fixed=fixed)
    engine_wall = time.monotonic() - started
    theirs, measured, evaluations, loop_wall = loop.run(spec, corners, start, Path(folder) / "loop", iterations,
                                                        workers, log)
    by_name = {corner.name: corner for corner in corners}
    ours_measured = bench.simulate(spec, ours, Path(folder) / "engine_6", spec["corners"], by_name, workers)
    ratio = loop_wall / engine_wall
    log(f"benchmark: engine {engine.area(ours):.0f} um2 in {engine_wall:.0f} s, loop {engine.area(theirs):.0f} um2 "
        f"in {loop_wall:.0f} s ({evaluations} evaluations); the loop took {ratio:.1f} times as long")
    lines = [f"Both start from {engine.area(start):.0f} um2 (the engine's point with every cap 20 % larger and four more "
             f"fingers on M_CD and P_CG) and run SLSQP over {', '.join(grid.VARIABLES)} for at most {iterations} "
             "iterations, with the same options; the other variables keep the engine's values.", "",
             "| Optimiser | Area (um2) | Wall time (s) | Evaluations |", "|---|---|---|---|",
             f"| engine (model) | {engine.area(ours):.0f} | {engine_wall:.0f} | |",
             f"| ngspice loop | {engine.area(theirs):.0f} | {loop_wall:.0f} | {evaluations} |", "",
             f"Ratio of wall times, loop to engine: {ratio:.1f}.", ""]
    lines += figures_table("engine, six variables, in ngspice", ours_measured)
    lines += ["", f"Misses: {', '.join(misses(spec, ours_measured)) or 'none'}.", ""]
    lines += figures_table("ngspice loop", measured)
    lines += ["", f"Misses: {', '.join(misses(spec, measured)) or 'none'}.", ""]
    return lines, ratio


def run_scaling(spec, corners, crossings, centre, iterations, log=print):
    """Wall time of the engine's SLSQP for 1, 2, 4 and 8 corners and 3 and 6 variables, at a fixed iteration count."""
    sets = {1: corners[:1], 2: corners[:2], 4: corners, 8: corners + crossings[:4]}
    variable_sets = {3: ("c_ant", "c_rx", "c_txd"), 6: grid.VARIABLES}
    start = start_point(centre)
    lines = [f"Wall time of {iterations} SLSQP iterations from the common start, each constraint evaluation "
             "running the corners in parallel, one process a corner.", "",
             "| Corners | Variables | Wall time (s) | Evaluations | Seconds an evaluation |", "|---|---|---|---|---|"]
    for count, chosen in sets.items():
        for number, names in variable_sets.items():
            fixed = [name for name in engine.VARIABLES if name not in names]
            counter = {"n": 0}

            def quiet(message, counter=counter):
                counter["last"] = message
            started = time.monotonic()
            engine.optimise(spec, chosen, start, quiet, iterations, fixed=fixed, counter=counter)
            wall = time.monotonic() - started
            lines.append(f"| {count} | {number} | {wall:.1f} | {counter['n']} | {wall / max(counter['n'], 1):.2f} |")
            log(f"scaling: {count} corners, {number} variables: {wall:.1f} s, {counter['n']} evaluations")
    return lines
