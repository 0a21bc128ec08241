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
    result["trim_low"] = offset
    result["trim_high"] = offset
    return result


@pytest.mark.parametrize("offset, holds", [(-0.001, False), (0.001, True)])
def test_each_constraint_just_past_its_limit(offset, holds):
    found = engine.slacks(spec(), result_at_limits(spec(), offset))
    assert set(found) == set(engine.SLACKS)
    for name, value in found.items():
        assert (value >= 0) == holds, name


# the model against ngspice on the written netlist

def probed(cell, bias):
    """Copies of the committed schematics with a 0 V source in the drains of M_CD and of the replica's M_CD."""
    cell = cell.replace("XM_CD VDD ", "VSTACK VDD STACK 0\nXM_CD STACK ", 1)
    bias = bias.replace("XMR_CD VDD ", "VREPLICA VDD REPLICA 0\nXMR_CD REPLICA ", 1)
    assert "VSTACK" in cell and "VREPLICA" in bias
    return cell, bias


PROBES = ["let istack_ma = 1000 * i(v.xdut.vstack)", "let ireplica_ua = 1e6 * i(v.xdut.xbias.vreplica)",
          "let vrb_mv = 1000 * v(xdut.xbias.rs)", "print istack_ma ireplica_ua vrb_mv"]


def bench_deck(corner_name, extra_prints, folder, cell_edit=None, bias_edit=None, code=spice.NOMINAL_CODE):
    """The sparam bench on probed copies of the committed schematics, with more figures printed after the .op."""
    limits = {corner["name"]: corner for corner in spec()["corners"]}[corner_name]
    folder.mkdir(parents=True, exist_ok=True)
    cell, bias = probed((spice.ROOT / "cells/qcirc_2g4.spice").read_text(),
                        (spice.ROOT / "cells/qcirc_2g4_bias.spice").read_text())
    (folder / "cell.spice").write_text(cell_edit(cell) if cell_edit else cell)
    (folder / "bias.spice").write_text(bias_edit(bias) if bias_edit else bias)
    deck = spice.bench("sparam.sp", code)
    header = "\n".join([
        f".lib {spice.MODELS}/cornerMOSlv.lib mos_{limits['process']}",
        f".lib {spice.MODELS}/cornerRES.lib res_{limits['res']}",
        f".lib {spice.MODELS}/cornerCAP.lib cap_{limits['cap']}",
        f".temp {limits['temp']:g}",
        f".param vdd={limits['vdd']} fstart={limits['fstart']:g} fstop={limits['fstop']:g}",
        f".include {folder}/cell.spice",
        f".include {folder}/bias.spice",
    ])
    title, _, body = deck.partition("\n")
    marker = "print vb_cd_v vb_cs_v\n"
    assert marker in body
    body = body.replace(marker, marker + "".join(f"{item}\n" for item in PROBES + [f"print {item}" for item in extra_prints]))
    return f"{title}\n{header}\n{body}"


DEVICES = {"M_CD": "xm_cd.nsg13_lv_nmos", "P_CG": "xp_cg.nsg13_lv_pmos", "M_CS": "xm_cs.nsg13_lv_nmos"}


@functools.lru_cache(maxsize=None)
def ngspice_run(folder, corner_name):
    prints = [f"@n.xdut.{path}[gm]" for path in DEVICES.values()]
    log = spice.run(folder, bench_deck(corner_name, prints, folder))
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


# The engine takes the replica as an exact 1:N copy of the stack and the output mirror's copies as exact
# ratios of I_REF; in ngspice the replica's single fingers and its load's sink differ from the stack's by a
# few per cent, so the stack is held to 5 %, the replica to 3 % and I_REF (R_B's voltage) to 2 %.
STACK_TOLERANCE = 0.05
REPLICA_TOLERANCE = 0.03
REFERENCE_TOLERANCE = 0.02


