"""gm/ID tables against fresh ngspice operating points."""

import functools
import os
from pathlib import Path

import numpy as np
import pytest

from circulator import headroom, kit, tables
from tests import spice

TABLES = Path(os.environ.get("TABLES", spice.ROOT / "build/tables"))
LIMITS = spice.ROOT / "signoff/qcirc_2g4.limits.toml"

# Interpolation tolerance. A 1 % error in ID or gm moves T21, T32 or S31 by
# under 0.09 dB, and 1 % of cgg moves a gate pole by 1 %. g_ds enters the port
# conductances at about a tenth of gm, so 2 % there is 0.2 % of G_X.
TOLERANCE = {"id": 0.01, "gm": 0.01, "gds": 0.02, "cgg": 0.01}

# bias points halfway between the grid lines of VGS, VDS and VSB
POINTS = [
    (0.1125, 0.5125, 0.15),
    (0.3125, 0.6125, 0.05),
    (0.4125, 0.1125, 0.65),
    (0.5125, 0.2125, 0.25),
    (0.7125, 0.4125, -0.15),
    (0.9125, 0.8875, 0.45),
]
GRID_LENGTHS = (0.13, 0.3, 1.0)
BETWEEN_LENGTHS = (0.165, 0.45)


@functools.lru_cache(maxsize=None)
def table(corner):
    return tables.load(corner, TABLES)


def model_header(corner):
    process, temp, res, cap = tables.corners(LIMITS)[corner]
    return "\n".join([
        f".lib {spice.MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {spice.MODELS}/cornerRES.lib res_{res}",
        f".lib {spice.MODELS}/cornerCAP.lib cap_{cap}",
        f".temp {temp:g}",
    ])


TERMS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "fug", "vth", "vdss")


def operating_points(folder, corner, device, points, width_um=20.0, fingers=2):
    """PSP's own operating point of each (L, VGS, VDS, VSB), one instance each, per unit width."""
    model = tables.DEVICES[device]
    lines = [f"* operating points of {model}", model_header(corner)]
    prints = []
    for index, (l_um, vgs, vds, vsb) in enumerate(points):
        if device == "nmos":
            lines += [f"vg{index} g{index} 0 {vgs}", f"vd{index} d{index} 0 {vds}", f"vb{index} 0 b{index} {vsb}"]
        else:
            lines += [f"vg{index} 0 g{index} {vgs}", f"vd{index} 0 d{index} {vds}", f"vb{index} b{index} 0 {vsb}"]
        lines.append(f"xm{index} d{index} g{index} 0 b{index} {model} w={width_um}u l={l_um}u ng={fingers}")
        prints += [f"print @n.xm{index}.n{model}[{term}]" for term in TERMS]
    lines += [".control", "op", *prints, ".endc", ".end"]
    log = spice.run(folder, "\n".join(lines) + "\n")
    found = {}
    for line in log.splitlines():
        if line.startswith("@n.xm") and "=" in line:
            name, value = line.split("=")
            found[name.strip()] = float(value)
    results = []
    for index in range(len(points)):
        prefix = f"@n.xm{index}.n{model}"
        value = {term: found[f"{prefix}[{term}]"] for term in TERMS}
        results.append({
            "id": value["ids"] / width_um,
            "gm": value["gm"] / width_um,
            "gds": value["gds"] / width_um,
            "cgg": (value["cgg"] + value["cgsol"] + value["cgdol"]) / width_um,
            "fug": value["fug"],
            "vth": value["vth"],
            "vdss": value["vdss"],
        })
    return results


# interpolation against fresh operating points

