"""Isolated p-well test cell."""

import argparse
import sys

from .layout import TAP, WELL_EDGE, Box, LayoutError, Parts, Sheet, _klayout, _mos, _ring, save

CELL = "isolated_nmos"
NMOS = {"w": "20u", "l": "0.13u", "ng": "2"}
NBULAY = (32, 0)

# clearances in nm
GATE_TOP = 480
BODY_CLEAR = 800
WELL_GAP = 600
SUBSTRATE_CLEAR = 1000


def _frame(sheet, layer, outer, hole):
    """Four boxes between outer and hole."""
    sheet.box(layer, Box(outer.x0, outer.y0, hole.x0, outer.y1))
    sheet.box(layer, Box(hole.x1, outer.y0, outer.x1, outer.y1))
    sheet.box(layer, Box(hole.x0, outer.y0, hole.x1, hole.y0))
    sheet.box(layer, Box(hole.x0, hole.y1, hole.x1, outer.y1))


def _grid(box):
    """box grown outwards to the 10 nm grid that the ring strips need."""
    return Box(box.x0 - box.x0 % 10, box.y0 - box.y0 % 10, box.x1 + (-box.x1) % 10, box.y1 + (-box.y1) % 10)


def draw(db, layout):
    """Shapes of the test cell and the nBuLay box, which the sheet does not know."""
    parts = Parts(db, layout)
    sheet = Sheet()

    # place the transistor
    nmos = parts.get("nmos", NMOS, "Activ")
    ends = _mos(sheet, nmos, 0, 0, source_high=True)
    active = ends["active"]
    device = Box(active.x0, active.y0, active.x1, active.y1 + GATE_TOP)

    # ring the body tie round it
    body_inner, body = _ring(sheet, parts, "ptap1", _grid(device.grow(BODY_CLEAR)))
    body_outer = body_inner.grow(TAP)

    # ring the n-well with its ntap
    well_hole = body_outer.grow(WELL_GAP)
    tap_inner, niso = _ring(sheet, parts, "ntap1", _grid(well_hole.grow(WELL_EDGE)))
    well_outer = tap_inner.grow(TAP + WELL_EDGE)
    well_hole = tap_inner.grow(-WELL_EDGE)
    _frame(sheet, "NWell", well_outer, well_hole)

    # fill the buried layer inside the ring
    # The ntap1 PCell already puts nBuLay under its strips out to the well's outer edge,
    # so this box only closes the middle. Its edge then lies at least 2.08 um beyond the body tie,
    # which keeps nmosi.b (1.24 um).
    nbulay = well_outer

    # ring the substrate tie round everything
    _, substrate = _ring(sheet, parts, "ptap1", _grid(well_outer.grow(SUBSTRATE_CLEAR)))

    # label the ports
    sheet.label("D", "Metal2", ends["drain"])
    sheet.label("S", "Metal2", ends["source"])
    sheet.label("G", "Metal1", ends["gate"])
    sheet.label("B", "Metal1", body["left"])
    sheet.label("NISO", "Metal1", niso["left"])
    sheet.label("VSS", "Metal1", substrate["left"])
    return sheet, nbulay


def write(out):
    """Draw the cell with the kit's PCells and write it to the GDS file out."""
    db = _klayout()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(CELL)
    sheet, nbulay = draw(db, layout)
    sheet.write(db, layout, top)
    top.shapes(layout.layer(*NBULAY)).insert(db.Box(nbulay.x0, nbulay.y0, nbulay.x1, nbulay.y1))
    layout.cleanup()
    return save(db, layout, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m circulator.isolated", description="Draw the isolated p-well test cell.")
    parser.add_argument("--out", default=f"/tmp/{CELL}/{CELL}.gds", help="GDS file to write (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        out = write(args.out)
    except LayoutError as error:
        print(f"isolated: {error}", file=sys.stderr)
        return 1
    print(f"isolated: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
