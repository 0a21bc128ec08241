"""Sizing engine: its specification, its picks and its model against ngspice."""

import functools
import math
import shutil

import numpy as np
import pytest

from circulator import engine, model, sizes, sparams
from tests import spice

SPEC = spice.ROOT / "specs/qcirc_2g4.toml"
DESIGN = spice.ROOT / "design/qcirc_2g4.toml"
TABLES = spice.ROOT / "build/tables"
PASSIVES = spice.ROOT / "build/passives"


@functools.lru_cache(maxsize=None)
def spec():
    return engine.load_spec(SPEC)


@functools.lru_cache(maxsize=None)
def corners():
    return {corner.name: corner for corner in engine.locked_corners(spec(), TABLES, PASSIVES)}


@functools.lru_cache(maxsize=None)
def design_point():
    return engine.point_from_sizes(sizes.load(DESIGN))


# specification

def copy_spec(tmp_path, text=None, replace=None):
    """A copy of the specification beside a copy of the locked limits."""
    (tmp_path / "specs").mkdir()
    (tmp_path / "signoff").mkdir()
    shutil.copy(spice.ROOT / "signoff/qcirc_2g4.limits.toml", tmp_path / "signoff")
    body = SPEC.read_text() if text is None else text
    for old, new in (replace or {}).items():
        assert old in body
        body = body.replace(old, new)
    path = tmp_path / "specs/qcirc_2g4.toml"
    path.write_text(body)
    return path


def test_spec_reads_the_locked_limits():
    loaded = spec()
    assert [corner["name"] for corner in loaded["corners"]] == ["tt", "ss_hot", "ss_room", "ff_cold"]
    assert loaded["rows"]["t21"][1] == -8
    assert loaded["rows"]["power"][2] == 6
    assert loaded["rows"]["area"][2] == 40000


def test_missing_spec_fails(tmp_path):
    with pytest.raises(engine.SpecError, match="no such specification"):
        engine.load_spec(tmp_path / "specs/none.toml")


@pytest.mark.parametrize("old, new, message", [
    ("limits = ", "limit = ", "must name the locked limits"),
    ("t21 = 0.1", "t21 = 'a lot'", "'t21' must be a number"),
    ("t21 = 0.1", "t21 = -0.1", "must not be negative"),
    ('"RXI-X" = 42.3', '"RXI-VDD" = 42.3', "not a net or a pair of nets"),
    ('"TX" = 20.9', '"TX" = -20.9', "must not be negative"),
    ('wells = ["RXI"]', 'wells = ["VSS"]', "must list X and/or RXI"),
    ("fingers_cd = [10, 60]", "fingers_cd = [60, 10]", "low < high"),
    ("[bounds]", "[bound]", "no \\[bounds\\] table"),
    ("points = 5", "points = 'five'", "'points' must be a number"),
])
def test_garbled_spec_fails(tmp_path, old, new, message):
    path = copy_spec(tmp_path, replace={old: new})
    with pytest.raises(engine.SpecError, match=message):
        engine.load_spec(path)


def test_unreadable_spec_fails(tmp_path):
    path = copy_spec(tmp_path, text="limits = [\n")
    with pytest.raises(engine.SpecError, match="not a readable TOML"):
        engine.load_spec(path)


def test_spec_without_its_limits_fails(tmp_path):
    path = copy_spec(tmp_path)
    (tmp_path / "signoff/qcirc_2g4.limits.toml").unlink()
    with pytest.raises(engine.SpecError, match="no such limits file"):
        engine.load_spec(path)


# picks

@pytest.mark.parametrize("items, expected", [
    ([(1.0, "a"), (2.0, "b")], (1.0, "a")),
    ([(2.0, "b"), (1.0, "a")], (1.0, "a")),
    ([(-0.5, "a"), (0.5, "b"), (-0.25, "c")], (-0.5, "a")),
    ([(0.1, "a"), (0.1, "b")], (0.1, "a")),
])
def test_worst_picks_the_least(items, expected):
    assert engine.worst(items) == expected


@pytest.mark.parametrize("candidates, expected", [
    ([(30000.0, "X", 1), (29000.0, "RXI", 2)], "RXI"),
    ([(29000.0, "RXI", 2), (30000.0, "X", 1)], "RXI"),
])
def test_least_picks_the_smallest_area(candidates, expected):
    assert engine.least(candidates)[1] == expected