@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_interpolation_between_grid_lines(tmp_path, corner, device):
    points = [(l_um, *bias) for l_um in GRID_LENGTHS + BETWEEN_LENGTHS for bias in POINTS]
    fresh = operating_points(tmp_path, corner, device, points)
    worst = {quantity: 0.0 for quantity in TOLERANCE}
    failures = []
    for (l_um, vgs, vds, vsb), reference in zip(points, fresh):
        for quantity, tolerance in TOLERANCE.items():
            value = table(corner).raw(device, quantity, l_um, vgs, vds, vsb)
            error = value / reference[quantity] - 1
            worst[quantity] = max(worst[quantity], abs(error))
            print(f"{corner} {device} L {l_um} VGS {vgs} VDS {vds} VSB {vsb} {quantity}: {error * 100:+.3f} %")
            if abs(error) > tolerance:
                failures.append(f"{quantity} at L {l_um}, VGS {vgs}, VDS {vds}, VSB {vsb}: {error * 100:+.2f} %")
    print(f"{corner} {device} worst: " + ", ".join(f"{name} {value * 100:.3f} %" for name, value in worst.items()))
    assert not failures, failures


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_voltages_are_not_per_width(tmp_path, device):
    # a threshold and a saturation voltage must not scale with the device's width
    points = [(0.13, *bias) for bias in POINTS[1:]]
    fresh = operating_points(tmp_path, "tt", device, points, 40.0, 4)
    for (l_um, vgs, vds, vsb), reference in zip(points, fresh):
        vth = table("tt").raw(device, "vth", l_um, vgs, vds, vsb)
        vdss = table("tt").raw(device, "vdss", l_um, vgs, vds, vsb)
        print(f"{device} VGS {vgs} VDS {vds} VSB {vsb}: vth {vth:.4f} / {reference['vth']:.4f} V, "
              f"vdss {vdss:.4f} / {reference['vdss']:.4f} V (table / model)")
        assert vth == pytest.approx(reference["vth"], abs=0.002)
        assert vdss == pytest.approx(reference["vdss"], rel=0.02)


def test_gm_against_a_difference_of_currents(tmp_path):
    # a second simulation that does not read the model's gm
    l_um, vgs, vds, vsb = 0.13, 0.5125, 0.6125, 0.25
    step = 0.002
    deck = "\n".join([
        "* gm by a central difference", model_header("tt"),
        f"vg g 0 {vgs}", f"vd d 0 {vds}", f"vb 0 b {vsb}",
        f"xm d g 0 b sg13_lv_nmos w=20u l={l_um}u ng=2",
        ".control",
        f"dc vg {vgs - step} {vgs + step} {step}",
        "print -i(vd)",
        ".endc", ".end",
    ]) + "\n"
    log = spice.run(tmp_path, deck)
    currents = [float(line.split()[-1]) for line in log.splitlines() if line[:1].isdigit() and "\t" in line]
    assert len(currents) == 3, log
    difference = (currents[2] - currents[0]) / (2 * step) / 20.0
    value = table("tt").raw("nmos", "gm", l_um, vgs, vds, vsb)
    print(f"gm: table {value:.6e} S/um, difference of currents {difference:.6e} S/um")
    assert value == pytest.approx(difference, rel=0.01)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_ft_against_the_models_unity_gain_frequency(tmp_path, device):
    l_um, vgs, vds, vsb = 0.13, 0.6125, 0.5125, 0.05
    fresh = operating_points(tmp_path, "tt", device, [(l_um, vgs, vds, vsb)])[0]
    point = table("tt").point(device, l_um, vds, vsb, vgs=vgs)
    print(f"{device} fT: table {point['ft']:.4e} Hz, model {fresh['fug']:.4e} Hz")
    assert point["ft"] == pytest.approx(fresh["fug"], rel=0.01)


def test_gm_id_lookup_returns_its_own_vgs():
    point = table("ss_hot").point("pmos", 0.13, 0.3, 0.0, vgs=0.55)
    again = table("ss_hot").point("pmos", 0.13, 0.3, 0.0, gm_id=point["gm_id"])
    assert again["vgs"] == pytest.approx(0.55, abs=1e-4)
    assert again["id"] == pytest.approx(point["id"], rel=1e-4)
    assert point["gm_gds"] == pytest.approx(point["gm"] / point["gds"])


# finger width

def test_table_holds_ten_micron_fingers_and_refuses_others(tmp_path):
    bias = (0.13, 0.6125, 0.6125, 0.05)
    ten, five = operating_points(tmp_path, "tt", "nmos", [bias], 20.0, 2)[0], \
        operating_points(tmp_path / "five", "tt", "nmos", [bias], 10.0, 2)[0]
    value = table("tt").raw("nmos", "id", *bias)
    print(f"NMOS ID per um: table {value:.4e}, 10 um fingers {ten['id']:.4e}, 5 um fingers {five['id']:.4e}")
    assert value == pytest.approx(ten["id"], rel=0.01)
    assert abs(five["id"] / value - 1) > 0.05
    ten, twenty = operating_points(tmp_path / "pmos", "tt", "pmos", [bias], 20.0, 2)[0], \
        operating_points(tmp_path / "pmos20", "tt", "pmos", [bias], 40.0, 2)[0]
    value = table("tt").raw("pmos", "id", *bias)
    print(f"PMOS ID per um: table {value:.4e}, 10 um fingers {ten['id']:.4e}, 20 um fingers {twenty['id']:.4e}")
    assert value == pytest.approx(ten["id"], rel=0.01)
    assert abs(twenty["id"] / value - 1) > 0.05
    table("tt").check_finger(200.0, 20)
    with pytest.raises(tables.TableError, match="finger"):
        table("tt").check_finger(40.0, 8)