@pytest.mark.parametrize("corner_name", ["tt", "ss_room"])
def test_operating_point_against_ngspice(runs, corner_name):
    values, _, _ = runs[corner_name]
    point = design_point()
    op = model.operating_point(point, corners()[corner_name])
    replica = op["target"] / point.fingers_cd if not op["railed"] else None
    print(f"{corner_name}: I_REF x R_B {op['vrb'] * 1e3:.3f} / {values['vrb_mv']:.3f} mV, stack "
          f"{op['stack'] * 1e3:.4f} / {values['istack_ma']:.4f} mA, replica "
          f"{'railed' if replica is None else f'{replica * 1e6:.2f}'} / {values['ireplica_ua']:.2f} uA, "
          f"V(X) {op['vx']:.4f} / {values['vx_v']:.4f} V, V(RXI) {op['vrxi']:.4f} / {values['vrxi_v']:.4f} V "
          f"(model / ngspice)")
    assert op["vrb"] * 1e3 == pytest.approx(values["vrb_mv"], rel=REFERENCE_TOLERANCE)
    assert op["stack"] * 1e3 == pytest.approx(values["istack_ma"], rel=STACK_TOLERANCE)
    if replica is not None:
        assert replica * 1e6 == pytest.approx(values["ireplica_ua"], rel=REPLICA_TOLERANCE)
    assert op["vx"] == pytest.approx(values["vx_v"], abs=0.02)
    assert op["vrxi"] == pytest.approx(values["vrxi_v"], abs=0.03)


@pytest.mark.parametrize("corner_name", ["tt", "ss_room"])
def test_transconductances_against_ngspice(runs, corner_name):
    values, _, _ = runs[corner_name]
    point, corner = design_point(), corners()[corner_name]
    parts = model.devices(point, corner, model.operating_point(point, corner))
    for name, path in DEVICES.items():
        reference = values[f"@n.xdut.{path}[gm]"]
        print(f"{corner_name} {name}: gm {parts[name]['gm'] * 1e3:.3f} / {reference * 1e3:.3f} mS (model / ngspice)")
        assert parts[name]["gm"] == pytest.approx(reference, rel=0.03)


# Transmission and return loss are held to 0.05 dB at every point of the band. The isolation
# entries are differences of nearly equal paths, so they are held to 0.5 dB.
TRANSMISSION = {(1, 0), (2, 1), (0, 0), (1, 1), (2, 2)}
TRANSMISSION_DB = 0.05
ISOLATION_DB = 0.5


def at_the_centre(runs, corner_name):
    """ngspice's S-matrix at 2.4 GHz, and the design's point, corner and operating point."""
    _, frequency, measured = runs[corner_name]
    index = int(np.argmin(np.abs(frequency - 2.4e9)))
    point, corner = design_point(), corners()[corner_name]
    return frequency[index], measured[index], point, corner, model.operating_point(point, corner)


def worst_differences(predicted, measured):
    """The largest |dB| difference of each entry over the band."""
    return np.max(np.abs(20 * np.log10(np.abs(predicted) / np.abs(measured))), axis=0)


def check_against_ngspice(predicted, measured, label):
    worst = worst_differences(predicted, measured)
    misses = []
    for row in range(3):
        for column in range(3):
            limit = TRANSMISSION_DB if (row, column) in TRANSMISSION else ISOLATION_DB
            print(f"{label} S{row + 1}{column + 1}: worst {worst[row, column]:.4f} dB over the band, limit {limit} dB")
            if worst[row, column] > limit:
                misses.append(f"S{row + 1}{column + 1}")
    return misses


# At ss_room the model's S31 at the nominal code sits 0.50 dB from ngspice's near -27.6 dB, which is 1 % of path A.
MODEL_S31_SS_ROOM = pytest.mark.xfail(strict=True, raises=AssertionError,
                                      reason="listed in signoff/pending as tests:model_s31_ss_room")


@pytest.mark.parametrize("corner_name", ["tt", pytest.param("ss_room", marks=MODEL_S31_SS_ROOM)])
def test_s_parameters_against_ngspice(runs, corner_name):
    _, frequency, measured = runs[corner_name]
    point, corner = design_point(), corners()[corner_name]
    op = model.operating_point(point, corner)
    predicted = model.s_parameters(point, corner, op, frequency, layout=False)
    assert not check_against_ngspice(predicted, measured, corner_name)


