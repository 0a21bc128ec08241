"""Operating point of the core on arrays."""

import itertools
from typing import NamedTuple

import numpy as np

from . import model, tables

# table slice of each device
NMOS, PMOS, REFERENCE = range(3)
KINDS = (("nmos", model.CORE_L_UM), ("pmos", model.CORE_L_UM), ("nmos", model.REF_L_UM))
DEVICES = {"M_CD": NMOS, "P_CG": PMOS, "M_CS": NMOS, "unit": NMOS, "M1": REFERENCE, "M2": REFERENCE}

# order of a lookup's rows
AXES = ("vgs", "vds", "vsb")

# Weights of the nodes i - 1 to i + 2 of a uniform cubic B-spline, then their
# slopes, as rows against 1, f, f^2 and f^3 of the fraction f past node i.
BASIS = np.array([[1, -3, 3, -1], [4, 0, -6, 3], [1, 3, 3, -3], [0, 0, 0, 1],
                  [-3, 6, -3, 0], [0, -12, 9, 0], [3, 6, -9, 0], [0, 0, 3, 0]]) / 6.0
POWERS = np.arange(4)[:, None, None]

# weight (0) or slope (1) per axis, for the value and each slope
PICKS = np.array([[0, 0, 0], [1, 0, 0], [0, 1, 0], [0, 0, 1]])

# the scalar solver's brackets and guards
P_CG_HEADROOM = 0.03
RAILED_LOW = 0.25
M_CD_HEADROOM = 0.05

# Newton's limits. A loop stops once every step is under its tolerance and then
# takes that last step, which leaves an error of the order of the step squared.
ITERATIONS = 25
SETTLED = 1e-4
SETTLED_LOG = 5e-4
TINY = 1e-30

# a job's columns
POINT_FIELDS = ("fingers_cd", "fingers_cg", "fingers_cs", "stack_ma", "cs_share", "cs_offset", "trim_lsb",
                "ref_ua")
COLUMNS = ("corner", "code", "cs_units", "mirror") + POINT_FIELDS + ("forward", "r_l", "r_b")

# the fields of model.operating_point
FIELDS = ("iref", "target", "stack", "railed", "vb_cd", "vx", "vrxi", "cs", "cs_reference", "vgs_cs", "forward",
          "code", "cs_units", "cs_margin", "cg_margin", "power", "bench_power", "sense", "vrb")


class Job(NamedTuple):
    """One operating point to solve, with the defaults of model.operating_point."""
    point: model.Point
    corner: model.Corner
    code: int = None
    cs_units: float = None
    mirror: float = 1.0


