"""Layout generator."""

import json
import os
import re
import subprocess
from collections import Counter

import pytest

from circulator import bias, netlist, sizes

from .spice import ROOT

PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
DESIGN = ROOT / "design" / "qcirc_2g4.toml"
METALS = (8, 10, 30, 50, 67, 126, 134)
LABEL = 25

# texts of the top cell, each with whether it sits on drawn metal of its own layer
TEXTS = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
found = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    texts = list(db.Texts(top.shapes(index)).each())
    if not texts:
        continue
    metal = layout.find_layer(info.layer, 0)
    drawn = db.Region(top.begin_shapes_rec(metal)) if metal is not None else db.Region()
    pin = layout.find_layer(info.layer, 2)
    pins = db.Region(top.shapes(pin)) if pin is not None else db.Region()
    for text in texts:
        point = text.position()
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        found.append([text.string, info.layer, info.datatype, not (spot & drawn).is_empty(),
                      not (spot & pins).is_empty()])
print(json.dumps({"top": top.name, "texts": found}))
"""

# left end of the Metal4 under each label on Metal4 of the top cell, and the cell's left edge
EDGE = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
metal4 = db.Region(top.begin_shapes_rec(layout.find_layer(50, 0))).merged()
found = {}
for text in db.Texts(top.shapes(layout.find_layer(50, 25))).each():
    point = text.position()
    spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    found[text.string] = metal4.interacting(spot).bbox().left
print(json.dumps({"edge": top.bbox().left, "ports": found}))
"""

# where the ntap ring of P_CG's well is tied, and which half of P_CG's active the tie's Metal2 reaches
TIE = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()

def region(number):
    index = layout.find_layer(number, 0)
    if index is None:
        return db.Region()
    shapes = top.begin_shapes_rec(index)
    shapes.unselect_cells(top.name + "_bias")
    return db.Region(shapes).merged()

activ, psd, nwell, via1, metal2 = region(1), region(14), region(31), region(19), region(10)
ring = (activ & nwell) - psd
device = (activ & nwell & psd).bbox()
halves = {"source": db.Region(db.Box(device.left, device.center().y, device.right, device.top)),
          "drain": db.Region(db.Box(device.left, device.bottom, device.right, device.center().y))}
cuts = via1.inside(ring)
centre = nwell.bbox().center().x
reached = sorted(name for name, half in halves.items() if not metal2.interacting(cuts).interacting(half).is_empty())
print(json.dumps({"left": sum(1 for cut in cuts.each() if cut.bbox().center().x < centre),
                  "right": sum(1 for cut in cuts.each() if cut.bbox().center().x > centre),
                  "reached": reached}))
"""

# layers on which two layouts differ outside the bias cell, whose replica ties its own well
CHANGED = """
import sys
import klayout.db as db
first, second = db.Layout(), db.Layout()
first.read(sys.argv[1])
second.read(sys.argv[2])

def region(layout, index):
    if index is None:
        return db.Region()
    shapes = layout.top_cell().begin_shapes_rec(index)
    shapes.unselect_cells(layout.top_cell().name + "_bias")
    return db.Region(shapes)

for index in first.layer_indexes():
    info = first.get_info(index)
    if not (region(first, index) ^ region(second, second.find_layer(info))).is_empty():
        print(info.layer, info.datatype)
"""

# every gate of a cell as its kind and its two sides in nm, the shorter first
GATES = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()

def region(number):
    index = layout.find_layer(number, 0)
    return db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()

gates, nwell = region(1) & region(5), region(31)
found = []
for kind, part in (("nmos", gates - nwell), ("pmos", gates & nwell)):
    for polygon in part.each():
        box = polygon.bbox()
        found.append([kind, *sorted((box.width(), box.height()))])
print(json.dumps(found))
"""

# the layout's own check of P_CG's well net, past the sizes reader
UNTIED = """
import sys
from circulator import layout, sizes
design = sizes.load(sys.argv[1])
design.mos["P_CG"].well = sys.argv[3]
try:
    layout.write(design, sys.argv[2])
except layout.LayoutError as error:
    print(error)
    sys.exit(1)
"""


