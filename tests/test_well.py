"""N-well capacitance step."""

import math
import os
import re
import subprocess
import tomllib

import pytest

from circulator import well

from . import spice

PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
DIODES = spice.MODELS / "diodes.lib"
CELL = "qcirc_2g4"

# first cut's well of P_CG
AREA_UM2 = 229.4496
PERIMETER_UM = 60.6


# kit junction data

def test_junction_reads_the_kit():
    print(f"reading {well.SUBCIRCUIT} from {DIODES}")
    data = well.junction()
    assert data.tnom == 27 and data.corner_tnom == 27
    assert data.cj == pytest.approx(70.13e-18, rel=1e-12, abs=0)
    assert data.mj == pytest.approx(0.3874, rel=1e-12, abs=0)
    assert data.vj == pytest.approx(0.3357, rel=1e-12, abs=0)
    assert data.cjsw == pytest.approx(471.3008e-18, rel=1e-12, abs=0)
    assert data.mjsw == pytest.approx(0.2842892, rel=1e-12, abs=0)
    assert data.php == pytest.approx(0.6372219, rel=1e-12, abs=0)
    assert data.corner_cjsw == pytest.approx(389.8354e-18, rel=1e-12, abs=0)
    assert data.corner_mjsw == pytest.approx(0.3029153, rel=1e-12, abs=0)
    assert data.corner_php == pytest.approx(0.51, rel=1e-12, abs=0)
    assert data.corner_pj == pytest.approx(14.4, rel=1e-12, abs=0)


def test_hand_value_at_nominal_temperature():
    print("10 um x 10 um well at 0.5 V and 27 C against the hand formula")
    bias = 0.5

    # area, sidewall and corner terms, each C0 / (1 + V / phi) ** m
    area = 100 * 70.13e-18 / (1 + bias / 0.3357) ** 0.3874
    sidewall = 40 * 471.3008e-18 / (1 + bias / 0.6372219) ** 0.2842892
    corner = 14.4 * 389.8354e-18 / (1 + bias / 0.51) ** 0.3029153
    hand = area + sidewall + corner

    ours = well.capacitance(100, 40, bias, 27, well.junction())
    print(f"hand {hand * 1e15:.4f} fF, module {ours * 1e15:.4f} fF")
    assert ours == pytest.approx(hand, rel=1e-4, abs=0)


# against ngspice's own diode

def _diode_capacitance(folder, name, temp, bias, ports="W 0"):
    frequency = 1e6
    deck = "\n".join([
        f"* ddnwpsub at {temp} C and {bias} V",
        f".include {DIODES}",
        f".param bias={bias}",
        f".temp {temp}",
        f"X1 {ports} ddnwpsub ab={AREA_UM2}p pb={PERIMETER_UM}u",
        "V1 W 0 dc {bias} ac 1",
        ".control",
        f"ac lin 1 {frequency} {frequency}",
        f"let cwell = -imag(i(V1)) / (2 * pi * {frequency})",
        "print cwell",
        ".endc",
        ".end",
    ]) + "\n"
    log = spice.run(folder, deck, name)
    found = re.findall(r"^cwell\s*=\s*(\S+)\s*$", log, re.M)
    assert len(found) == 1, f"{folder / name}: expected one 'cwell = number' line, found {found}"
    return float(found[0])


@pytest.fixture(scope="module")
def diode_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ddnwpsub")
    print(f"running the kit's ddnwpsub in {folder}")
    runs = {}
    for temp in (-40, 27, 85):
        for bias in (0.3, 0.7):
            runs[temp, bias] = _diode_capacitance(folder, f"t{temp}_v{bias}.sp", temp, bias)
    return folder, runs


@pytest.mark.parametrize("temp", [-40, 27, 85])
@pytest.mark.parametrize("bias", [0.3, 0.7])
def test_against_the_kit_diode(diode_runs, temp, bias):
    _, runs = diode_runs
    simulated = runs[temp, bias]
    ours = well.capacitance(AREA_UM2, PERIMETER_UM, bias, temp, well.junction())
    print(f"{temp} C, {bias} V: ngspice {simulated * 1e15:.4f} fF, module {ours * 1e15:.4f} fF")
    assert ours == pytest.approx(simulated, rel=5e-3, abs=0)


def test_kit_diode_comparison_is_sensitive(diode_runs):
    print("the temperature shift and a swapped port must lie well outside the tolerance")
    folder, runs = diode_runs

    # a missing temperature update misses by this shift, a reversed one by twice it
    for bias in (0.3, 0.7):
        for temp in (-40, 85):
            shift = abs(runs[temp, bias] / runs[27, bias] - 1)
            print(f"{temp} C, {bias} V: {shift:.2%} from 27 C")
            assert shift > 0.01

    # the junction is forward biased with the ports swapped
    swapped = _diode_capacitance(folder, "swapped.sp", 27, 0.3, ports="0 W")
    ours = well.capacitance(AREA_UM2, PERIMETER_UM, 0.3, 27, well.junction())
    print(f"swapped ports: ngspice {swapped * 1e15:.4f} fF, module {ours * 1e15:.4f} fF")
    assert abs(swapped / ours - 1) > 0.1