class Slices:
    """The core's table slices of every corner, stacked, with a tricubic lookup on arrays."""

    def __init__(self, corners, quantities=("id", "vdss")):
        self.corners = list(corners)
        if not self.corners:
            raise tables.TableError("no corners to stack")
        self.names = [corner.name for corner in self.corners]
        self.count = len(self.corners)
        self.positions = {id(corner): number for number, corner in enumerate(self.corners)}
        self.vdd = np.array([corner.vdd for corner in self.corners], dtype=float)

        # check the corners share uniform axes
        first = self.corners[0].table
        for corner in self.corners:
            for axis in AXES:
                values, reference = corner.table.axes[axis], first.axes[axis]
                steps = np.diff(values)
                if values.shape != reference.shape or not np.allclose(values, reference, rtol=0, atol=1e-9):
                    raise tables.TableError(f"{corner.name}: axis {axis} differs from {self.names[0]}'s")
                if not np.allclose(steps, steps[0], rtol=0, atol=1e-9):
                    raise tables.TableError(f"{corner.name}: axis {axis} is not uniform")
        self.axes = {axis: first.axes[axis] for axis in AXES}
        self.low = np.array([[self.axes[axis][0]] for axis in AXES])
        self.high = np.array([[self.axes[axis][-1]] for axis in AXES])
        self.step = np.array([[self.axes[axis][1] - self.axes[axis][0]] for axis in AXES])
        self.last = np.array([[len(self.axes[axis]) - 1] for axis in AXES], dtype=float)
        self.margin = 1e-9 / self.step
        self.floor, self.top = self.axes["vds"][0], self.axes["vds"][-1]
        self.gate_top = self.axes["vgs"][-1]
        self.well_low, self.well_top = self.axes["vsb"][0], self.axes["vsb"][-1]

        # stack one length slice a device kind and corner
        self.flat = {}
        for quantity in quantities:
            parts = []
            for device, l_um in KINDS:
                for corner in self.corners:
                    lengths = corner.table.axes["l_um"]
                    index = np.flatnonzero(np.abs(lengths - l_um) < 1e-9)
                    if len(index) != 1:
                        raise tables.TableError(f"{corner.name}: L = {l_um:g} um is not a length of the table")
                    parts.append(corner.table.coefficients[f"{device}_{quantity}"][index[0]])
            stacked = np.stack(parts).astype(float)
            self.flat[quantity] = stacked.ravel()

        # The coefficients are stored vsb, vds, vgs, each padded by GHOSTS nodes,
        # so node i - 1 of an axis lies GHOSTS - 1 places past its start.
        padded = stacked.shape[1:]
        if padded != tuple(len(self.axes[axis]) + 2 * tables.GHOSTS for axis in reversed(AXES)):
            raise tables.TableError(f"{self.names[0]}: the coefficients are not padded by {tables.GHOSTS} nodes")
        self.size = int(np.prod(padded))
        self.strides = np.array([1, padded[2], padded[1] * padded[2]], dtype=np.intp)
        self.start = (tables.GHOSTS - 1) * int(self.strides.sum())
        self.offsets = np.array([a * padded[1] * padded[2] + b * padded[2] + c
                                 for a, b, c in itertools.product(range(4), repeat=3)])[:, None]

        self.groups = {}

        # junction terms, fringes and gate resistances of every corner
        volts = [corner.table.junction_volts for corner in self.corners]
        if any(item.shape != volts[0].shape or not np.allclose(item, volts[0]) for item in volts) or \
                not np.allclose(np.diff(volts[0]), volts[0][1] - volts[0][0]):
            raise tables.TableError("the corners' junction voltages differ or are not uniform")
        self.junction_volts = volts[0]
        self.junctions = {kind: np.stack([corner.table.junctions[kind] for corner in self.corners])
                          for kind in tables.DEVICES}
        self.fringes = {kind: np.stack([corner.table.fringes[kind] for corner in self.corners])
                        for kind in tables.DEVICES}
        self.gates = {kind: np.array([corner.table.gates[kind] for corner in self.corners]) for kind in tables.DEVICES}

        # Shift each corner's diode curve by its index times a span wider than any curve,
        # so that one np.interp serves every corner.
        curves = [model._diode_curve(corner) for corner in self.corners]
        logs = np.array([curve[0] for curve in curves])
        gates = np.array([curve[1] for curve in curves])
        self.diode_span = float(np.max(logs) - np.min(logs)) + 1.0
        shift = self.diode_span * np.arange(self.count)[:, None]
        self.diode_low, self.diode_high = logs[:, 0], logs[:, -1]
        self.diode_logs = (logs + shift).ravel()
        self.diode_gates = gates.ravel()
        self.diode_slopes = np.array([np.gradient(gate, log) for log, gate in zip(logs, gates)]).ravel()
        self.senses = {}
        self.cs_curves = None

    def sense(self, corner, forward, gate, stack=False):
        """The sense stack's fed current (or with stack its own) at each gate voltage, clamped to its curve,
        and the fed current's slope."""
        fed = np.zeros_like(gate, dtype=float)
        slope = np.zeros_like(gate, dtype=float)
        for index in np.unique(corner):
            for tie in np.unique(forward[corner == index]):
                rows = (corner == index) & (forward == tie)
                key = (int(index), bool(tie))
                if key not in self.senses:
                    gates, feeds, currents = model.sense_curve(self.corners[index], "RXI" if tie else "X")
                    self.senses[key] = (gates, feeds, np.gradient(feeds, gates), currents)
                gates, feeds, slopes, currents = self.senses[key]
                fed[rows] = np.interp(gate[rows], gates, currents if stack else feeds)
                slope[rows] = np.interp(gate[rows], gates, slopes) * (gate[rows] >= gates[0]) * (gate[rows] <= gates[-1])
        return fed, slope

    def index(self, corner):
        """The position of a corner among the stacked ones."""
        number = self.positions.get(id(corner))
        if number is None:
            raise tables.TableError(f"corner {getattr(corner, 'name', corner)} is not among {', '.join(self.names)}")
        return number

    def lookup(self, quantity, parts, slopes=False, logarithm=False):
        """One quantity per um of width at the points of each part (device, corners, vgs, vds, vsb), where
        corners holds the corner index of every point and the voltages are arrays like it or numbers.

        Returns one array of values a part, or with slopes one (values, slopes) a part, where slopes has
        the rows d/dvgs, d/dvds and d/dvsb. With logarithm, a current comes as its natural log and the
        slopes as those of the log. PMOS voltages are magnitudes, as in the tables."""
        sizes, places, fraction = self._places(parts)
        samples = self.flat[quantity][places].reshape(4, 4, 4, -1)

        # contract along each axis
        weights = np.einsum("kp,pan->kan", BASIS, fraction ** POWERS).reshape(2, 4, 3, -1)
        if not slopes:
            weights = weights[:1]
        spline = np.einsum("abcn,kcn->kabn", samples, weights[:, :, 0])
        spline = np.einsum("kabn,jbn->kjan", spline, weights[:, :, 1])
        spline = np.einsum("kjan,ian->kjin", spline, weights[:, :, 2])
        if slopes:
            spline = spline[PICKS[:, 0], PICKS[:, 1], PICKS[:, 2]]
            values, gradient = spline[0], spline[1:]
        else:
            values = spline[0, 0, 0]

        # undo the asinh of currents and conductances
        scale = tables.SCALES.get(quantity)
        if logarithm:
            if not scale:
                raise tables.TableError(f"{quantity} is not stored as a current, so it has no logarithm")
            if slopes:
                gradient = gradient / (self.step * np.tanh(values))
            values = np.log(np.maximum(scale * np.sinh(values), TINY))
        elif scale:
            if slopes:
                gradient = gradient * (scale * np.cosh(values) / self.step)
            values = scale * np.sinh(values)
        elif slopes:
            gradient = gradient / self.step
        bounds = list(itertools.accumulate(sizes, initial=0))
        if not slopes:
            return [values[a:b] for a, b in zip(bounds, bounds[1:])]
        return [(values[a:b], gradient[:, a:b]) for a, b in zip(bounds, bounds[1:])]

    def _places(self, parts):
        """The points of the parts in order: their sizes, the flat places of the 4 x 4 x 4 coefficients
        around each, vsb first and vgs last, and each point's fraction of its cell along vgs, vds and vsb."""
        sizes = [len(corner) for _, corner, _, _, _ in parts]
        volts = np.empty((3, sum(sizes)))
        slots = np.empty(sum(sizes), dtype=np.intp)
        start = 0
        for (name, corner, vgs, vds, vsb), size in zip(parts, sizes):
            stop = start + size
            volts[0, start:stop], volts[1, start:stop], volts[2, start:stop] = vgs, vds, vsb
            np.add(corner, DEVICES[name] * self.count, out=slots[start:stop])
            start = stop
        nodes = (volts - self.low) / self.step

        # refuse points outside the table
        if not ((nodes + self.margin).min() >= 0 and (nodes - self.last - self.margin).max() <= 0):
            self._outside(parts, sizes, slots, volts)

        # A point a rounding error below the first node keeps cell 0, whose cubic holds there as well.
        cell = nodes.astype(np.intp)
        return sizes, self.strides @ cell + (slots * self.size + self.start) + self.offsets, nodes - cell

    def values(self, quantities, parts):
        """Several quantities per um of width at the points of each part, from one gather: a dict of one
        array a part for each quantity. The quantities must be among those the slices were built with."""
        key = tuple(quantities)
        if key not in self.groups:
            self.groups[key] = np.stack([self.flat[quantity] for quantity in key])
        sizes, places, fraction = self._places(parts)

        # weigh the 4 x 4 x 4 coefficients of every quantity at once
        samples = self.groups[key][:, places]
        weights = np.einsum("kp,pan->kan", BASIS[:4], fraction ** POWERS)
        product = np.einsum("an,bn,cn->abcn", weights[:, 2], weights[:, 1], weights[:, 0]).reshape(64, -1)
        spline = np.einsum("qmn,mn->qn", samples, product)
        bounds = list(itertools.accumulate(sizes, initial=0))
        found = {}
        for quantity, row in zip(key, spline):
            scale = tables.SCALES.get(quantity)
            row = scale * np.sinh(row) if scale else row
            found[quantity] = [row[a:b] for a, b in zip(bounds, bounds[1:])]
        return found

    def junction_terms(self, kind, side, corner, volts):
        """The area, sidewall and edge terms of a source (side 0) or drain (side 1) junction at reverse
        voltages, one corner index a voltage, as Table.junction interpolates them."""
        axis = self.junction_volts
        volts = np.asarray(volts, dtype=float)
        if not np.all(np.isfinite(volts)) or volts.min() < axis[0] - 1e-9 or volts.max() > axis[-1] + 1e-9:
            raise tables.TableError(f"{kind} junction at {volts.ravel().tolist()} V is outside the table's "
                                    f"{axis[0]:g} to {axis[-1]:g} V")
        place = np.clip((volts - axis[0]) / (axis[1] - axis[0]), 0, len(axis) - 1)
        cell = np.minimum(place.astype(np.intp), len(axis) - 2)
        fraction = place - cell
        terms = self.junctions[kind][corner, side]
        rows = np.arange(len(cell))
        return (terms[rows, :, cell] * (1 - fraction)[:, None] + terms[rows, :, cell + 1] * fraction[:, None]).T

    def _outside(self, parts, sizes, slots, volts):
        inside = (volts >= self.low - 1e-9) & (volts <= self.high + 1e-9)
        axis, column = np.argwhere(~inside)[0]
        name = parts[int(np.searchsorted(np.cumsum(sizes), column, side="right"))][0]
        corner = self.names[int(slots[column]) % self.count]
        value = volts[axis, column]
        if not np.isfinite(value):
            raise tables.TableError(f"{corner}: {name} {AXES[axis]} = {value} is not a number")
        raise tables.TableError(f"{corner}: {name} {AXES[axis]} = {value:g} is outside the table's "
                                f"{self.low[axis, 0]:g} to {self.high[axis, 0]:g}")

    def diode(self, corner, log_unit):
        """V_GS of one CS unit as a diode at the log of its current, clamped to the curve as
        model.diode_vgs does, with its slope against that log and whether the current lies on the curve."""
        low, high = self.diode_low[corner], self.diode_high[corner]
        on_curve = (log_unit >= low) & (log_unit <= high)
        shifted = _clamp(log_unit, low, high) + self.diode_span * corner
        return (np.interp(shifted, self.diode_logs, self.diode_gates),
                np.interp(shifted, self.diode_logs, self.diode_slopes) * on_curve, on_curve)


