"""A designer's ngspice loop: SLSQP on the grid's variables with both benches at every corner in each step."""

import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import bench, engine, grid

def slacks(spec, figures):
    """Slack of each binding row and of the power at one corner, from the benches' figures."""
    return engine.row_slacks(spec, figures, figures["power_mw"])


def constraints(spec, point, measured):
    """The cell's slacks and every corner's, as labels and values."""
    labels, values = engine.cell_constraints(spec, point)
    for corner, figures in measured.items():
        for name, value in slacks(spec, figures).items():
            labels.append(f"{corner}:{name}")
            values.append(value)
    return labels, np.array(values)


class Reached(Exception):
    """A step met every constraint at no more than the target area."""


def run(spec, model_corners, start, folder, iterations=30, workers=None, log=print, target_area=None):
    """SLSQP from start over grid.VARIABLES, each step simulated; returns the least-area point that met
    every constraint (or the last one), its figures, the number of evaluations, the wall time and whether
    any step met every constraint. With a target area, the loop stops at the first step that meets every
    constraint at no more than that area."""
    from scipy import optimize
    folder = Path(folder)
    names = list(grid.VARIABLES)
    bounds = [spec["bounds"][name] for name in names]
    scale = np.array([high for _, high in bounds])
    by_name = {corner.name: corner for corner in model_corners}
    cache, kept, count = {}, [], [0]
    started = time.monotonic()

    def measure(scaled):
        key = tuple(np.round(scaled, 12))
        if key not in cache:
            point = replace(start, **dict(zip(names, scaled * scale)))
            count[0] += 1
            measured = bench.simulate(spec, point, folder / f"step_{count[0]}", spec["corners"], by_name, workers)
            values = constraints(spec, point, measured)[1]
            cache[key] = (values, measured)
            if np.min(values) >= 0:
                kept.append((engine.area(point), len(kept), (point, measured)))
                if target_area is not None and engine.area(point) <= target_area:
                    raise Reached()
        return cache[key]

    x0 = np.array([getattr(start, name) for name in names]) / scale
    try:
        result = optimize.minimize(lambda scaled: engine.area(replace(start, **dict(zip(names, scaled * scale)))) / 1e4,
                                   x0, method="SLSQP",
                                   bounds=[(low / s, high / s) for (low, high), s in zip(bounds, scale)],
                                   constraints=[{"type": "ineq", "fun": lambda scaled: measure(scaled)[0]}],
                                   options={"maxiter": iterations, "ftol": 1e-5, "eps": 1e-3})
        message, steps = result.message, f"{result.nit} iterations"
    except Reached:
        result, message, steps = None, "reached the target area", "part of an iteration"
    wall = time.monotonic() - started
    if kept:
        point, measured = engine.least(kept)[2]
        verdict = f"the least area of the {len(kept)} steps that met every constraint"
    else:
        point = replace(start, **dict(zip(names, result.x * scale)))
        values, measured = measure(result.x)
        verdict = f"no step met every constraint, and the last misses by {-np.min(values):.3f}"
    log(f"loop: {message} after {steps}, {count[0]} evaluations of "
        f"{2 * len(spec['corners'])} runs, {wall:.0f} s; {verdict}: {engine.area(point):.0f} um2")
    return point, measured, count[0], wall, bool(kept)
