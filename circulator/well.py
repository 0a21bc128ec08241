"""N-well capacitance of P_CG."""

import ast
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from fnmatch import fnmatch
from pathlib import Path

from . import calibration, kit, raw, sparams
from .raw import RawError

NWELL = (31, 0)

# the sparam bench's figure for the voltage of each net that P_CG's well can sit on
PRINTED = {"X": "vx_v", "RXI": "vrxi_v"}

# Magic's IHP extraction gives n-wells no capacitance to the substrate. The kit
# models no plain n-well diode with area and perimeter terms, so the n-well of
# its isolation box (ddnwpsub, with the buried layer's distance xd at 0) stands
# in. Its sidewall term gives about 2.6 times the substrate diode of the ESD
# cells, so the figure errs high.
DIODES = "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"
SUBCIRCUIT = "ddnwpsub"
AREA_MODEL = "doutcaparea_mod"
CORNER_MODEL = "doutcapcorner_mod"
CORNER_DEVICE = "doutcapcorner"

# SPICE constants of the diode's temperature update
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19
KELVIN = 273.15
REFTEMP = 300.15

FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "ln": math.log, "log": math.log}


class WellError(Exception):
    pass


@dataclass
class Junction:
    tnom: float
    corner_tnom: float
    cj: float
    mj: float
    vj: float
    cjsw: float
    mjsw: float
    php: float
    corner_cjsw: float
    corner_mjsw: float
    corner_php: float
    corner_pj: float


# kit junction data

