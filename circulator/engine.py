"""Sizing engine: least area at every locked corner."""

import math
import time
import tomllib
from dataclasses import fields, replace
from pathlib import Path

import numpy as np

from . import bias as bias_block, model, netlist, passives, sparams, tables
from .well import junction

# variables of the optimisation, in the order of the vector
VARIABLES = ("fingers_cd", "fingers_cg", "fingers_cs", "r_t", "r_l", "c_ant", "c_rx", "c_txd", "c_txs",
             "stack_ma", "cs_share", "cs_offset")
ROWS = ("t21", "t32", "is31", "rl1", "rl2", "rl3")
SLACKS = ROWS + ("power", "cs_saturation", "cg_saturation", "forward", "trim_low", "trim_high")
CROSSINGS = [
    ("ss_cold", "ss_cold", 1.14, -40.0, "typ", "typ"),
    ("ff_hot", "ff_hot", 1.14, 85.0, "typ", "typ"),
    ("sf", "sf", 1.2, 27.0, "typ", "typ"),
    ("fs", "fs", 1.2, 27.0, "typ", "typ"),
    ("ss_hot_bcs", "ss_hot", 1.14, 85.0, "bcs", "bcs"),
    ("ff_cold_wcs", "ff_cold", 1.26, -40.0, "wcs", "wcs"),
    ("tt_wcs_res", "tt", 1.2, 27.0, "wcs", "typ"),
    ("tt_bcs_res", "tt", 1.2, 27.0, "bcs", "typ"),
]
GENERATOR = "python -m circulator size"


class SpecError(Exception):
    pass


class Infeasible(Exception):
    def __init__(self, message, binding, point=None):
        super().__init__(message)
        self.binding = binding
        self.point = point


# specification

def _toml(path, kind):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such {kind}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not a readable TOML file ({error})") from None


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: '{key}' must be a number, got {value!r}")
    return float(value)


def load_spec(path):
    """The engine's specification: the locked limits, the band, the margins and the bounds."""
    path = Path(path)
    data = _toml(path, "specification")
    limits_path = data.get("limits")
    if not isinstance(limits_path, str):
        raise SpecError(f"{path}: 'limits' must name the locked limits file")
    root = path.resolve().parent.parent
    limits = _toml(root / limits_path, "limits file")

    # corners and rows from the lock
    corners = []
    for corner in limits.get("corner", []):
        where = f"{limits_path} corner {corner.get('name')}"
        params = corner.get("params", {})
        corners.append({"name": corner.get("name"), "process": corner.get("process"), "vdd": _number(corner, "vdd", where),
                        "temp": _number(corner, "temp", where), "res": corner.get("res"), "cap": corner.get("cap"),
                        "fstart": _number(params, "fstart", where), "fstop": _number(params, "fstop", where)})
    rows = {}
    for row in limits.get("spec", []):
        if row.get("stretch") or row.get("samples"):
            continue
        figure = str(row.get("figure", ""))
        rows[row.get("name")] = (figure, row.get("min"), row.get("max"))
    for name in ROWS + ("power", "area"):
        if name not in rows:
            raise SpecError(f"{limits_path}: no binding row {name}")
    # the supply at which the power row is judged, where the row names one
    at = next(row for row in limits["spec"] if row.get("name") == "power").get("at", {})
    power_vdd = at.get("vdd") if isinstance(at, dict) else None
    if power_vdd is not None and (isinstance(power_vdd, bool) or not isinstance(power_vdd, (int, float))):
        raise SpecError(f"{limits_path}: the power row's supply {power_vdd!r} is not one number")
    if not corners:
        raise SpecError(f"{limits_path}: no corners")

    margins = data.get("margin")
    if not isinstance(margins, dict):
        raise SpecError(f"{path}: no [margin] table")
    spec = {"path": path, "limits": limits_path, "corners": corners, "rows": rows, "margin": {},
            "power_vdd": None if power_vdd is None else float(power_vdd)}
    for name in ROWS + ("power", "area", "saturation", "forward"):
        spec["margin"][name] = _number(margins, name, f"{path} [margin]")
        if name != "forward" and spec["margin"][name] < 0:
            raise SpecError(f"{path} [margin]: '{name}' must not be negative")

    bounds = data.get("bounds")
    if not isinstance(bounds, dict):
        raise SpecError(f"{path}: no [bounds] table")
    spec["bounds"] = {}
    for name in VARIABLES:
        pair = bounds.get(name)
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(v, (int, float)) and not
                                                                  isinstance(v, bool) for v in pair)
                and pair[0] < pair[1]):
            raise SpecError(f"{path} [bounds]: '{name}' must be [low, high] with low < high")
        spec["bounds"][name] = (float(pair[0]), float(pair[1]))
    wells = data.get("wells", ["X", "RXI"])
    if not isinstance(wells, list) or not wells or any(item not in ("X", "RXI") for item in wells):
        raise SpecError(f"{path}: 'wells' must list X and/or RXI")
    spec["wells"] = wells
    spec["points"] = int(_number(data, "points", str(path)))

    # wiring capacitance of the drawn cell, by model net or pair of nets
    wiring = data.get("parasitics", {})
    if not isinstance(wiring, dict):
        raise SpecError(f"{path}: [parasitics] must be a table")
    spec["parasitics"] = {}
    for name, value in wiring.items():
        nets = name.split("-")
        if len(nets) > 2 or any(net not in model.NODES for net in nets):
            raise SpecError(f"{path} [parasitics]: '{name}' is not a net or a pair of nets of the model")
        spec["parasitics"][name] = _number(wiring, name, f"{path} [parasitics]")
        if spec["parasitics"][name] < 0:
            raise SpecError(f"{path} [parasitics]: '{name}' must not be negative")
    spec["trim_codes"] = 16
    return spec


# corners