def _clamp(values, low, high):
    """values held between low and high; a value that is not a number goes to low, so that a step which
    went wrong cannot carry one into the next lookup."""
    return np.fmin(np.fmax(values, low), high)


def _weights(live, *tolerances):
    """Each row's weight for _settled, one over the tolerance of each unknown where the row is live."""
    return live / np.array(tolerances)[:, None]


def _settled(weights, *steps):
    """Whether every live row has, for each (step, move) of an unknown, either a Newton step under its
    tolerance or no room to move."""
    raws, moves = zip(*steps)
    return (np.fmin(np.abs(np.array(raws)), np.abs(np.array(moves))) * weights).max() < 1.0


# reference

def reference_currents(slices, corner, r_b):
    """I_REF (A) of the beta multiplier at each corner index with R_B (ohm at that corner), not a number
    where the scalar solve finds none, and whether it finds one. The reference depends on the corner and
    R_B alone, so each distinct pair is solved once by the scalar model, which keeps its result."""
    corner = np.asarray(corner, dtype=np.intp)
    r_b = np.asarray(r_b, dtype=float)
    currents = np.full(len(r_b), np.nan)
    for row, (index, ohm) in enumerate(zip(corner, r_b)):
        try:
            currents[row] = model.reference_current(slices.corners[index], float(ohm))
        except model.ModelError:
            pass
    return currents, np.isfinite(currents)


