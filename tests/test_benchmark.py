"""The brute-force grid, the ngspice loop's slacks and the bench runner of the benchmark."""

import functools
import re

import numpy as np
import pytest

from circulator import __main__ as cli
from circulator import bench, engine, grid, loop, sizes

from . import spice
from .test_engine import copy_spec

ROOT = spice.ROOT
SPEC = ROOT / "specs/qcirc_2g4.toml"
DESIGN = ROOT / "design/qcirc_2g4.toml"


@functools.lru_cache(maxsize=None)
def spec():
    return engine.load_spec(SPEC)


@functools.lru_cache(maxsize=None)
def corners():
    return engine.locked_corners(spec(), ROOT / "build/tables", ROOT / "build/passives")


def centre():
    return engine.point_from_sizes(sizes.load(DESIGN))


# the grid's picker

VALUES = (1.0, 2.0, 0.5, 0.5, 20.0, 20.0)


@pytest.mark.parametrize("rows, expected", [
    ([(12000.0, VALUES, 0.2, "tt:t21"), (11000.0, VALUES, 0.1, "tt:t32")], 11000.0),
    ([(11000.0, VALUES, 0.1, "tt:t32"), (12000.0, VALUES, 0.2, "tt:t21")], 11000.0),
    ([(11000.0, VALUES, 0.1, "tt:t32"), (11000.0, VALUES[::-1], 0.3, "tt:t21")], 11000.0),
])
def test_best_picks_the_least_area(rows, expected):
    area, values, _, _ = grid.best(rows)
    assert area == expected and values == VALUES


def test_best_rejects_a_point_just_short_of_one_row():
    rows = [(10000.0, VALUES, -0.001, "ss_room:t32"), (12000.0, VALUES[::-1], 0.0, "tt:rl1")]
    area, values, _, _ = grid.best(rows)
    assert area == 12000.0 and values == VALUES[::-1]


def test_best_of_a_grid_with_no_feasible_point_fails():
    rows = [(10000.0, VALUES, -0.5, "ss_room:t32"), (12000.0, VALUES, -0.01, "tt:rl1")]
    with pytest.raises(grid.GridError, match=r"no point of the 2 in the grid .* closest misses tt:rl1 by 0.010"):
        grid.best(rows)
    with pytest.raises(grid.GridError, match="no point of the 0"):
        grid.best([])


def test_axes_hold_the_centre_inside_the_bounds():
    point = centre()
    axes = grid.axes(spec(), point)
    for name in grid.VARIABLES:
        low, high = spec()["bounds"][name]
        assert getattr(point, name) in axes[name] or round(getattr(point, name), 3) in axes[name]
        assert all(low <= value <= high for value in axes[name])
        # values clipped to a bound merge, so an axis holds at most six
        assert 2 <= len(axes[name]) <= 6 and axes[name] == sorted(set(axes[name]))


def test_grid_agrees_with_the_engines_constraints():
    # the grid shares one bias between points that differ in their caps; a point off the centre must get
    # the same least slack as the engine's own evaluation, to the microvolts in which the grid's scalar
    # operating point and the engine's array one agree
    point = centre()
    axes = grid.axes(spec(), point, (0.9, 1.1), (2,))
    rows = grid.search(spec(), corners(), point, axes, workers=2)
    assert len(rows) == 16
    for area, values, least, label in rows[::5]:
        labels, slacks = engine.constraints_at(spec(), grid.point_of(point, values), corners(), engine.band(spec()))
        index = int(np.argmin(slacks))
        print(f"{grid.format_values(values)}: grid {least:.4f} ({label}), engine {slacks[index]:.4f} ({labels[index]})")
        assert least == pytest.approx(slacks[index], abs=1e-6) and label == labels[index]
        assert area == pytest.approx(engine.area(grid.point_of(point, values)))


def test_grid_command_with_no_feasible_point_exits_non_zero(tmp_path, capsys):
    path = copy_spec(tmp_path, replace={"t21 = 0.1": "t21 = 5.0"})
    code = cli.main(["grid", "--spec", str(path), "--sizes", str(DESIGN), "--tables", str(ROOT / "build/tables"),
                     "--passives", str(ROOT / "build/passives"), "--cap-shares", "1.0", "--finger-steps", "0",
                     "--workers", "1"])
    out = capsys.readouterr().out
    print(out)
    assert code == 1
    assert re.search(r"no point of the 1 in the grid meets every constraint; the closest misses \S+:t21", out)


# the loop's slacks

def figures(**changes):
    values = {"t21": -7.0, "t32": -7.0, "is31": 20.0, "rl1": 7.0, "rl2": 7.0, "rl3": 7.0, "power_mw": 3.0}
    values.update(changes)
    return values