def make_corner(name, table_name, vdd, temp, res, cap, tables_folder, passives_folder, wiring=None):
    values = passives.characterize(res, cap, temp, passives_folder)
    return model.Corner(
        name=name, table=tables.load(table_name, tables_folder), vdd=vdd, temp=temp, passives=values,
        parasitics=dict(wiring or {}), junction=junction(),
        resistance=lambda ohm, w_um=4.0: passives.resistance(values, ohm, w_um),
        capacitance=lambda pf, count=1: passives.capacitance(values, pf, count),
        substrate=lambda ohm, w_um=4.0: passives.substrate_capacitance(values, ohm, w_um))


def locked_corners(spec, tables_folder="build/tables", passives_folder="build/passives"):
    return [make_corner(c["name"], c["name"], c["vdd"], c["temp"], c["res"], c["cap"], tables_folder,
                        passives_folder, spec["parasitics"]) for c in spec["corners"]]


def crossing_corners(spec, tables_folder="build/tables", passives_folder="build/passives"):
    return [make_corner(*entry, tables_folder, passives_folder, spec["parasitics"]) for entry in CROSSINGS]


# evaluation

# The floorplan is a 3 x 3 grid of equal slots around the core, so the cell's
# side is three times the largest MIM piece plus 13.6 um of gaps and edges.
# The core's width was measured on drawn cells: 50.78 um at 20 + 20 fingers of
# M_CD and P_CG and 60.98 um at 30 + 30.
FLOOR_EDGE_UM = 13.6
CORE_BASE_UM = 30.38
CORE_FINGER_UM = 0.51
BYPASS_PF = 10.0


def pieces(point):
    """(group, pieces, pF) of every MIM of the cell."""
    return [("C_ANT", 2, point.c_ant), ("C_RX", 2, point.c_rx), ("C_TXD", 1, point.c_txd),
            ("C_TXS", 1, point.c_txs), ("C_BYP", 2, BYPASS_PF)]


def area(point):
    """Summed gate and MIM area in um2."""
    gates = sum(point.widths().values()) * model.CORE_L_UM
    mim = 0.0
    for name, count, picofarads in pieces(point)[:4]:
        count, side = netlist.cap_pieces(picofarads, count)
        mim += count * side * side
    return gates + mim


def core_width(point):
    return CORE_BASE_UM + CORE_FINGER_UM * (point.fingers_cd + point.fingers_cg)


def cell_side(point):
    """Side of the drawn cell in um, from the largest MIM piece and the core."""
    side = max(netlist.cap_pieces(picofarads, count)[1] for _, count, picofarads in pieces(point))
    return 3 * max(side, core_width(point)) + FLOOR_EDGE_UM


def band(spec, points=None):
    corner = spec["corners"][0]
    return np.linspace(corner["fstart"], corner["fstop"], points or spec["points"])


def bias(point, corner, codes=(0, 15)):
    """The operating point at the nominal code, the least saturation margins over it and codes, and the
    devices' small-signal parameters.

    The caps enter none of them, so points that differ only in their caps share them."""
    op = model.operating_point(point, corner)
    margins = {"cs_margin": op["cs_margin"], "cg_margin": op["cg_margin"]}
    for code in codes:
        other = model.operating_point(point, corner, code=code)
        margins["cs_margin"] = min(margins["cs_margin"], other["cs_margin"])
        margins["cg_margin"] = min(margins["cg_margin"], other["cg_margin"])
    return op, margins, model.devices(point, corner, op)


# bias() by the point's variables other than the caps, its corner and its codes, so that the steps of an
# optimiser that move only the caps reuse it; each entry keeps its corner, whose id is in the key
BIASES = {}
BIAS_ENTRIES = 4096


def cached_bias(point, corner, codes):
    key = (tuple(getattr(point, item.name) for item in fields(point) if item.name not in CAPS), id(corner),
           tuple(codes))
    entry = BIASES.get(key)
    if entry is None or entry[0] is not corner:
        if len(BIASES) >= BIAS_ENTRIES:
            BIASES.clear()
        entry = BIASES[key] = (corner, bias(point, corner, codes))
    return entry[1]


def evaluate(point, corner, frequencies, codes=(0, 15), layout=True, biased=None):
    """Figures, bias and the saturation margins of one point at one corner; biased is bias()'s answer."""
    op, margins, parts = biased or cached_bias(point, corner, codes)
    figures = sparams.figures(model.s_parameters(point, corner, op, frequencies, layout=layout, parts=parts))
    result = {name: figures[f"{name}_db"] for name in ROWS}
    result.update({"power_mw": op["power"] * 1e3, "bench_power_mw": op["bench_power"] * 1e3, "op": op,
                   "forward": op["forward"], **margins})
    return result


# evaluation on arrays

# stacked tables by the corners they hold, kept while those corner objects live
SLICES = {}


def slices_of(corners):
    from . import arrays
    key = tuple(id(corner) for corner in corners)
    entry = SLICES.get(key)
    if entry is None or any(held is not corner for held, corner in zip(entry[0], corners)):
        if len(SLICES) >= 8:
            SLICES.clear()
        entry = SLICES[key] = (list(corners), arrays.Slices(corners, quantities=("id", "vdss") + model.INTRINSIC))
    return entry[1]