# operating point

def _factors(slices, corner, vgs):
    """The CS reference's copy factors at the diode's V_GS, by corner, from one np.interp each over the
    corners' grids shifted apart as the diode curves are."""
    if slices.cs_curves is None:
        curves = [model.cs_factors(item) for item in slices.corners]
        span = float(max(curve[0][-1] for curve in curves) - min(curve[0][0] for curve in curves)) + 1.0
        grids = np.concatenate([curve[0] + span * index for index, curve in enumerate(curves)])
        factors = [np.concatenate([curve[number] for curve in curves]) for number in (1, 2, 3)]
        lows = np.array([curve[0][0] for curve in curves])
        highs = np.array([curve[0][-1] for curve in curves])
        slices.cs_curves = (span, grids, factors, lows, highs)
    span, grids, factors, lows, highs = slices.cs_curves
    shifted = np.clip(vgs, lows[corner], highs[corner]) + span * corner
    return np.array([np.interp(shifted, grids, factor) for factor in factors])


def _cs_reference(slices, bias, corner, share):
    """The CS reference of all M units, as model._cs_reference settles it, for the share term of each job."""
    trim, zero, floor = bias["trim"], bias["zero"], 1e-3 * bias["iref"]
    reference = share + trim - zero
    for _ in range(model.CS_PASSES):
        vgs, _, _ = slices.diode(corner, np.log(np.maximum(reference, floor) / bias["fingers_cs"]))
        share_factor, trim_factor, zero_factor = _factors(slices, corner, vgs)
        reference = share * share_factor + trim * trim_factor - zero * zero_factor
    return reference


def _resistors(slices, index, point, cache):
    """R_L and R_B of a point at a corner index, each worked out once per corner, value and width."""
    corner = slices.corners[index]
    found = []
    for ohm, width in ((point.r_l, point.r_w_um), (point.r_b, model.R_B_W_UM)):
        key = (index, ohm, width)
        if key not in cache:
            cache[key] = corner.resistance(ohm, width)
        found.append(cache[key])
    return found