def test_pickers_refuse_an_empty_list():
    with pytest.raises(ValueError):
        engine.worst([])
    with pytest.raises(ValueError):
        engine.least([])


# slack just past each limit

def result_at_limits(loaded, offset):
    """A corner result that sits offset beyond (negative) or inside (positive) every margin."""
    result = {}
    for name in engine.ROWS:
        _, low, _ = loaded["rows"][name]
        result[name] = low + loaded["margin"][name] + offset
    result["power_mw"] = loaded["rows"]["power"][2] - loaded["margin"]["power"] - offset
    result["cs_margin"] = loaded["margin"]["saturation"] + offset
    result["cg_margin"] = loaded["margin"]["saturation"] + offset
    result["forward"] = loaded["margin"]["forward"] - offset
    return result


@pytest.mark.parametrize("offset, holds", [(-0.001, False), (0.001, True)])
def test_each_constraint_just_past_its_limit(offset, holds):
    found = engine.slacks(spec(), result_at_limits(spec(), offset))
    assert set(found) == set(engine.SLACKS)
    for name, value in found.items():
        assert (value >= 0) == holds, name


# the model against ngspice on the written netlist

def bench_deck(corner_name, extra_prints):
    """The sparam bench on the committed schematic and stand-in, with more figures printed after the .op."""
    limits = {corner["name"]: corner for corner in spec()["corners"]}[corner_name]
    deck = spice.bench("sparam.sp")
    header = "\n".join([
        f".lib {spice.MODELS}/cornerMOSlv.lib mos_{limits['process']}",
        f".lib {spice.MODELS}/cornerRES.lib res_{limits['res']}",
        f".lib {spice.MODELS}/cornerCAP.lib cap_{limits['cap']}",
        f".temp {limits['temp']:g}",
        f".param vdd={limits['vdd']} fstart={limits['fstart']:g} fstop={limits['fstop']:g}",
        f".include {spice.ROOT}/cells/qcirc_2g4.spice",
    ])
    title, _, body = deck.partition("\n")
    marker = "print vx_v vrxi_v istack_ma\n"
    assert marker in body
    body = body.replace(marker, marker + "".join(f"print {item}\n" for item in extra_prints))
    return f"{title}\n{header}\n{body}"


DEVICES = {"M_CD": "xm_cd.nsg13_lv_nmos", "P_CG": "xp_cg.nsg13_lv_pmos", "M_CS": "xm_cs.nsg13_lv_nmos"}


@functools.lru_cache(maxsize=None)
def ngspice_run(folder, corner_name):
    prints = [f"@n.xdut.{path}[gm]" for path in DEVICES.values()]
    log = spice.run(folder, bench_deck(corner_name, prints))
    values = {}
    for line in log.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            try:
                values[name.strip()] = float(value.split()[0])
            except ValueError:
                pass
    frequency, voltages = sparams.load(folder)
    return values, frequency, sparams.s_matrix(voltages)


class Runs:
    """The bench runs, made when a test first asks, so that a failed run fails that test."""

    def __init__(self, folder):
        self.folder = folder

    def __getitem__(self, name):
        return ngspice_run(self.folder / name, name)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return Runs(tmp_path_factory.mktemp("bench"))



def test_design_regulates_at_tt_and_rails_at_ss_room():
    point = design_point()
    assert not model.operating_point(point, corners()["tt"])["railed"]
    assert model.operating_point(point, corners()["ss_room"])["railed"]


@pytest.mark.parametrize("corner_name", ["tt", "ss_room"])
def test_operating_point_against_ngspice(runs, corner_name):
    values, _, _ = runs[corner_name]
    op = model.operating_point(design_point(), corners()[corner_name])
    print(f"{corner_name}: stack {op['stack'] * 1e3:.4f} / {values['istack_ma']:.4f} mA, "
          f"V(X) {op['vx']:.4f} / {values['vx_v']:.4f} V, V(RXI) {op['vrxi']:.4f} / {values['vrxi_v']:.4f} V "
          f"(model / ngspice)")
    # the bench's servo search holds the stack within about 0.1 uA of its target
    assert op["stack"] * 1e3 == pytest.approx(values["istack_ma"], rel=0.01)
    assert op["vx"] == pytest.approx(values["vx_v"], abs=0.01)
    assert op["vrxi"] == pytest.approx(values["vrxi_v"], abs=0.01)


