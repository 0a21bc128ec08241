"""Small layouts for the guard-ring check."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)


def frame(shapes, x0, y0, x1, y1, width):
    outer = db.Region(db.Box(x0, y0, x1, y1))
    inner = db.Region(db.Box(x0 + width, y0 + width, x1 - width, y1 - width))
    shapes.insert(outer - inner)


def draw(variant, out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("qcirc_2g4")
    layers = {name: layout.layer(*spec) for name, spec in
              {"activ": ACTIV, "poly": GATPOLY, "psd": PSD, "nwell": NWELL}.items()}

    def box(name, x0, y0, x1, y1):
        top.shapes(layers[name]).insert(db.Box(x0, y0, x1, y1))

    # place an NMOS gate
    nmos_x = 30000 if variant == "nmos_outside" else 5000
    box("activ", nmos_x, 5000, nmos_x + 2000, 7000)
    box("poly", nmos_x + 900, 4500, nmos_x + 1100, 7500)

    # place a PMOS in its well with an ntap ring
    box("nwell", 10000, 3000, 20000, 13000)
    box("activ", 14000, 7000, 16000, 9000)
    box("psd", 13500, 6500, 16500, 9500)
    box("poly", 14900, 6500, 15100, 9500)
    if variant != "no_ntap":
        frame(top.shapes(layers["activ"]), 11000, 4000, 19000, 12000, 500)
    if variant == "ntap_gap":
        top.shapes(layers["activ"]).clear()
        box("activ", nmos_x, 5000, nmos_x + 2000, 7000)
        box("activ", 14000, 7000, 16000, 9000)
        ring = db.Region(db.Box(11000, 4000, 19000, 12000)) - db.Region(db.Box(11500, 4500, 18500, 11500))
        top.shapes(layers["activ"]).insert(ring - db.Region(db.Box(18000, 7000, 19000, 7300)))

    # surround both with a ptap ring
    if variant != "no_ring":
        ring = db.Region(db.Box(2000, 1000, 24000, 16000)) - db.Region(db.Box(3000, 2000, 23000, 15000))
        if variant == "ring_gap":
            ring -= db.Region(db.Box(23000, 8000, 24000, 8300))
        top.shapes(layers["activ"]).insert(ring)
        top.shapes(layers["psd"]).insert(ring.sized(200))

    if variant == "no_gate":
        top.shapes(layers["poly"]).clear()

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(out), options)


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    for name in sys.argv[2:]:
        draw(name, folder / f"{name}.gds")
        print(f"ring case {name} written")