# the sweeps themselves

def test_sweep_reads_back_as_the_stored_slice(tmp_path, monkeypatch):
    corner, device, l_um = "tt", "pmos", 0.3
    models = kit.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    folder = tmp_path / "sweep"
    tables._run(folder, tables.deck(device, corner, tables.corners(LIMITS)[corner], l_um, models))
    data = tables.read_sweep(folder, device)
    index = list(table(corner).axes["l_um"]).index(l_um)
    with np.load(TABLES / f"{corner}.npz") as stored:
        for quantity in tables.QUANTITIES:
            assert np.allclose(stored[f"{device}_{quantity}"][index], data[quantity], rtol=1e-6, atol=0)

    # a grid that the runs did not sweep
    shifted = dict(tables.GRID, vgs=tables.GRID["vgs"] + 0.0125)
    monkeypatch.setattr(tables, "GRID", shifted)
    with pytest.raises(tables.TableError, match="not the grid"):
        tables.read_sweep(folder, device)
    monkeypatch.undo()

    # a cut raw file and a missing one
    path = folder / "vsb03.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(tables.TableError, match="bytes of data"):
        tables.read_sweep(folder, device)
    path.unlink()
    with pytest.raises(tables.TableError, match="no such raw file"):
        tables.read_sweep(folder, device)


def test_tables_do_not_depend_on_the_worker_count(tmp_path, monkeypatch):
    # Build two lengths only, to keep the test short. Every bias axis keeps its full grid, and the junction
    # sweeps run as in the full build.
    corner = "tt"
    lengths = np.array([0.13, 1.0])
    monkeypatch.setattr(tables, "GRID", dict(tables.GRID, l_um=lengths))

    # build the corner with one and with two workers
    built = {}
    for workers in (1, 2):
        print(f"building {corner} at L = {', '.join(f'{value:g}' for value in lengths)} um "
              f"with {workers} worker(s)", flush=True)
        path, = tables.generate(tmp_path / f"workers{workers}", LIMITS, names=[corner], workers=workers)
        with np.load(path) as archive:
            built[workers] = {key: archive[key] for key in archive.files}

    # compare every array exactly
    assert built[1].keys() == built[2].keys()
    different = [key for key in built[1] if not np.array_equal(built[1][key], built[2][key])]
    print(f"{len(built[1])} arrays compared, {len(different)} differ: {', '.join(different) or 'none'}")
    assert not different

    # compare the same slices of the stored table, which make builds with one worker a core
    index = [list(table(corner).axes["l_um"]).index(value) for value in lengths]
    with np.load(TABLES / f"{corner}.npz") as stored:
        different = []
        for key, value in built[1].items():
            reference = stored[key][index] if key == "l_um" or stored[key].ndim == 4 else stored[key]
            if not np.array_equal(reference, value):
                different.append(key)
    print(f"stored table of {corner}: {len(different)} arrays differ: {', '.join(different) or 'none'}")
    assert not different


# the edges of the grid

OUTSIDE = [
    ("vgs", 1.301), ("vgs", -0.001), ("vds", 0.024), ("vds", 1.301),
    ("vsb", -0.601), ("vsb", 0.801), ("l_um", 0.129), ("l_um", 1.001), ("vgs", float("nan")),
]


@pytest.mark.parametrize("axis, value", OUTSIDE)
def test_point_just_outside_the_grid_fails(axis, value):
    point = {"l_um": 0.13, "vgs": 0.6, "vds": 0.6, "vsb": 0.0}
    point[axis] = value
    with pytest.raises(tables.TableError, match=axis):
        table("tt").raw("nmos", "id", point["l_um"], point["vgs"], point["vds"], point["vsb"])


@pytest.mark.parametrize("axis, value", [("vgs", 1.299), ("vgs", 0.0), ("vds", 0.025), ("vsb", 0.799),
                                         ("vsb", -0.6), ("l_um", 0.13), ("l_um", 0.999)])
def test_point_just_inside_the_grid_is_read(axis, value):
    point = {"l_um": 0.13, "vgs": 0.6, "vds": 0.6, "vsb": 0.0}
    point[axis] = value
    assert table("tt").raw("nmos", "id", point["l_um"], point["vgs"], point["vds"], point["vsb"]) > 0