def evaluate_many(points, corners, frequencies, codes=(0, 15), layout=True):
    """evaluate()'s answer for every point at every corner, as a list of lists; None where a corner has no
    operating point at the nominal code or at one of the codes."""
    from . import arrays
    slices = slices_of(corners)
    found = arrays.operating_points(slices, points, codes=(None,) + tuple(codes))
    margins = arrays.least_margins(found)

    # the cases that have an operating point at every code, each at the nominal code and then at the others
    cases, places = [], []
    for number, point in enumerate(points):
        for position, corner in enumerate(corners):
            if margins["valid"][number, position]:
                for slot in range(1 + len(codes)):
                    op = {name: values[number, position, slot] for name, values in found.items()}
                    op["railed"] = bool(op["railed"])
                    cases.append((point, corner, op))
                places.append((number, position))
    results = [[None] * len(corners) for _ in points]
    if not cases:
        return results

    # devices of every case from one gather of the tables
    table_of = np.array([slices.index(corner) for _, corner, _ in cases])
    layouts = [model.biases(point, corner.vdd, op) for point, corner, op in cases]
    names = list(layouts[0])
    columns, requests = {}, []
    for name in names:
        columns[name] = [np.array([entry[name][item] for entry in layouts], dtype=float) for item in (1, 2, 4, 5)]
        bias = np.array([entry[name][3] for entry in layouts], dtype=float).T
        bias[1] = np.maximum(bias[1], slices.floor)
        requests.append((name, table_of, bias[0], bias[1], bias[2]))
    looked = slices.values(model.INTRINSIC, requests)
    parts = {}
    for number, name in enumerate(names):
        kind = layouts[0][name][0]
        values = {quantity: found[number] for quantity, found in looked.items()}
        parts[name] = model.part(values, *columns[name], slices.fringes[kind][table_of].T,
                                 lambda side, volts, kind=kind: slices.junction_terms(kind, side, table_of, volts),
                                 slices.gates[kind][table_of])

    # small-signal solve over the band at the nominal code, and at the band centre at the other codes
    nodes, conductance, capacitance = model.networks(cases, layout=layout, parts=parts)
    stride = 1 + len(codes)
    matrices = model.y_to_s(model.reduce(nodes, conductance[::stride], capacitance[::stride], frequencies))
    centre = np.array([float(np.mean(frequencies))])
    if codes:
        others = np.ones(len(cases), dtype=bool)
        others[::stride] = False
        at_codes = model.y_to_s(model.reduce(nodes, conductance[others], capacitance[others], centre))
        at_codes = at_codes[:, 0, 2, 0].reshape(len(places), len(codes))
    for index, (number, position) in enumerate(places):
        point, _, op = cases[index * stride]
        # a case whose S-matrix has no dB figure scores as one without an operating point
        try:
            figures = sparams.figures(matrices[index])
        except ValueError:
            continue
        result = {name: figures[f"{name}_db"] for name in ROWS}
        result.update({"power_mw": op["power"] * 1e3, "bench_power_mw": op["bench_power"] * 1e3, "op": op,
                       "forward": op["forward"], "cs_margin": margins["cs_margin"][number, position],
                       "cg_margin": margins["cg_margin"][number, position]})
        if tuple(codes) == TRIM_ENDS:
            result.update(trim_window(point, op, at_codes[index]))
        results[number][position] = result
    return results


TRIM_ENDS = (0, 15)


def trim_window(point, op, ends):
    """The code of least |S31| at the band centre, from S31 at codes 0 and 15, the mismatch spread in codes, and
    the codes that the two leave inside the range on either side.

    S31 is taken as linear in the code between the ends, so the least |S31| is at c = -Re(S0 D*) / |D|^2."""
    first, last = ends
    slope = (last - first) / (TRIM_ENDS[1] - TRIM_ENDS[0])
    if abs(slope) == 0 or not np.isfinite(slope):
        return {"trim_best": math.nan, "trim_spread": math.nan, "trim_low": -1.0, "trim_high": -1.0}
    best = TRIM_ENDS[0] - float(np.real(first * np.conj(slope))) / abs(slope) ** 2
    spread = 3 * mirror_sigma(point) * op["cs_reference"] / (point.trim_lsb * op["iref"])
    return {"trim_best": best, "trim_spread": spread, "trim_low": best - spread - TRIM_ENDS[0],
            "trim_high": TRIM_ENDS[1] - spread - best}


# the sizing draws the LSB as this many copies of I_REF / 5 into the diode unit
TRIM_UNITS = 1


def unit_lsb(point, units=TRIM_UNITS):
    """The LSB of units copies of I_REF / 5 into the diode unit, in I_REF at M_CS."""
    return units * point.fingers_cs / bias_block.FIFTHS


def row_slacks(spec, figures, power_mw):
    """Slack of each binding row and of the power at one corner, with the specification's margins."""
    margin = spec["margin"]
    found = {}
    for name in ROWS:
        _, low, high = spec["rows"][name]
        if low is not None:
            found[name] = figures[name] - (low + margin[name])
        if high is not None:
            found[name] = (high - margin[name]) - figures[name]
    found["power"] = (spec["rows"]["power"][2] - margin["power"]) - power_mw
    return found


def slacks(spec, result):
    """Slack of every constraint at one corner; negative misses."""
    margin = spec["margin"]
    found = row_slacks(spec, result, result["power_mw"])
    found["cs_saturation"] = result["cs_margin"] - margin["saturation"]
    found["cg_saturation"] = result["cg_margin"] - margin["saturation"]
    found["forward"] = margin["forward"] - result["forward"]
    if "trim_low" in result:
        found["trim_low"] = result["trim_low"]
        found["trim_high"] = result["trim_high"]
    return found


def worst(items):
    """The least of (value, label) pairs; the first of equal values wins."""
    best = None
    for value, label in items:
        if best is None or value < best[0]:
            best = (value, label)
    if best is None:
        raise ValueError("nothing to pick from")
    return best


def least(candidates):
    """The candidate of least area among (area, label, item); the first of equal areas wins."""
    best = None
    for entry in candidates:
        if best is None or entry[0] < best[0]:
            best = entry
    if best is None:
        raise ValueError("nothing to pick from")
    return best


# optimisation

def to_point(base, vector, names=VARIABLES):
    """The base point with the variables of the vector, and the sizing's LSB at its M_CS."""
    point = replace(base, **dict(zip(names, (float(value) for value in vector))))
    return replace(point, trim_lsb=unit_lsb(point)) if "fingers_cs" in names else point


def start(spec, well):
    """The architecture's body-tie trial, in the table's 10 um fingers and inside the floorplan."""
    point = model.Point(fingers_cd=25, fingers_cg=25, fingers_cs=6, r_t=130, r_l=220, c_ant=10, c_rx=10,
                        c_txd=5, c_txs=5, stack_ma=1.6, cs_share=0.41, cs_offset=4.0, well=well)
    values = []
    for name in VARIABLES:
        low, high = spec["bounds"][name]
        values.append(min(max(getattr(point, name), low), high))
    return to_point(point, values)


