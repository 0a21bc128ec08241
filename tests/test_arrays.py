"""Array solver of the bias against the scalar one."""

import dataclasses
import functools
import math
import time

import numpy as np
import pytest

from circulator import arrays, engine, model, sizes, tables
from tests import spice

SPEC = spice.ROOT / "specs/qcirc_2g4.toml"
DESIGN = spice.ROOT / "design/qcirc_2g4.toml"
TABLES = spice.ROOT / "build/tables"
PASSIVES = spice.ROOT / "build/passives"

# how near the scalar solver the array one must land
VOLTS = 1e-4
SHARE = 1e-3
CURRENTS = ("iref", "target", "stack", "power", "bench_power")
VOLTAGES = ("vb_cd", "vx", "vrxi", "vgs_cs", "forward", "cs_margin", "cg_margin")

# The CS reference is cs_share * I_stack less (cs_offset - code * LSB) * I_REF, two nearly equal
# terms at ss_room and code 0, so it and the CS current are also printed against the CS share.
DIFFERENCES = ("cs", "cs_reference")

# the nominal code and those of the saturation margins
CODES = (None, 0, 15)

# a stack current that M_CD cannot carry at tt with its gate at the servo's rail
RAILED_STACK_MA = 4.0


@functools.lru_cache(maxsize=None)
def corners():
    return engine.locked_corners(engine.load_spec(SPEC), TABLES, PASSIVES)


@functools.lru_cache(maxsize=None)
def slices():
    return arrays.Slices(corners())


@functools.lru_cache(maxsize=None)
def design_point():
    return engine.point_from_sizes(sizes.load(DESIGN))


def compare(jobs):
    """The worst difference of each field between the two solvers; a job that the scalar solver refuses
    must come back not valid."""
    found = arrays.operating_point(slices(), jobs)
    worst = dict.fromkeys(CURRENTS + DIFFERENCES + VOLTAGES, 0.0)
    relative = dict.fromkeys(DIFFERENCES, 0.0)
    refused = 0
    for number, job in enumerate(jobs):
        where = f"{job.corner.name} code {job.code} units {job.cs_units} mirror {job.mirror}"
        try:
            op = model.operating_point(job.point, job.corner, job.code, job.cs_units, job.mirror)
        except model.ModelError as error:
            print(f"{where}: the scalar solver refuses ({error}); valid {found['valid'][number]}")
            assert not found["valid"][number], where
            refused += 1
            continue
        assert found["valid"][number], f"{where}: the array solver found no bias"
        assert found["railed"][number] == op["railed"], f"{where}: railed differs"
        assert found["code"][number] == op["code"]
        for name in CURRENTS:
            worst[name] = max(worst[name], abs(found[name][number] / op[name] - 1))
        for name in DIFFERENCES:
            worst[name] = max(worst[name], abs(found[name][number] - op[name]) / (job.point.cs_share * op["stack"]))
            relative[name] = max(relative[name], abs(found[name][number] / op[name] - 1))
        for name in VOLTAGES:
            worst[name] = max(worst[name], abs(found[name][number] - op[name]))
    solved = len(jobs) - refused
    for name, value in worst.items():
        if name in DIFFERENCES:
            print(f"{name}: worst difference {value:.2e} of the CS share of the stack, {relative[name]:.2e} of the "
                  f"scalar value, over {solved} jobs")
        else:
            print(f"{name}: worst difference {value:.2e} {'of the scalar value' if name in CURRENTS else 'V'} "
                  f"over {solved} jobs")
    for name in CURRENTS:
        assert worst[name] < SHARE, name
    for name in DIFFERENCES:
        assert relative[name] < SHARE, name
    for name in VOLTAGES:
        assert worst[name] < VOLTS, name
    return found, refused


# lookup

@pytest.mark.parametrize("name, device, l_um", [
    ("M_CD", "nmos", model.CORE_L_UM),
    ("P_CG", "pmos", model.CORE_L_UM),
    ("M1", "nmos", model.REF_L_UM),
])
def test_lookup_reproduces_the_table(name, device, l_um):
    generator = np.random.default_rng(7)
    count = 40
    corner = generator.integers(0, len(corners()), count)
    vgs = generator.uniform(0.0, 1.3, count)
    vds = generator.uniform(0.025, 1.3, count)
    vsb = generator.uniform(-0.6, 0.8, count)
    for quantity in ("id", "vdss"):
        ours, = slices().lookup(quantity, [(name, corner, vgs, vds, vsb)])
        theirs = np.array([corners()[index].table.raw(device, quantity, l_um, a, b, c)
                           for index, a, b, c in zip(corner, vgs, vds, vsb)])
        difference = np.max(np.abs(ours / theirs - 1))
        print(f"{name} {quantity}: lookup against Table.raw at {count} off-grid points, worst {difference:.1e}")
        assert difference < 1e-10


