"""Layout writer for the bias cell."""

from collections import defaultdict
from dataclasses import dataclass, field

from . import bias
from .layout import LAYERS, TAP, TAP_METAL, WELL_EDGE, Box, LayoutError, Part, Sheet, bounds, microns, snap, _ring

# routing in nm: Metal3 stubs, Metal4 lines and Metal5 spines are one cut wide
WIRE = 290
HALF = WIRE // 2
PITCH = 500
EDGE = 250
CUT = 190
PAD = 380
WIDE_PITCH = 600

# rows in nm
RAIL = 400
RAIL_GAP = 200
GATE_TOP = 700
TURNED_TOP = 400
TURNED_LEAD = 100
GAP = 700
EXTENSION = 500
EXTENSION_GAP = 950
RING_CLEAR = 600
WELL_SPACE = 300
TAP_CLEAR = 500
WELL_TOP = 700
NBL_CLEAR = 1000
NBL_SPACE = 3200
PAD_SIDE = 2800
PORT = 1000
MIN_PIECE = 4
TIE = 500
TIE_GAP = 1400

PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# floorplan by device name
BOTTOM = ("MC_DEC", "M1", "M2", "MS_SENSE", "MS_DIODE", "MS_COPY")
LOADS = ("RR_L", "RF_L", "R_B")
STACKS = ("MR_CD", "PR_CG", "MR_SINK", "MF_SINK", "PS_CG", "MS_CD")
ISLANDS = ("PR_CG", "PS_CG")
SWITCHES = tuple(f"MN_TRIM{bit}" for bit in range(bias.TRIM_BITS))
SHORT = (("MN_OUT",), ("MN_OFFSET",), ("MN_FEED",), ("MN_A", "MN_B"), ("MS_KICK",),
         *((name,) for name in SWITCHES))
ZERO = "R_Z"
WELL = (("M3",), ("M4",), ("MP_LOAD",), ("MP_FEED",), ("MP_SET",), ("MP_SENSE",), ("MP_SHARE",), ("MP_A", "MP_B"),
        ("MP_TAIL",), *((f"MP_TRIM{bit}",) for bit in range(bias.TRIM_BITS)), ("MS_PULL",))

# The decoupler and every narrow device of one finger over 2 um wide stand taller than the rows they share, so
# they are drawn turned a quarter, lying along the row with their gates joined at its right end.
TURNED = ("MC_DEC",)
UPRIGHT = 2000

COMPENSATION = "C_C"
REQUIRED = (COMPENSATION, ZERO)
WIDEN = 1000
PORT_LINES = ("VB_CS", "VB_CD", "VG")
LEFT_PORTS = bias.TRIM_PORTS
PADDED = ("OZ", "VDD")


@dataclass
class Mos:
    name: str
    nets: tuple
    pcell: str
    finger: int
    length: int
    fingers: int
    turned: bool = False


@dataclass
class Terminal:
    net: str
    base: str
    y: int
    choices: list
    wide: bool = False


@dataclass
class Row:
    name: str
    span: Box
    side: str = ""
    terminals: list = field(default_factory=list)
    order: tuple = ()
    lines: dict = field(default_factory=dict)
    stubs: list = field(default_factory=list)
    reach: dict = field(default_factory=lambda: defaultdict(list))
    vias: list = field(default_factory=list)
    placed: list = field(default_factory=list)

    def nets(self):
        return {stub[0] for stub in self.stubs} | set(self.reach)

    def free_lines(self):
        taken = set(self.lines.values())
        return [line for line in range(self.span.y0 + EDGE, self.span.y1 - EDGE + 1, PITCH) if line not in taken]


class Turned(Part):
    """A PCell variant turned a quarter, measured like a Part."""

    def __init__(self, db, layout, source, anchor):
        self.db, self.layout = db, layout
        self.cell = layout.create_cell(f"{source.cell.name}_turned")
        self.cell.insert(db.CellInstArray(source.cell.cell_index(), db.Trans(1, False, 0, 0)))
        self.anchor = bounds(self._boxes(anchor))

    def heads(self):
        """Metal1 of a resistor's two ends, left first."""
        return sorted(self.boxes("Metal1"), key=lambda box: box.x0)