def _held(slices, bias):
    """The servo at the target: V(RXI), V(X), M_CD's V_GS and which parts of the scalar search succeed. The CS
    reference follows the servo's output through the sense stack, so Newton solves the three together."""
    corner, vdd, target = bias["corner"], bias["vdd"], bias["target"]
    floor, top, gate_top = slices.floor, slices.top, slices.gate_top
    back = -bias["forward"]
    span = top + bias["forward"] * (-slices.well_low - top)
    r_l, cs_width = bias["r_l"], model.FINGER_UM * bias["cs_units"]
    gain = bias["cs_share"] * bias["fingers_cd"]
    cg_offset = np.log(bias["width_cg"] / target)
    cd_offset = np.log(bias["width_cd"] / target)
    vx_top = np.minimum(vdd, gate_top)
    source_top = np.minimum(slices.well_top, vdd - floor)
    weights = _weights(bias["live"], SETTLED, SETTLED, SETTLED)

    # start from the rail's CS reference and M_CS as a copy of the units
    rail = vdd - model.servo_rail()[0]
    fed, _ = slices.sense(corner, bias["forward"], rail)
    unit = np.maximum(_cs_reference(slices, bias, corner, gain * fed), TINY) / bias["fingers_cs"]
    vrxi = _clamp(r_l * (target - bias["cs_units"] * unit), floor, top)
    vx = _clamp(vrxi + 0.3, vrxi + P_CG_HEADROOM, np.minimum(vx_top, vrxi + span))
    vgs_cd = np.full_like(vrxi, 0.5)
    for iteration in range(ITERATIONS):
        # feed the CS reference at the present output to the diode unit
        fed, fed_slope = slices.sense(corner, bias["forward"], vx + vgs_cd)
        reference = _cs_reference(slices, bias, corner, gain * fed)
        vgs_cs, diode_slope, _ = slices.diode(corner, np.log(np.maximum(reference, TINY) / bias["fingers_cs"]))
        gate_by_output = diode_slope * (reference > 0) * gain * fed_slope / np.maximum(reference, TINY)

        drain = _clamp(vrxi, floor, top)
        source = np.minimum(vx, source_top)
        vsd = _clamp(vx - drain, floor, top)
        (log_cs, cs_slope), (log_cg, cg_slope), (log_cd, cd_slope) = slices.lookup("id", [
            ("M_CS", corner, vgs_cs, drain, 0.0),
            ("P_CG", corner, vx, vsd, np.maximum(back * vsd, slices.well_low)),
            ("M_CD", corner, vgs_cd, vdd - source, source)], slopes=True, logarithm=True)

        # compare each device with the target
        cs = cs_width * np.exp(log_cs)
        drop = r_l * (target - cs)
        below = drop < top
        rxi_error = vrxi - np.minimum(drop, top)
        cg_error = log_cg + cg_offset
        cg_by_drain = cg_slope[1] + back * cg_slope[2]
        cd_error = log_cd + cd_offset

        # solve the three by substitution through V(X)
        rxi_by_rxi = 1 + below * (vrxi >= floor) * r_l * cs * cs_slope[1]
        rxi_by_output = below * r_l * cs * cs_slope[0] * gate_by_output
        cg_by_rxi, cg_by_vx = -cg_by_drain, cg_slope[0] + cg_by_drain
        cd_by_vx, cd_by_gate = cd_slope[2] - cd_slope[1], cd_slope[0]
        weight = cg_by_rxi / rxi_by_rxi
        vx_step = ((-cg_error + weight * rxi_error - weight * rxi_by_output * cd_error / cd_by_gate)
                   / (cg_by_vx - weight * rxi_by_output + weight * rxi_by_output * cd_by_vx / cd_by_gate))
        vx_moved = vx + _clamp(vx_step, -0.1, 0.1)
        gate_step = -(cd_error + cd_by_vx * (vx_moved - vx)) / cd_by_gate
        gate_moved = vgs_cd + _clamp(gate_step, -0.1, 0.1)
        rxi_step = -(rxi_error + rxi_by_output * (vx_moved - vx + gate_moved - vgs_cd)) / rxi_by_rxi
        vrxi_moved = np.fmax(vrxi + _clamp(rxi_step, -0.2, 0.2), 0.0)
        drain_moved = _clamp(vrxi_moved, floor, top)
        low, ceiling = drain_moved + P_CG_HEADROOM, np.minimum(vx_top, drain_moved + span)
        vx_moved = _clamp(vx_moved, low, ceiling)
        gate_moved = _clamp(gate_moved, 0.0, np.minimum(vdd - np.minimum(vx_moved, source_top), gate_top))
        settled = _settled(weights, (rxi_step, vrxi_moved - vrxi), (vx_step, vx_moved - vx),
                           (gate_step, gate_moved - vgs_cd))
        if settled or iteration == ITERATIONS - 1:
            break
        vrxi, vx, vgs_cd = vrxi_moved, vx_moved, gate_moved

    # Take the last step. P_CG and M_CD reach the target only inside their brackets, as in the scalar search.
    p_cg = (np.abs(vx_step) < SETTLED) & (vx_moved == vx + vx_step) & (low <= ceiling)
    m_cd = (np.abs(gate_step) < SETTLED) & (gate_moved == vgs_cd + gate_step)
    output = vx_moved + gate_moved
    fed, _ = slices.sense(corner, bias["forward"], output)
    reference = _cs_reference(slices, bias, corner, gain * fed)
    vgs_moved, _, on_curve = slices.diode(corner, np.log(np.maximum(reference, TINY) / bias["fingers_cs"]))
    return {
        "vrxi": vrxi_moved, "vx": vx_moved, "vb_cd": output,
        "cs": cs * np.exp(cs_slope[0] * (vgs_moved - vgs_cs) + cs_slope[1] * (drain_moved - drain)),
        "vgs_cs": vgs_moved, "cs_reference": reference, "fed": fed,
        "rxi": (np.abs(rxi_step) < SETTLED) & (vrxi_moved >= floor) & (reference > 0) & on_curve,
        "servo": p_cg & m_cd,
        # The scalar search reads P_CG above the table, or M_CD with its source or drain outside it, and fails.
        "outside": (low > gate_top) | (p_cg & (vx_moved > source_top)),
    }


