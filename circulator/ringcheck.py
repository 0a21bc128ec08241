"""Guard-ring check of a drawn cell."""

import sys

# SG13G2 drawing layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)


class RingError(Exception):
    pass


def _region(db, layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _interiors(db, loops):
    """Area enclosed by the holes of every closed loop."""
    inside = db.Region()
    for polygon in loops.each():
        for hole in range(polygon.holes()):
            inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return inside.merged()


def _outside(gates, inside):
    stray = gates - inside
    return [f"({box.left * 0.001:.2f}, {box.bottom * 0.001:.2f})" for box in (p.bbox() for p in stray.each())]


def check(path, cell_name):
    """Every MOS gate inside a closed ptap loop, every PMOS gate inside a closed ntap loop."""
    try:
        import klayout.db as db
    except ImportError:
        raise RingError("the klayout Python module is not available; run under $PYTHON_EXE") from None
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: cannot read the layout ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingError(f"{path}: no cell named {cell_name}")

    activ = _region(db, layout, cell, ACTIV)
    poly = _region(db, layout, cell, GATPOLY)
    psd = _region(db, layout, cell, PSD)
    nwell = _region(db, layout, cell, NWELL)

    # split the active area into gates and taps
    gates = (activ & poly).merged()
    if gates.is_empty():
        raise RingError(f"{path}: cell {cell_name} has no MOS gate, so there is nothing to check")
    ptap = ((activ & psd) - nwell - poly).merged()
    ntap = ((activ & nwell) - psd - poly).merged()
    pmos = gates & nwell

    # find the closed loops and what they enclose
    problems = []
    stray = _outside(gates, _interiors(db, ptap))
    if stray:
        problems.append(f"{len(stray)} gate(s) outside every closed ptap loop, at {', '.join(stray[:5])}")
    stray = _outside(pmos, _interiors(db, ntap))
    if stray:
        problems.append(f"{len(stray)} PMOS gate(s) outside every closed ntap loop, at {', '.join(stray[:5])}")
    if problems:
        raise RingError(f"{path}: " + "; ".join(problems))
    return gates.count(), pmos.count()


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: ringcheck GDS [CELL]", file=sys.stderr)
        return 2
    path = argv[0]
    cell = argv[1] if len(argv) == 2 else "qcirc_2g4"
    try:
        gates, pmos = check(path, cell)
    except RingError as error:
        print(f"guard ring: FAIL {error}")
        return 1
    print(f"guard ring: pass, {gates} gate(s) inside a closed ptap loop, {pmos} PMOS gate(s) inside a closed ntap loop")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