class TurnedMos(Part):
    """A transistor PCell turned a quarter clockwise, with its gate strap beyond the fingers' right ends."""

    def __init__(self, db, layout, source):
        self.db, self.layout = db, layout
        across, along = source.size
        origin = source.anchor
        self.cell = layout.create_cell(f"{source.cell.name}_turned")
        self.cell.insert(db.CellInstArray(source.cell.cell_index(),
                                          db.Trans(3, False, -origin.y0, across + origin.x0)))

        # the strap that _mos draws above upright fingers
        centres = [across - box.cx for box in source.boxes("GatPoly")]
        low, high = min(centres), max(centres)
        self.gate = Box(along + 200, low - 200, along + 460, high + 200)
        shapes = [("GatPoly", Box(along + 100, low - 150, along + 480, high + 150)), ("Metal1", self.gate)]
        shapes += [("Cont", Box(along + 250, centre - 80, along + 410, centre + 80)) for centre in centres]
        for layer, box in shapes:
            self.cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        self.anchor = bounds(self._boxes("Activ"))

        # source and drain strips, in the PCell's order from the top
        self.strips = [Box(box.y0, across - box.x1, box.y1, across - box.x0)
                       for box in source.boxes("Metal1") if box.h >= along]


def _nm(text):
    return round(float(text.rstrip("u")) * 1000)