def _railed(slices, bias, vx, vrxi):
    """V(X), V(RXI) and the stack current with VB_CD on the rail, as model._railed finds them."""
    found = _rail(slices, bias, vx, vrxi, np.log(bias["target"]), edge=False)

    # Where the balance holds only with P_CG below the table's least V_SD, the scalar balance
    # steps from the whole stack to P_CG's current at that floor, and its search settles on the step.
    rows = np.flatnonzero(found["below"])
    if len(rows):
        again = _rail(slices, {name: values[rows] for name, values in bias.items()}, found["vx"][rows],
                      found["vrxi"][rows], found["log_stack"][rows], edge=True)
        for name, values in found.items():
            values[rows] = again[name]
    return found


def _rail(slices, bias, vx, vrxi, log_stack, edge):
    """Newton on V(X), V(RXI) and the log of the stack current with VB_CD on the rail, for the balance
    of M_CD and P_CG, or with edge for P_CG's V_SD on the table's floor."""
    corner, vdd, iref = bias["corner"], bias["vdd"], bias["iref"]
    floor, top, gate_top = slices.floor, slices.top, slices.gate_top
    back = -bias["forward"]
    span = top + bias["forward"] * (-slices.well_low - top)
    r_l, cs_width, share = bias["r_l"], model.FINGER_UM * bias["cs_units"], bias["cs_share"]
    cg_offset, cd_offset = np.log(bias["width_cg"]), np.log(bias["width_cd"])
    rail = vdd - model.servo_rail()[0]
    low = RAILED_LOW
    high = np.minimum(np.minimum(rail - M_CD_HEADROOM, slices.well_top), vdd - floor)
    fallback = 1e-3 * iref
    weights = _weights(bias["live"], SETTLED, SETTLED, SETTLED_LOG)

    vx = _clamp(vx, low, high)
    vrxi = _clamp(vrxi, floor, top)
    for iteration in range(ITERATIONS):
        # Follow the scalar balance, whose CS reference falls back to a thousandth
        # of I_REF and whose diode clamps to its curve, so that Newton sees the same function.
        stack = np.exp(log_stack)
        reference = share * stack - bias["offset"]
        positive = reference > 0
        reference = np.where(positive, reference, fallback)
        vgs_cs, diode_slope, on_curve = slices.diode(corner, np.log(reference / bias["fingers_cs"]))

        vsd = vx - vrxi
        inside = _clamp(vsd, floor, top)
        well = back * vsd
        well_inside = np.maximum(well, slices.well_low)
        (log_cd, cd_slope), (log_cs, cs_slope), (log_cg, cg_slope) = slices.lookup("id", [
            ("M_CD", corner, rail - vx, vdd - vx, vx),
            ("M_CS", corner, vgs_cs, vrxi, 0.0),
            ("P_CG", corner, vx, inside, well_inside)], slopes=True, logarithm=True)

        # weigh M_CD and V(RXI)
        cd_error = log_cd + cd_offset - log_stack
        cd_by_vx = cd_slope[2] - cd_slope[0] - cd_slope[1]
        cs = cs_width * np.exp(log_cs)
        drop = r_l * (stack - cs)
        between = (drop > floor) & (drop < top)
        rxi_error = vrxi - _clamp(drop, floor, top)
        rxi_by_vrxi = 1 + between * r_l * cs * cs_slope[1]
        gate_by_stack = diode_slope * positive * share * stack / reference
        rxi_by_stack = between * r_l * (cs * cs_slope[0] * gate_by_stack - stack)

        # Carry P_CG's log current past the table's edges along its slopes. The scalar balance
        # takes no current below the floor, and a smooth function keeps Newton from cycling there.
        cg_error = log_cg + cg_slope[1] * (vsd - inside) + cg_slope[2] * (well - well_inside) + cg_offset - log_stack

        # weigh P_CG's balance, or its V_SD on the floor
        if edge:
            last_error, last_by_vx, last_by_vrxi, last_by_stack = vsd - floor, 1.0, -1.0, 0.0
        else:
            cg_by_drain = cg_slope[1] + back * cg_slope[2]
            last_error, last_by_vx = cg_error, cg_slope[0] + cg_by_drain
            last_by_vrxi, last_by_stack = -cg_by_drain, -1.0

        # solve the three by substitution
        weight = last_by_vrxi / rxi_by_vrxi
        vx_step = ((weight * (rxi_error + rxi_by_stack * cd_error) - last_error - last_by_stack * cd_error)
                   / (last_by_vx - weight * rxi_by_stack * cd_by_vx + last_by_stack * cd_by_vx))
        vx_moved = _clamp(vx + _clamp(vx_step, -0.05, 0.05), low, high)
        stack_step = cd_error + cd_by_vx * (vx_moved - vx)
        stack_moved = log_stack + _clamp(stack_step, -0.5, 0.5)
        rxi_step = -(rxi_error + rxi_by_stack * (stack_moved - log_stack)) / rxi_by_vrxi
        rxi_moved = _clamp(vrxi + _clamp(rxi_step, -0.1, 0.1), floor, top)
        settled = _settled(weights, (vx_step, vx_moved - vx), (rxi_step, rxi_moved - vrxi),
                           (stack_step, stack_moved - log_stack))
        if settled or iteration == ITERATIONS - 1:
            break
        vx, vrxi, log_stack = vx_moved, rxi_moved, stack_moved

    # Take the last step. A root counts only inside the bracket and off the clamps that the strict pass refuses.
    root = ((np.abs(vx_step) < SETTLED) & (np.abs(rxi_step) < SETTLED) & (np.abs(stack_step) < SETTLED_LOG)
            & (vx_moved == vx + vx_step) & (vx_moved > low) & (vx_moved < high) & (rxi_moved == vrxi + rxi_step)
            & (vx_moved <= np.minimum(np.minimum(vdd, rxi_moved + span), gate_top)))
    drain = vx_moved - rxi_moved
    # The balance steps across zero at the floor only where P_CG there carries more than the stack.
    found = root & (cg_error > 0) if edge else root & (drain >= floor)
    stack = np.exp(stack_moved)
    reference = share * stack - bias["offset"]
    vgs_moved, _, on_curve = slices.diode(corner, np.log(np.maximum(reference / bias["fingers_cs"], TINY)))
    cs = cs * np.exp(cs_slope[0] * (vgs_moved - vgs_cs) + cs_slope[1] * (rxi_moved - vrxi))
    strict = (reference > 0) & on_curve & (drop >= floor)
    return {"vx": vx_moved, "vrxi": rxi_moved, "log_stack": stack_moved, "stack": stack, "vb_cd": rail,
            "cs": cs, "vgs_cs": vgs_moved, "cs_reference": reference, "valid": found & strict,
            "below": root & (drain < floor) & (not edge)}