def cell_constraints(spec, point):
    """Slacks of the area limit (in thousands of um2, to weigh like a dB) and of the core's fit."""
    side = max(netlist.cap_pieces(picofarads, count)[1] for _, count, picofarads in pieces(point))
    values = [(spec["rows"]["area"][2] - spec["margin"]["area"] - cell_side(point) ** 2) / 1000,
              side - core_width(point) - 1.0]
    return ["cell:area", "cell:core_fit"], values


def constraints_many(spec, points, corners, frequencies):
    """Every slack of every point at every corner: the labels and an array (points, slacks).

    A corner without an operating point scores -1 on each of its slacks."""
    try:
        results = evaluate_many(points, corners, frequencies)
    except tables.TableError:
        # a point outside the tables, judged one at a time so that only it scores -1
        if len(points) == 1:
            results = [[None] * len(corners)]
        else:
            rows = [constraints_many(spec, [point], corners, frequencies) for point in points]
            return rows[0][0], np.vstack([values for _, values in rows])
    labels, rows = None, []
    for point, found in zip(points, results):
        names, values = cell_constraints(spec, point)
        for corner, result in zip(corners, found):
            slack = dict.fromkeys(SLACKS, -1.0) if result is None else slacks(spec, result)
            for name in SLACKS:
                names.append(f"{corner.name}:{name}")
                values.append(slack[name])
        labels = labels or names
        rows.append(values)
    return labels, np.array(rows, dtype=float)


def constraints_at(spec, point, corners, frequencies):
    """Every slack at every corner, as a flat list with labels."""
    labels, values = constraints_many(spec, [point], corners, frequencies)
    return labels, values[0]


# SLSQP's step for the finite differences of the scaled variables
STEP = 1e-3


def optimise(spec, corners, base, log=print, iterations=60, fixed=(), reserve=0.0, counter=None):
    """Least area from a start point by SLSQP on scaled variables; fixed names keep their values.

    counter, a dict, counts the constraint evaluations in its key 'n'."""
    from scipy import optimize
    names = [name for name in VARIABLES if name not in fixed]
    bounds = [spec["bounds"][name] for name in names]
    scale = np.array([high for _, high in bounds])
    upper = np.array([high for _, high in bounds]) / scale
    frequencies = band(spec)
    cache = {}

    def objective(scaled):
        return area(to_point(base, scaled * scale, names)) / 1e4

    # SLSQP ends on its last iterate, which need not meet the constraints, so the least-area point that
    # met them on the way is kept
    kept = []

    def slacks_of(vectors):
        keys = [tuple(np.round(vector, 12)) for vector in vectors]
        new = [(key, vector) for key, vector in zip(keys, vectors) if key not in cache]
        if new:
            points = [to_point(base, vector * scale, names) for _, vector in new]
            _, values = constraints_many(spec, points, corners, frequencies)
            for (key, _), point, row in zip(new, points, values):
                cache[key] = row - reserve
                if np.min(row) >= 0:
                    kept.append((area(point), len(kept), point))
            if counter is not None:
                counter["n"] = counter.get("n", 0) + len(new)
        return [cache[key] for key in keys]

    def slack(scaled):
        return slacks_of([scaled])[0]

    # the forward steps of every variable in one batch, stepping back from an upper bound
    def slack_jacobian(scaled):
        signs = np.where(scaled + STEP > upper, -1.0, 1.0)
        steps = [scaled + sign * STEP * unit for sign, unit in zip(signs, np.eye(len(scaled)))]
        values = slacks_of([scaled] + steps)
        return np.array([(row - values[0]) / (sign * STEP) for sign, row in zip(signs, values[1:])]).T

    x0 = np.array([getattr(base, name) for name in names]) / scale
    started = time.monotonic()
    result = optimize.minimize(objective, x0, method="SLSQP", bounds=[(low / s, high / s) for (low, high), s in
                                                                       zip(bounds, scale)],
                               constraints=[{"type": "ineq", "fun": slack, "jac": slack_jacobian}],
                               options={"maxiter": iterations, "ftol": 1e-5, "eps": STEP})
    missed = np.min(slack(result.x)) < 0
    if missed and kept:
        # the last iterate often misses by a few thousandths, so the segment from the least-area point that
        # met every constraint towards it is halved SEGMENT_STEPS times; each point that holds is kept
        start_x = np.array([getattr(least(kept)[2], name) for name in names]) / scale
        low, high = 0.0, 1.0
        for _ in range(SEGMENT_STEPS):
            middle = (low + high) / 2
            if np.min(slack(start_x + middle * (result.x - start_x))) + reserve >= 0:
                low = middle
            else:
                high = middle
    point = to_point(base, result.x * scale, names)
    log(f"size: well at {base.well}, {len(names)} variables: {result.message} after {result.nit} iterations, "
        f"{time.monotonic() - started:.0f} s, area {area(point):.0f} um2")
    if missed and kept:
        point = least(kept)[2]
        log(f"size: the last iterate misses, so the least area that met every constraint, on the way or on the "
            f"segment towards the last iterate, {area(point):.0f} um2, is kept")
    return point


def rounded(spec, point, corners, fingers=None):
    """Whole fingers, and passives on a 1 fF and 0.1 ohm grid."""
    changes = fingers or {name: float(round(getattr(point, name))) for name in FINGERS}
    for name in ("c_ant", "c_rx", "c_txd", "c_txs"):
        changes[name] = math.ceil(getattr(point, name) * 1000 - 1e-6) / 1000
    for name in ("r_t", "r_l"):
        changes[name] = round(getattr(point, name), 1)
    changes["stack_ma"] = round(point.stack_ma, 3)
    changes["cs_share"] = round(point.cs_share, 4)
    changes["cs_offset"] = round(point.cs_offset, 4)
    point = replace(point, **changes)
    return replace(point, trim_lsb=unit_lsb(point))