def _devices(design):
    """The bias schematic's devices by name, and the groups of the short rows and of the VDD well."""
    named = set(BOTTOM + LOADS + STACKS + (ZERO, COMPENSATION))
    named |= {name for group in SHORT + WELL for name in group}
    found, short, well = {}, list(SHORT), list(WELL)
    for name, nets, model, params in bias.instances(design):
        if model not in PCELL:
            if name not in named:
                raise LayoutError(f"the bias schematic has {name}, which the bias layout does not draw")
            found[name] = (name, tuple(nets), model, dict(params))
            continue
        width, fingers = _nm(params["w"]), int(params["ng"])
        if width % fingers:
            raise LayoutError(f"{name} is {width} nm wide in {fingers} fingers, which do not divide it evenly")
        # the kit's PCells leave such a finger without contacts
        if width // fingers < 300 and (width // fingers) % 10:
            raise LayoutError(f"{name} has fingers of {width // fingers} nm, under 0.3 um and off the 10 nm grid")
        device = Mos(name, tuple(nets), PCELL[model], width // fingers, _nm(params["l"]), fingers)
        device.turned = name in TURNED or (name not in STACKS and fingers == 1 and width > UPRIGHT
                                           and _narrow(device, fingers))
        found[name] = device

        # a transistor the floorplan does not name goes to the rows of its kind
        if name not in named:
            body = {"nmos": "VSS", "pmos": "VDD"}[PCELL[model]]
            if nets[3] != body:
                raise LayoutError(f"the bias schematic has {name} with its body on {nets[3]}, and the bias layout "
                                  f"draws a new {PCELL[model]} only with its body on {body}")
            (short if body == "VSS" else well).append((name,))
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise LayoutError(f"the bias schematic lacks {', '.join(missing)}, which the bias layout is built round")
    return found, tuple(short), tuple(well)


def _mos_part(parts, device, fingers):
    params = {"w": microns(device.finger * fingers), "l": microns(device.length), "ng": str(fingers)}
    part = parts.get(device.pcell, params, "Activ")
    if not device.turned:
        return part
    key = ("turned", part.cell.cell_index())
    if key not in parts.made:
        parts.made[key] = TurnedMos(parts.db, parts.layout, part)
    return parts.made[key]


def _narrow(device, fingers):
    """True when a piece has no finger centre far enough from its strips for a gate pad."""
    return fingers <= 2 and device.length + 380 < 2 * WIDE_PITCH


def _gap(device, fingers):
    return EXTENSION_GAP if _narrow(device, fingers) or device.turned else GAP


def _via(sheet, cut, x, y):
    sheet.box(cut, Box(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2))


def _spot(x, y, side=WIRE):
    return Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def _mos(sheet, part, device, x, y, rail=None, floor=None):
    """Place one piece with its active corner at (x, y), tie its rail ends and return its terminals."""
    sheet.place(part, x, y)
    width, height = part.size
    drain, gate, source = device.nets[:3]
    strips = [box.moved(x, y) for box in part.boxes("Metal1") if box.h >= height]
    fingers = [box.moved(x, y) for box in part.boxes("GatPoly")]
    roles = {"source": (source, strips[0::2]), "drain": (drain, strips[1::2])}
    terminals = []

    # run the rail ends down to the rail
    barred = [role for role, (net, _) in roles.items() if net != rail]
    for role, (net, own) in roles.items():
        if net == rail:
            for strip in own:
                sheet.box("Metal1", Box(strip.x0, floor, strip.x1, strip.y0 + 100))

    # join the other ends with Metal2 bars
    single = len(fingers) == 1
    if len(barred) == 2 and not single and height >= 790:
        bands = {"source": (y + 50, y + 340), "drain": (y + height - 390, y + height - 100)}
    else:
        middle = snap(y + height // 2)
        bands = {role: (middle - HALF, middle + HALF) for role in roles}
        if single:
            low = max(middle - 250, y)
            bands = {role: (low, low + 500) for role in roles}
    for role in barred:
        net, own = roles[role]
        low, high = bands[role]
        for strip in own:
            pad = Box(strip.cx - HALF, low, strip.cx + HALF, high)
            sheet.box("Metal1", pad)
            _via(sheet, "Via1", strip.cx, pad.cy)
        if len(own) == 1 and not single:
            centre = (low + high) // 2
            sheet.box("Metal2", Box(own[0].cx - 195, centre - 195, own[0].cx + 195, centre + 195))
        else:
            sheet.box("Metal2", Box(own[0].cx - HALF, low, own[-1].cx + HALF, high))
        terminals.append(Terminal(net, "Metal2", snap((low + high) // 2), [(strip.cx, []) for strip in own]))

    # join the gates above the active
    top = y + height
    centres = [finger.cx for finger in fingers]
    for centre in centres:
        sheet.box("Cont", Box(centre - 80, top + 250, centre + 80, top + 410))
    sheet.box("GatPoly", Box(centres[0] - 150, top + 100, centres[-1] + 150, top + 480))
    strap = sheet.box("Metal1", Box(centres[0] - 200, top + 200, centres[-1] + 200, top + 460))
    choices = [(centre, []) for centre in centres]
    if _narrow(device, len(fingers)):
        reach = x + width + EXTENSION
        choices = [(reach, [("Metal1", Box(strap.x1 - 100, strap.y0, reach + HALF, strap.y1))])]
    terminals.append(Terminal(gate, "Metal1", top + 330, choices, wide=True))
    return terminals, Box(x, y, x + width, top + 480)


def _mos_turned(sheet, part, device, x, y, rail=None, floor=None):
    """Place one turned piece with its active corner at (x, y), tie its rail ends and return its terminals."""
    sheet.place(part, x, y)
    length, height = part.size
    drain, gate, source = device.nets[:3]
    strips = [box.moved(x, y) for box in part.strips]
    terminals = []

    if source == rail and drain == rail:
        # Metal1 bars across the fingers at both ends of the device, down to the rail
        for left in (x, x + length - WIRE):
            sheet.box("Metal1", Box(left, floor, left + WIRE, strips[0].y1))
    elif rail in (source, drain) or len(strips) != 2:
        raise LayoutError(f"the bias layout turns {device.name} only with one finger or with both its ends "
                          f"on {rail}")
    else:
        # A Metal2 bar runs along each end, clear of the gate pad. The Metal1 under its cuts is kept as narrow
        # as the cuts allow, because a wider strip needs 0.22 um to the rail (M1.e).
        for net, strip in zip((source, drain), strips):
            bar = Box(strip.x0, strip.cy - HALF, strip.x1 - 300, strip.cy + HALF)
            sheet.box("Metal1", Box(bar.x0, strip.cy - CUT // 2 - 10, bar.x1, strip.cy + CUT // 2 + 10))
            for centre in range(bar.x0 + HALF, bar.x1 - HALF + 1, CUT + WIRE):
                _via(sheet, "Via1", centre, strip.cy)
            sheet.box("Metal2", bar)
            choices = [(centre, []) for centre in range(bar.x0 + HALF, bar.x1 - HALF + 1, PITCH)]
            terminals.append(Terminal(net, "Metal2", bar.cy, choices))

    strap = part.gate.moved(x, y)
    terminals.append(Terminal(gate, "Metal1", strap.cy, [(strap.cx, [])], wide=True))
    return terminals, Box(x, y, x + length + 480, y + height)


def _place(sheet, parts, row, pieces, x0, x1, y, rail, floor):
    """Place pieces from x0 with their actives at y, their rail ends down to floor; returns the top of the row
    and the top of its actives."""
    x, top, active = x0, y, y
    for device, count in pieces:
        part = _mos_part(parts, device, count)
        draw = _mos_turned if device.turned else _mos

        # A turned piece starts a little further on, because a turned PMOS's pSD reaches 0.12 um further along
        # the row than an upright one's (pSD.b).
        if device.turned:
            x += TURNED_LEAD
        terminals, box = draw(sheet, part, device, x, y, rail, floor)
        row.terminals += terminals
        row.placed.append((device.name, box))
        x += part.size[0] + _gap(device, count)
        active = max(active, y + part.size[1])
        top = max(top, y + part.size[1] + _clearance(device))
        if box.x1 > x1:
            raise LayoutError(f"the bias cell's {row.name} row runs {(box.x1 - x1) / 1000} um past its end")
    return top, active


def _clearance(device):
    """Room above a piece's active for its gate strap and the row above."""
    return TURNED_TOP if device.turned else GATE_TOP


def _width(device, fingers):
    """Length of a piece's active along its row, as the kit's PCells draw it, and of the lead of a turned one."""
    return device.finger + TURNED_LEAD if device.turned else _across(device, fingers)


def _across(device, fingers):
    return fingers * (device.length + 380) + 300


def _height(device):
    """Height of a piece's active across its row."""
    return _across(device, device.fingers) if device.turned else device.finger


def _pieces(devices, names, limit, height):
    """Pack groups of devices into rows no longer than limit, tallest first, each where it adds least to the rows'
    heights as height measures them; a device longer than a row is split into parallel pieces of at least
    MIN_PIECE fingers."""
    rows, used = [], []

    def place(index, device, fingers):
        rows[index].append((device, fingers))
        used[index] += _width(device, fingers) + _gap(device, fingers)

    def new_row():
        rows.append([])
        used.append(0)
        return len(rows) - 1

    groups = [[devices[name] for name in group if name in devices] for group in names]
    groups = sorted((group for group in groups if group), key=lambda group: -max(map(_height, group)))
    for group in groups:
        needed = sum(_width(device, device.fingers) + _gap(device, device.fingers) for device in group)
        if needed <= limit or len(group) > 1:
            pieces = [(device, device.fingers) for device in group]
            growth = {index: height(rows[index] + pieces) - height(rows[index])
                      for index in range(len(rows)) if limit - used[index] >= needed}
            home = min(growth, key=lambda index: (growth[index], index), default=None)
            if home is None or growth[home] > height(pieces):
                home = new_row()
            for device in group:
                place(home, device, device.fingers)
            continue

        # split a long device over the last row and new ones
        device, left = group[0], group[0].fingers
        index = len(rows) - 1 if rows else new_row()
        while left:
            room = limit - used[index]
            fit = max((count for count in range(1, left + 1) if _width(device, count) + GAP <= room), default=0)
            if fit < left:
                fit = min(fit, left - MIN_PIECE)
            if fit == left or fit >= MIN_PIECE:
                place(index, device, fit)
                left -= fit
            elif not rows[index]:
                raise LayoutError(f"{MIN_PIECE} fingers of {device.name} do not fit a bias row of {limit / 1000} um")
            if left:
                index = new_row()
    return [row for row in rows if row]


def _lines_needed(nets):
    return (len(nets) - 1) * PITCH + 2 * EDGE + 10


def _row_nets(pieces):
    nets = set()
    for device, _ in pieces:
        nets.update(device.nets[:3])
    return nets


class Bias:
    """The drawing of the bias cell, with the origin at the inner corner of its ptap ring."""

    def __init__(self, db, layout, parts, design, least=0):
        self.db, self.layout, self.parts = db, layout, parts
        self.least = least
        self.devices, self.short, self.well = _devices(design)
        self.sheet = Sheet()
        self.rows = []
        self.spines = []
        self.forbidden = []

    # floorplan

    def draw(self):
        sheet, devices = self.sheet, self.devices
        cap = self.parts.get("cmim", devices[COMPENSATION][3], "Metal5")

        # widths of the middle row's halves and of the widest bottom device
        bottom = [devices[name] for name in BOTTOM if name in devices]
        widest = max(_width(device, device.fingers) for device in bottom)
        loads = {name: self._resistor(name) for name in LOADS + (ZERO,) if name in devices}
        zero = self._turned(loads[ZERO])
        plan, left_width = self._stack_plan(loads)
        right_width = zero.outline.w + 2 * GAP
        inner_w = max(widest + EXTENSION_GAP + 2 * RING_CLEAR,
                      left_width + 500 + TIE_GAP + right_width + RING_CLEAR, self.least)
        inner_w += (-inner_w) % 10
        self.inner_w = inner_w

        # bottom rows, the first on the ring's floor and the others on rails of their own
        bottom_rows, bottom_rails = [], []
        y, active = RING_CLEAR, 0
        rows = _pieces(devices, tuple((name,) for name in BOTTOM), inner_w - 2 * RING_CLEAR, self._row_height("VSS"))
        for index, pieces in enumerate(rows):
            if index == 0:
                row = Row("bottom", Box(-TAP, PAD_SIDE - TAP + 400, inner_w + TAP, 0), order=PORT_LINES + LEFT_PORTS)
                floor = -TAP + TAP_METAL + 100
            else:
                rail = Box(0, y + 45, inner_w, y + 45 + RAIL)
                bottom_rails.append(rail)
                row = Row("bottom", Box(-TAP, y, inner_w + TAP, 0))
                floor, y = rail.y0, rail.y1 + RAIL_GAP
            top, row_active = _place(sheet, self.parts, row, pieces, RING_CLEAR, inner_w - RING_CLEAR, y, "VSS",
                                     floor)
            active = max(active, row_active)
            row.span = Box(row.span.x0, row.span.y0, row.span.x1, top)
            bottom_rows.append(row)
            y = top
        self.rows += bottom_rows
        bottom_row = bottom_rows[0]
        decoupler = next((box for row in bottom_rows for name, box in row.placed if name == "MC_DEC"),
                         Box(RING_CLEAR, RING_CLEAR, RING_CLEAR, RING_CLEAR))

        # compensation cap over the decoupler
        sheet.place(cap, decoupler.x0, decoupler.y0)
        self.cap = Box(decoupler.x0, decoupler.y0, decoupler.x0 + cap.size[0], decoupler.y0 + cap.size[1])
        self.cap_top = bounds(cap.boxes("TopMetal1")).moved(decoupler.x0, decoupler.y0)
        self.forbidden.append(self.cap.grow(PITCH))

        # middle row: loads and stacks on the left, short devices on the right
        middle = bottom_rows[-1].span.y1
        split = left_width + 500
        well_floor = self._stacks(loads, plan, middle, split, active)
        short_top = self._short(devices, zero, middle, split + TIE_GAP, inner_w - RING_CLEAR, well_floor)

        # a substrate tie between the halves keeps every short device within the 20 um of LU.b
        tie = Box(split + 200, self.rails[0].y0, split + 200 + TIE, short_top)
        sheet.place(self.parts.get("ptap1", {"w": microns(tie.w), "l": microns(tie.h)}, "Activ"), tie.x0, tie.y0)

        # PMOS well on top
        ceiling = self._well(well_floor)
        self.inner = Box(0, 0, inner_w, ceiling + WELL_SPACE)
        inner, frames = _ring(sheet, self.parts, "ptap1", self.inner)
        self.inner, self.frames = inner, frames
        self.outer = inner.grow(TAP)

        # rails out to the ring
        for rail in bottom_rails + self.rails:
            x0 = self.outer.x0 + TAP_METAL if rail.x0 <= 0 else rail.x0
            sheet.box("Metal1", Box(x0, rail.y0, self.outer.x1 - TAP_METAL, rail.y1))
        self._supplies(bottom_row)
        self._route()
        return sheet

    def _row_height(self, rail):
        """A row's height as its tallest piece or its lines set it, for rows on a rail of the given net."""
        def height(pieces):
            natural = RAIL + RAIL_GAP + max(_mos_part(self.parts, d, n).size[1] + _clearance(d) for d, n in pieces)
            return max(natural, _lines_needed(_row_nets(pieces) - {rail}) + 100)
        return height

    def _turned(self, part):
        key = ("turned", part.cell.cell_index())
        if key not in self.parts.made:
            self.parts.made[key] = Turned(self.db, self.layout, part, "PolyRes")
        return self.parts.made[key]

    def _resistor(self, name):
        _, _, model, params = self.devices[name]
        return self.parts.get("rppd", {**params, "b": "0"}, "PolyRes")

    def _island_width(self, device):
        part = _mos_part(self.parts, device, device.fingers)
        inside = part.size[0] + (EXTENSION + HALF if _narrow(device, device.fingers) else 0) + 2 * TAP_CLEAR
        return inside + 2 * TAP

    def _stack_plan(self, loads):
        """Left edges of the loads and stacks from the ring's inner side, and the width they take."""
        plan = []
        x = RING_CLEAR
        for name in LOADS:
            if name in loads:
                plan.append((name, x))
                x += loads[name].outline.w + GAP
        previous = None
        for name in STACKS:
            if name not in self.devices:
                continue
            device = self.devices[name]
            if name in ISLANDS:
                # an ntap ring carries nBuLay, which keeps N+ active a micron away
                if previous is not None:
                    x += NBL_CLEAR + WELL_EDGE - _gap(previous, previous.fingers)
                plan.append((name, x))
                x += self._island_width(device) + 500 + WELL_EDGE + NBL_CLEAR
                previous = None
            else:
                plan.append((name, x))
                x += _mos_part(self.parts, device, device.fingers).size[0] + _gap(device, device.fingers)
                previous = device
        return plan, x

    def _stacks(self, loads, plan, y0, split, below):
        """Loads and the replica and sense stacks, left of split; returns the floor of the PMOS well."""
        sheet = self.sheet
        rail = Box(0, y0 + 45, self.inner_w, y0 + 45 + RAIL)
        self.rails = [rail]
        row = Row("stacks", Box(-TAP, y0, split, 0), side="left")
        active = rail.y1 + RAIL_GAP
        island_floor = max(rail.y1 + 180 + TAP_METAL, below + NBL_CLEAR + WELL_EDGE)
        ceiling = 0
        for name, x in plan:
            # loads with their VSS ends on the rail
            if name in LOADS:
                part = loads[name]
                px = x - part.outline.x0
                py = rail.cy - part.heads()[0].cy
                sheet.place(part, px, py)
                upper = part.heads()[1].moved(px, py)
                net = self.devices[name][1][0]
                row.terminals.append(Terminal(net, "Metal1", upper.cy, [(upper.cx, [])], wide=True))
                continue

            device = self.devices[name]
            part = _mos_part(self.parts, device, device.fingers)
            if name not in ISLANDS:
                terminals, box = _mos(sheet, part, device, x, active, rail="VSS", floor=rail.y0)
                row.terminals += terminals
                ceiling = max(ceiling, box.y1 + GATE_TOP - 480)
                continue

            # each PMOS of the stacks in an n-well of its own, tied to the net of its fourth terminal
            px, py = x + TAP + TAP_CLEAR, island_floor + TAP + TAP_CLEAR
            terminals, box = _mos(sheet, part, device, px, py)
            inner = Box(x + TAP, island_floor + TAP, x + self._island_width(device) - TAP, box.y1 - 480 + WELL_TOP)
            inner, frames = _ring(sheet, self.parts, "ntap1", inner)
            well = sheet.box("NWell", inner.grow(TAP + WELL_EDGE))
            terminals.append(Terminal(device.nets[3], "Metal1", inner.cy, [(frames["left"].cx, [])], wide=True))
            row.terminals += terminals
            ceiling = max(ceiling, well.y1)

        # VSS reaches the ring's left side
        row.terminals.append(Terminal("VSS", "Metal1", rail.cy + 2 * PITCH, [(-TAP // 2, [])], wide=True))
        floor = ceiling + NBL_SPACE + WELL_EDGE
        row.span = Box(row.span.x0, row.span.y0, row.span.x1, floor - WELL_EDGE - 300)
        self.rows.append(row)
        return floor

    def _short(self, devices, zero, y0, x0, x1, well_floor):
        """The short NMOS rows and the zero resistor, right of x0."""
        sheet = self.sheet
        rows = _pieces(devices, self.short, x1 - x0, self._row_height("VSS"))
        y = y0
        for pieces in rows:
            height = self._row_height("VSS")(pieces)
            rail = Box(x0, y + 45, x1, y + 45 + RAIL)
            self.rails.append(rail)
            row = Row("short", Box(x0 - HALF, y, x1 + TAP, y + height), side="right")
            _place(sheet, self.parts, row, pieces, x0, x1, rail.y1 + RAIL_GAP, "VSS", rail.y0)
            self.rows.append(row)
            y += height

        # zero resistor on its side
        height = _lines_needed(("O1", "OZ")) + 600
        px = x0 - zero.outline.x0 + GAP
        py = y + height // 2 - zero.anchor.h // 2
        sheet.place(zero, px, py)
        first, second = (box.moved(px, py) for box in zero.heads())
        nets = self.devices[ZERO][1]
        row = Row("zero", Box(x0 - HALF, y, x1 + TAP, y + height), side="right")
        row.terminals += [Terminal(nets[0], "Metal1", first.cy, [(first.cx, [])], wide=True),
                          Terminal(nets[1], "Metal1", second.cy, [(second.cx, [])], wide=True)]
        self.rows.append(row)
        if y + height > well_floor - NBL_CLEAR - WELL_EDGE:
            raise LayoutError("the short NMOS rows of the bias cell run into its PMOS well")
        return y + height

    def _well(self, floor):
        """PMOS rows in the VDD well from floor; returns the top of the well."""
        sheet = self.sheet
        outer_x0 = RING_CLEAR + WELL_EDGE
        outer_x1 = self.inner_w - RING_CLEAR - WELL_EDGE
        x0 = outer_x0 + TAP + TAP_CLEAR
        x1 = outer_x1 - TAP - TAP_CLEAR
        rows = _pieces(self.devices, self.well, x1 - x0, self._row_height("VDD"))
        y = floor + TAP - TAP_METAL
        placed, top = [], 0
        for index, pieces in enumerate(rows):
            # the first row also holds the line that takes VDD out to the ring
            height = self._row_height("VDD" if index else None)(pieces)
            rail = Box(x0, y, x1, y + RAIL)
            row = Row("well", Box(outer_x0 - WELL_EDGE, y, outer_x1 + WELL_EDGE, y + height))
            _, top = _place(sheet, self.parts, row, pieces, x0, x1, rail.y1 + RAIL_GAP, "VDD", rail.y0)
            placed.append((row, rail))
            self.rows.append(row)
            y += height

        # ntap ring, well and the rails out to the ring
        top = max(top + WELL_TOP, y - TAP - WELL_EDGE)
        inner, frames = _ring(sheet, self.parts, "ntap1", Box(outer_x0 + TAP, floor + TAP, outer_x1 - TAP, top))
        well = sheet.box("NWell", inner.grow(TAP + WELL_EDGE))
        for row, rail in placed:
            sheet.box("Metal1", Box(frames["left"].x0, rail.y0, frames["right"].x1, rail.y1))
        first = placed[0][0]
        first.terminals.append(Terminal("VDD", "Metal1", placed[0][1].cy, [(frames["left"].cx, [])], wide=True))
        placed[-1][0].span = Box(first.span.x0, placed[-1][0].span.y0, first.span.x1, well.y1)
        return well.y1

    def _supplies(self, bottom_row):
        """VSS pad on the ring's floor and the port lines of the bottom row."""
        sheet = self.sheet
        floor = self.frames["bottom"]
        self.vss = Box(RING_CLEAR, floor.y0, RING_CLEAR + PAD_SIDE, floor.y1)
        sheet.stack("Metal1", "Metal5", self.vss)
        self.forbidden.append(self.vss.grow(PITCH))
        for net in PORT_LINES:
            bottom_row.reach[net].append(self.outer.x1 - HALF)

        # trim inputs out of the left side, under C_C
        for net in LEFT_PORTS:
            bottom_row.reach[net].append(self.outer.x0 + HALF)
        self.bottom_row = bottom_row

    # routing

    def _route(self):
        sheet = self.sheet
        for row in self.rows:
            self._stubs(row)
        nets = defaultdict(list)
        for row in self.rows:
            for net in sorted(row.nets()):
                nets[net].append(row)
        for row in self.rows:
            self._assign(row, row.nets())

        # C_C's bottom plate from the first VB_CD line that runs under it
        plate, x = self.cap.grow(-PITCH), self.cap.x1 - 300
        row = next((row for row in self.rows if "VB_CD" in row.lines and plate.y0 <= row.lines["VB_CD"] <= plate.y1
                    and row.span.x0 < x < row.span.x1), None)
        if row is None:
            raise LayoutError("no VB_CD line of the bias cell runs under C_C")
        row.reach["VB_CD"].append(x)
        row.vias.append(("VB_CD", x))

        # spines, OZ and VDD first for the room their pads take
        for net in sorted(nets, key=lambda name: (name not in PADDED, name)):
            if len(nets[net]) > 1 or net in PADDED:
                self._spines(net, nets[net])

        # draw stubs, lines and spines
        for row in self.rows:
            for net, x, y, wide in row.stubs:
                line = row.lines[net]
                low, high = min(y, line), max(y, line)
                if high - low < PITCH - WIRE:
                    high = low + PITCH - WIRE
                sheet.box("Metal3", Box(x - HALF, low - HALF, x + HALF, high + HALF))
                _via(sheet, "Via3", x, line)
            for net, line in row.lines.items():
                xs = [x for name, x, _, _ in row.stubs if name == net] + row.reach.get(net, [])
                if not xs:
                    continue
                low, high = min(xs), max(xs)
                if high - low < PITCH:
                    high = low + PITCH
                sheet.box("Metal4", Box(low - HALF, line - HALF, high + HALF, line + HALF))
            for net, x in row.vias:
                _via(sheet, "Via4", x, row.lines[net])
        for net, x, y0, y1, _ in self.spines:
            sheet.box("Metal5", Box(x - HALF, y0 - HALF, x + HALF, y1 + HALF))

        # ports
        bottom = self.bottom_row
        for net in PORT_LINES:
            line = bottom.lines[net]
            sheet.label(net, "Metal4", Box(self.outer.x1 - PORT, line - HALF, self.outer.x1, line + HALF))
        for net in LEFT_PORTS:
            line = bottom.lines[net]
            sheet.label(net, "Metal4", Box(self.outer.x0, line - HALF, self.outer.x0 + PORT, line + HALF))
        sheet.label("VSS", "Metal5", self.vss)

    def _stubs(self, row):
        """Pick a place for each terminal's stub and draw its stack up to Metal3."""
        taken = []
        for terminal in row.terminals:
            for x, extra in terminal.choices:
                if all(abs(x - other) >= (WIDE_PITCH if terminal.wide or wide else PITCH) for other, wide in taken):
                    break
            else:
                raise LayoutError(f"no room for a stub of {terminal.net} in the bias cell's {row.name} row")
            for layer, box in extra:
                self.sheet.box(layer, box)
            taken.append((x, terminal.wide))
            if terminal.base == "Metal1":
                self.sheet.box("Metal1", _spot(x, terminal.y))
                _via(self.sheet, "Via1", x, terminal.y)
                self.sheet.box("Metal2", _spot(x, terminal.y, PAD))
            _via(self.sheet, "Via2", x, terminal.y)
            row.stubs.append((terminal.net, x, terminal.y, terminal.wide))

    def _assign(self, row, nets):
        """Give each net of the row a line of its own, the ports' in order from the bottom and the others near
        their terminals."""
        lines = row.free_lines()
        ordered = [net for net in row.order if net in nets]
        rest = sorted(nets - set(ordered), key=lambda net: (self._mean_y(row, net), net))
        if len(ordered) + len(rest) > len(lines):
            raise LayoutError(f"the bias cell's {row.name} row has {len(ordered) + len(rest)} nets "
                              f"and room for {len(lines)} lines")
        for net, line in zip(ordered, lines):
            row.lines[net] = line
        free = lines[len(ordered):]
        for net in rest:
            target = self._mean_y(row, net)
            best = min(free, key=lambda line: (abs(line - target), line))
            row.lines[net] = best
            free.remove(best)

    @staticmethod
    def _mean_y(row, net):
        ys = [y for name, _, y, _ in row.stubs if name == net]
        return sum(ys) // len(ys) if ys else row.span.y0

    def _oz_anchor(self):
        return snap(self.cap.cy)

    def _spines(self, net, rows):
        """Metal5 spines that join the net's lines in different rows. The two halves of the middle row share
        no line, so a net in both gets a spine in each, joined by a line of a full row."""
        left = [row for row in rows if row.side == "left"]
        right = [row for row in rows if row.side == "right"]
        wide = [row for row in rows if not row.side]
        if left and right:
            bridge = wide[0] if wide else self.bottom_row
            if bridge not in rows:
                self._add_line(bridge, net)
            groups = [left + wide, right + [bridge]]
        else:
            groups = [rows]
        for group in groups:
            self._spine(net, group)

    def _add_line(self, row, net):
        lines = row.free_lines()
        if not lines:
            raise LayoutError(f"the bias cell's {row.name} row has no free line for {net}")
        row.lines[net] = lines[0]

    def _spine(self, net, rows):
        """One spine of net over rows, as near its stubs as the other spines and the keep-outs allow."""
        sheet = self.sheet
        ys = [row.lines[net] for row in rows]
        low, high = min(ys), max(ys)
        halo = PITCH
        lo = max(row.span.x0 for row in rows) + EDGE
        hi = min(row.span.x1 for row in rows) - EDGE

        # OZ lands on TopVia1, and VDD runs down to a pad whose TopMetal1 must clear the cap's (TM1.b)
        if net == "OZ":
            low, high = min(low, self._oz_anchor()), max(high, self._oz_anchor())
            halo = 2 * PITCH
            lo = max(lo, self.cap.x1 + PITCH * 3)
        if net == "VDD":
            low = min(low, self.outer.y0 + PAD_SIDE // 2)
            lo = max(lo, self.cap_top.x1 + 1640 + PAD_SIDE // 2 + 100)
        xs = [x for row in rows for name, x, _, _ in row.stubs if name == net]
        target = sum(xs) // len(xs) if xs else (lo + hi) // 2
        candidates = sorted(range(lo - lo % PITCH + PITCH, hi, PITCH), key=lambda x: (abs(x - target), x))
        for x in candidates:
            body = Box(x - HALF, low - HALF, x + HALF, high + HALF)
            if any(body.grow(250).overlap(zone) for zone in self.forbidden):
                continue
            if any(abs(x - other) < max(halo, other_halo) and low - PITCH < other_high and other_low - PITCH < high
                   for _, other, other_low, other_high, other_halo in self.spines):
                continue
            break
        else:
            raise LayoutError(f"no room for a spine of {net} in the bias cell")
        self.spines.append((net, x, low, high, halo))
        for row in rows:
            row.reach[net].append(x)
            row.vias.append((net, x))
        if net == "OZ":
            self._oz(x)
        if net == "VDD":
            pad = Box(x - PAD_SIDE // 2, self.outer.y0, x + PAD_SIDE // 2, self.outer.y0 + PAD_SIDE)
            sheet.label("VDD", "Metal5", pad)
            self.vdd = pad

    def _oz(self, x):
        """The cap's top plate over to the OZ spine on TopMetal1."""
        sheet, y = self.sheet, self._oz_anchor()
        sheet.box("TopMetal1", Box(self.cap_top.x1 - 1000, y - 820, x + 650, y + 820))
        sheet.box("TopVia1", Box(x - 210, y - 210, x + 210, y + 210))
        sheet.box("Metal5", Box(x - 310, y - 310, x + 310, y + 310))


def draw(db, layout, parts, design, height=None, width=None):
    """The bias cell's shapes and placements, its outline and the boxes of its ports. The cell is drawn as
    narrow as it can be, and wider when it is taller than height, up to width."""
    least = 0
    while True:
        cell = Bias(db, layout, parts, design, least)
        sheet = cell.draw()
        if height is None or cell.outer.h <= height:
            return sheet, cell.outer, {net: box for net, _, box in sheet.texts}
        if width is None or cell.outer.w + WIDEN > width:
            raise LayoutError(f"the bias cell is {cell.outer.h / 1000} um tall at {cell.outer.w / 1000} um wide, "
                              f"and the floorplan has {height / 1000} um by {(width or 0) / 1000} um for it")
        least = cell.inner_w + WIDEN