@pytest.mark.parametrize("entry, limit", [((1, 0), TRANSMISSION_DB), ((2, 0), ISOLATION_DB)])
@pytest.mark.parametrize("sign", [1, -1])
def test_model_check_catches_a_miss_just_past_each_limit(runs, entry, limit, sign):
    _, frequency, measured = runs["tt"]
    for offset, missed in ((0.001, True), (-0.001, False)):
        shifted = measured.copy()
        shifted[3, entry[0], entry[1]] *= 10 ** (sign * (limit + offset) / 20)
        found = check_against_ngspice(shifted, measured, "shifted")
        assert found == ([f"S{entry[0] + 1}{entry[1] + 1}"] if missed else [])


@pytest.mark.parametrize("corner_name", ["tt", "ss_room"])
def test_port_impedances_against_ngspice(runs, corner_name):
    frequency, measured, point, corner, op = at_the_centre(runs, corner_name)
    predicted = model.port_impedances(point, corner, op, [frequency], layout=False)[0]
    diagonal = np.diagonal(measured)
    reference = 50.0 * (1 + diagonal) / (1 - diagonal)
    for port, ours, theirs in zip(model.PORTS, predicted, reference):
        print(f"{corner_name} Z({port}): {ours:.1f} / {theirs:.1f} ohm (model / ngspice)")
        assert abs(ours / theirs - 1) <= 0.1


def test_s_matrix_conversion_against_scikit_rf():
    import skrf
    generator = np.random.default_rng(7)
    admittance = (generator.normal(size=(5, 3, 3)) + 1j * generator.normal(size=(5, 3, 3))) * 0.02
    ours, theirs = model.y_to_s(admittance), skrf.network.y2s(admittance, z0=50.0)
    print(f"largest difference from scikit-rf: {np.max(np.abs(ours - theirs)):.2e}")
    assert np.allclose(ours, theirs, rtol=0, atol=1e-12)


def test_array_evaluation_against_the_scalar_one():
    import time
    point, frequencies = design_point(), engine.band(spec())
    found = engine.evaluate_many([point], list(corners().values()), frequencies)[0]
    for corner, result in zip(corners().values(), found):
        reference = engine.evaluate(point, corner, frequencies)
        for name in engine.ROWS:
            print(f"{corner.name} {name}: {result[name]:.5f} / {reference[name]:.5f} dB (arrays / scalar)")
            assert result[name] == pytest.approx(reference[name], abs=1e-3)
        for name in ("cs_margin", "cg_margin", "forward"):
            assert result[name] == pytest.approx(reference[name], abs=1e-4)
        assert result["power_mw"] == pytest.approx(reference["power_mw"], rel=1e-3)

    # CPU time of one evaluation of the four corners, printed for the record
    started = time.process_time()
    for _ in range(20):
        engine.evaluate_many([point], list(corners().values()), frequencies)
    print(f"one evaluation of the four locked corners: {(time.process_time() - started) / 20 * 1e3:.1f} ms of CPU")


def test_a_corner_without_an_operating_point_scores_minus_one():
    # I_0 so large that the CS reference is negative at every corner
    point = engine.replace(design_point(), cs_offset=400.0)
    labels, values = engine.constraints_at(spec(), point, list(corners().values()), engine.band(spec()))
    corner_values = [value for label, value in zip(labels, values) if not label.startswith("cell:")]
    assert corner_values and all(value == -1.0 for value in corner_values)


def test_an_s_matrix_without_a_db_figure_scores_minus_one(monkeypatch):
    monkeypatch.setattr(model, "y_to_s", lambda admittance: np.zeros_like(admittance))
    labels, values = engine.constraints_at(spec(), design_point(), list(corners().values()), engine.band(spec()))
    corner_values = [value for label, value in zip(labels, values) if not label.startswith("cell:")]
    assert corner_values and all(value == -1.0 for value in corner_values)


def test_batch_of_points_equals_the_points_one_by_one():
    point, frequencies = design_point(), engine.band(spec())
    points = [point, engine.replace(point, c_ant=point.c_ant * 0.8, fingers_cd=point.fingers_cd + 2),
              engine.replace(point, cs_offset=400.0)]
    labels, together = engine.constraints_many(spec(), points, list(corners().values()), frequencies)
    for number, item in enumerate(points):
        alone = engine.constraints_at(spec(), item, list(corners().values()), frequencies)[1]
        # Newton stops on the batch's largest step, so a point may settle a little further in a batch
        print(f"point {number}: largest difference {np.max(np.abs(together[number] - alone)):.2e}")
        assert np.allclose(together[number], alone, rtol=0, atol=1e-5)


