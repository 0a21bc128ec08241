"""The engine against brute force and against an ngspice loop, and how its cost grows."""

import os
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


def run_grid(spec, corners, centre, shares, steps, workers=None, log=print):
    """A grid around the engine's point; returns the report lines and the best row, or the lines and None."""
    axes = grid.axes(spec, centre, shares, steps)
    started = time.monotonic()
    rows = grid.search(spec, corners, centre, axes, workers)
    wall = time.monotonic() - started
    log(f"grid: {grid.summary(rows, axes)}, {wall:.0f} s")
    lines = [f"Grid of {', '.join(f'{share:g}' for share in shares)} times each cap and {', '.join(map(str, steps))} "
             f"fingers: {grid.summary(rows, axes)}, {wall:.0f} s on the engine's model.", ""]
    try:
        row = grid.best(rows)
    except grid.GridError as error:
        log(f"grid: {error}")
        return lines + [f"{error}.", ""], None
    area, values, least, label = row
    log(f"grid: least area {area:.0f} um2 at {grid.format_values(values)}; the engine's point has "
        f"{engine.area(centre):.0f} um2")
    lines += [f"The least area: {area:.0f} um2 at {grid.format_values(values)}, least slack {least:.3f} ({label}).", ""]
    return lines, row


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


# caps that the common start makes larger; a larger C_RX, whose pieces set the cell's side, breaks the area limit
GROWN = ("c_ant", "c_txd", "c_txs")
GROWTH = 1.2


def start_point(centre):
    """A common start for the engine and the loop: the engine's point with C_ANT, C_TXD and C_TXS 20 % larger."""
    return replace(centre, **{name: round(getattr(centre, name) * GROWTH, 3) for name in GROWN})


def run_race(spec, corners, centre, folder, iterations, workers=None, log=print):
    """The engine and the ngspice loop from the same start over the same variables, timed. The loop runs
    twice: once stopping at the first step that meets every row at no more than the engine's area, and once
    to SLSQP's own end, with the engine's options and iteration limit."""
    from . import loop
    start = start_point(centre)
    frequencies = engine.band(spec)
    start_misses = engine.check(spec, start, corners, frequencies)
    fixed = [name for name in engine.VARIABLES if name not in grid.VARIABLES]
    counter = {}
    started = time.monotonic()
    ours = engine.optimise(spec, corners, start, log, iterations, fixed=fixed, counter=counter)
    engine_wall = time.monotonic() - started
    target = engine.area(ours)
    ours_misses = engine.check(spec, ours, corners, frequencies)
    stopped = loop.run(spec, corners, start, Path(folder) / "loop_to_target", iterations, workers, log,
                       target_area=target)
    ended = loop.run(spec, corners, start, Path(folder) / "loop_to_end", iterations, workers, log)
    by_name = {corner.name: corner for corner in corners}
    ours_measured = bench.simulate(spec, ours, Path(folder) / "engine_6", spec["corners"], by_name, workers)
    runs = f"{workers} ngspice runs" if workers else f"as many ngspice runs as there are cores ({os.cpu_count()})"

    def verdict(found):
        return "meets every constraint" if not found else "misses " + ", ".join(
            f"{label} by {-value:.4f}" for label, value in found)

    def row(name, point, wall, evaluations, met):
        return (f"| {name} | {engine.area(point):.0f} | {'yes' if met else 'no'} | {wall:.1f} | {evaluations} | "
                f"{wall / engine_wall:.2f} |")

    lines = [f"Both start from {engine.area(start):.0f} um2, the engine's point with C_ANT, C_TXD and C_TXS 20 % "
             f"larger, which on the model {verdict(start_misses)}, and run SLSQP with the same options (at most "
             f"{iterations} iterations) over {', '.join(grid.VARIABLES)}, with the finger counts continuous; the "
             "other variables keep the engine's values. The loop runs the sparam and power benches at the four "
             "locked corners for every evaluation, on netlists with the specification's wiring caps and P_CG's "
             f"well, {runs} at once, each on one thread. It judges the rows and the power with the specification's "
             "margins; the engine's saturation and forward-bias constraints come from its model and have no bench "
             f"yet. On its model the engine's point {verdict(ours_misses)}.", "",
             "| Optimiser | Area (um2) | Met every constraint | Wall time (s) | Evaluations | Wall time / engine's |",
             "|---|---|---|---|---|---|",
             row("engine, on its model", ours, engine_wall, counter.get("n", 0), not ours_misses),
             row("ngspice loop, stopped at the engine's area", stopped[0], stopped[3], stopped[2], stopped[4]),
             row("ngspice loop, to SLSQP's end", ended[0], ended[3], ended[2], ended[4]), ""]
    lines += figures_table("engine, six variables, in ngspice", ours_measured)
    lines += ["", f"Misses against the limits: {', '.join(misses(spec, ours_measured)) or 'none'}.", ""]
    for name, result in (("ngspice loop, stopped", stopped), ("ngspice loop, to its end", ended)):
        lines += figures_table(name, result[1])
        lines += ["", f"Misses against the limits: {', '.join(misses(spec, result[1])) or 'none'}.", ""]
    log(f"benchmark: engine {target:.0f} um2 in {engine_wall:.0f} s; loop to the engine's area "
        f"{engine.area(stopped[0]):.0f} um2 in {stopped[3]:.0f} s; loop to its end {engine.area(ended[0]):.0f} um2 "
        f"in {ended[3]:.0f} s")
    return lines, (stopped[3] / engine_wall, ended[3] / engine_wall), ended[0]


def cpu_seconds():
    """User and system time of this process and of its ended children."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def run_scaling(spec, corners, crossings, centre, iterations, log=print):
    """Wall and CPU time of the engine's SLSQP for 1, 2, 4 and 8 corners and 3 and 6 variables, at a fixed
    iteration count from the common start."""
    sets = {1: corners[:1], 2: corners[:2], 4: corners, 8: corners + crossings[:4]}
    variable_sets = {3: ("c_ant", "c_rx", "c_txd"), 6: grid.VARIABLES}
    start = start_point(centre)
    lines = [f"{iterations} SLSQP iterations from the common start in one process; each Jacobian evaluates its "
             "point and its finite-difference steps at every corner together on arrays, and the first evaluation "
             "of a corner set also stacks its tables. The 8-corner set adds the crossings "
             f"{', '.join(corner.name for corner in crossings[:4])} to the locked corners.", "",
             "| Corners | Variables | Evaluations | Wall time (s) | CPU time (s) | CPU seconds an evaluation |",
             "|---|---|---|---|---|---|"]
    for count, chosen in sets.items():
        for number, names in variable_sets.items():
            fixed = [name for name in engine.VARIABLES if name not in names]
            counter = {}
            started, cpu = time.monotonic(), cpu_seconds()
            engine.optimise(spec, chosen, start, lambda message: None, iterations, fixed=fixed, counter=counter)
            wall, cpu = time.monotonic() - started, cpu_seconds() - cpu
            evaluations = counter.get("n", 0)
            lines.append(f"| {count} | {number} | {evaluations} | {wall:.1f} | {cpu:.1f} | "
                         f"{cpu / max(evaluations, 1):.3f} |")
            log(f"scaling: {count} corners, {number} variables: {evaluations} evaluations, {wall:.1f} s wall, "
                f"{cpu:.1f} s CPU")
    return lines