def operating_point(slices, jobs):
    """The bias of every job at once, as model.operating_point finds it, in arrays of its fields and a flag
    valid, which is false wherever the scalar search fails; those jobs hold no numbers."""
    cache, rows = {}, []
    for job in jobs:
        point, index = job.point, slices.index(job.corner)
        rows.append((index, point.trim_code if job.code is None else job.code,
                     point.fingers_cs if job.cs_units is None else job.cs_units, job.mirror,
                     *(getattr(point, name) for name in POINT_FIELDS), point.well == "RXI",
                     *_resistors(slices, index, point, cache)))
    return _solve(slices, dict(zip(COLUMNS, np.array(rows, dtype=float).reshape(-1, len(COLUMNS)).T)))


def operating_points(slices, points, codes=(None, 0, 15)):
    """The bias of every point at every corner of slices and every code (None for the point's own), in
    arrays of shape (points, corners, codes)."""
    cache = {}
    values = np.array([[getattr(point, name) for name in POINT_FIELDS] + [point.trim_code, point.well == "RXI"]
                       for point in points], dtype=float).reshape(len(points), -1)
    resistors = np.array([[_resistors(slices, index, point, cache) for index in range(slices.count)]
                          for point in points], dtype=float).reshape(len(points), slices.count, 2)
    picked = np.array([np.nan if code is None else code for code in codes], dtype=float)
    code = np.where(np.isnan(picked), values[:, -2:-1], picked)

    # spread each value over points, corners and codes
    shape = (len(points), slices.count, len(codes))
    spread = {name: values[:, number, None, None] for number, name in enumerate(POINT_FIELDS)}
    bias = {"corner": np.arange(slices.count)[:, None], "code": code[:, None, :], "cs_units": spread["fingers_cs"],
            "mirror": 1.0, **spread, "forward": values[:, -1, None, None], "r_l": resistors[:, :, :1],
            "r_b": resistors[:, :, 1:]}
    bias = {name: np.broadcast_to(np.asarray(column, dtype=float), shape).ravel() for name, column in bias.items()}
    found = _solve(slices, bias)
    return {name: column.reshape(shape) for name, column in found.items()}