def test_committed_predictions_are_the_engines(tmp_path):
    import tomllib
    data = tomllib.loads(DESIGN.read_text())
    frequencies = engine.band(spec(), 21)
    for name, corner in corners().items():
        result = engine.evaluate(design_point(), corner, frequencies)
        for row in engine.ROWS:
            assert data["predicted"][name][f"{row}_db"] == pytest.approx(result[row], abs=0.002), (name, row)


# reported figures that signoff does not simulate, against a second simulation

def variant_run(folder, corner_name, cell_edit=None, bias_edit=None, code=spice.NOMINAL_CODE):
    """The sparam bench on copies of the committed schematics with one change each."""
    spice.run(folder, bench_deck(corner_name, [], folder, cell_edit, bias_edit, code))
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
        return text.replace(old, f"w={cs.w_um / 2:g}u l={cs.l_um:g}u ng={cs.fingers}")

    frequency, measured = variant_run(tmp_path, "tt", cell_edit=halve, code=code)
    index = int(np.argmin(np.abs(frequency - centre)))
    theirs = -20 * math.log10(abs(measured[index, 2, 0]))
    print(f"M_CS halved at code {code}: is31 {predicted:.2f} dB predicted, {theirs:.2f} dB in ngspice")
    assert predicted == pytest.approx(theirs, abs=3.0)


OUTPUT_MIRROR = ("XMP_SET", "XMP_TAIL", "XMP_LOAD", "XMP_FEED", "XMP_TRIM0", "XMP_TRIM1", "XMP_TRIM2", "XMP_TRIM3")


def double_output_mirror(text):
    """Every copy of I_REF doubled: the set current, the OTA's currents, the feed of I_0 and the trim."""
    lines = []
    for line in text.splitlines():
        if line.split(" ", 1)[0] in OUTPUT_MIRROR:
            fields = dict(item.split("=") for item in line.split()[6:])
            width, count = float(fields["w"].rstrip("u")), int(fields["ng"])
            line = " ".join(line.split()[:6] + [f"w={2 * width:g}u", f"l={fields['l']}", f"ng={2 * count}"])
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_doubled_mirror_power_against_ngspice(tmp_path):
    point, corner = design_point(), corners()["tt"]
    predicted = model.operating_point(point, corner, code=engine.POWER_CODE, mirror=2.0)["power"] * 1e3
    doubled = double_output_mirror((spice.ROOT / "cells/qcirc_2g4_bias.spice").read_text())
    assert doubled.count("ng=") == (spice.ROOT / "cells/qcirc_2g4_bias.spice").read_text().count("ng=")
    (tmp_path / "bias.spice").write_text(doubled)
    limits = {corner["name"]: corner for corner in spec()["corners"]}["tt"]
    deck = spice.bench("power.sp")
    title, _, body = deck.partition("\n")
    header = "\n".join([f".lib {spice.MODELS}/cornerMOSlv.lib mos_{limits['process']}",
                        f".lib {spice.MODELS}/cornerRES.lib res_{limits['res']}",
                        f".lib {spice.MODELS}/cornerCAP.lib cap_{limits['cap']}", f".temp {limits['temp']:g}",
                        f".param vdd={limits['vdd']}", f".include {spice.ROOT}/cells/qcirc_2g4.spice",
                        f".include {tmp_path}/bias.spice"])
    log = spice.run(tmp_path / "run", f"{title}\n{header}\n{body}")
    theirs = float(next(line.split(" = ")[1] for line in log.splitlines() if line.startswith("power_mw = ")))
    print(f"mirror doubled: power {predicted:.3f} mW predicted, {theirs:.3f} mW in ngspice")
    assert predicted == pytest.approx(theirs, rel=0.05)