@pytest.mark.parametrize("gm_id", [40.0, 1.0])
def test_gm_id_outside_the_table_fails(gm_id):
    with pytest.raises(tables.TableError, match="gm/ID"):
        table("tt").point("nmos", 0.13, 0.6, 0.0, gm_id=gm_id)


# missing, garbled and unknown tables

def small_table(path, corner="tt", **changes):
    """A table of the stored layout on a 4-point grid, with some arrays changed."""
    axes = {"l_um": np.array([0.13, 0.2, 0.3, 0.5]), "vsb": np.array([0.0, 0.1, 0.2, 0.3]),
            "vds": np.array([0.1, 0.2, 0.3, 0.4]), "vgs": np.array([0.4, 0.5, 0.6, 0.7])}
    grids = np.meshgrid(*axes.values(), indexing="ij")
    arrays = dict(axes)
    for device in tables.DEVICES:
        for quantity in tables.QUANTITIES:
            arrays[f"{device}_{quantity}"] = 1e-6 * (1 + grids[3]) * (1 + grids[2]) / grids[0]
    arrays["vj"] = np.array([-0.5, 0.0, 0.5, 1.0])
    for device in tables.DEVICES:
        arrays[f"{device}_junction"] = np.full((2, len(tables.JUNCTION_TERMS), 4), 1e-16)
        arrays[f"{device}_fringe"] = np.array([2e-15, 2e-15])
        arrays[f"{device}_gate"] = np.array([100.0])
    meta = {"corner": corner, "width_um": 20.0, "fingers": 2}
    arrays["meta"] = np.array(repr(meta))
    for key, value in changes.items():
        if value is None:
            arrays.pop(key)
        else:
            arrays[key] = value
    np.savez(path, **arrays)
    return path


def test_small_table_loads(tmp_path):
    loaded = tables.Table(small_table(tmp_path / "tt.npz"))
    assert loaded.raw("nmos", "gm", 0.2, 0.55, 0.25, 0.15) > 0