@pytest.mark.parametrize("name, device", [("M_CD", "nmos"), ("P_CG", "pmos")])
def test_lookup_slopes_match_differences(name, device):
    generator = np.random.default_rng(11)
    count = 20
    corner = generator.integers(0, len(corners()), count)
    volts = np.array([generator.uniform(0.1, 1.2, count), generator.uniform(0.1, 1.2, count),
                      generator.uniform(-0.5, 0.7, count)])
    (values, slopes), = slices().lookup("id", [(name, corner, *volts)], slopes=True)
    (logs, log_slopes), = slices().lookup("id", [(name, corner, *volts)], slopes=True, logarithm=True)
    step = 1e-5
    for axis, label in enumerate(arrays.AXES):
        shift = np.zeros((3, 1))
        shift[axis] = step
        above, below = (np.array([corners()[index].table.raw(device, "id", model.CORE_L_UM, *point)
                                  for index, point in zip(corner, (volts + sign * shift).T)]) for sign in (1, -1))
        difference = (above - below) / (2 * step)
        error = np.max(np.abs(slopes[axis] - difference) / (np.abs(difference) + 1e-3 * np.abs(values)))
        print(f"{name} d(id)/d{label}: slope against a central difference of Table.raw, worst {error:.1e}")
        assert error < 1e-4
    assert np.allclose(logs, np.log(values), rtol=0, atol=1e-12)
    assert np.allclose(log_slopes, slopes / values, rtol=1e-10, atol=0)


@pytest.mark.parametrize("part, message", [
    (("M_CD", [0], 0.5, 1.31, 0.2), "M_CD vds = 1.31 is outside the table's 0.025 to 1.3"),
    (("P_CG", [1], 0.5, 0.3, -0.65), "P_CG vsb = -0.65 is outside the table's -0.6 to 0.8"),
    (("M_CS", [2], -0.01, 0.3, 0.0), "M_CS vgs = -0.01 is outside the table's 0 to 1.3"),
    (("M_CD", [3], 0.5, math.nan, 0.2), "M_CD vds = nan is not a number"),
])
def test_point_outside_the_table_fails(part, message):
    name, corner, vgs, vds, vsb = part
    print(f"{name} at vgs {vgs}, vds {vds}, vsb {vsb} at {corners()[corner[0]].name}: expect '{message}'")
    inside = ("M_CD", [0], 0.5, 0.5, 0.2)
    with pytest.raises(tables.TableError, match=message):
        slices().lookup("id", [inside, (name, np.array(corner), vgs, vds, vsb)])


# operating point

def test_design_point_matches_the_scalar_solver():
    point = design_point()
    jobs = [arrays.Job(point, corner, code) for corner in corners() for code in CODES]
    found, refused = compare(jobs)
    assert refused == 0
    railed = {corner.name: bool(found["railed"][number * len(CODES)]) for number, corner in enumerate(corners())}
    print(f"railed at the nominal code: {railed}")
    assert railed == {"tt": False, "ss_hot": True, "ss_room": True, "ff_cold": False}


def test_railed_point_matches_the_scalar_solver():
    point = dataclasses.replace(design_point(), stack_ma=RAILED_STACK_MA)
    jobs = [arrays.Job(point, corner, code) for corner in corners() for code in CODES]
    found, refused = compare(jobs)
    tt = [number for number, job in enumerate(jobs) if job.corner.name == "tt"]
    print(f"stack_ma = {RAILED_STACK_MA}: railed at tt for codes {[jobs[number].code for number in tt]}: "
          f"{found['railed'][tt].tolist()}")
    assert found["railed"][tt].all()