@pytest.mark.parametrize("share", [0.0, 0.5, 1.0])
def test_narrowed_trim_lies_that_share_of_the_way(share):
    untrimmed = model.Point(trim_lsb=0.5, cs_offset=4.0, trim_code=8)
    trimmed = model.Point(trim_lsb=2.5, cs_offset=23.0, trim_code=8)
    point = engine.narrowed(untrimmed, trimmed, share)
    assert point.trim_lsb == pytest.approx(0.5 + 2.0 * share)
    assert point.cs_offset == pytest.approx(4.0 + 19.0 * share)


def test_trim_search_passes_over_codes_without_an_operating_point():
    # I_0 moved so that the best code at ss_room is near 5, and then raised by one LSB more than code 0's
    # CS reference, which drives that reference negative at code 0
    point, corner = design_point(), corners()["ss_room"]
    first, = engine.trim_range(point, [corner], 2.4e9, 0.01)[1]
    base = engine.replace(point, cs_offset=point.cs_offset - (round(first[0]) - 5) * point.trim_lsb)
    low = model.operating_point(base, corner, code=0)
    shift = math.floor(low["cs_reference"] / (base.trim_lsb * low["iref"])) + 1
    shifted = engine.replace(base, cs_offset=base.cs_offset + shift * base.trim_lsb)
    with pytest.raises(model.ModelError, match="CS reference"):
        model.operating_point(shifted, corner, code=0)
    _, wanted = engine.trim_range(shifted, [corner], 2.4e9, 0.01)
    (code, _), = wanted
    unshifted, = engine.trim_range(base, [corner], 2.4e9, 0.01)[1]
    print(f"ss_room: best code {code:.2f} with I_0 raised by {shift} LSB, {unshifted[0]:.2f} without")
    assert 3 < unshifted[0] < 7
    # The same CS current: I_0's copy sits at the diode's V_GS with its own drain factor, and so does the
    # trim's, so one LSB more of I_0 takes the ratio of the two factors in codes.
    grid, _, trim_factor, zero_factor = model.cs_factors(corner)
    vgs = model.operating_point(base, corner, code=round(unshifted[0]))["vgs_cs"]
    ratio = np.interp(vgs, grid, zero_factor) / np.interp(vgs, grid, trim_factor)
    print(f"ss_room: I_0's copy over the trim's at the diode's V_GS {ratio:.4f}")
    assert code == pytest.approx(unshifted[0] + shift * ratio, abs=0.1)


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
    # I_0 is drawn as whole tenths of I_REF in each of the M units
    quantum = point.fingers_cs / model.REF_UNITS
    print(f"cs_offset {point.cs_offset} written as {written.cs_offset} in steps of {quantum}")
    assert (written.c_ant, written.r_t) == (7.906, 114.9)
    assert written.cs_offset / quantum == pytest.approx(round(written.cs_offset / quantum), abs=1e-9)
    assert abs(written.cs_offset - point.cs_offset * point.ref_ua / written.ref_ua) <= quantum / 2 + 1e-9
    assert engine.as_written(spec(), written) == written


# the capacitances of one device against ngspice's small-signal matrix

DEVICE_DECK = """* one device at its operating point in the design, each terminal driven in turn
VD d 0 dc {vd} ac 0
VG g 0 dc {vg} ac 0
VS s 0 dc {vs} ac 0
VB b 0 dc {vb} ac 0
XM d g s b {model} w={width:g}u l=0.13u ng={fingers}
.control
{runs}.endc
.end
"""
TERMINALS = "dgsb"
CAPACITANCE_TOLERANCE = 0.03


def device_admittance(folder, model_name, width, fingers, volts, frequency=2.4e9):
    """Y[i, j] of one device from four .ac runs: the current into terminal i per volt on terminal j."""
    runs = "".join(f"alter @V{t}[acmag] = 1\nac lin 1 {frequency:g} {frequency:g}\n"
                   f"print i(vd) i(vg) i(vs) i(vb)\nalter @V{t}[acmag] = 0\n" for t in TERMINALS)
    deck = DEVICE_DECK.format(model=model_name, width=width, fingers=fingers, runs=runs,
                              **dict(zip(("vd", "vg", "vs", "vb"), volts)))
    log = spice.run(folder, deck.replace("\n", "\n" + spice.header("tt"), 1))
    values = [complex(*map(float, line.split("=")[1].split(","))) for line in log.splitlines()
              if line.startswith("i(v")]
    if len(values) != 16:
        raise RuntimeError(f"{len(values)} currents printed, not 16")
    # ngspice's i(V) flows into the source's positive node, so the current into the device is its negative
    return -np.array(values).reshape(4, 4).T