def whole_fingers(spec, point, corners, frequencies):
    """Of the finger counts next to the optimum, the one with the largest least slack."""
    import itertools
    options = [sorted({math.floor(getattr(point, name)), math.ceil(getattr(point, name))}) for name in FINGERS]
    found = []
    for counts in itertools.product(*options):
        candidate = rounded(spec, point, corners, dict(zip(FINGERS, map(float, counts))))
        values = constraints_at(spec, candidate, corners, frequencies)[1]
        found.append((-float(np.min(values)), counts, candidate))
    return worst(((value, index) for index, (value, _, _) in enumerate(found)))[1], found


def restore(spec, corners, point, log=print, iterations=40, fixed=()):
    """Raise the least slack to zero or above by moving the variables that are not fixed."""
    from scipy import optimize
    names = [name for name in VARIABLES if name not in fixed]
    bounds = [spec["bounds"][name] for name in names]
    scale = np.array([high for _, high in bounds])
    frequencies = band(spec)

    x0 = np.array([getattr(point, name) for name in names]) / scale
    started = time.monotonic()

    def least_slack(scaled):
        candidate = to_point(point, scaled * scale, names)
        return float(np.min(constraints_at(spec, candidate, corners, frequencies)[1]))

    before = least_slack(x0)
    result = optimize.minimize(lambda scaled: -least_slack(scaled), x0, method="Nelder-Mead",
                               bounds=[(low / s, high / s) for (low, high), s in zip(bounds, scale)],
                               options={"maxfev": iterations * len(names), "xatol": 1e-4, "fatol": 1e-4})
    moved = to_point(point, result.x * scale, names)
    log(f"size: restored the least slack from {before:.3f} to {-result.fun:.3f} in {result.nfev} "
        f"evaluations, {time.monotonic() - started:.0f} s")
    return moved


def check(spec, point, corners, frequencies):
    labels, values = constraints_at(spec, point, corners, frequencies)
    return [(label, value) for label, value in zip(labels, values) if value < 0]


FINGERS = ("fingers_cd", "fingers_cg", "fingers_cs")
BIAS = ("stack_ma", "cs_share", "cs_offset")
CAPS = ("c_ant", "c_rx", "c_txd", "c_txs")

# slack held back while optimising, so that rounding to whole fingers and to the grid does not undo it
RESERVE = 0.02
# halvings of the segment from the least-area point that met every constraint to SLSQP's last iterate
SEGMENT_STEPS = 12
RESTORES = 3


# rounds over the caps, and halvings of each cap's interval in a round
POLISH_ROUNDS = 2
POLISH_STEPS = 12


def polish(spec, corners, point, frequencies, log=print):
    """Shrink each coupling cap in turn as far as every constraint still holds.

    SLSQP stops at its iteration limit and the restore raises slack without regard to area, so a cap can be
    left larger than it needs to be: a grid of 2 % cap steps found 62 um2 less than the engine
    without this step (tests/cases/grid_least.toml). Each cap's interval from its lower bound to its
    value is halved POLISH_STEPS times, keeping the upper end on a point that meets every constraint, and
    the cap is then rounded up to the 1 fF grid; a value is taken only if it is checked to hold. A cap that
    starts off the grid can end a little above its start, on the grid."""
    def holds(candidate):
        return not check(spec, candidate, corners, frequencies)

    before = area(point)
    for _ in range(POLISH_ROUNDS):
        for name in CAPS:
            low, high = spec["bounds"][name][0], getattr(point, name)
            if holds(replace(point, **{name: low})):
                high = low
            else:
                for _ in range(POLISH_STEPS):
                    middle = (low + high) / 2
                    if holds(replace(point, **{name: middle})):
                        high = middle
                    else:
                        low = middle
            candidate = replace(point, **{name: math.ceil(high * 1000 - 1e-6) / 1000})
            if getattr(candidate, name) != getattr(point, name) and holds(candidate):
                point = candidate
    log(f"size: polishing the caps took the area from {before:.0f} to {area(point):.0f} um2")
    return point


def size_from(spec, corners, base, log=print, iterations=60):
    """The least-area point from one start that meets every constraint after rounding, or None and the
    last point tried."""
    frequencies = band(spec)
    well = base.well

    # SLSQP keeps to the constraints far better from a point that meets them
    base = restore(spec, corners, base, log)
    best = optimise(spec, corners, base, log, iterations, reserve=RESERVE)

    # whole fingers move the optimum, so the other variables settle again around them
    index, found = whole_fingers(spec, best, corners, frequencies)
    point = found[index][2]
    misses = check(spec, point, corners, frequencies)
    for _ in range(RESTORES):
        if not misses:
            break
        log(f"size: well at {well}: fingers {found[index][1]} miss "
            + ", ".join(f"{label} by {-value:.3f}" for label, value in misses))
        point = rounded(spec, restore(spec, corners, point, log, fixed=FINGERS), corners,
                        {name: getattr(point, name) for name in FINGERS})
        misses = check(spec, point, corners, frequencies)
    if misses:
        log(f"size: well at {well}: misses " + ", ".join(f"{label} by {-value:.3f}" for label, value in misses))
        return None, point

    # with the fingers whole, SLSQP over the caps alone converges where it did not over all twelve
    caps_only = optimise(spec, corners, point, log, iterations, fixed=[name for name in VARIABLES if name not in CAPS])
    if not check(spec, caps_only, corners, frequencies) and area(caps_only) < area(point):
        point = caps_only
    point = polish(spec, corners, point, frequencies, log)
    if check(spec, point, corners, frequencies):
        raise RuntimeError("polishing left a point that misses, which it must never take")
    written = as_written(spec, point, corners[0])
    misses = check(spec, written, corners, frequencies)
    if misses:
        # the bias ratios are whole fingers now, so the other values settle again around them
        log(f"size: well at {well}: as written, the point misses "
            + ", ".join(f"{label} by {-value:.5f}" for label, value in misses))
        restored = restore(spec, corners, written, log, fixed=FINGERS + BIAS)
        written = as_written(spec, polish(spec, corners, restored, frequencies, log)
                             if not check(spec, restored, corners, frequencies) else restored, corners[0])
        misses = check(spec, written, corners, frequencies)
    if misses:
        log(f"size: well at {well}: as written again, the point misses "
            + ", ".join(f"{label} by {-value:.5f}" for label, value in misses))
        return None, written
    return written, written