@pytest.mark.parametrize("name, limit", [("t21", -8.0), ("t32", -8.0), ("is31", 15.0), ("rl1", 6.0), ("rl2", 6.0),
                                         ("rl3", 6.0)])
@pytest.mark.parametrize("offset, holds", [(-0.001, False), (0.001, True)])
def test_loop_slack_just_past_each_row(name, limit, offset, holds):
    margin = spec()["margin"][name]
    found = loop.slacks(spec(), figures(**{name: limit + margin + offset}))
    assert (found[name] >= 0) == holds


@pytest.mark.parametrize("offset, holds", [(0.001, False), (-0.001, True)])
def test_loop_slack_just_past_the_power(offset, holds):
    limit = spec()["rows"]["power"][2] - spec()["margin"]["power"]
    assert (loop.slacks(spec(), figures(power_mw=limit + offset))["power"] >= 0) == holds


def test_loop_constraints_name_every_corner():
    labels, values = loop.constraints(spec(), centre(), {"tt": figures(), "ss_room": figures(t32=-9.0)})
    assert labels[:2] == ["cell:area", "cell:core_fit"]
    assert "tt:t32" in labels and "ss_room:power" in labels
    assert values[labels.index("ss_room:t32")] < 0 < values[labels.index("tt:t32")]


def test_loop_slacks_fail_on_a_missing_figure():
    values = figures()
    del values["rl2"]
    with pytest.raises(KeyError):
        loop.slacks(spec(), values)


# the bench runner

def test_layout_caps_name_the_schematic_nets():
    point = centre()
    cards = bench.layout_caps(spec(), point, corners()[0])
    nodes = {tuple(card.split()[1:3]) for card in cards}
    assert ("VB_CS", "VSS") in nodes and ("RXI", "X") in nodes and ("X", "VSS") in nodes
    assert len(cards) == len(spec()["parasitics"]) + 1
    well = next(card for card in cards if card.startswith("CWELL"))
    assert well.split()[1] == "RXI" and 40e-15 < float(well.split()[3]) < 60e-15


def test_printed_needs_exactly_one_value():
    assert bench.printed("power_mw = 2.5\n", "power_mw") == 2.5
    with pytest.raises(bench.BenchError, match="0 lines"):
        bench.printed("power = 2.5\n", "power_mw")
    with pytest.raises(bench.BenchError, match="2 lines"):
        bench.printed("power_mw = 2.5\npower_mw = 2.6\n", "power_mw")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.printed("power_mw = 2.x5\n", "power_mw")


def test_bench_runner_against_the_tests_own_run(tmp_path):
    # the runner writes its own views from the sizes; at tt it must give what the committed views give
    point = centre()
    tt = [corner for corner in spec()["corners"] if corner["name"] == "tt"]
    measured = bench.simulate(spec(), point, tmp_path / "runner", tt, workers=2)["tt"]
    from circulator import sparams
    folder = tmp_path / "committed"
    spice.run(folder, spice.bench("sparam.sp").replace("\n", "\n" + spice.header("tt"), 1))
    reference = sparams.figures(sparams.s_matrix(sparams.load(folder)[1]))
    for name in bench.FIGURES:
        print(f"tt {name}: runner {measured[name]:.4f}, committed views {reference[name + '_db']:.4f}")
        assert measured[name] == pytest.approx(reference[name + "_db"], abs=0.02)


# the grid's findings of 2026-12-21

# Around the engine's sizes of 2026-12-21 before the bias block (commit 5916dd7, 16,490 um2), a grid of 2 %
# cap steps and single fingers found a point with C_TXD 2 % smaller, and around the polished sizes one with
# C_ANT 4 % larger and C_RX 4 % smaller; the engine gained its cap polish and its search of the segment
# towards SLSQP's last iterate from those cases. Those sizes files held no bias counts. Around the sizes that
# the engine wrote with the bias block (8,049 um2), the same grid found no point of less area. Around the
# sizes with the trim window (12,302 um2), it finds 12,295 um2 (grid_least.toml) with C_ANT 2 % smaller and
# C_RX 2 % larger, a trade that the polish, which shrinks one cap at a time, does not make. With the bias
# counted again in fewer fingers that case misses ss_room's t32 margin, and around the recounted sizes
# (12,154 um2) the grid finds 12,141 um2 (grid_least_recount.toml) with C_ANT 2 % larger and C_RX 2 % smaller.
ENGINE_PAST_GRID = pytest.mark.xfail(strict=True, raises=AssertionError,
                                     reason="listed in signoff/pending as tests:engine_beats_grid")