@pytest.mark.parametrize("corner_name", ["tt", "ss_room"])
def test_transconductances_against_ngspice(runs, corner_name):
    values, _, _ = runs[corner_name]
    point, corner = design_point(), corners()[corner_name]
    parts = model.devices(point, corner, model.operating_point(point, corner))
    for name, path in DEVICES.items():
        reference = values[f"@n.xdut.{path}[gm]"]
        print(f"{corner_name} {name}: gm {parts[name]['gm'] * 1e3:.3f} / {reference * 1e3:.3f} mS (model / ngspice)")
        assert parts[name]["gm"] == pytest.approx(reference, rel=0.03)


# The model leaves out the gate resistance of the fingers and treats the
# junction and overlap charges as two-terminal caps, so transmission and
# return loss are held to 0.5 dB. The isolation entries are differences of
# nearly equal paths, so they are held to 0.02 of the incident wave instead.
TRANSMISSION = {(1, 0), (2, 1), (0, 0), (1, 1), (2, 2)}


def at_the_centre(runs, corner_name):
    """ngspice's S-matrix at 2.4 GHz, and the design's point, corner and operating point."""
    _, frequency, measured = runs[corner_name]
    index = int(np.argmin(np.abs(frequency - 2.4e9)))
    point, corner = design_point(), corners()[corner_name]
    return frequency[index], measured[index], point, corner, model.operating_point(point, corner)


@pytest.mark.parametrize("corner_name", ["tt", "ss_room"])
def test_s_parameters_against_ngspice(runs, corner_name):
    frequency, measured, point, corner, op = at_the_centre(runs, corner_name)
    predicted = model.s_parameters(point, corner, op, [frequency], layout=False)[0]
    for row in range(3):
        for column in range(3):
            ours, theirs = predicted[row, column], measured[row, column]
            print(f"{corner_name} S{row + 1}{column + 1}: {20 * math.log10(abs(ours)):.2f} / "
                  f"{20 * math.log10(abs(theirs)):.2f} dB (model / ngspice)")
            if (row, column) in TRANSMISSION:
                assert 20 * math.log10(abs(ours) / abs(theirs)) == pytest.approx(0, abs=0.5)
            else:
                assert abs(ours - theirs) <= 0.02


@pytest.mark.parametrize("corner_name", ["tt", "ss_room"])
def test_port_impedances_against_ngspice(runs, corner_name):
    frequency, measured, point, corner, op = at_the_centre(runs, corner_name)
    predicted = model.port_impedances(point, corner, op, [frequency], layout=False)[0]
    diagonal = np.diagonal(measured)
    reference = 50.0 * (1 + diagonal) / (1 - diagonal)
    for port, ours, theirs in zip(model.PORTS, predicted, reference):
        print(f"{corner_name} Z({port}): {ours:.1f} / {theirs:.1f} ohm (model / ngspice)")
        assert abs(ours / theirs - 1) <= 0.1


def test_committed_predictions_are_the_engines(tmp_path):
    import tomllib
    data = tomllib.loads(DESIGN.read_text())
    frequencies = engine.band(spec(), 21)
    for name, corner in corners().items():
        result = engine.evaluate(design_point(), corner, frequencies)
        for row in engine.ROWS:
            assert data["predicted"][name][f"{row}_db"] == pytest.approx(result[row], abs=0.002), (name, row)


# reported figures that signoff does not simulate, against a second simulation

def variant_run(folder, corner_name, cell_edit=None, bias_edit=None):
    """The sparam or power bench on copies of the committed views with one change each."""
    folder.mkdir(parents=True, exist_ok=True)
    cell = (spice.ROOT / "cells/qcirc_2g4.spice").read_text()
    bias = (spice.ROOT / "benches/qcirc_2g4_bias.inc").read_text()
    (folder / "cell.spice").write_text(cell_edit(cell) if cell_edit else cell)
    (folder / "bias.inc").write_text(bias_edit(bias) if bias_edit else bias)
    deck = bench_deck(corner_name, [])
    deck = deck.replace(f".include {spice.ROOT}/cells/qcirc_2g4.spice", f".include {folder}/cell.spice")
    deck = deck.replace(f".include {spice.ROOT}/benches/qcirc_2g4_bias.inc", f".include {folder}/bias.inc")
    spice.run(folder, deck)
    frequency, voltages = sparams.load(folder)
    return frequency, sparams.s_matrix(voltages)