# wells and biases that are refused

@pytest.mark.parametrize("area, perimeter, bias, words", [
    (0, 0, 0.5, "is no well"),
    (0, 40, 0.5, "is no well"),
    (100, 39, 0.5, "cannot enclose"),
    (100, 40, -0.1, "forward biased"),
    ("100", 40, 0.5, "not a number"),
    (100, None, 0.5, "not a number"),
    (100, 40, math.nan, "not a number"),
])
def test_bad_wells_fail(area, perimeter, bias, words):
    print(f"a well of {area!r} um2, {perimeter!r} um at {bias!r} V must fail")
    with pytest.raises(well.WellError, match=words):
        well.capacitance(area, perimeter, bias, 27, well.junction())


# missing and garbled junction data

def test_missing_model_file_fails(tmp_path):
    print("a missing model file must fail")
    with pytest.raises(well.WellError, match="no such model file"):
        well.junction(tmp_path / "diodes.lib")


def _damaged(tmp_path, old, new):
    text = DIODES.read_text()
    assert text.count(old) == 1, f"{DIODES}: expected one {old!r}"
    path = tmp_path / "diodes.lib"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("damage, words", [
    ("no_subcircuit", "no subcircuit ddnwpsub"),
    ("no_cj", "doutcaparea_mod has no cj"),
    ("cut_short", "cannot read the expression"),
    ("unknown_function", "doutcaparea_mod.php.*something other than numbers"),
    ("other_temperature_law", "doutcaparea_mod is not level 1 with tlevc 0"),
])
def test_garbled_junction_data_fails(tmp_path, damage, words):
    print(f"diodes.lib with {damage} must fail")
    text = DIODES.read_text()
    if damage == "no_subcircuit":
        block = re.search(r"^\.subckt ddnwpsub\b.*?^\.ends ddnwpsub\n", text, re.S | re.M)
        assert block is not None
        path = _damaged(tmp_path, block.group(0), "")
    elif damage == "no_cj":
        path = _damaged(tmp_path, "+cj=70.13e-18\n", "")
    elif damage == "cut_short":
        path = _damaged(tmp_path, "cjsw='(471.3008-320.939*xds+91.4155*xds*xds-5.388092*xds*xds*xds)*1e-18'",
                        "cjsw='(471.3008-320.939*xds+'")
    elif damage == "unknown_function":
        path = _damaged(tmp_path, "0.6615502*sqrt(xds)", "0.6615502*cbrt(xds)")
    else:
        path = _damaged(tmp_path, ".model doutcaparea_mod d tnom=27 level=1 tlevc=0",
                        ".model doutcaparea_mod d tnom=27 level=1 tlevc=1")
    with pytest.raises(well.WellError, match=words) as error:
        well.junction(path)
    print(f"error: {error.value}")


# drawn wells