def draw(out, sizes_file=DESIGN):
    result = subprocess.run([PYTHON_EXE, "-m", "circulator", "layout", "--sizes", str(sizes_file), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    print(result.stdout.strip())
    return out


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("layout") / "qcirc_2g4.gds")


def ports(render=netlist.render):
    design = sizes.load(DESIGN)
    line = next(line for line in render(design, DESIGN).splitlines() if line.startswith(".subckt"))
    return line.split()[2:]


def labels(gds):
    result = subprocess.run([PYTHON_EXE, "-c", TEXTS, str(gds)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def on_metal(found, pinned=True):
    """The texts on drawn metal, with a pin under them or, with pinned false, without one."""
    return {text for text, layer, datatype, metal, pin in found["texts"]
            if layer in METALS and datatype == LABEL and metal and pin == pinned}


def test_two_runs_agree(gds, tmp_path):
    print("drawing the layout a second time")
    again = draw(tmp_path / "again.gds")
    assert gds.read_bytes() == again.read_bytes(), "two runs of the layout step wrote different GDS files"
    first, second = (path.with_name("qcirc_2g4_bias.gds") for path in (gds, again))
    assert first.read_bytes() == second.read_bytes(), "two runs of the layout step wrote different bias cells"


def test_every_port_labelled_on_metal(gds):
    print(f"reading the labels of {gds.name}")
    found = labels(gds)
    assert found["top"] == "qcirc_2g4"
    labelled = on_metal(found)
    for port in ports():
        print(f"port {port}: {'labelled' if port in labelled else 'missing'}")
    assert set(ports()) == labelled
    # the inner nets that the sparam bench prints are named without a pin, so they make no port
    inner = on_metal(found, pinned=False)
    print(f"inner nets named on the top cell: {', '.join(sorted(inner)) or 'none'}")
    assert inner == {"X", "RXI", "VB_CD", "VB_CS"}


def test_bias_cell_ports_labelled_on_metal(gds):
    cell = gds.with_name("qcirc_2g4_bias.gds")
    print(f"reading the labels of {cell.name}")
    found = labels(cell)
    assert found["top"] == "qcirc_2g4_bias"
    labelled = on_metal(found)
    for port in ports(bias.render):
        print(f"port {port}: {'labelled' if port in labelled else 'missing'}")
    assert set(ports(bias.render)) == labelled == set(bias.PORTS)


def schematic_fingers(rows):
    """Every finger of a schematic's transistors as its kind and its two sides in nm, the shorter first."""
    fingers = Counter()
    for _, _, model, params in rows:
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        count = int(params["ng"])
        width, length = (round(float(params[key].rstrip("u")) * 1000) for key in ("w", "l"))
        fingers[(model.removeprefix("sg13_lv_"), *sorted((width // count, length)))] += count
    return fingers


def test_bias_cell_draws_the_schematic_fingers(gds):
    cell = gds.with_name("qcirc_2g4_bias.gds")
    print(f"measuring the gates of {cell.name}")
    result = subprocess.run([PYTHON_EXE, "-c", GATES, str(cell)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    drawn = Counter(tuple(gate) for gate in json.loads(result.stdout))
    wanted = schematic_fingers(bias.instances(sizes.load(DESIGN)))
    print(f"schematic: {sum(wanted.values())} fingers, layout: {sum(drawn.values())} gates")
    for finger in sorted(set(drawn) | set(wanted)):
        if drawn[finger] != wanted[finger]:
            print(f"{finger[0]} finger of {finger[1]} nm by {finger[2]} nm: {wanted[finger]} in the schematic, "
                  f"{drawn[finger]} drawn")
    assert sum(drawn.values()) == sum(wanted.values())
    assert drawn == wanted


def test_trim_ports_reach_the_left_edge(gds):
    print(f"reading the Metal4 ports of {gds.name}")
    result = subprocess.run([PYTHON_EXE, "-c", EDGE, str(gds)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = json.loads(result.stdout)
    for port in bias.TRIM_PORTS:
        left = found["ports"].get(port)
        print(f"port {port}: Metal4 from x = {left} nm, the cell's left edge at x = {found['edge']} nm")
        assert left == found["edge"]


def well_variant(folder, well):
    text = DESIGN.read_text()
    assert len(re.findall(r'^well = "\w+"$', text, re.M)) == 1
    variant = folder / f"well_{well.lower()}.toml"
    variant.write_text(re.sub(r'^well = "\w+"$', f'well = "{well}"', text, flags=re.M))
    return variant


def tie(gds):
    result = subprocess.run([PYTHON_EXE, "-c", TIE, str(gds)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


@pytest.mark.parametrize("well, side, reached", [
    ("X", "left", ["source"]),
    ("RXI", "right", ["drain"]),
    ("VDD", "left", []),
])
def test_well_tied_to_its_net(tmp_path, well, side, reached):
    print(f"drawing P_CG with its well on {well}")
    out = draw(tmp_path / f"well_{well.lower()}.gds", well_variant(tmp_path, well))
    found = tie(out)
    print(f"well on {well}: {found['left']} cut(s) on the ring's left side, {found['right']} on its right, "
          f"P_CG's bars on the tie: {', '.join(found['reached']) or 'none'}")
    other = "right" if side == "left" else "left"
    assert found[side] > 0 and found[other] == 0
    assert found["reached"] == reached


def test_rxi_tie_changes_only_the_cuts(tmp_path):
    print("comparing the layouts with the well on X and on RXI")
    x = draw(tmp_path / "well_x.gds", well_variant(tmp_path, "X"))
    rxi = draw(tmp_path / "well_rxi.gds", well_variant(tmp_path, "RXI"))
    result = subprocess.run([PYTHON_EXE, "-c", CHANGED, str(x), str(rxi)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    changed = result.stdout.splitlines()
    print(f"layers that differ: {', '.join(changed) or 'none'}")
    assert changed == ["19 0"]


def test_well_the_layout_cannot_tie_fails(tmp_path):
    print("drawing P_CG with its well on VSS, past the sizes reader")
    out = tmp_path / "well_vss.gds"
    result = subprocess.run([PYTHON_EXE, "-c", UNTIED, str(DESIGN), str(out), "VSS"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 1, result.stderr
    assert "P_CG's well is on VSS, and the layout can tie it to X, RXI or VDD only" in result.stdout
    assert not out.exists()


def test_sizes_with_an_untied_well_fail(tmp_path):
    print("drawing from a sizes file with P_CG's well on VSS")
    variant = well_variant(tmp_path, "VSS")
    result = subprocess.run([PYTHON_EXE, "-m", "circulator", "layout", "--sizes", str(variant),
                             "--out", str(tmp_path / "well_vss.gds")], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stderr.startswith("error: ") and "well" in result.stderr and "Traceback" not in result.stderr
    assert not (tmp_path / "well_vss.gds").exists()