def test_path_a_against_ngspice_with_m_cs_gate_grounded(tmp_path):
    # a 1 F cap holds M_CS's gate at AC ground in both, so only path A reaches RX
    def ground_gate(text):
        return text.replace(".ends qcirc_2g4", "CCUT GCS VSS 1\n.ends qcirc_2g4")
    frequency, measured = variant_run(tmp_path, "tt", cell_edit=ground_gate)
    index = int(np.argmin(np.abs(frequency - 2.4e9)))
    point, corner = design_point(), corners()["tt"]
    op = model.operating_point(point, corner)
    path_a = model.s_parameters(point, corner, op, [frequency[index]], layout=False, grounded=("GCS",))[0, 2, 0]
    theirs = measured[index, 2, 0]
    print(f"path A: {20 * math.log10(abs(path_a)):.2f} dB at {math.degrees(np.angle(path_a)):.1f} deg, ngspice "
          f"{20 * math.log10(abs(theirs)):.2f} dB at {math.degrees(np.angle(theirs)):.1f} deg")
    assert 20 * math.log10(abs(path_a) / abs(theirs)) == pytest.approx(0, abs=0.5)
    assert abs(math.degrees(np.angle(path_a / theirs))) < 5


def test_halved_m_cs_prediction_against_ngspice(tmp_path):
    point, corner = design_point(), corners()["tt"]
    centre = 2.4e9
    code, predicted = engine.best_code(point, corner, centre, cs_units=point.fingers_cs / 2)
    cs = sizes.load(DESIGN).mos["M_CS"]

    def halve(text):
        old = f"w={cs.w_um:g}u l={cs.l_um:g}u ng={cs.fingers}"
        assert old in text
        return text.replace(old, f"w={cs.w_um / 2:g}u l={cs.l_um:g}u ng={cs.fingers // 2}")

    def set_code(text):
        return text.replace(f"trimcode={point.trim_code}", f"trimcode={code}")

    frequency, measured = variant_run(tmp_path, "tt", cell_edit=halve, bias_edit=set_code)
    index = int(np.argmin(np.abs(frequency - centre)))
    theirs = -20 * math.log10(abs(measured[index, 2, 0]))
    print(f"M_CS halved at code {code}: is31 {predicted:.2f} dB predicted, {theirs:.2f} dB in ngspice")
    assert predicted == pytest.approx(theirs, abs=3.0)


def test_doubled_mirror_power_against_ngspice(tmp_path):
    point, corner = design_point(), corners()["tt"]
    predicted = model.operating_point(point, corner, mirror=2.0)["bench_power"] * 1e3

    # every copy of I_REF doubles: the stack target, I_0 and the trim unit
    def double(text):
        line = next(item for item in text.splitlines() if item.startswith(".param nstack="))
        fields = dict(item.split("=") for item in line.split()[1:])
        for key in ("nstack", "csoffset", "trimlsb"):
            fields[key] = f"{2 * float(fields[key]):g}"
        return text.replace(line, ".param " + " ".join(f"{key}={value}" for key, value in fields.items()))

    folder = tmp_path
    bias = double((spice.ROOT / "benches/qcirc_2g4_bias.inc").read_text())
    (folder / "bias.inc").write_text(bias)
    limits = {corner["name"]: corner for corner in spec()["corners"]}["tt"]
    deck = spice.bench("power.sp").replace(f".include {spice.ROOT}/benches/qcirc_2g4_bias.inc",
                                           f".include {folder}/bias.inc")
    title, _, body = deck.partition("\n")
    header = "\n".join([f".lib {spice.MODELS}/cornerMOSlv.lib mos_{limits['process']}",
                        f".lib {spice.MODELS}/cornerRES.lib res_{limits['res']}",
                        f".lib {spice.MODELS}/cornerCAP.lib cap_{limits['cap']}", f".temp {limits['temp']:g}",
                        f".param vdd={limits['vdd']}", f".include {spice.ROOT}/cells/qcirc_2g4.spice"])
    log = spice.run(folder / "run", f"{title}\n{header}\n{body}")
    theirs = float(next(line.split(" = ")[1] for line in log.splitlines() if line.startswith("power_mw = ")))
    print(f"mirror doubled: power {predicted:.3f} mW predicted, {theirs:.3f} mW in ngspice")
    assert predicted == pytest.approx(theirs, rel=0.02)


