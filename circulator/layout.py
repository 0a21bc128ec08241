"""Layout writer for the core."""

import re
import shutil
import sys
import tempfile
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import bias, kit, netlist

# kit layers (number, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "PolyRes": (128, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN = 2
LABEL = 25
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# cuts in nm: size, space, enclosure by the metal below, by the metal above
# Every array keeps the space of the large-array rules (V1.b1, Vn.b1), so no array size can break them.
CUTS = {
    "Via1": (190, 290, 50, 50),
    "Via2": (190, 290, 50, 50),
    "Via3": (190, 290, 50, 50),
    "Via4": (190, 290, 50, 50),
    "TopVia1": (420, 420, 100, 420),
    "TopVia2": (900, 1060, 500, 500),
}
CUT_ABOVE = dict(zip(METALS[:-1], CUTS))

# floorplan in nm
SLOT_GAP = 5000
BIAS_CLEAR = 600
BIAS_WIRE = 290
STRAP = 10000
PORT = 6000
LANE = 500
TX_LANE = 2500

# core in nm
TAP = 1000
TAP_METAL = 30
CORNER_CUT = 100
WELL_EDGE = 240
CLEAR = 800
RING_CLEAR = 1000
WELL_CLEAR = 1200
NBL_CLEAR = 1000
STACK = 2200
TOP_STACK = 2800
TRACK = 500
# X's Metal5 plane starts this far right of M_CD's activ, clear of the gate feed's stack
X_PLANE_INSET = 500

# MIM pieces by slot (column, row) of the 3 x 3 grid, whose centre holds the core
SLOTS = {
    "C_TXD": [(0, 2)],
    "C_TXS": [(0, 1)],
    "C_ANT": [(1, 2), (2, 2)],
    "C_RX": [(2, 1), (2, 0)],
    "C_BYP": [(1, 0), (0, 0)],
}

# nets that the drawing joins, in the schematic's terminal order
DRAWN = {
    "M_CD": ("VDD", "GCD", "X", "VSS"),
    "P_CG": ("RXI", "VSS", "X", None),
    "M_CS": ("RXI", "GCS", "VSS", "VSS"),
    "M_CSD": ("VB_CS", "VB_CS", "VSS", "VSS"),
    "C_ANT": ("ANT", "X"),
    "C_RX": ("RX", "RXI"),
    "C_TXD": ("TX", "GCD"),
    "C_TXS": ("TX", "GCS"),
    "C_BYP": ("VDD", "VSS"),
    "R_T": ("TX", "VSS", "VSS"),
    "R_L": ("RXI", "VSS", "VSS"),
    "R_GD": ("VB_CD", "GCD", "VSS"),
    "R_GS": ("VB_CS", "GCS", "VSS"),
}
WELLS = ("X", "RXI", "VDD")
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}


class LayoutError(Exception):
    pass


def snap(value):
    return value - value % 5