@pytest.mark.parametrize("case", [pytest.param("grid_least.toml", marks=ENGINE_PAST_GRID),
                                  pytest.param("grid_least_recount.toml", marks=ENGINE_PAST_GRID)])
def test_engine_needs_no_more_area_than_the_grid_case(case):
    found = engine.point_from_sizes(sizes.load(ROOT / "tests/cases" / case))
    _, values = engine.constraints_at(spec(), found, corners(), engine.band(spec()))
    print(f"{case}: {engine.area(found):.0f} um2, least slack {np.min(values):.4f}; "
          f"engine: {engine.area(centre()):.0f} um2")
    assert np.min(values) >= 0
    assert engine.area(centre()) <= engine.area(found) + 1e-6


# the loop's control, on made-up bench figures

def made_up_simulate(spec, point, folder, corners, model_corners=None, workers=None):
    """Figures that meet every row while the summed coupling caps stay above 20 pF."""
    surplus = point.c_ant + point.c_rx + point.c_txd + point.c_txs - 20.0
    values = figures(t21=-7.9 + surplus / 10)
    return {corner["name"]: dict(values) for corner in corners}


def test_loop_keeps_the_least_area_that_met_every_row(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.bench, "simulate", made_up_simulate)
    start = grid.point_of(centre(), (8.0, 10.0, 4.0, 1.0, 26.0, 28.0))
    point, measured, evaluations, wall, met = loop.run(spec(), corners(), start, tmp_path, iterations=20,
                                                       workers=1, log=print)
    caps = point.c_ant + point.c_rx + point.c_txd + point.c_txs
    print(f"{evaluations} evaluations, caps {caps:.3f} pF, area {engine.area(point):.0f} um2")
    assert met and caps >= 20.0 - 1e-9
    assert engine.area(point) < engine.area(start)
    assert min(loop.constraints(spec(), point, measured)[1]) >= 0


def test_loop_stops_at_the_target_area(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.bench, "simulate", made_up_simulate)
    start = grid.point_of(centre(), (8.0, 10.0, 4.0, 1.0, 26.0, 28.0))
    target = engine.area(start) - 1.0
    point, _, evaluations, _, met = loop.run(spec(), corners(), start, tmp_path, iterations=20, workers=1,
                                             log=print, target_area=target)
    free = loop.run(spec(), corners(), start, tmp_path / "free", iterations=20, workers=1, log=print)
    print(f"stopped after {evaluations} evaluations at {engine.area(point):.0f} um2; unstopped "
          f"{free[2]} evaluations, {engine.area(free[0]):.0f} um2")
    assert met and engine.area(point) <= target
    assert evaluations < free[2]


# the ngspice loop's finding of 2026-12-21

# From the common start around the engine's sizes of 2026-12-21 (15,472 um2), the ngspice loop ended at
# 13,517 um2. With its fingers rounded and C_ANT 2 % larger (loop_least.toml, 13,596 um2) it meets every row
# with the specification's margins in ngspice on the schematic with the wiring caps and P_CG's well, and the
# rounded point before C_ANT grew met every binding row on its extracted view (signoff run of the drawn cell in
# a scratch copy, 2026-12-21). The engine's model then had S21 0.16 to 0.18 dB under ngspice; with the full
# capacitance matrix it needs less area than this point, but on the bench of 2026-12-21 the point misses
# ff_cold's t21 margin by 0.011 dB, so the case no longer decides the comparison.
# The case was written before the bias block, so it holds no bias counts and the sizes reader refuses it.
STALE_LOOP_CASE = pytest.mark.xfail(strict=True, raises=(AssertionError, sizes.SizesError),
                                    reason="listed in signoff/pending as tests:loop_beats_engine")


@STALE_LOOP_CASE
def test_engine_needs_no_more_area_than_the_loop_case(tmp_path):
    case = engine.point_from_sizes(sizes.load(ROOT / "tests/cases/loop_least.toml"))
    by_name = {corner.name: corner for corner in corners()}
    measured = bench.simulate(spec(), case, tmp_path, spec()["corners"], by_name, workers=4)
    _, values = loop.constraints(spec(), case, measured)
    print(f"loop case: {engine.area(case):.0f} um2, least slack in ngspice {np.min(values[2:]):.3f}; "
          f"engine: {engine.area(centre()):.0f} um2")
    assert np.min(values[2:]) >= 0
    assert engine.area(centre()) <= engine.area(case) + 1e-6


def test_runner_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError, match="ngspice is not on PATH"):
        bench.run(tmp_path / "run", "* empty\n.end\n")


def test_runner_fails_on_a_deck_that_ngspice_refuses(tmp_path):
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.run(tmp_path / "run", "* broken\nX1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