def _solve(slices, bias):
    corner = bias["corner"] = bias["corner"].astype(np.intp)
    vdd = slices.vdd[corner]

    # Solve the reference once per corner and R_B, which one np.unique finds as the distinct
    # complex numbers corner + j R_B.
    pairs, pair_row = np.unique(corner + 1j * bias["r_b"], return_inverse=True)
    currents, found = reference_currents(slices, pairs.real.astype(np.intp), pairs.imag)
    valid = found[pair_row]
    iref = bias["mirror"] * np.where(valid, currents[pair_row], model.REF_UA * 1e-6)
    target = bias["stack_ma"] * 1e-3 * iref / (bias["ref_ua"] * 1e-6)
    offset = (bias["cs_offset"] - bias["code"] * bias["trim_lsb"]) * iref
    bias.update(live=valid.astype(float), vdd=vdd, iref=iref, target=target, offset=offset,
                trim=bias["code"] * bias["trim_lsb"] * iref, zero=bias["cs_offset"] * iref,
                width_cd=model.FINGER_UM * bias["fingers_cd"], width_cg=model.FINGER_UM * bias["fingers_cg"])

    # hold the target less the servo's shortfall at the headroom that the target leaves, else rail
    rail = vdd - model.servo_rail()[0]
    first = _held(slices, bias)
    held_first = first["servo"] & (first["vb_cd"] <= rail)
    short = np.zeros_like(target)
    for index in np.unique(corner):
        rows = corner == index
        short[rows] = model.shortfall(slices.corners[index], vdd[rows] - first["vb_cd"][rows])
    stack = np.where(held_first, target * (1 - short), target)
    held = _held(slices, {**bias, "target": stack})
    valid &= held["rxi"] & ~held["outside"] & (first["rxi"] & ~first["outside"] | ~held_first)
    railed = ~held_first | ~held["servo"] | (held["vb_cd"] > rail)
    result = {"vx": held["vx"], "vrxi": held["vrxi"], "vb_cd": held["vb_cd"], "stack": stack,
              "cs": held["cs"], "vgs_cs": held["vgs_cs"], "cs_reference": held["cs_reference"], "fed": held["fed"]}
    rows = np.flatnonzero(railed & valid)
    if len(rows):
        # on the rail the CS reference no longer moves, so the rail's Newton takes it as a fixed offset
        part = {name: values[rows] for name, values in bias.items()}
        fed, _ = slices.sense(part["corner"], part["forward"], part["vdd"] - model.servo_rail()[0])
        part["offset"] = -_cs_reference(slices, part, part["corner"], part["cs_share"] * part["fingers_cd"] * fed)
        part["cs_share"] = np.zeros_like(fed)
        rail = _railed(slices, part, held["vx"][rows], held["vrxi"][rows])
        rail["fed"] = fed
        for name, values in result.items():
            values[rows] = rail[name]
        valid[rows] &= rail["valid"]

    # read the saturation margins
    vx, vrxi = result["vx"], result["vrxi"]
    vsd = vx - vrxi
    well = -bias["forward"] * vsd
    valid &= (vsd <= slices.top) & (well >= slices.well_low) & (vx <= slices.gate_top)
    cs_vdss, cg_vdss = slices.lookup("vdss", [
        ("M_CS", corner, result["vgs_cs"], _clamp(vrxi, slices.floor, slices.top), 0.0),
        ("P_CG", corner, _clamp(vx, 0.0, slices.gate_top), _clamp(vsd, slices.floor, slices.top),
         np.maximum(well, slices.well_low))])

    unit = result["cs_reference"] / bias["fingers_cs"]
    fed_units = unit + bias["cs_offset"] * iref / bias["fingers_cs"] * _factors(slices, corner, result["vgs_cs"])[2]
    sense, _ = slices.sense(corner, bias["forward"], result["vb_cd"], stack=True)
    copy, _ = slices.sense(corner, bias["forward"], result["vb_cd"])
    dumped = model.dumped_current(bias["code"], bias["trim_lsb"], iref, bias["fingers_cs"])
    power = vdd * (result["stack"] + fed_units + dumped
                   + model.bias_current(bias["fingers_cd"], iref, target, result["stack"], sense, copy, bias["mirror"]))
    result.update(
        iref=iref, target=target, railed=railed, forward=-well, code=bias["code"].astype(int),
        cs_units=bias["cs_units"], cs_margin=vrxi - cs_vdss, cg_margin=vsd - cg_vdss, power=power, bench_power=power,
        sense=sense, vrb=iref / bias["mirror"] * bias["r_b"])

    # blank every number of a job without an operating point
    numbers = [name for name in FIELDS if name not in ("railed", "code")]
    table = np.array([np.broadcast_to(result[name], valid.shape) for name in numbers], dtype=float)
    table[:, ~valid] = np.nan
    result.update(zip(numbers, table))
    result["railed"] = railed & valid
    return {**{name: result[name] for name in FIELDS}, "valid": valid}


def least_margins(found):
    """The least CS and CG saturation margins over the codes (the last axis), as engine.bias takes them, and
    whether every code has an operating point."""
    valid = found["valid"].all(axis=-1)
    least = {name: np.where(valid, found[name].min(axis=-1), np.nan) for name in ("cs_margin", "cg_margin")}
    return {**least, "valid": valid}