def test_mirror_and_units_match_the_scalar_solver():
    point = design_point()
    jobs = [arrays.Job(point, corner, code, cs_units, mirror) for corner in corners()
            for code, cs_units, mirror in ((None, point.fingers_cs / 2, 1.0), (None, None, 2.0), (3, 5.0, 1.0))]
    print("halved M_CS, doubled reference mirror and code 3 with five units")
    found, refused = compare(jobs)
    assert found["valid"].sum() == len(jobs) - refused > 0


def test_points_spread_over_corners_and_codes():
    point = design_point()
    wider = dataclasses.replace(point, fingers_cg=point.fingers_cg + 4)
    found = arrays.operating_points(slices(), [point, wider])
    print(f"operating_points of two points: shape {found['vx'].shape} (points, corners, codes)")
    assert found["vx"].shape == (2, len(corners()), len(CODES))
    for index, corner in enumerate(corners()):
        for column, code in enumerate(CODES):
            op = model.operating_point(wider, corner, code=code)
            print(f"{corner.name} code {code}: V(X) {found['vx'][1, index, column]:.5f} / {op['vx']:.5f} V")
            assert abs(found["vx"][1, index, column] - op["vx"]) < VOLTS


def test_job_without_an_operating_point_is_not_valid():
    point = dataclasses.replace(design_point(), cs_offset=500.0)
    corner = corners()[0]
    with pytest.raises(model.ModelError, match="CS reference"):
        model.operating_point(point, corner)
    found = arrays.operating_point(slices(), [arrays.Job(point, corner), arrays.Job(design_point(), corner)])
    print(f"cs_offset = 500: the scalar solver refuses; valid {found['valid'].tolist()}, "
          f"V(X) {found['vx'].tolist()}, railed {found['railed'].tolist()}")
    assert found["valid"].tolist() == [False, True]
    for name in CURRENTS + DIFFERENCES + VOLTAGES:
        assert np.isnan(found[name][0]) and np.isfinite(found[name][1]), name
    assert not found["railed"][0]


def test_large_load_settles_on_its_own_equation():
    """V(RXI) = R_L (I_stack - I_CS) at the array solver's answer, where R_L g_ds of M_CS is large."""
    point = dataclasses.replace(design_point(), fingers_cs=16, r_l=400.0, cs_offset=0.0, cs_share=0.5)
    corner = corners()[0]
    r_l = corner.resistance(point.r_l, point.r_w_um)
    width = point.fingers_cs * model.FINGER_UM

    def miss(op):
        cs = width * corner.table.raw("nmos", "id", model.CORE_L_UM, op["vgs_cs"], op["vrxi"], 0.0)
        return op["vrxi"] - r_l * (op["stack"] - cs)

    found = arrays.operating_point(slices(), [arrays.Job(point, corner)])
    assert found["valid"][0]
    ours = {name: found[name][0] for name in ("vrxi", "vgs_cs", "stack")}
    theirs = model.operating_point(point, corner)
    gain = r_l * width * corner.table.raw("nmos", "gds", model.CORE_L_UM, ours["vgs_cs"], ours["vrxi"], 0.0)
    print(f"R_L g_ds = {gain:.2f}: V(RXI) {ours['vrxi']:.5f} V misses its equation by {miss(ours) * 1e6:.2f} uV, "
          f"the scalar solver's {theirs['vrxi']:.5f} V by {miss(theirs) * 1e6:.2f} uV")
    assert abs(miss(ours)) < 1e-5
    assert abs(miss(theirs)) < 1e-5


# picks

@pytest.mark.parametrize("margins, least", [
    (([0.08, 0.12], [0.05, 0.02]), (0.05, 0.02)),
    (([0.05, 0.02], [0.08, 0.12]), (0.05, 0.02)),
    (([0.02, 0.12], [0.05, 0.02]), (0.02, 0.02)),
    (([0.05, 0.02], [0.02, 0.12]), (0.02, 0.02)),
])
def test_least_margins_picks_the_least(margins, least):
    found = {"cs_margin": np.array([[margins[0][0], margins[1][0]]]),
             "cg_margin": np.array([[margins[0][1], margins[1][1]]]), "valid": np.array([[True, True]])}
    picked = arrays.least_margins(found)
    print(f"codes with (CS, CG) margins {margins}: least {picked['cs_margin'][0]}, {picked['cg_margin'][0]}")
    assert (picked["cs_margin"][0], picked["cg_margin"][0]) == least
    assert picked["valid"][0]