@pytest.mark.parametrize("share", [0.0, 0.5, 1.0])
def test_narrowed_trim_keeps_the_nominal_current(share):
    untrimmed = model.Point(trim_lsb=0.5, cs_offset=4.0, trim_code=8)
    trimmed = model.Point(trim_lsb=2.5, cs_offset=20.0, trim_code=8)
    point = engine.narrowed(untrimmed, trimmed, share)
    assert point.trim_lsb == pytest.approx(0.5 + 2.0 * share)
    assert point.cs_offset - point.trim_code * point.trim_lsb == pytest.approx(0.0)


def test_trim_search_passes_over_codes_without_an_operating_point():
    # with I_0 raised by 5 LSB, the lowest codes drive the CS reference negative at ss_room
    point, corner = design_point(), corners()["ss_room"]
    shifted = engine.replace(point, cs_offset=point.cs_offset + 5 * point.trim_lsb)
    with pytest.raises(model.ModelError, match="CS reference"):
        model.operating_point(shifted, corner, code=0)
    _, wanted = engine.trim_range(shifted, [corner], 2.4e9, 0.01)
    (code, _), = wanted
    unshifted, = engine.trim_range(point, [corner], 2.4e9, 0.01)[1]
    print(f"ss_room: best code {code:.2f} with I_0 raised by 5 LSB, {unshifted[0]:.2f} without")
    # the same CS current, 5 codes higher
    assert code == pytest.approx(unshifted[0] + 5, abs=0.1)


# polishing the caps

FLOORS = {"c_ant": 5.0004, "c_rx": 7.25, "c_txd": 3.1, "c_txs": 0.5}


def fake_check(spec, point, corners, frequencies):
    """Misses wherever a cap is under its floor."""
    return [(f"tt:{name}", getattr(point, name) - floor) for name, floor in FLOORS.items()
            if getattr(point, name) < floor]


def test_polish_shrinks_each_cap_to_its_floor_on_the_grid(monkeypatch):
    monkeypatch.setattr(engine, "check", fake_check)
    point = model.Point(c_ant=9.0, c_rx=11.0, c_txd=4.6, c_txs=0.7)
    polished = engine.polish(spec(), [], point, [])
    found = {name: getattr(polished, name) for name in FLOORS}
    print(found)
    # on the 1 fF grid, at or above each floor, and within the bisection's last interval (about 2 fF) and
    # the rounding above it; c_txs's floor is its lower bound, which holds at once
    for name, floor in FLOORS.items():
        assert round(found[name] * 1000) == pytest.approx(found[name] * 1000, abs=1e-6)
        assert floor <= found[name] <= floor + 0.003
    assert found["c_txs"] == 0.5
    assert engine.area(polished) < engine.area(point)


def test_polish_keeps_a_point_that_cannot_shrink(monkeypatch):
    monkeypatch.setattr(engine, "check", fake_check)
    point = model.Point(c_ant=5.001, c_rx=7.25, c_txd=3.1, c_txs=0.5)
    assert engine.polish(spec(), [], point, []) == point


def test_polish_ends_an_off_grid_cap_on_the_grid(monkeypatch):
    monkeypatch.setattr(engine, "check", fake_check)
    point = model.Point(c_ant=FLOORS["c_ant"], c_rx=7.25, c_txd=3.1, c_txs=0.5)
    assert engine.polish(spec(), [], point, []).c_ant == 5.001


def test_polish_takes_no_value_that_misses(monkeypatch):
    # feasible only on two islands of c_ant, so bisection can land between them; every taken value is checked
    def islands(spec, point, corners, frequencies):
        ok = 6.0 <= point.c_ant <= 6.5 or point.c_ant >= 8.0
        return [] if ok else [("tt:c_ant", -1.0)]
    monkeypatch.setattr(engine, "check", islands)
    polished = engine.polish(spec(), [], model.Point(c_ant=9.0, c_rx=11.0, c_txd=4.6, c_txs=0.7), [])
    assert not islands(None, polished, None, None)


# the bias cache