GARBLED = {
    "no array": {"nmos_gm": None},
    "wrong shape": {"pmos_cgg": np.ones((4, 4, 4))},
    "not finite": {"nmos_id": np.full((4, 4, 4, 4), np.nan)},
    "no meta": {"meta": None},
    "meta not a record": {"meta": np.array("tt")},
    "no finger count": {"meta": np.array(repr({"corner": "tt", "width_um": 20.0}))},
    "axis not increasing": {"vds": np.array([0.1, 0.3, 0.2, 0.4])},
    "no axis": {"vsb": None},
    "no junction axis": {"vj": None},
    "junctions of the wrong shape": {"nmos_junction": np.ones((2, 3, 5))},
    "junctions not finite": {"pmos_junction": np.full((2, 3, 4), np.inf)},
    "no fringe": {"pmos_fringe": None},
    "one fringe": {"nmos_fringe": np.array([2e-15])},
    "no gate resistance": {"nmos_gate": None},
    "negative gate resistance": {"pmos_gate": np.array([-1.0])},
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table_fails(tmp_path, case):
    path = small_table(tmp_path / "tt.npz", **GARBLED[case])
    with pytest.raises(tables.TableError):
        tables.Table(path)


def test_table_that_is_not_an_archive_fails(tmp_path):
    good = small_table(tmp_path / "good.npz")
    cut = tmp_path / "tt.npz"
    cut.write_bytes(good.read_bytes()[: good.stat().st_size // 2])
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.Table(cut)
    (tmp_path / "text.npz").write_text("ID GM GDS\n1 2 3\n")
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.Table(tmp_path / "text.npz")


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no such table"):
        tables.load("tt", tmp_path)


def test_unknown_corner_fails(tmp_path):
    small_table(tmp_path / "tt.npz")
    with pytest.raises(tables.TableError, match="unknown corner 'tt_warm'"):
        tables.load("tt_warm", tmp_path)
    with pytest.raises(tables.TableError, match="unknown corner 'tt_warm'"):
        tables.generate(tmp_path / "out", LIMITS, names=["tt_warm"])


def test_table_of_another_corner_fails(tmp_path):
    small_table(tmp_path / "ss_hot.npz", corner="tt")
    with pytest.raises(tables.TableError, match="not 'ss_hot'"):
        tables.load("ss_hot", tmp_path)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        tables.generate(tmp_path / "out", LIMITS, kit_name="nokit")
    assert not (tmp_path / "out").exists()


def test_corners_are_the_lock_and_the_crossings(tmp_path):
    found = tables.corners(LIMITS)
    assert found["ss_room"] == ("ss", 27.0, "typ", "typ")
    assert found["ff_cold"] == ("ff", -40.0, "bcs", "bcs")
    assert set(found) == {"tt", "ss_hot", "ss_room", "ff_cold", "ss_cold", "ff_hot", "sf", "fs"}
    with pytest.raises(tables.TableError, match="no such limits file"):
        tables.corners(tmp_path / "missing.toml")
    (tmp_path / "garbled.toml").write_text("[[corner]\nname = tt\n")
    with pytest.raises(tables.TableError, match="not a readable TOML"):
        tables.corners(tmp_path / "garbled.toml")
    (tmp_path / "partial.toml").write_text('[[corner]]\nname = "tt"\ntemp = 27\n')
    with pytest.raises(tables.TableError, match="lacks"):
        tables.corners(tmp_path / "partial.toml")


# headroom

def stack_deck(corner, vdd, vb_cg, width_um=200.0, fingers=20):
    return "\n".join([
        "* stack of M_CD and P_CG", model_header(corner),
        f"vdd vdd 0 {vdd}", f"vbcg vb 0 {vb_cg}", "vdrain dr 0 0.3",
        f"xn vdd vdd x 0 sg13_lv_nmos w={width_um}u l=0.13u ng={fingers}",
        f"xp dr vb x x sg13_lv_pmos w={width_um}u l=0.13u ng={fingers}",
        ".control", "op", "print -i(vdd) v(x)", ".endc", ".end",
    ]) + "\n"


@pytest.mark.parametrize("corner, vdd, vb_cg", [("tt", 1.2, 0.0), ("tt", 1.2, 0.1), ("ss_room", 1.14, 0.0)])
def test_headroom_against_the_stack_in_ngspice(tmp_path, corner, vdd, vb_cg):
    log = spice.run(tmp_path, stack_deck(corner, vdd, vb_cg))
    values = dict(line.split(" = ") for line in log.splitlines() if " = " in line and line.startswith(("-i", "v(x")))
    amps, vx = headroom.stack(table(corner), 200.0, vb_cg, vdd)
    print(f"{corner} VB_CG {vb_cg}: tables {amps * 1e3:.4f} mA at {vx:.4f} V, "
          f"ngspice {float(values['-i(vdd)']) * 1e3:.4f} mA at {float(values['v(x)']):.4f} V")
    assert amps == pytest.approx(float(values["-i(vdd)"]), rel=0.01)
    assert vx == pytest.approx(float(values["v(x)"]), abs=0.005)


ARCHITECTURE_POINTS = [(corner, vdd, vb_cg) for corner, vdd, _ in headroom.ARCHITECTURE[:4] for vb_cg in headroom.VB_CG]


@pytest.mark.parametrize("corner, vdd, vb_cg", ARCHITECTURE_POINTS)
def test_stack_with_five_micron_fingers_carries_less(tmp_path, corner, vdd, vb_cg):
    currents = {}
    for fingers in (20, 40):
        log = spice.run(tmp_path / f"ng{fingers}", stack_deck(corner, vdd, vb_cg, 200.0, fingers))
        currents[fingers] = float(next(line.split(" = ")[1] for line in log.splitlines()
                                       if line.startswith("-i(vdd) = ")))
    figure = dict(next(row for row in headroom.ARCHITECTURE if row[0] == corner and row[1] == vdd)[2])[200]
    print(f"{corner} {vdd} V, VB_CG {vb_cg} V: 10 um fingers {currents[20] * 1e3:.3f} mA, "
          f"5 um fingers {currents[40] * 1e3:.3f} mA, architecture {figure[headroom.VB_CG.index(vb_cg)]} mA")
    assert currents[20] > 1.05 * currents[40]


def test_stack_outside_the_table_fails():
    with pytest.raises(tables.TableError, match="V\\(X\\)"):
        headroom.stack(table("tt"), 200.0, 1.0, 1.2)


@pytest.mark.parametrize("share, flagged", [(0.105, True), (-0.105, True), (0.095, False), (-0.095, False)])
def test_headroom_flags_a_difference_past_ten_percent(monkeypatch, share, flagged):
    def stack(table, width_um, vb_cg, vdd):
        figure = dict(next(row for row in headroom.ARCHITECTURE if row[0] == table and row[1] == vdd)[2])[width_um]
        given = figure[headroom.VB_CG.index(vb_cg)]
        return (given or 1.0) * (1 + share) * 1e-3, 0.6

    monkeypatch.setattr(headroom, "stack", stack)
    rows, found = headroom.report(lambda corner: corner)
    given = [row for row in rows if row[6] is not None]
    assert all(row[8] == flagged for row in given)
    assert len(found) == (len(given) if flagged else 0)
    assert all(row[8] is False for row in rows if row[6] is None)


# junctions, fringes and the gate resistance against fresh operating points

JUNCTION_PROBE = """* one device of the core's fingers at a bias
vd d 0 {vd}
vg g 0 {vg}
vs s 0 {vs}
vb b 0 {vb}
xm d g s b {model} w={width:g}u l=0.13u ng={fingers}
.control
op
print @n.xm.n{model}[cjs] @n.xm.n{model}[cjd] @n.xm.n{model}[cgsol] @n.xm.n{model}[cgdol] @n.xm.n{model}[rg]
.endc
.end
"""


@pytest.mark.parametrize("device, fingers, volts", [
    ("nmos", 27, (1.2, 1.04, 0.52, 0.0)),
    ("nmos", 15, (0.26, 0.45, 0.0, 0.0)),
    ("pmos", 28, (0.26, 0.0, 0.52, 0.26)),
])
def test_junctions_and_overlaps_of_other_fingers(tmp_path, device, fingers, volts):
    from circulator import model
    name = tables.DEVICES[device]
    width = 10.0 * fingers
    vd, vg, vs, vb = volts
    deck = JUNCTION_PROBE.format(vd=vd, vg=vg, vs=vs, vb=vb, model=name, width=width, fingers=fingers)
    log = spice.run(tmp_path, deck.replace("\n", "\n" + model_header("tt") + "\n", 1))
    found = {line.split("[")[1].split("]")[0]: float(line.split("=")[1]) for line in log.splitlines()
             if line.startswith("@n.xm")}
    sign = 1.0 if device == "nmos" else -1.0
    vgs, vds, vsb = sign * (vg - vs), sign * (vd - vs), sign * (vs - vb)
    values = {quantity: table("tt").raw(device, quantity, 0.13, vgs, vds, vsb) for quantity in ("cgsol", "cgdol")}
    overlaps, junctions = model.extrinsic(table("tt").fringe(device),
                                          lambda side, volts: table("tt").junction_terms(device, side, volts),
                                          values, width, fingers, vsb, sign * (vd - vb))
    pairs = {"cjs": junctions[0], "cjd": junctions[1], "cgsol": overlaps[0], "cgdol": overlaps[1],
             "rg": table("tt").gate_resistance(device, width)}
    for term, ours in pairs.items():
        print(f"{name} {fingers} fingers {term}: {float(ours):.4e} / {found[term]:.4e} (tables / ngspice)")
        assert float(ours) == pytest.approx(found[term], rel=0.005)


def test_stored_junctions_are_the_two_finger_devices():
    # the sweep's own device is 20 um in two fingers, so its stored cjs and cjd come back from the terms
    from circulator import model
    loaded = table("tt")
    vsb, vds = 0.35, 0.6
    for device in tables.DEVICES:
        source_area, source_perimeter, drain_area, drain_perimeter = model.diffusion(tables.WIDTH_UM, tables.FINGERS)
        rebuilt = (loaded.junction(device, 0, vsb, source_area, source_perimeter, tables.WIDTH_UM),
                   loaded.junction(device, 1, vsb + vds, drain_area, drain_perimeter, tables.WIDTH_UM))
        stored = [loaded.raw(device, term, 0.13, 0.6, vds, vsb) * tables.WIDTH_UM for term in ("cjs", "cjd")]
        print(f"{device}: cjs {float(rebuilt[0]):.4e} / {stored[0]:.4e}, cjd {float(rebuilt[1]):.4e} / {stored[1]:.4e}")
        assert float(rebuilt[0]) == pytest.approx(stored[0], rel=0.005)
        assert float(rebuilt[1]) == pytest.approx(stored[1], rel=0.005)


@pytest.mark.parametrize("volts", [-0.601, 2.101, float("nan")])
def test_junction_outside_its_axis_fails(volts):
    with pytest.raises(tables.TableError, match="junction"):
        table("tt").junction("nmos", 0, volts, 10.0, 30.0, 10.0)