def recounted(spec, corners, point, log=print):
    """A sized point with its bias drawn again as whole fingers, and its caps and resistors settled around the
    new counts where those cost a constraint, without sizing it again."""
    frequencies = band(spec)
    written = as_written(spec, point, corners[0])
    misses = check(spec, written, corners, frequencies)
    if misses:
        log("size: with the bias drawn again, the point misses "
            + ", ".join(f"{label} by {-value:.5f}" for label, value in misses))
        for fixed in (FINGERS + BIAS, FINGERS):
            restored = restore(spec, corners, written, log, fixed=fixed)
            if not check(spec, restored, corners, frequencies):
                restored = polish(spec, corners, restored, frequencies, log)
            written = as_written(spec, restored, corners[0])
            misses = check(spec, written, corners, frequencies)
            if not misses:
                break
            log("size: settled again, the point misses "
                + ", ".join(f"{label} by {-value:.5f}" for label, value in misses))
    return written


# SLSQP ends in different local optima from nearby starts, so the engine starts from the given point and
# from STARTS - 1 others spread about it by up to SPREAD either way, drawn with a fixed seed
STARTS = 8
SPREAD = 1.25
SEED = 2412


def starts(spec, base, count=STARTS, seed=SEED):
    generator = np.random.default_rng(seed)
    found = [base]
    for _ in range(count - 1):
        factors = np.exp(generator.uniform(-math.log(SPREAD), math.log(SPREAD), len(VARIABLES)))
        values = []
        for name, factor in zip(VARIABLES, factors):
            low, high = spec["bounds"][name]
            # cs_offset may be negative or zero, so it moves by a share of its range instead
            value = getattr(base, name) + (factor - 1) * (high - low) if name == "cs_offset" else \
                getattr(base, name) * factor
            values.append(min(max(value, low), high))
        found.append(to_point(base, values))
    return found


# what the workers share, set before the pool forks, because the corners hold tables that do not pickle
SHARED = {}


def _size_job(job):
    base, number = job
    lines = []
    point, last = size_from(SHARED["spec"], SHARED["corners"], base, lines.append, SHARED["iterations"])
    return number, point, last, lines


def size(spec, corners, log=print, iterations=60, first=None, count=STARTS):
    """The least-area point over the well ties and the starts that meets every constraint after rounding."""
    import multiprocessing
    import os
    jobs = []
    for well in spec["wells"]:
        base = start(spec, well) if first is None else replace(first, well=well)
        # R_B as the sizes file holds it, so that I_REF does not move when the point is written
        base.r_b = round(model.reference_resistor(corners[0], base.ref_ua), 1)
        jobs += [(item, len(jobs) + number) for number, item in enumerate(starts(spec, base, count))]

    # one start a process
    slices_of(corners)
    SHARED.update(spec=spec, corners=corners, iterations=iterations)
    with multiprocessing.get_context("fork").Pool(min(len(jobs), os.cpu_count() or 1)) as pool:
        results = sorted(pool.map(_size_job, jobs), key=lambda item: item[0])
    candidates, last = [], None
    for number, point, tried, lines in results:
        for line in lines:
            log(f"size: start {number}: {line.removeprefix('size: ')}")
        last = tried
        if point is not None:
            log(f"size: start {number} ends at {area(point):.0f} um2")
            candidates.append((area(point), number, point))
    if not candidates:
        labels, values = constraints_at(spec, last, corners, band(spec))
        binding = sorted(zip(values, labels))[:8]
        raise Infeasible("no start and well tie meets every constraint", binding, last)
    return least(candidates)[2]


# trim, balance and faults

# the power bench holds TRIM at the code whose copies draw the most current
POWER_CODE = 15

def best_code(point, corner, frequency, codes=range(16), cs_units=None):
    """The code of least |S31| at one frequency, ties to the lower code, and its S31 in dB."""
    found = []
    for code in codes:
        op = model.operating_point(point, corner, code=code, cs_units=cs_units)
        s31 = abs(model.s_parameters(point, corner, op, [frequency])[0, 2, 0])
        found.append((s31, code))
    s31, code = worst(found)
    return code, -20 * math.log10(s31)


def trim_range(point, corners, frequency, sigma):
    """The LSB (in I_REF) whose 16 codes cover the corners' best currents and 3 sigma of the CS mirror."""
    from scipy import optimize
    wanted = []
    for corner in corners:
        def residual(code):
            # a code that drives the CS reference negative has no operating point, so it scores as a
            # total reflection, |S31| = 1, worse than any code that has one
            try:
                op = model.operating_point(point, corner, code=code)
            except model.ModelError:
                return 1.0
            return abs(model.s_parameters(point, corner, op, [frequency])[0, 2, 0])
        best = optimize.minimize_scalar(residual, bounds=(-40, 60), method="bounded", options={"xatol": 0.01})
        op = model.operating_point(point, corner)
        spread = 3 * sigma * op["cs_reference"] / (point.trim_lsb * op["iref"])
        wanted.append((best.x, spread))
    reach = max(abs(code - point.trim_code) + spread for code, spread in wanted)
    return point.trim_lsb * max(reach, 1.0) / 7.0, wanted


def mirror_sigma(point):
    """1 sigma of M_CS's current against its diode unit, from the kit's mismatch parameters."""
    # sg13g2_lv_nmos: 3.9 mV um and 0.5 % um of threshold and mobility, per device
    area_unit = model.FINGER_UM * model.CORE_L_UM
    area_cs = point.widths()["cs"] * model.CORE_L_UM
    gm_id = 8.0
    threshold = 3.9e-3 * math.sqrt(1 / area_unit + 1 / area_cs) * gm_id
    mobility = 0.005 * math.sqrt(1 / area_unit + 1 / area_cs)
    return math.hypot(threshold, mobility)