def test_bias_is_shared_only_by_points_that_differ_in_their_caps(monkeypatch):
    calls = []
    monkeypatch.setattr(engine, "bias", lambda point, corner, codes: calls.append(point) or ("op", point, corner))
    monkeypatch.setattr(engine, "BIASES", {})
    first, second = corners()["tt"], corners()["ss_room"]
    point = design_point()
    assert engine.cached_bias(point, first, (0, 15))[1] is point
    engine.cached_bias(engine.replace(point, c_ant=point.c_ant * 0.9, c_txs=0.6), first, (0, 15))
    assert len(calls) == 1
    for other, corner, codes in ((engine.replace(point, fingers_cd=point.fingers_cd + 1), first, (0, 15)),
                                 (engine.replace(point, stack_ma=point.stack_ma + 0.01), first, (0, 15)),
                                 (point, second, (0, 15)), (point, first, (0,))):
        engine.cached_bias(other, corner, codes)
    assert len(calls) == 5
    # a corner object of the same name but built again is not the cached one
    twin = engine.replace(first)
    assert engine.cached_bias(point, twin, (0, 15))[2] is twin and len(calls) == 6


def test_a_point_as_written_survives_the_sizes_file():
    point = engine.replace(design_point(), c_ant=7.90612345, cs_offset=39.434812345, r_t=114.9444)
    written = engine.as_written(spec(), point)
    assert (written.c_ant, written.cs_offset, written.r_t) == (7.906, 39.4348, 114.9)
    assert engine.as_written(spec(), written) == written


# the capacitances of one device against ngspice's small-signal matrix

DEVICE_DECK = """* one 20 um M_CD at its tt operating point, each terminal driven in turn
VD d 0 dc {vdd} ac 0
VG g 0 dc {vg} ac 0
VS s 0 dc {vs} ac 0
VB b 0 dc 0 ac 0
XM d g s b sg13_lv_nmos w=20u l=0.13u ng=2
.control
{runs}.endc
.end
"""
TERMINALS = "dgsb"
TRANSCAPACITANCE = pytest.mark.xfail(strict=True, raises=AssertionError,
                                     reason="listed in signoff/pending as tests:device_transcapacitance")


def device_capacitances(tmp_path, vg, vs, vdd=1.2, frequency=2.4e9):
    """C[i, j] = Im(Y[i, j]) / omega of a 20 um NMOS: the charge at terminal i per volt on terminal j."""
    runs = "".join(f"alter @V{t}[acmag] = 1\nac lin 1 {frequency:g} {frequency:g}\n"
                   f"print i(vd) i(vg) i(vs) i(vb)\nalter @V{t}[acmag] = 0\n" for t in TERMINALS)
    deck = DEVICE_DECK.format(vdd=vdd, vg=vg, vs=vs, runs=runs)
    log = spice.run(tmp_path, deck.replace("\n", "\n" + spice.header("tt"), 1))
    values = [complex(*map(float, line.split("=")[1].split(","))) for line in log.splitlines()
              if line.startswith("i(v")]
    if len(values) != 16:
        raise RuntimeError(f"{len(values)} currents printed, not 16")
    # ngspice's i(V) flows into the source's positive node, so the current into the device is its negative
    admittance = -np.array(values).reshape(4, 4).T
    return admittance.imag / (2 * math.pi * frequency)


@TRANSCAPACITANCE
def test_source_follower_capacitances_against_ngspice(tmp_path):
    # M_CD at the tt operating point of the sizes of 2026-12-21: gate 1.04 V, source 0.519 V
    # in fF, since pytest.approx's absolute tolerance of 1e-12 would pass any two values in farads
    measured = device_capacitances(tmp_path, 1.04, 0.519) * 1e15
    table = corners()["tt"].table
    width = 20.0
    values = {name: table.raw("nmos", name, model.CORE_L_UM, 1.04 - 0.519, 1.2 - 0.519, 0.519) * width * 1e15
              for name in ("cgg", "cgs", "cgd", "csb")}
    d, g, s, b = range(4)
    # the gate's row is what the model's two-terminal stamps give exactly
    assert -measured[g, s] == pytest.approx(values["cgs"], rel=0.02, abs=0)
    assert measured[g, g] == pytest.approx(values["cgg"], rel=0.02, abs=0)
    print(f"source: -dQs/dVg {-measured[s, g]:.2f} fF, model {values['cgs']:.2f} fF; "
          f"dQs/dVs {measured[s, s]:.2f} fF, model {values['cgs'] + values['csb']:.2f} fF; "
          f"drain: -dQd/dVg {-measured[d, g]:.2f} fF, model {values['cgd']:.2f} fF")
    assert -measured[s, g] == pytest.approx(values["cgs"], rel=0.05, abs=0)
    assert measured[s, s] == pytest.approx(values["cgs"] + values["csb"], rel=0.05, abs=0)
    assert -measured[d, g] == pytest.approx(values["cgd"], rel=0.05, abs=0)