def microns(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return snap((self.x0 + self.x1) // 2)

    @property
    def cy(self):
        return snap((self.y0 + self.y1) // 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def overlap(self, other):
        box = Box(max(self.x0, other.x0), max(self.y0, other.y0), min(self.x1, other.x1), min(self.y1, other.y1))
        return box if box.w > 0 and box.h > 0 else None


def square(x, y, side):
    corner_x, corner_y = snap(x - side // 2), snap(y - side // 2)
    return Box(corner_x, corner_y, corner_x + side, corner_y + side)


def bounds(boxes):
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


class Part:
    """One PCell variant, its shapes measured from the lower-left corner of an anchor layer."""

    def __init__(self, db, layout, pcell, params, anchor):
        self.db, self.layout = db, layout
        self.cell = layout.create_cell(pcell, "SG13_dev", params)
        if self.cell is None:
            raise LayoutError(f"the kit's library SG13_dev has no PCell {pcell}")
        found = self._boxes(anchor)
        if not found:
            raise LayoutError(f"PCell {pcell} with {params} drew nothing on {anchor}")
        self.anchor = bounds(found)

    def _boxes(self, layer):
        region = self.db.Region(self.cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return [Box(b.left, b.bottom, b.right, b.top) for b in (polygon.bbox() for polygon in region.each())]

    def boxes(self, layer):
        """Merged shapes of a layer, relative to the anchor, left to right."""
        return sorted((box.moved(-self.anchor.x0, -self.anchor.y0) for box in self._boxes(layer)),
                      key=lambda box: (box.x0, box.y0))

    def heads(self):
        """Metal1 of a resistor's two ends, bottom first."""
        return sorted(self.boxes("Metal1"), key=lambda box: box.y0)

    @property
    def outline(self):
        b = self.cell.bbox()
        return Box(b.left, b.bottom, b.right, b.top).moved(-self.anchor.x0, -self.anchor.y0)

    @property
    def size(self):
        return self.anchor.w, self.anchor.h


class Parts:
    """PCell variants, made once for each set of parameters."""

    def __init__(self, db, layout):
        self.db, self.layout, self.made = db, layout, {}

    def get(self, pcell, params, anchor):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.made:
            self.made[key] = Part(self.db, self.layout, pcell, params, anchor)
        return self.made[key]


@dataclass(frozen=True)
class Cell:
    """A drawn cell placed like a Part, at its origin."""
    cell: object
    anchor: Box = Box(0, 0, 0, 0)


class Sheet:
    """Shapes, placements and labels in nm, kept until they are written."""

    def __init__(self):
        self.shapes = defaultdict(list)
        self.placed = []
        self.texts = []
        self.names = []

    def box(self, layer, box):
        if box.w <= 0 or box.h <= 0:
            raise LayoutError(f"empty {layer} box {box}")
        self.shapes[layer].append(box)
        return box

    def place(self, part, x, y):
        """Place part with the corner of its anchor at (x, y)."""
        self.placed.append((part, x - part.anchor.x0, y - part.anchor.y0))

    def label(self, net, layer, box):
        self.box(layer, box)
        self.texts.append((net, layer, box))

    def name(self, net, layer, box):
        """A text without a pin on a box already drawn, which names an inner net and makes no port."""
        self.names.append((net, layer, box))

    def absorb(self, other, dx, dy):
        for layer, boxes in other.shapes.items():
            self.shapes[layer].extend(box.moved(dx, dy) for box in boxes)
        self.placed.extend((part, x + dx, y + dy) for part, x, y in other.placed)
        self.texts.extend((net, layer, box.moved(dx, dy)) for net, layer, box in other.texts)
        self.names.extend((net, layer, box.moved(dx, dy)) for net, layer, box in other.names)

    def cuts(self, cut, box):
        """Fill box with a centred array of cut, enclosed by the metals on both sides."""
        size, space, below, above = CUTS[cut]
        inner = box.grow(-max(below, above))
        pitch = size + space
        columns = (inner.w + space) // pitch
        rows = (inner.h + space) // pitch
        if columns < 1 or rows < 1:
            raise LayoutError(f"no room for a {cut} in {box}")
        x0 = inner.x0 + snap((inner.w - (columns * pitch - space)) // 2)
        y0 = inner.y0 + snap((inner.h - (rows * pitch - space)) // 2)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.box(cut, Box(x, y, x + size, y + size))

    def stack(self, low, high, box):
        """Metal from low up to high over box, with a full cut array between each pair."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.box(metal, box)
        for metal in levels[:-1]:
            self.cuts(CUT_ABOVE[metal], box)

    def write(self, db, layout, cell):
        for layer in sorted(self.shapes, key=lambda name: LAYERS[name]):
            region = db.Region()
            for box in self.shapes[layer]:
                region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
            if layer not in CUTS:
                region.merge()
            cell.shapes(layout.layer(*LAYERS[layer])).insert(region)
        for part, x, y in self.placed:
            cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(x, y)))
        for net, layer, box in self.texts:
            number = LAYERS[layer][0]
            cell.shapes(layout.layer(number, PIN)).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
            cell.shapes(layout.layer(number, LABEL)).insert(db.Text(net, db.Trans(box.cx, box.cy)))
        for net, layer, box in self.names:
            cell.shapes(layout.layer(LAYERS[layer][0], LABEL)).insert(db.Text(net, db.Trans(box.cx, box.cy)))


def _klayout():
    """klayout.db with the kit's SG13_dev library registered."""
    python = kit.pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    for path in (python / "pycell4klayout-api" / "source" / "python", python):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    try:
        import klayout.db as db
    except ImportError:
        raise LayoutError("the klayout Python module is missing; run the layout step under $PYTHON_EXE") from None
    # Give the PCell loader a temporary folder of its own. It writes preprocessed
    # modules to the temporary folder and deletes them, which breaks a layout run
    # that starts at the same time in the shared folder.
    private = tempfile.mkdtemp(prefix="qcirc_pcells_")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except ImportError as error:
        raise LayoutError(f"cannot load the kit's PCells from {python}: {error}") from None
    finally:
        tempfile.tempdir = None
        shutil.rmtree(private, ignore_errors=True)
    if db.Library.library_by_name("SG13_dev") is None:
        raise LayoutError("the kit's PCell library SG13_dev did not register")
    return db


def _elements(design):
    """The schematic's elements by group, checked against the nets that the drawing joins."""
    found = {}
    for name, nets, model, params in netlist.instances(design):
        group = re.sub(r"_\d+$", "", name) if model == "cap_cmim" else name
        if group not in DRAWN:
            raise LayoutError(f"the schematic has {name}, which the layout does not draw")
        wanted = DRAWN[group]
        if name == "P_CG":
            if nets[3] not in WELLS:
                raise LayoutError(f"P_CG's well is on {nets[3]}, and the layout can tie it to "
                                  f"{', '.join(WELLS[:-1])} or {WELLS[-1]} only")
            wanted = wanted[:3] + (nets[3],)
        if tuple(nets) != wanted:
            raise LayoutError(f"{name} joins {' '.join(nets)} in the schematic, but the layout joins {' '.join(wanted)}")
        found.setdefault(group, []).append((name, nets, model, params))
    missing = sorted(set(DRAWN) - set(found))
    if missing:
        raise LayoutError(f"the schematic lacks {', '.join(missing)}")
    for group, slots in SLOTS.items():
        if len(found[group]) > len(slots):
            raise LayoutError(f"{group} is {len(found[group])} MIM pieces, and the floorplan has {len(slots)} slots for it")
    return found


def _mos(sheet, part, x, y, source_high):
    """Place a transistor with its activ corner at (x, y), and strap its fingers and its gates."""
    sheet.place(part, x, y)
    width, height = part.size
    strips = [box.moved(x, y) for box in part.boxes("Metal1") if box.h >= height]
    fingers = [box.moved(x, y) for box in part.boxes("GatPoly")]

    # split the strips between two Metal2 bars
    middle = snap(y + height // 2)
    low = (y + 100, middle - 150)
    high = (middle + 150, y + height - 100)
    source, drain = (high, low) if source_high else (low, high)
    for index, strip in enumerate(strips):
        band = source if index % 2 == 0 else drain
        pad = Box(strip.cx - 145, band[0], strip.cx + 145, band[1])
        sheet.box("Metal1", pad)
        sheet.cuts("Via1", pad)
    ends = {
        "source": sheet.box("Metal2", Box(x, source[0], x + width, source[1])),
        "drain": sheet.box("Metal2", Box(x, drain[0], x + width, drain[1])),
        "active": Box(x, y, x + width, y + height),
    }

    # join the gates above the top edge
    top = y + height
    centres = [finger.cx for finger in fingers]
    for centre in centres:
        sheet.box("Cont", Box(centre - 80, top + 250, centre + 80, top + 410))
    sheet.box("GatPoly", Box(centres[0] - 150, top + 100, centres[-1] + 150, top + 480))
    ends["gate"] = sheet.box("Metal1", Box(centres[0] - 130, top + 200, centres[-1] + 130, top + 460))
    return ends


def _ring(sheet, parts, kind, inner):
    """Four tap strips round inner with Metal1 over the corners; returns the inner box and the Metal1 sides."""
    # widen the loop until the end cuts of the long sides clear the cuts of the short sides
    for _ in range(40):
        strip = parts.get(kind, {"w": microns(inner.w), "l": microns(TAP)}, "Activ")
        if min(cut.x0 for cut in strip.boxes("Cont")) >= CORNER_CUT:
            break
        inner = Box(inner.x0, inner.y0, inner.x1 + 10, inner.y1)
    else:
        raise LayoutError(f"no {kind} ring round {inner} keeps its corner cuts apart")

    # place the strips
    sides = [
        Box(inner.x0 - TAP, inner.y0 - TAP, inner.x0, inner.y1 + TAP),
        Box(inner.x1, inner.y0 - TAP, inner.x1 + TAP, inner.y1 + TAP),
        Box(inner.x0, inner.y0 - TAP, inner.x1, inner.y0),
        Box(inner.x0, inner.y1, inner.x1, inner.y1 + TAP),
    ]
    for side in sides:
        sheet.place(parts.get(kind, {"w": microns(side.w), "l": microns(side.h)}, "Activ"), side.x0, side.y0)

    # cover the strips' Metal1 with one frame
    outer, hole = inner.grow(TAP - TAP_METAL), inner.grow(TAP_METAL)
    metal = {
        "left": Box(outer.x0, outer.y0, hole.x0, outer.y1),
        "right": Box(hole.x1, outer.y0, outer.x1, outer.y1),
        "bottom": Box(outer.x0, outer.y0, outer.x1, hole.y0),
        "top": Box(outer.x0, hole.y1, outer.x1, outer.y1),
    }
    for box in metal.values():
        sheet.box("Metal1", box)
    return inner, metal


def _core(parts, elements):
    """Transistors, resistors and rings, with the origin at the corner of M_CD's activ."""
    sheet = Sheet()
    well = elements["P_CG"][0][1][3]

    def part(name, anchor):
        _, _, model, params = elements[name][0]
        if model == "rppd":
            params = {**params, "b": "0"}
        return parts.get(PCELLS[model], params, anchor)

    cd, cg, cs = part("M_CD", "Activ"), part("P_CG", "Activ"), part("M_CS", "Activ")
    csd = part("M_CSD", "Activ")
    resistors = {name: part(name, "PolyRes") for name in ("R_T", "R_L", "R_GD", "R_GS")}
    (w_cd, h_cd), (w_cg, h_cg), (w_cs, h_cs) = cd.size, cg.size, cs.size
    if h_cd // 2 - 250 < TOP_STACK - 800:
        raise LayoutError(f"M_CD's fingers of {h_cd / 1000} um are too short for the VDD stack beside them")

    def resistor(name, x, y):
        """Place a resistor with its body corner at (x, y); returns its heads and outline."""
        sheet.place(resistors[name], x, y)
        bottom, top = (box.moved(x, y) for box in resistors[name].heads())
        return bottom, top, resistors[name].outline.moved(x, y)

    # M_CD, its gate feed and its drain to VDD
    m_cd = _mos(sheet, cd, 0, 0, source_high=True)
    gcd = Box(-CLEAR - STACK, h_cd - 1600, -CLEAR, h_cd + 460)
    sheet.stack("Metal1", "Metal5", gcd)
    gate = m_cd["gate"]
    sheet.box("Metal1", Box(gcd.x1 - 100, gate.y0, gate.x0 + 100, gate.y1))
    drain = m_cd["drain"]
    vdd = Box(-CLEAR - TOP_STACK, drain.y0, -CLEAR, drain.y1)
    sheet.stack("Metal2", "TopMetal2", vdd)
    sheet.box("Metal2", Box(vdd.x1 - 100, drain.y0, drain.x0 + 100, drain.y1))

    # R_GD beside the gate feed
    column = vdd.x0 - CLEAR
    r_gd = resistors["R_GD"]
    bottom_gd, top_gd, outline_gd = resistor("R_GD", column - r_gd.outline.x1, h_cd - 600 - r_gd.heads()[1].cy)
    sheet.box("Metal1", Box(top_gd.x1 - 50, top_gd.y0, gcd.x0 + 50, top_gd.y1))
    sheet.stack("Metal1", "Metal4", square(bottom_gd.cx, bottom_gd.cy, 400))

    # X stack between M_CD and P_CG
    source = m_cd["source"]
    x_stack = Box(w_cd + 600, source.y0, w_cd + 600 + STACK, source.y1)
    sheet.stack("Metal2", "Metal5", x_stack)
    # and from the length of M_CD's source bar, under a Metal5 plane that runs on to C_ANT
    x_plane = Box(X_PLANE_INSET, source.y0, x_stack.x1, source.y1)
    sheet.stack("Metal2", "Metal5", Box(x_plane.x0, source.y0, w_cd, source.y1))
    sheet.box("Metal5", x_plane)
    x_cg = x_stack.x1 + 600 + TAP + WELL_CLEAR
    y_cg = h_cd - h_cg
    m_cg = _mos(sheet, cg, x_cg, y_cg, source_high=True)
    x_bar = Box(w_cd - 100, max(source.y0, m_cg["source"].y0), x_cg + 100, min(source.y1, m_cg["source"].y1))
    if x_bar.h < 400:
        raise LayoutError("the X bars of M_CD and P_CG do not line up")
    sheet.box("Metal2", x_bar)

    # P_CG's well and its ntap ring
    well_inner = Box(x_cg - WELL_CLEAR, y_cg - WELL_CLEAR, x_cg + w_cg + WELL_CLEAR, h_cd + WELL_CLEAR)
    well_inner, ntap = _ring(sheet, parts, "ntap1", well_inner)
    well_box = sheet.box("NWell", well_inner.grow(TAP + WELL_EDGE))

    # P_CG's gate up to Metal4 over the span of M_CS, which sits under P_CG's right edge; a Metal4
    # strap drops from here to M_CS's VSS stack, so that no track lies between the common gate and VSS
    x_cs = x_cg + w_cg - w_cs
    gate_pad = Box(x_cs, m_cg["gate"].y0, x_cg + w_cg, h_cd + 800)
    sheet.stack("Metal1", "Metal4", gate_pad)

    # RXI column right of the well
    p_drain = m_cg["drain"]
    rxi = Box(well_box.x1 + 600, p_drain.y0, well_box.x1 + 600 + STACK, p_drain.y1)
    rxi_bar = sheet.box("Metal2", Box(p_drain.x1 - 100, p_drain.y0, rxi.x1, p_drain.y1))
    sheet.stack("Metal2", "Metal5", rxi)

    # tie the ring to X or VDD on its left side, or to RXI where the drain bar crosses its right side
    if well == "X":
        side, tie = ntap["left"], x_bar
    elif well == "RXI":
        side, tie = ntap["right"], rxi_bar
    else:
        side, tie = ntap["left"], sheet.box("Metal2", Box(w_cd - 100, drain.y0, ntap["left"].x1, drain.y1))
    sheet.cuts("Via1", Box(side.x0, tie.y0, side.x1, tie.y1))

    # M_CS under P_CG, its gate fed from the left
    y_cs = well_box.y0 - NBL_CLEAR - 600 - h_cs
    m_cs = _mos(sheet, cs, x_cs, y_cs, source_high=False)
    gcs = Box(x_cs - CLEAR - STACK, y_cs + h_cs - 1600, x_cs - CLEAR, y_cs + h_cs + 460)
    sheet.stack("Metal1", "Metal5", gcs)
    gate = m_cs["gate"]
    sheet.box("Metal1", Box(gcs.x1 - 100, gate.y0, gate.x0 + 100, gate.y1))
    c_drain = m_cs["drain"]
    sheet.box("Metal2", Box(c_drain.x1 - 100, c_drain.y0, rxi.x1, c_drain.y1))
    sheet.cuts("Via2", Box(rxi.x0, c_drain.y0, rxi.x1, c_drain.y1))

    # M_CSD, one finger of M_CS left of the GCS feed, with its gate on its drain strip
    # Its top is level with M_CS's, so that a unit taller than M_CS's fingers grows away from P_CG's well.
    x_csd = gcs.x0 - CLEAR - csd.size[0]
    h_csd = csd.size[1]
    y_csd = y_cs + h_cs - h_csd
    m_csd = _mos(sheet, csd, x_csd, y_csd, source_high=False)
    strip = max((box.moved(x_csd, y_csd) for box in csd.boxes("Metal1") if box.h >= h_csd), key=lambda box: box.x0)
    sheet.box("Metal1", Box(strip.x0, y_csd + h_csd - 100, strip.x1, m_csd["gate"].y1))
    sheet.box("Metal1", Box(m_csd["gate"].x0 - 70, m_csd["gate"].y0, strip.x1, m_csd["gate"].y1))

    # R_L under the RXI column
    r_l = resistors["R_L"]
    bottom_l, top_l, outline_l = resistor("R_L", snap(rxi.cx - r_l.anchor.w // 2), c_drain.y0 - 300 - r_l.heads()[1].y1)
    sheet.stack("Metal1", "Metal3", top_l)
    sheet.box("Metal2", Box(min(top_l.x0, rxi.x0), top_l.y0, max(top_l.x1, rxi.x1), c_drain.y1))
    sheet.box("Metal3", Box(rxi.x0, top_l.y0, rxi.x1, rxi.y1))

    # R_GS under R_GD, its head on the GCS strap
    r_gs = resistors["R_GS"]
    bottom_gs, top_gs, outline_gs = resistor("R_GS", column - r_gs.outline.x1, gcs.cy - r_gs.heads()[1].cy)
    sheet.stack("Metal1", "Metal5", Box(top_gs.x0, top_gs.cy - 200, top_gs.x1, top_gs.cy + 200))
    sheet.stack("Metal1", "Metal4", square(bottom_gs.cx, bottom_gs.cy, 400))

    # R_T and the TX stack further left, under the GCS strap
    r_t = resistors["R_T"]
    x_t = min(outline_gd.x0, outline_gs.x0) - CLEAR - r_t.outline.x1
    tx = square(x_t + r_t.anchor.w // 2, gcs.y0 - 600 - TOP_STACK // 2, TOP_STACK)
    bottom_t, top_t, outline_t = resistor("R_T", x_t, tx.y0 + 300 - r_t.heads()[1].y1)
    sheet.stack("Metal1", "TopMetal2", tx)

    # ptap ring round all of it
    content = bounds([outline_gd, outline_gs, outline_t, outline_l, well_box, m_cs["active"], m_csd["active"], tx, rxi,
                      gcs, vdd]).grow(RING_CLEAR)
    inner = Box(content.x0 - content.x0 % 10, content.y0 - content.y0 % 10,
                content.x1 + (-content.x1) % 10, content.y1 + (-content.y1) % 10)
    inner, ptap = _ring(sheet, parts, "ptap1", inner)
    floor = ptap["bottom"]

    # tie the VSS ends to the ring
    for head in (bottom_t, bottom_l):
        sheet.box("Metal1", Box(head.x0, floor.y1 - 100, head.x1, head.y1))
    c_source = m_cs["source"]
    vss = Box(c_source.x0, floor.y0 - 600, c_source.x0 + max(c_source.w, STACK), floor.y1)
    sheet.box("Metal2", Box(c_source.x0, vss.y0, c_source.x1, c_source.y1))
    sheet.stack("Metal1", "Metal5", vss)
    sheet.box("Metal4", Box(vss.x0, vss.y0, gate_pad.x1, gate_pad.y1))

    # M_CSD's source down to the ring
    source = m_csd["source"]
    sheet.box("Metal2", Box(source.x0, floor.y0 + 100, source.x1, source.y1))
    sheet.cuts("Via1", Box(source.x0, floor.y0, source.x1, floor.y1))

    # bias lines out of the ring's left side on Metal4, VB_CS on through to M_CSD
    left = inner.x0 - TAP - TRACK
    vb_cd = sheet.box("Metal4", Box(left, bottom_gd.cy - TRACK // 2, bottom_gd.cx + 200, bottom_gd.cy + TRACK // 2))
    diode = m_csd["drain"]
    tap = sheet.box("Metal4", Box(diode.cx - 200, bottom_gs.cy - TRACK // 2, diode.cx + 200, diode.y0 + 600))
    sheet.stack("Metal2", "Metal4", Box(tap.x0, diode.y0, tap.x1, diode.y0 + 600))
    vb_cs = sheet.box("Metal4", Box(left, bottom_gs.cy - TRACK // 2, tap.x1, bottom_gs.cy + TRACK // 2))
    for line in (vb_cd, vb_cs):
        if line.overlap(tx.grow(300)):
            raise LayoutError("a bias line of the core runs into the TX stack")

    return sheet, {"ring": inner.grow(TAP), "gcd": gcd, "vdd": vdd, "x": x_plane, "rxi": rxi, "gcs": gcs,
                   "tx": tx, "vss": vss, "vb_cd": vb_cd, "vb_cs": vb_cs}


def _draw(db, layout, design, bias_cell):
    from . import bias_layout

    elements = _elements(design)
    parts = Parts(db, layout)
    sheet = Sheet()

    # place the MIM pieces on the grid
    pieces = [(group, parts.get("cmim", params, "Metal5"), slot)
              for group, slots in SLOTS.items() for (_, _, _, params), slot in zip(elements[group], slots)]
    side = max(max(part.size) for _, part, _ in pieces)
    pitch = side + SLOT_GAP
    plates = defaultdict(list)
    # centre each piece in its slot, so that the straps through the slot centres reach the small ones
    for group, part, (column, row) in pieces:
        width, height = part.size
        x, y = column * pitch + snap((side - width) // 2), row * pitch + snap((side - height) // 2)
        # C_TXS takes the lower right corner of its slot and C_TXD the top of its own, to leave room for the bias cell
        if group == "C_TXS":
            x, y = column * pitch + side - width, row * pitch
        if group == "C_TXD":
            y = row * pitch + side - height
        sheet.place(part, x, y)
        plates[group].append((Box(x, y, x + width, y + height), bounds(part.boxes("TopMetal1")).moved(x, y)))
    width = 2 * pitch + side

    def plate(group, index=0):
        return plates[group][index][0]

    # centre the core in the middle slot
    core, ends = _core(parts, elements)
    centre = Box(pitch, pitch, pitch + side, pitch + side)
    ring = ends["ring"]
    if ring.w > side or ring.h > side:
        raise LayoutError(f"the core ({ring.w / 1000} um by {ring.h / 1000} um) does not fit the centre slot")
    dx, dy = snap(centre.cx - ring.cx), snap(centre.cy - ring.cy)
    sheet.absorb(core, dx, dy)
    ends = {key: value.moved(dx, dy) for key, value in ends.items()}

    # bias cell in the left column, between C_TXS and C_TXD
    txs, txd = plate("C_TXS"), plate("C_TXD")
    room = txd.y0 - txs.y1 - 2 * BIAS_CLEAR - 2 * TAP_METAL
    bias_sheet, _, pins = bias_layout.draw(db, layout, parts, design, room, side - BIAS_CLEAR)
    bias_sheet.write(db, layout, bias_cell)
    edge = bias_cell.bbox()
    outline = Box(edge.left, edge.bottom, edge.right, edge.top)
    bx, by = -outline.x0, txs.y1 + BIAS_CLEAR - outline.y0
    if by + outline.y1 > txd.y0 - BIAS_CLEAR or outline.w > side - BIAS_CLEAR:
        raise LayoutError(f"the bias cell ({outline.w / 1000} um by {outline.h / 1000} um) does not fit "
                          "between C_TXS and C_TXD")
    sheet.placed.append((Cell(bias_cell), bx, by))
    pins = {net: box.moved(bx, by) for net, box in pins.items()}

    # join the bottom plates of each pair
    for group in ("C_ANT", "C_RX", "C_BYP"):
        if len(plates[group]) < 2:
            continue
        first, second = plate(group, 0), plate(group, 1)
        if first.y0 == second.y0:
            left, right = sorted((first, second), key=lambda box: box.x0)
            sheet.box("Metal5", Box(left.x1 - 500, left.y0 + STRAP, right.x0 + 500, left.y1 - STRAP))
        else:
            low, high = sorted((first, second), key=lambda box: box.y0)
            sheet.box("Metal5", Box(low.x0 + STRAP, low.y1 - 500, low.x1 - STRAP, high.y0 + 500))

    # run Metal5 from the bottom plates into the core
    x_stack, rxi, gcs, vss = ends["x"], ends["rxi"], ends["gcs"], ends["vss"]
    x_run = sheet.box("Metal5", Box(x_stack.x0, x_stack.y0, x_stack.x1, plate("C_ANT").y0 + 500))
    rxi_run = sheet.box("Metal5", Box(rxi.x0, rxi.y0, plate("C_RX").x0 + 500, rxi.y1))

    # Name the inner nets that the sparam bench prints. Under a layout fault the extraction matches no
    # schematic, and only named nets keep their names.
    sheet.name("X", "Metal5", x_run)
    sheet.name("RXI", "Metal5", rxi_run)
    riser = snap(side + SLOT_GAP // 2)
    if gcs.y0 >= txs.y0 + 500 and gcs.y1 <= txs.y1 - 500:
        sheet.box("Metal5", Box(txs.x1 - 500, gcs.y0, gcs.x1, gcs.y1))
    else:
        # a small C_TXS does not face GCS, so the feed jogs in the gap beside the centre slot
        sheet.box("Metal5", Box(txs.x1 - 500, txs.cy - 1000, riser + 1000, txs.cy + 1000))
        sheet.box("Metal5", Box(riser - 1000, min(gcs.y0, txs.cy - 1000), riser + 1000, max(gcs.y1, txs.cy + 1000)))
        sheet.box("Metal5", Box(riser - 1000, gcs.y0, gcs.x1, gcs.y1))
    sheet.box("Metal5", Box(vss.x0, plate("C_BYP").y1 - 500, vss.x1, vss.y1))

    # bring GCD round the corner of the centre slot and up the gap to C_TXD
    gcd = ends["gcd"]
    lane = sheet.box("Metal5", Box(riser - 1100, centre.y1 + 700, gcd.x1, centre.y1 + SLOT_GAP - 700))
    sheet.box("Metal5", Box(riser - 1100, lane.y0, riser + 1100, txd.y0 + 2500))
    sheet.box("Metal5", Box(txd.x1 - 800, txd.y0 + 500, riser + 1100, txd.y0 + 2500))
    sheet.box("Metal5", Box(gcd.x0, gcd.y0, gcd.x1, lane.y1))

    # strap the top plates of each port on TopMetal2
    def strap(groups, vertical):
        tops = [top for group in groups for _, top in plates[group]]
        span = bounds(box for group in groups for box, _ in plates[group])
        if vertical:
            band = Box(span.cx - STRAP // 2, span.y0 + STRAP, span.cx + STRAP // 2, span.y1 - STRAP)
        else:
            band = Box(span.x0 + STRAP, span.cy - STRAP // 2, span.x1 - STRAP, span.cy + STRAP // 2)
        sheet.box("TopMetal2", band)
        for top in tops:
            sheet.cuts("TopVia2", band.overlap(top))
        return band, span

    tx_band, _ = strap(("C_TXD",), True)
    ant_band, ant_span = strap(("C_ANT",), False)
    rx_band, rx_span = strap(("C_RX",), True)
    vdd_band, _ = strap(("C_BYP",), False)

    # TX goes round the bias cell in the gap beside the centre slot, down to C_TXS and the core
    tx, txs_top = ends["tx"], plates["C_TXS"][0][1]
    tx_lane = sheet.box("TopMetal2", Box(side + 200, txs.cy - STRAP // 2, side + 200 + TX_LANE,
                                         tx_band.y0 + TX_LANE))
    sheet.box("TopMetal2", Box(tx_band.x0, tx_band.y0, tx_lane.x1, tx_band.y0 + TX_LANE))
    txs_band = sheet.box("TopMetal2", Box(txs_top.x0, txs.cy - STRAP // 2, tx_lane.x1, txs.cy + STRAP // 2))
    sheet.cuts("TopVia2", txs_band.overlap(txs_top))
    sheet.box("TopMetal2", Box(tx_lane.x0, tx.y0, tx.x1, tx.y1))

    # label the ports at the edges
    sheet.label("TX", "TopMetal2", Box(0, txd.cy - PORT // 2, tx_band.x1, txd.cy + PORT // 2))
    sheet.label("ANT", "TopMetal2", Box(ant_span.cx - PORT // 2, ant_band.y0, ant_span.cx + PORT // 2, width))
    sheet.label("RX", "TopMetal2", Box(rx_band.x0, rx_span.cy - PORT // 2, width, rx_span.cy + PORT // 2))
    corner, below = plate("C_BYP", 1), plate("C_BYP", 0)
    sheet.label("VDD", "TopMetal2", Box(corner.cx - PORT // 2, 0, corner.cx + PORT // 2, vdd_band.y1))
    sheet.label("VSS", "Metal5", Box(below.cx - PORT // 2, 0, below.cx + PORT // 2, PORT))

    # drop VDD into the core
    vdd = ends["vdd"]
    sheet.box("TopMetal2", Box(vdd.x0, vdd_band.y0, vdd.x1, vdd.y1))

    # supplies of the bias cell from the bypass piece below it
    vdd_pin, vss_pin = pins["VDD"], pins["VSS"]
    sheet.box("Metal5", Box(vss_pin.x0, corner.y1 - 500, vss_pin.x1, vss_pin.y1))
    sheet.box("TopMetal2", Box(vdd_pin.x0, vdd_band.y0, vdd_pin.x1, vdd_pin.y1))
    sheet.stack("Metal5", "TopMetal2", vdd_pin)

    # bias lines from the bias cell's right side to the core's left side; VG joins VB_CD at the cell
    vb_cd, vg, vb_cs = pins["VB_CD"], pins["VG"], pins["VB_CS"]
    core_cd, core_cs = ends["vb_cd"], ends["vb_cs"]
    half = BIAS_WIRE // 2
    sheet.box("Metal4", Box(vb_cd.x1 - 100, vb_cd.cy - half, vb_cd.x1 + BIAS_WIRE + 300, vg.cy + half))

    # With the core's VB_CD line below the pins, both lines run down, and VB_CS must turn nearer the bias
    # cell to avoid crossing VB_CD.
    near, far = core_cd.x0 - 2000, core_cd.x0 - 1000
    turns = {"VB_CS": near, "VB_CD": far} if core_cd.cy < vb_cd.cy else {"VB_CS": far, "VB_CD": near}
    for net, pin, line in (("VB_CS", vb_cs, core_cs), ("VB_CD", vb_cd, core_cd)):
        turn = turns[net]
        low, high = sorted((pin.cy, line.cy))
        sheet.box("Metal4", Box(pin.x1 - 100, pin.cy - half, turn + half, pin.cy + half))
        riser = sheet.box("Metal4", Box(turn - half, low - half, turn + half, high + half))
        sheet.box("Metal4", Box(turn - half, line.cy - half, line.x0 + 200, line.cy + half))
        sheet.name(net, "Metal4", riser)

    # trim inputs from the bias cell's left side, which lies on the block's left edge
    for net in bias.TRIM_PORTS:
        pin = pins[net]
        if pin.x0 > BIAS_CLEAR:
            raise LayoutError(f"the bias cell's {net} pin is {pin.x0 / 1000} um from the block's left edge")
        sheet.label(net, "Metal4", Box(0, pin.y0, pin.x1, pin.y1))
    return sheet


def write(design, out):
    """Draw the cell of design with the kit's PCells and write it to the GDS file out, and the bias cell
    alone beside it."""
    db = _klayout()
    layout = _layout(db)
    top = layout.create_cell(design.name)
    bias_cell = layout.create_cell(f"{design.name}_bias")
    _draw(db, layout, design, bias_cell).write(db, layout, top)
    layout.cleanup()

    # the same bias cell as a top cell of its own
    alone = _layout(db)
    alone.create_cell(bias_cell.name).copy_tree(bias_cell)

    out = Path(out)
    save(db, alone, out.with_name(f"{design.name}_bias{out.suffix}"))
    return save(db, layout, out)


def _layout(db):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def save(db, layout, out):
    """Write GDS with no timestamp and no PCell context, so two runs agree byte for byte."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    layout.write(str(out), options)
    return out