def with_trim(point, corners, frequency):
    """The point with the fewest whole copies in its LSB whose 16 codes cover every corner's best code and 3 sigma
    of mismatch about it, and with I_0 moved so that the middle of the codes falls on the middle of that span."""
    _, wanted = trim_range(point, corners, frequency, mirror_sigma(point))
    lsb, offset = trim_span(point, wanted)
    return replace(point, trim_lsb=round(lsb, 4), cs_offset=round(offset, 4)), wanted


def trim_span(point, wanted):
    """The LSB and I_0 (in I_REF at M_CS) whose codes 0 to 15 cover every (best code, spread) in the point's own
    codes, with the fewest whole copies in the LSB and the span's middle at code 7.5."""
    if not wanted:
        raise ValueError("no corner's best code to cover")
    low = min(code - spread for code, spread in wanted)
    high = max(code + spread for code, spread in wanted)
    copies = max(1, math.ceil((high - low) * point.trim_lsb / 15 / unit_lsb(point, 1) - 1e-9))
    lsb = unit_lsb(point, copies)
    middle = (low + high) / 2 * point.trim_lsb - point.cs_offset
    return lsb, 7.5 * lsb - middle


def narrowed(untrimmed, trimmed, share):
    """The LSB and I_0 a share of the way from the untrimmed point's to the trimmed one's."""
    lsb = untrimmed.trim_lsb + share * (trimmed.trim_lsb - untrimmed.trim_lsb)
    offset = untrimmed.cs_offset + share * (trimmed.cs_offset - untrimmed.cs_offset)
    return replace(untrimmed, trim_lsb=round(lsb, 4), cs_offset=round(offset, 4))