DRAW = """
import sys
import klayout.db as db

folder = sys.argv[1]
variants = {
    "single": [(0, 0, 10, 20)],
    "two": [(30, 0, 35, 5), (0, 0, 10, 20)],
    "overlap": [(0, 0, 10, 10), (5, 0, 15, 10)],
    "none": [],
}
for name, boxes in variants.items():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("qcirc_2g4")
    nwell = layout.layer(31, 0)
    active = layout.layer(1, 0)
    top.shapes(active).insert(db.DBox(0, 0, 1, 1))
    for box in boxes:
        top.shapes(nwell).insert(db.DBox(*box))
    layout.write(f"{folder}/{name}.gds")
"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wells")
    print(f"drawing well cases in {folder}")
    subprocess.run([PYTHON_EXE, "-c", DRAW, str(folder)], check=True)
    return folder


def well_area(gds, out):
    result = subprocess.run([PYTHON_EXE, "-m", "circulator", "well-area", str(gds), "--cell", CELL, "--out", str(out)],
                            cwd=spice.ROOT, capture_output=True, text=True)
    print(result.stdout.strip(), result.stderr.strip())
    return result


def measured(drawn, variant):
    out = drawn / f"{variant}.toml"
    assert well_area(drawn / f"{variant}.gds", out).returncode == 0
    return out, tomllib.loads(out.read_text()).get("well", [])


def test_one_well_measures(drawn):
    print("a 10 um x 20 um well")
    _, wells = measured(drawn, "single")
    assert len(wells) == 1
    assert wells[0]["area_um2"] == pytest.approx(200)
    assert wells[0]["perimeter_um"] == pytest.approx(60)
    assert wells[0]["box_um"] == pytest.approx([0, 0, 10, 20])


def test_two_wells_largest_first(drawn):
    print("two separate wells, the smaller drawn first")
    _, wells = measured(drawn, "two")
    assert [(item["area_um2"], item["perimeter_um"]) for item in wells] == [(200, 60), (25, 20)]


def test_overlapping_rectangles_merge(drawn):
    print("two overlapping rectangles are one well")
    _, wells = measured(drawn, "overlap")
    assert len(wells) == 1
    assert wells[0]["area_um2"] == pytest.approx(150)
    assert wells[0]["perimeter_um"] == pytest.approx(50)


def test_geometry_needs_exactly_one_well(drawn, tmp_path):
    print("reading the geometry of one, no and two wells")
    out, _ = measured(drawn, "single")
    assert well.read_geometry(out) == (200, 60)
    for variant in ("none", "two"):
        out, _ = measured(drawn, variant)
        with pytest.raises(well.WellError, match="exactly one"):
            well.read_geometry(out)

    # missing and garbled files
    with pytest.raises(well.WellError, match="no such well file"):
        well.read_geometry(tmp_path / "geometry.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[well]]\narea_um2 = 200\nperimeter_um = \n")
    with pytest.raises(well.WellError, match="not a readable TOML file"):
        well.read_geometry(garbled)


# well net and the added capacitor

NETLIST = """* extracted qcirc_2g4
.subckt qcirc_2g4 TX ANT RX VDD VSS
X0 rxi VSS x_a x_well sg13_lv_pmos w=120u l=0.13u
X1 x_b VSS rxi x_well sg13_lv_pmos w=120u l=0.13u
X2 x_a VB_CS VSS VSS sg13_lv_nmos w=4u l=0.13u
X3 vp vp VDD VDD sg13_lv_pmos w=300u l=1u
X4 rxr VSS xr rxr sg13_lv_pmos w=10u l=0.13u
X5 rxs VSS xs rxs sg13_lv_pmos w=1e-05 l=1.3e-07
C0 x_a VSS 1.2f
.ends qcirc_2g4
"""


def test_well_net_is_the_widest_off_vdd():
    print("P_CG's two pieces on one bulk net outweigh the replicas' wells, and VDD's wells do not count")
    assert well.well_net(NETLIST, CELL) == "x_well"


@pytest.mark.parametrize("first, second", [("x_well", "rxr"), ("rxr", "x_well")])
def test_well_net_picks_the_wider_in_either_order(first, second):
    print(f"240 um on {first} against 20 um on {second}")
    text = "\n".join([f".subckt {CELL} A", f"X0 a b c {first} sg13_lv_pmos w=240u l=0.13u",
                      f"X1 a b c {second} sg13_lv_pmos w=20u l=0.13u", f".ends {CELL}", ""])
    assert well.well_net(text, CELL) == first


@pytest.mark.parametrize("netlist, words", [
    (NETLIST.replace("rxi x_well sg13_lv_pmos w=120u", "rxi x_other sg13_lv_pmos w=120u"), "comparable widths"),
    (NETLIST.replace("sg13_lv_pmos", "sg13_lv_nmos"), "no PMOS with its well off VDD"),
    (NETLIST.replace("qcirc_2g4", "qcirc_1g5"), "no subcircuit qcirc_2g4"),
    (NETLIST.replace("w=10u l=0.13u\nX5", "w=ten l=0.13u\nX5"), "cannot read the width"),
    (NETLIST.replace("X4 rxr VSS xr rxr sg13_lv_pmos w=10u l=0.13u", "X4 rxr VSS xr rxr sg13_lv_pmos l=0.13u"),
     "no width"),
])
def test_well_net_fails(netlist, words):
    print(f"a netlist that must fail with '{words}'")
    with pytest.raises(well.WellError, match=words):
        well.well_net(netlist, CELL)


def test_add_well_places_one_capacitor():
    print("the well capacitor goes in before .ends")
    text = well.add_well(NETLIST, CELL, "x_well", 37.5e-15)
    lines = text.splitlines()
    added = [line for line in lines if line.startswith("Cwell_nsub")]
    assert added == ["Cwell_nsub x_well VSS 3.750000e-14"]
    assert lines[lines.index(added[0]) + 1] == ".ends qcirc_2g4"
    assert text.replace(added[0] + "\n", "") == NETLIST


def test_add_well_needs_the_ends_line():
    print("a netlist without '.ends qcirc_2g4' must fail")
    with pytest.raises(well.WellError, match=".ends qcirc_2g4"):
        well.add_well(NETLIST.replace(".ends qcirc_2g4", ".ends"), CELL, "x_well", 37.5e-15)


# printed bias

def test_printed_reads_one_value():
    print("one vx_v line")
    log = "Circuit: sparam\nvx_v = 6.33e-01\nNo. of Data Rows : 1\n"
    assert well.printed(log, "vx_v", "run.log") == pytest.approx(0.633)


@pytest.mark.parametrize("log, words", [
    ("Circuit: sparam\n", "0 lines"),
    ("vx_v = 6.33e-01\nvx_v = 6.34e-01\n", "2 lines"),
    ("vx_v = 6.3x3e-01\n", "not a number"),
])
def test_printed_fails(log, words):
    print(f"a log that must fail with '{words}'")
    with pytest.raises(well.WellError, match=words):
        well.printed(log, "vx_v", "run.log")


# judging the rows

ROWS = [("t21", "t21_db", -8, None), ("trim", "trim_code_error", None, 0)]


@pytest.mark.parametrize("t21, trim, met", [
    (-8.001, -0.001, (False, True)),
    (-7.999, 0.001, (True, False)),
    (-7.999, -0.001, (True, True)),
])
def test_judge_limits(t21, trim, met):
    print(f"t21 {t21} dB and trim {trim} codes")
    verdicts = well.judge({"tt": {"t21_db": t21, "trim_code_error": trim}}, ROWS)
    assert [verdict[3] for verdict in verdicts] == list(met)
    assert [verdict[2] for verdict in verdicts] == [t21, trim]


@pytest.mark.parametrize("order", [1, -1])
def test_judge_picks_the_worst_corner(order):
    print(f"worst corner with the corners in order {order}")
    corners = [("ss_hot", {"t21_db": -8.2, "trim_code_error": -1}), ("ff_cold", {"t21_db": -7.5, "trim_code_error": 2})]
    verdicts = well.judge(dict(corners[::order]), ROWS)
    assert verdicts[0][:4] == ("t21", "ss_hot", -8.2, False)
    assert verdicts[1][:4] == ("trim", "ff_cold", 2, False)

    # both met, the worst still named
    corners = [("tt", {"t21_db": -7.9, "trim_code_error": -2}), ("ss_room", {"t21_db": -7.2, "trim_code_error": -1})]
    verdicts = well.judge(dict(corners[::order]), ROWS)
    assert verdicts[0][:4] == ("t21", "tt", -7.9, True)
    assert verdicts[1][:4] == ("trim", "ss_room", -1, True)


def test_judge_misses_a_missing_figure():
    print("a figure missing at one corner misses")
    verdicts = well.judge({"tt": {"t21_db": -7.0, "trim_code_error": 0}, "ss_hot": {"t21_db": -7.1}}, ROWS)
    assert verdicts[0][3] is True
    assert verdicts[1][3] is False
    assert "no trim_code_error at ss_hot" in verdicts[1][4]


def test_listed_keys():
    print("pending keys against qcirc_2g4 rows")
    assert well.listed(["qcirc_2g4:spec:t32"], CELL, "t32")
    assert not well.listed(["qcirc_2g4:spec:t32"], CELL, "rl1")
    assert not well.listed(["qcirc_1g5:*"], CELL, "t32")
    assert not well.listed(["qcirc_1g5:*"], CELL, "rl1")
    assert well.listed(["qcirc_2g4:spec:t32:ss_hot"], CELL, "t32")
    assert not well.listed(["qcirc_2g4:spec:t32:ss_hot"], CELL, "t21")


# limits file

def test_limits_of_the_block():
    path = spice.ROOT / "signoff/qcirc_2g4.limits.toml"
    print(f"reading {path}")
    corners, rows = well.limits(path)
    assert corners == {"tt": 27, "ss_hot": 85, "ss_room": 27, "ff_cold": -40}
    assert rows == [
        ("t21", "t21_db", -8, None),
        ("t32", "t32_db", -8, None),
        ("is31", "is31_db", 15, None),
        ("rl1", "rl1_db", 6, None),
        ("rl2", "rl2_db", 6, None),
        ("rl3", "rl3_db", 6, None),
        ("trim", "trim_code_error", None, 0),
    ]


def test_missing_and_garbled_limits_fail(tmp_path):
    print("a missing and a garbled limits file must fail")
    with pytest.raises(well.WellError, match="no such limits file"):
        well.limits(tmp_path / "absent.limits.toml")
    garbled = tmp_path / "garbled.limits.toml"
    garbled.write_text((spice.ROOT / "signoff/qcirc_2g4.limits.toml").read_text().replace('name = "tt"', 'name = "tt'))
    with pytest.raises(well.WellError, match="not a readable TOML file"):
        well.limits(garbled)
