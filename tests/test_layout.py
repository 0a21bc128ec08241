"""Layout generator."""

import json
import os
import re
import subprocess

import pytest

from circulator import netlist, sizes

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
    for text in texts:
        point = text.position()
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        found.append([text.string, info.layer, info.datatype, not (spot & drawn).is_empty()])
print(json.dumps({"top": top.name, "texts": found}))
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


def ports():
    design = sizes.load(DESIGN)
    line = next(line for line in netlist.render(design, DESIGN).splitlines() if line.startswith(".subckt"))
    return line.split()[2:]


def test_two_runs_agree(gds, tmp_path):
    print("drawing the layout a second time")
    again = draw(tmp_path / "again.gds")
    assert gds.read_bytes() == again.read_bytes(), "two runs of the layout step wrote different GDS files"


def test_every_port_labelled_on_metal(gds):
    print(f"reading the labels of {gds.name}")
    result = subprocess.run([PYTHON_EXE, "-c", TEXTS, str(gds)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = json.loads(result.stdout)
    assert found["top"] == "qcirc_2g4"
    labelled = {text for text, layer, datatype, on_metal in found["texts"]
                if layer in METALS and datatype == LABEL and on_metal}
    for port in ports():
        print(f"port {port}: {'labelled' if port in labelled else 'missing'}")
    assert set(ports()) <= labelled


def test_well_on_vdd_draws(tmp_path):
    print("drawing P_CG with its well on VDD")
    text = DESIGN.read_text()
    assert re.search(r'^well = "X"$', text, re.M)
    variant = tmp_path / "well_vdd.toml"
    variant.write_text(re.sub(r'^well = "X"$', 'well = "VDD"', text, flags=re.M))
    out = draw(tmp_path / "well_vdd.gds", variant)
    assert out.stat().st_size > 0