@pytest.mark.parametrize("valid", [[False, True], [True, False]])
def test_least_margins_of_a_code_without_bias_are_not_numbers(valid):
    found = {"cs_margin": np.array([[0.1, np.nan]]) if valid[0] else np.array([[np.nan, 0.1]]),
             "cg_margin": np.array([[0.1, 0.2]]), "valid": np.array([valid])}
    picked = arrays.least_margins(found)
    print(f"codes valid {valid}: least CS margin {picked['cs_margin'][0]}, valid {picked['valid'][0]}")
    assert np.isnan(picked["cs_margin"][0]) and np.isnan(picked["cg_margin"][0]) and not picked["valid"][0]


def test_least_margins_agree_with_the_scalar_solver():
    point = design_point()
    picked = arrays.least_margins(arrays.operating_points(slices(), [point]))
    for index, corner in enumerate(corners()):
        ops = [model.operating_point(point, corner, code=code) for code in CODES]
        for name in ("cs_margin", "cg_margin"):
            scalar = min(op[name] for op in ops)
            print(f"{corner.name} least {name}: {picked[name][0, index] * 1e3:.3f} / {scalar * 1e3:.3f} mV")
            assert abs(picked[name][0, index] - scalar) < VOLTS


# cost

def test_cost_of_four_corners_and_three_codes():
    point = design_point()
    arrays.operating_points(slices(), [point])
    repeats = 50
    started = time.process_time()
    for _ in range(repeats):
        arrays.operating_points(slices(), [point])
    each = (time.process_time() - started) / repeats
    step = [dataclasses.replace(point, **{name: getattr(point, name) * (1 + 1e-3 * (1 + number // 12))})
            for number, name in enumerate(engine.VARIABLES * 4)][:40]
    started = time.process_time()
    for _ in range(5):
        arrays.operating_points(slices(), step)
    many = (time.process_time() - started) / 5
    # printed for the record; the project gates counts, not seconds
    print(f"CPU per evaluation: {each * 1e3:.2f} ms for 4 corners x 3 codes, {many * 1e3:.1f} ms for "
          f"{len(step)} points x 4 corners x 3 codes")
    assert np.isfinite(each) and np.isfinite(many)


# the small-signal quantities and junction terms of the engine's batches

def test_values_of_several_quantities_match_the_lookup():
    many = arrays.Slices(corners(), quantities=("id", "vdss") + model.INTRINSIC)
    generator = np.random.default_rng(11)
    count = 30
    corner = generator.integers(0, len(corners()), count)
    parts = [("M_CD", corner, generator.uniform(0.2, 1.2, count), generator.uniform(0.05, 1.2, count),
              generator.uniform(0.0, 0.7, count)),
             ("P_CG", corner, generator.uniform(0.2, 1.2, count), generator.uniform(0.05, 1.2, count),
              generator.uniform(-0.5, 0.0, count))]
    found = many.values(model.INTRINSIC, parts)
    worst = 0.0
    for quantity in model.INTRINSIC:
        for ours, theirs in zip(found[quantity], many.lookup(quantity, parts)):
            worst = max(worst, float(np.max(np.abs(ours - theirs) / np.maximum(np.abs(theirs), 1e-30))))
    print(f"{len(model.INTRINSIC)} quantities from one gather against one lookup each: worst {worst:.1e}")
    assert worst < 1e-9


def test_junction_terms_match_the_tables():
    generator = np.random.default_rng(12)
    volts = generator.uniform(-0.6, 2.1, 25)
    corner = generator.integers(0, len(corners()), 25)
    for kind in tables.DEVICES:
        for side in (0, 1):
            ours = slices().junction_terms(kind, side, corner, volts)
            theirs = np.array([corners()[index].table.junction_terms(kind, side, value)
                               for index, value in zip(corner, volts)]).T
            print(f"{kind} side {side}: worst {np.max(np.abs(ours / theirs - 1)):.1e}")
            assert np.allclose(ours, theirs, rtol=1e-12, atol=0)


@pytest.mark.parametrize("volts", [-0.601, 2.101, float("nan")])
def test_junction_terms_outside_the_axis_fail(volts):
    with pytest.raises(tables.TableError, match="junction"):
        slices().junction_terms("nmos", 0, np.array([0]), np.array([volts]))