def _evaluate(text, names, where):
    """An arithmetic expression of numbers and the given names."""
    text = text.strip().strip("'\"{}")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise WellError(f"{where}: cannot read the expression {text!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS \
                and len(node.args) == 1 and not node.keywords:
            try:
                return FUNCTIONS[node.func.id](value(node.args[0]))
            except ValueError:
                raise WellError(f"{where}: {node.func.id} of a value outside its domain in {text!r}") from None
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if isinstance(node.op, ast.Div):
                return left / right
            return left ** right
        raise WellError(f"{where}: the expression {text!r} holds something other than numbers and {', '.join(names)}")

    try:
        result = value(tree)
    except ZeroDivisionError:
        raise WellError(f"{where}: the expression {text!r} divides by zero") from None
    if not isinstance(result, float) or not math.isfinite(result):
        raise WellError(f"{where}: the expression {text!r} is not a finite number")
    return result


def _statements(text):
    """SPICE lines with their continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _assignments(text):
    """key=value pairs, where a value may be quoted and hold spaces."""
    pairs = {}
    for key, quoted, plain in re.findall(r"(\w+)\s*=\s*(?:'([^']*)'|(\S+))", text):
        pairs[key.lower()] = quoted if quoted else plain
    return pairs


def junction(path=None):
    """Area, sidewall and corner terms of the kit's n-well junction at xd = 0."""
    path = Path(path) if path else kit.pdk_root() / DIODES
    if not path.is_file():
        raise WellError(f"{path}: no such model file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise WellError(f"{path}: not a text file") from None
    block = re.search(rf"^\.subckt\s+{SUBCIRCUIT}\b(.*?)^\.ends\s+{SUBCIRCUIT}\b", text, re.S | re.M | re.I)
    if block is None:
        raise WellError(f"{path}: no subcircuit {SUBCIRCUIT}")
    where = f"{path} ({SUBCIRCUIT})"
    models = {}
    corner_pj = None
    for line in _statements(block.group(1)):
        words = line.split()
        if words[0].lower() == ".model" and len(words) > 2:
            models[words[1].lower()] = _assignments(" ".join(words[3:]))
        elif words[0].lower() == CORNER_DEVICE:
            corner_pj = _assignments(line).get("pj")
    names = {"xds": 0.0, "mf": 1.0}

    def number(model, key):
        if model not in models:
            raise WellError(f"{where}: no model {model}")
        if key not in models[model]:
            raise WellError(f"{where}: model {model} has no {key}")
        return _evaluate(models[model][key], names, f"{where} {model}.{key}")

    if corner_pj is None:
        raise WellError(f"{where}: no device {CORNER_DEVICE} with a pj")

    # check the temperature law that the update below follows
    for model in (AREA_MODEL, CORNER_MODEL):
        settings = models.get(model, {})
        if settings.get("level", "1") != "1" or settings.get("tlevc", "0") != "0":
            raise WellError(f"{where}: model {model} is not level 1 with tlevc 0, whose temperature law the step follows")
    data = Junction(
        tnom=number(AREA_MODEL, "tnom"),
        corner_tnom=number(CORNER_MODEL, "tnom"),
        cj=number(AREA_MODEL, "cj"), mj=number(AREA_MODEL, "mj"), vj=number(AREA_MODEL, "vj"),
        cjsw=number(AREA_MODEL, "cjsw"), mjsw=number(AREA_MODEL, "mjsw"), php=number(AREA_MODEL, "php"),
        corner_cjsw=number(CORNER_MODEL, "cjsw"), corner_mjsw=number(CORNER_MODEL, "mjsw"),
        corner_php=number(CORNER_MODEL, "php"),
        corner_pj=_evaluate(corner_pj, names, f"{where} {CORNER_DEVICE}.pj"),
    )
    for key, value in vars(data).items():
        if "tnom" not in key and value <= 0:
            raise WellError(f"{where}: {key} is {value}, not positive")
    return data


# capacitance at a bias and temperature

def _gap(kelvin):
    return 1.16 - 7.02e-4 * kelvin * kelvin / (kelvin + 1108)


def _potential_factor(kelvin):
    thermal = BOLTZMANN * kelvin / CHARGE
    arg = -_gap(kelvin) / (2 * BOLTZMANN * kelvin) + 1.1150877 / (BOLTZMANN * 2 * REFTEMP)
    return -2 * thermal * (1.5 * math.log(kelvin / REFTEMP) + CHARGE * arg)


def _at_temperature(cap, grading, potential, tnom, kelvin):
    """Zero-bias capacitance and built-in potential after SPICE's temperature update (tlevc = 0)."""
    nominal = tnom + KELVIN
    base = (potential - _potential_factor(nominal)) / (nominal / REFTEMP)
    cap = cap / (1 + grading * (400e-6 * (nominal - REFTEMP) - (potential - base) / base))
    potential = _potential_factor(kelvin) + kelvin / REFTEMP * base
    cap *= 1 + grading * (400e-6 * (kelvin - REFTEMP) - (potential - base) / base)
    return cap, potential


def capacitance(area_um2, perimeter_um, reverse_v, temp_c, data):
    """Small-signal capacitance in farads of a well of that area and perimeter to the substrate."""
    for name, value in (("area", area_um2), ("perimeter", perimeter_um), ("bias", reverse_v), ("temperature", temp_c)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WellError(f"well {name} {value!r} is not a number")
    if area_um2 <= 0 or perimeter_um <= 0:
        raise WellError(f"a well of {area_um2} um2 and {perimeter_um} um is no well")
    if perimeter_um ** 2 < 16 * area_um2 * (1 - 1e-9):
        raise WellError(f"a perimeter of {perimeter_um} um cannot enclose {area_um2} um2")
    if reverse_v < 0:
        raise WellError(f"the well is forward biased by {-reverse_v} V, where its junction is no capacitor")
    kelvin = temp_c + KELVIN
    if kelvin <= 0:
        raise WellError(f"{temp_c} C is below absolute zero")

    total = 0.0
    terms = (
        (data.cj * area_um2, data.mj, data.vj, data.tnom),
        (data.cjsw * perimeter_um, data.mjsw, data.php, data.tnom),
        (data.corner_cjsw * data.corner_pj, data.corner_mjsw, data.corner_php, data.corner_tnom),
    )
    for cap, grading, potential, tnom in terms:
        cap, potential = _at_temperature(cap, grading, potential, tnom, kelvin)
        total += cap / (1 + reverse_v / potential) ** grading
    return total


# drawn wells

def measure(gds, cell_name, skip=()):
    """Area and perimeter of every merged n-well of a cell, largest first, leaving out the subcells named in
    skip."""
    try:
        import klayout.db as db
    except ImportError:
        raise WellError("the klayout Python module is not available; run under $PYTHON_EXE") from None
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise WellError(f"{gds}: cannot read the layout ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise WellError(f"{gds}: no cell named {cell_name}")
    index = layout.find_layer(*NWELL)
    region = db.Region()
    if index is not None:
        shapes = cell.begin_shapes_rec(index)
        for name in skip:
            if layout.cell(name) is None:
                raise WellError(f"{gds}: no subcell named {name} to leave out")
            shapes.unselect_cells(name)
        region = db.Region(shapes)
    wells = []
    for polygon in region.merged().each():
        box = polygon.bbox()
        wells.append({
            "area_um2": round(polygon.area() * layout.dbu ** 2, 6),
            "perimeter_um": round(polygon.perimeter() * layout.dbu, 6),
            "box_um": [round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top)],
        })
    return sorted(wells, key=lambda well: -well["area_um2"])


def write_geometry(wells, gds, cell_name, out):
    lines = [
        f"# n-wells of {cell_name}",
        f"# Generated by 'python -m circulator well-area' from {gds}; do not edit.",
    ]
    for well in wells:
        box = ", ".join(f"{value:g}" for value in well["box_um"])
        lines += ["", "[[well]]", f"area_um2 = {well['area_um2']!r}", f"perimeter_um = {well['perimeter_um']!r}",
                  f"box_um = [{box}]"]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def _toml(path, kind):
    if not path.is_file():
        raise WellError(f"{path}: no such {kind}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise WellError(f"{path}: not a readable TOML file ({error})") from None


def read_geometry(path):
    """The one n-well of the cell; P_CG's is the only one drawn so far."""
    path = Path(path)
    data = _toml(path, "well file")
    wells = data.get("well", [])
    if not isinstance(wells, list) or len(wells) != 1:
        count = len(wells) if isinstance(wells, list) else "no"
        raise WellError(f"{path}: {count} n-wells, and the step knows only P_CG's, so it needs exactly one")
    well = wells[0]
    for key in ("area_um2", "perimeter_um"):
        value = well.get(key) if isinstance(well, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise WellError(f"{path}: the well has no number {key}")
    return float(well["area_um2"]), float(well["perimeter_um"])


# bench runs with the well added

def well_net(netlist_text, cell_name):
    """P_CG's well net: of the bulk nets of the cell's PMOS devices other than VDD, the one that carries the
    most PMOS width, which is P_CG's."""
    block = re.search(rf"^\.subckt\s+{cell_name}\b.*?^\.ends\b", netlist_text, re.S | re.M | re.I)
    if block is None:
        raise WellError(f"the netlist has no subcircuit {cell_name}")
    widths = {}
    for line in _statements(block.group(0)):
        words = line.split()
        if words[0][0] in "Xx" and "sg13_lv_pmos" in (word.lower() for word in words):
            model = [word.lower() for word in words].index("sg13_lv_pmos")
            if model != 5:
                raise WellError(f"cannot read the terminals of {words[0]}")
            width = next((word.split("=", 1)[1] for word in words[6:] if word.lower().startswith("w=")), None)
            if width is None:
                raise WellError(f"{words[0]} has no width")
            widths[words[4]] = widths.get(words[4], 0.0) + _microns(width, words[0])
    widths = {net: width for net, width in widths.items() if net.split("__")[0].upper() != "VDD"}
    if not widths:
        raise WellError(f"{cell_name}: no PMOS with its well off VDD")
    ranked = sorted(widths.items(), key=lambda item: -item[1])
    if len(ranked) > 1 and ranked[1][1] > 0.5 * ranked[0][1]:
        raise WellError(f"{cell_name}: PMOS wells {', '.join(net for net, _ in ranked)} carry comparable widths, "
                        f"so P_CG's is not clear")
    return ranked[0][0]


def _microns(text, where):
    """A SPICE width as micrometres."""
    match = re.fullmatch(r"([0-9.eE+-]+)\s*(u|um|n|m)?", text.strip().lower())
    try:
        value = float(match.group(1))
    except (AttributeError, ValueError):
        raise WellError(f"{where}: cannot read the width {text!r}") from None
    return value * {"u": 1.0, "um": 1.0, "n": 1e-3, "m": 1e3, None: 1e6}[match.group(2)]


def add_well(netlist_text, cell_name, net, farads, ground="VSS"):
    """The netlist with the well's capacitance placed in the cell."""
    pattern = re.compile(rf"^(\.ends\s+{cell_name}\b)", re.M | re.I)
    if len(pattern.findall(netlist_text)) != 1:
        raise WellError(f"the netlist has no single '.ends {cell_name}' line")
    element = f"Cwell_nsub {net} {ground} {farads:.6e}"
    return pattern.sub(lambda match: element + "\n" + match.group(1), netlist_text)


def printed(log_text, name, where):
    """The one value that a run printed as 'name = number'."""
    try:
        return raw.printed(log_text, name, where)
    except raw.RawError as error:
        raise WellError(str(error)) from None


def _spiceinit():
    try:
        return kit.spiceinit()
    except kit.KitError as error:
        raise WellError(str(error)) from None


def rerun(source, folder, cell_name, farads):
    """Copy a sparam run, add the well and run ngspice again; returns the net and the figures."""
    source, folder = Path(source), Path(folder)
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise WellError(f"{source}: no {name}, so there is no run to repeat")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "run.sp", folder / "run.sp")
    text = (source / "cells.spice").read_text()
    net = well_net(text, cell_name)
    (folder / "cells.spice").write_text(add_well(text, cell_name, net, farads))
    (folder / ".spiceinit").write_text(_spiceinit())
    if shutil.which("ngspice") is None:
        raise WellError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        raise WellError(f"ngspice failed in {folder}: {'; '.join(errors[:3]) or f'exit {result.returncode}'}")
    return net, figures_of(folder)


def figures_of(folder):
    """The sparam figures of a run over the band at the loop's code, and the loop's distance from the sweep's
    best code."""
    folder = Path(folder)
    # the run's own supply is the first, in the header ahead of the bench's lines
    supply = re.findall(r"^\.param vdd=(\S+)\s*$", (folder / "run.sp").read_text(), re.M)
    if not supply:
        raise WellError(f"{folder / 'run.sp'}: no line '.param vdd=...'")
    try:
        figures = sparams.figures(sparams.s_matrix(sparams.load(folder)[1]))
        chosen, _ = calibration.loop(folder, float(supply[0]))
        figures["trim_code_error"] = abs(chosen - calibration.least_code(calibration.sweep(folder)))
    except (RawError, calibration.CalibrationError, ValueError) as error:
        raise WellError(str(error)) from None
    return figures


# rows of the specification

def limits(path):
    """Corners and the binding sparam rows at the corners, from the locked limits."""
    path = Path(path)
    data = _toml(path, "limits file")
    corners = {}
    for corner in data.get("corner", []):
        if "name" not in corner or isinstance(corner.get("temp"), bool) or not isinstance(corner.get("temp"), (int, float)):
            raise WellError(f"{path}: a corner without a name or a temperature")
        corners[corner["name"]] = float(corner["temp"])
    rows = []
    for row in data.get("spec", []):
        figure = str(row.get("figure", ""))
        if row.get("stretch") or row.get("samples") or not figure.startswith("sparam."):
            continue
        if "min" not in row and "max" not in row:
            raise WellError(f"{path}: row {row.get('name')} has no limit")
        rows.append((row["name"], figure.split(".", 1)[1], row.get("min"), row.get("max")))
    if not corners or not rows:
        raise WellError(f"{path}: no corners or no sparam rows")
    return corners, rows


def pending_keys(path):
    path = Path(path)
    if not path.is_file():
        raise WellError(f"{path}: no such pending list")
    return [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def listed(keys, cell_name, row):
    """Whether a pending key covers the row or one of its items."""
    wanted = (cell_name, "spec", row)
    for key in keys:
        parts = key.split(":")
        if len(parts) == 2 and parts[1] == "*" and fnmatch(cell_name, parts[0]):
            return True
        if len(parts) >= 3 and all(fnmatch(part, pattern) for part, pattern in zip(wanted, parts[:3])):
            return True
    return False


def judge(values, rows):
    """Each row's worst corner and whether every corner meets it; a missing figure misses."""
    verdicts = []
    for name, figure, low, high in rows:
        worst, missing = None, []
        for corner, figures in values.items():
            value = figures.get(figure)
            if value is None:
                missing.append(corner)
                continue
            badness = max((low - value) if low is not None else -math.inf, (value - high) if high is not None else -math.inf)
            if worst is None or badness > worst[2]:
                worst = (corner, value, badness)
        if missing:
            verdicts.append((name, None, None, False, f"no {figure} at {', '.join(missing)}"))
        else:
            corner, value, badness = worst
            verdicts.append((name, corner, value, badness <= 0, ""))
    return verdicts