def report(spec, point, corners, crossings):
    """Predicted figures, bias, path balance and faults at every corner, as Markdown."""
    frequencies = band(spec, 21)
    centre = float(np.mean(frequencies))
    lines = ["| Corner | I_REF (uA) | Target (mA) | Stack (mA) | Railed | V(X) | V(RXI) | VB_CD | t21 | t32 | "
             "is31 | rl1 | rl2 | rl3 | Power (mW) | M_CS sat. | P_CG sat. | Forward (V) |",
             "|---" * 18 + "|"]
    predicted = {}
    for corner in corners:
        result = evaluate(point, corner, frequencies)
        op = result["op"]
        predicted[corner.name] = result
        lines.append(f"| {corner.name} | {op['iref'] * 1e6:.2f} | {op['target'] * 1e3:.3f} | {op['stack'] * 1e3:.3f} | "
                     f"{'yes' if op['railed'] else 'no'} | {op['vx']:.3f} | {op['vrxi']:.3f} | {op['vb_cd']:.3f} | "
                     + " | ".join(f"{result[name]:.2f}" for name in ROWS)
                     + f" | {result['bench_power_mw']:.2f} | {result['cs_margin'] * 1e3:.0f} mV | "
                       f"{result['cg_margin'] * 1e3:.0f} mV | {op['forward']:.3f} |")

    # path balance at the band centre
    lines += ["", "| Corner | Path A (dB) | Path A (deg) | Path B (dB) | Path B (deg) | Apart (deg) | S31 (dB) |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        op = predicted[corner.name]["op"]
        path_a, path_b, both = model.path_balance(point, corner, op, centre)
        apart = (math.degrees(np.angle(path_a) - np.angle(path_b)) + 360) % 360
        lines.append(f"| {corner.name} | {20 * math.log10(abs(path_a)):.2f} | {math.degrees(np.angle(path_a)):.1f} | "
                     f"{20 * math.log10(abs(path_b)):.2f} | {math.degrees(np.angle(path_b)):.1f} | {apart:.1f} | "
                     f"{20 * math.log10(abs(both)):.2f} |")

    # faults
    # the power row is judged at its own supply, so the doubled mirror's power is predicted there too
    supply = spec["power_vdd"]
    lines += ["", "| Corner | Best code | is31 at it | Best code, M_CS halved | is31 at it | Power, mirror doubled, "
              f"at the corner's VDD (mW) | The same at {supply:g} V (mW) |", "|---|---|---|---|---|---|---|"]
    faults = {}
    for corner in corners:
        code, is31 = best_code(point, corner, centre)
        half_code, half_is31 = best_code(point, corner, centre, cs_units=point.fingers_cs / 2)
        texts = []
        for where in (corner, corner if supply is None else replace(corner, vdd=supply)):
            try:
                doubled = model.operating_point(point, where, code=POWER_CODE, mirror=2.0)["power"] * 1e3
                texts.append(f"{doubled:.2f}")
            except model.ModelError as error:
                doubled = None
                texts.append(f"no operating point ({error})")
        faults[corner.name] = (code, is31, half_code, half_is31, doubled)
        lines.append(f"| {corner.name} | {code} | {is31:.1f} | {half_code} | {half_is31:.1f} | {texts[0]} | {texts[1]} |")

    # crossings, judged against the limits alone
    lines += ["", "| Crossing | Stack (mA) | Railed | " + " | ".join(ROWS) + " | Power (mW) | Misses |",
              "|---" * (len(ROWS) + 4) + "|"]
    for corner in crossings:
        try:
            result = evaluate(point, corner, frequencies, codes=())
        except (model.ModelError, tables.TableError) as error:
            lines.append(f"| {corner.name} | no operating point: {error} |" + " |" * (len(ROWS) + 2))
            continue
        misses = []
        for name in ROWS:
            _, low, high = spec["rows"][name]
            if (low is not None and result[name] < low) or (high is not None and result[name] > high):
                misses.append(name)
        op = result["op"]
        lines.append(f"| {corner.name} | {op['stack'] * 1e3:.3f} | {'yes' if op['railed'] else 'no'} | "
                     + " | ".join(f"{result[name]:.2f}" for name in ROWS)
                     + f" | {result['bench_power_mw']:.2f} | {', '.join(misses) or 'none'} |")
    return "\n".join(lines) + "\n", predicted, faults


# sizes file

def sizes_text(spec, point, predicted, first=None):
    widths = point.widths()
    origin = f"{spec['path'].parent.name}/{spec['path'].name}" + ("" if first is None else f", started from {first}")
    lines = [
        "# Sizes of qcirc_2g4",
        f"# Generated by '{GENERATOR}' from {origin}; do not edit.",
        "",
        "[block]", 'name = "qcirc_2g4"', 'kit = "ihp-sg13g2"', "",
    ]
    for name, kind, key in (("M_CD", "sg13_lv_nmos", "cd"), ("P_CG", "sg13_lv_pmos", "cg"),
                            ("M_CS", "sg13_lv_nmos", "cs")):
        lines += [f"[mos.{name}]", f'type = "{kind}"', f"w_um = {widths[key]:.1f}", f"l_um = {model.CORE_L_UM}",
                  f"fingers = {max(1, round(getattr(point, 'fingers_' + key)))}"]
        if name == "P_CG":
            lines.append(f'well = "{point.well}"')
        lines.append("")
    for name, value in (("C_ANT", point.c_ant), ("C_RX", point.c_rx), ("C_TXD", point.c_txd), ("C_TXS", point.c_txs),
                        ("C_BYP", BYPASS_PF)):
        lines += [f"[cap.{name}]", f"pf = {value:.3f}", ""]
    for name, value, width in (("R_T", point.r_t, point.r_w_um), ("R_L", point.r_l, point.r_w_um),
                               ("R_GD", point.r_gd, 0.5), ("R_GS", point.r_gs, 0.5)):
        lines += [f"[res.{name}]", f"ohm = {value:.1f}", f"w_um = {width}", ""]
    counts = bias_block.realise(point)
    sink = point.sink_um or bias_block.sink_width(point.fingers_cs / max(1, round(point.fingers_cd)))
    lines += ["[bias]", f"stack_ma = {counts['stack_ma']:.6f}", f"cs_share = {counts['cs_share']:.6f}",
              f"cs_offset = {counts['cs_offset']:.4f}", f"trim_lsb = {counts['trim_lsb']:.4f}",
              f"trim_code = {point.trim_code}", f"ref_ua = {counts['ref_ua']:.6f}", f"r_b_ohm = {point.r_b:.1f}"]
    lines += [f"{key} = {counts[key]}" for key in ("replica", "set_units", "offset_units", "lsb_units", "sense_copy",
                                                   "sense_out")]
    lines += [f"sink_um = {sink:g}", ""]
    for corner, result in predicted.items():
        lines += [f"[predicted.{corner}]"] + [f"{name}_db = {result[name]:.3f}" for name in ROWS]
        lines += [f"stack_ma = {result['op']['stack'] * 1e3:.4f}", f"power_mw = {result['bench_power_mw']:.3f}",
                  f"iref_ua = {result['op']['iref'] * 1e6:.4f}", f"vrb_mv = {result['op']['vrb'] * 1e3:.4f}", ""]
    return "\n".join(lines)


def realised(point, corner):
    """The point with its bias ratios as whole fingers, R_B for the I_REF that they need at the typical corner,
    and the replica's sink drawn for the CS unit's current there."""
    counts = bias_block.realise(point)
    found = replace(point, stack_ma=counts["stack_ma"], cs_share=counts["cs_share"], cs_offset=counts["cs_offset"],
                    trim_lsb=counts["trim_lsb"], ref_ua=counts["ref_ua"])
    found.r_b = round(model.reference_resistor(corner, found.ref_ua), 1)
    op = model.operating_point(found, corner)
    ratio = found.fingers_cs / counts["replica"]
    found.sink_um = bias_block.sink_width(ratio, op["cs_reference"] / found.fingers_cs * 1e6, op["vrxi"])
    return found


def as_written(spec, point, corner=None):
    """The point with every value rounded as sizes_text writes it, realised at corner when one is given."""
    import tempfile
    from . import sizes
    if corner is not None:
        point = realised(point, corner)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "sizes.toml"
        path.write_text(sizes_text(spec, point, {}) + "\n")
        return point_from_sizes(sizes.load(path))


def point_from_sizes(design):
    """The engine's point of a sizes file, to predict its figures again."""
    mos, cap, res, bias = design.mos, design.cap, design.res, design.bias
    for name in ("M_CD", "P_CG", "M_CS"):
        finger = mos[name].w_um / mos[name].fingers
        if abs(finger - model.FINGER_UM) > 1e-6 or mos[name].l_um != model.CORE_L_UM:
            raise SpecError(f"{name} has {finger:g} um fingers {mos[name].l_um:g} um long; the engine models "
                            f"{model.FINGER_UM:g} um by {model.CORE_L_UM:g} um")
    if cap["C_BYP"].pf != BYPASS_PF:
        raise SpecError(f"C_BYP is {cap['C_BYP'].pf:g} pF; the engine's floorplan assumes {BYPASS_PF:g} pF")
    if mos["P_CG"].well not in ("X", "RXI"):
        raise SpecError(f"P_CG's well on {mos['P_CG'].well} is not a tie that the engine models")
    return model.Point(
        fingers_cd=mos["M_CD"].fingers, fingers_cg=mos["P_CG"].fingers, fingers_cs=mos["M_CS"].fingers,
        r_t=res["R_T"].ohm, r_l=res["R_L"].ohm, c_ant=cap["C_ANT"].pf, c_rx=cap["C_RX"].pf, c_txd=cap["C_TXD"].pf,
        c_txs=cap["C_TXS"].pf, stack_ma=bias["stack_ma"], cs_share=bias["cs_share"], cs_offset=bias["cs_offset"],
        trim_lsb=bias["trim_lsb"], trim_code=bias["trim_code"], well=mos["P_CG"].well, r_gd=res["R_GD"].ohm,
        r_gs=res["R_GS"].ohm, r_w_um=res["R_T"].w_um, r_b=bias["r_b_ohm"], ref_ua=bias["ref_ua"],
        sink_um=bias["sink_um"])