def design_devices():
    """M_CD and P_CG of the design at tt: the model's part and the terminal voltages (d, g, s, b)."""
    point, corner = design_point(), corners()["tt"]
    op = model.operating_point(point, corner)
    parts = model.devices(point, corner, op)
    vdd, vx, vrxi = corner.vdd, op["vx"], op["vrxi"]
    well = vx if point.well == "X" else vrxi
    return {
        "M_CD": ("sg13_lv_nmos", point.widths()["cd"], int(point.fingers_cd), (vdd, op["vb_cd"], vx, 0.0),
                 parts["M_CD"]),
        "P_CG": ("sg13_lv_pmos", point.widths()["cg"], int(point.fingers_cg), (vrxi, 0.0, vx, well), parts["P_CG"]),
    }


def capacitance_misses(predicted, measured, tolerance=CAPACITANCE_TOLERANCE):
    """Entries of two capacitance matrices (fF) that differ by more than the tolerance of the measured one."""
    misses = []
    for row in range(4):
        for column in range(4):
            ours, theirs = predicted[row, column], measured[row, column]
            if abs(ours - theirs) > tolerance * abs(theirs):
                misses.append((f"C{TERMINALS[row]}{TERMINALS[column]}", round(ours, 3), round(theirs, 3)))
    return misses


@functools.lru_cache(maxsize=None)
def measured_device(folder, name):
    model_name, width, fingers, volts, _ = design_devices()[name]
    return device_admittance(folder / name, model_name, width, fingers, volts)


@pytest.fixture(scope="module")
def device_runs(tmp_path_factory):
    return tmp_path_factory.mktemp("device")


@pytest.mark.parametrize("name", ["M_CD", "P_CG"])
def test_device_conductances_against_ngspice(device_runs, name):
    part = design_devices()[name][4]
    measured = measured_device(device_runs, name)
    predicted = model.terminal_admittance(part, [2.4e9])[0]
    for row, column in ((0, 0), (0, 1), (0, 2), (0, 3)):
        print(f"{name} G{TERMINALS[row]}{TERMINALS[column]}: {predicted[row, column].real * 1e3:.4f} / "
              f"{measured[row, column].real * 1e3:.4f} mS (model / ngspice)")
        assert predicted[row, column].real == pytest.approx(measured[row, column].real, rel=0.01)


@pytest.mark.parametrize("name", ["M_CD", "P_CG"])
def test_device_capacitances_against_ngspice(device_runs, name):
    omega = 2 * math.pi * 2.4e9
    part = design_devices()[name][4]
    measured = measured_device(device_runs, name).imag / omega * 1e15
    predicted = model.terminal_admittance(part, [2.4e9])[0].imag / omega * 1e15
    for row in range(4):
        print(f"{name} row {TERMINALS[row]}: model " + " ".join(f"{value:9.3f}" for value in predicted[row])
              + " / ngspice " + " ".join(f"{value:9.3f}" for value in measured[row]) + " fF")
    misses = capacitance_misses(predicted, measured)
    print(f"{name}: entries past {CAPACITANCE_TOLERANCE:.0%}: {misses}")
    assert not misses


def test_swapped_gate_and_drain_rows_fall_outside_the_tolerance(device_runs):
    omega = 2 * math.pi * 2.4e9
    part = design_devices()["M_CD"][4]
    measured = measured_device(device_runs, "M_CD").imag / omega * 1e15
    predicted = model.terminal_admittance(part, [2.4e9])[0].imag / omega * 1e15
    swapped = predicted[[1, 0, 2, 3]]
    misses = capacitance_misses(swapped, measured)
    print(f"gate and drain rows swapped: {len(misses)} entries past the tolerance")
    assert {name for name, _, _ in misses} >= {"Cdg", "Cdd", "Cgg", "Cgd"}


@pytest.mark.parametrize("predicted, measured, missed", [
    (100.0, 103.1, True), (103.1, 100.0, True), (100.0, 102.9, False), (102.9, 100.0, False),
    (-100.0, -103.1, True), (0.05, 0.0, True),
])
def test_capacitance_check_just_past_its_tolerance(predicted, measured, missed):
    ours, theirs = np.full((4, 4), 10.0), np.full((4, 4), 10.0)
    ours[0, 1], theirs[0, 1] = predicted, measured
    assert bool(capacitance_misses(ours, theirs)) == missed


# the trim window

def test_trim_window_finds_the_least_of_a_linear_s31():
    # S31 linear in the code, least at code 6.3, with a residue at right angles to the slope
    point = model.Point(fingers_cs=9, trim_lsb=1.8)
    slope = 0.01 * np.exp(1j)
    ends = [slope * (code - 6.3) + 0.002j * slope / abs(slope) for code in engine.TRIM_ENDS]
    op = {"cs_reference": 20.0, "iref": 1.0}
    found = engine.trim_window(point, op, ends)
    spread = 3 * engine.mirror_sigma(point) * 20.0 / 1.8
    print(f"least at code {found['trim_best']:.4f}, spread {found['trim_spread']:.4f} codes")
    assert found["trim_best"] == pytest.approx(6.3, abs=1e-9)
    assert found["trim_spread"] == pytest.approx(spread, rel=1e-9)
    assert found["trim_low"] == pytest.approx(6.3 - spread, abs=1e-9)
    assert found["trim_high"] == pytest.approx(15 - 6.3 - spread, abs=1e-9)


@pytest.mark.parametrize("best, low_holds, high_holds", [(3.001, True, True), (2.999, False, True),
                                                           (11.999, True, True), (12.001, True, False)])
def test_trim_window_just_past_each_end(best, low_holds, high_holds):
    # a spread of exactly 3 codes leaves codes 3 to 12 for the least |S31|
    point = model.Point(fingers_cs=9, trim_lsb=1.8)
    cs_reference = 3.0 * 1.8 / (3 * engine.mirror_sigma(point))
    slope = 0.01
    found = engine.trim_window(point, {"cs_reference": cs_reference, "iref": 1.0},
                               [slope * (code - best) for code in engine.TRIM_ENDS])
    assert (found["trim_low"] >= 0) == low_holds
    assert (found["trim_high"] >= 0) == high_holds


def test_trim_window_without_a_slope_misses():
    found = engine.trim_window(model.Point(), {"cs_reference": 1.0, "iref": 1.0}, [0.01, 0.01])
    assert found["trim_low"] < 0 and found["trim_high"] < 0


@pytest.mark.parametrize("order", [1, -1])
def test_trim_span_covers_every_corner_in_either_order(order):
    # corners that want codes 5 +- 1 and 12 +- 2 of an LSB of 1.8 I_REF; the span, 4 to 14, is 18 I_REF,
    # over 15 codes 1.2, so one copy of 1.8 I_REF, with code 7.5 at the span's middle, code 9
    point = model.Point(fingers_cs=9, trim_lsb=1.8, cs_offset=11.7)
    lsb, offset = engine.trim_span(point, [(5.0, 1.0), (12.0, 2.0)][::order])
    print(f"LSB {lsb:.3f} I_REF, I_0 {offset:.3f} I_REF")
    assert lsb == pytest.approx(1.8)
    middle = 9.0 * 1.8 - 11.7
    assert 7.5 * lsb - offset == pytest.approx(middle)


@pytest.mark.parametrize("span, copies", [(15 - 0.01, 1), (15 + 0.01, 2)])
def test_trim_span_takes_a_copy_more_just_past_a_whole_one(span, copies):
    # one copy is a fifth of I_REF in each of 9 units, 1.8 I_REF, so 15 codes of it cover 27 I_REF, which is
    # 15 codes of the point's 1.8
    point = model.Point(fingers_cs=9, trim_lsb=1.8, cs_offset=0.0)
    lsb, _ = engine.trim_span(point, [(8.0, span / 2)])
    assert lsb == pytest.approx(1.8 * copies)


def test_trim_span_refuses_no_corner():
    with pytest.raises(ValueError):
        engine.trim_span(model.Point(), [])
