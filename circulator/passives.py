"""Passive values at a corner."""

import math
import numbers
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from . import kit, netlist, raw

SECTIONS = ("typ", "wcs", "bcs")
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
CACHE = "passives.toml"

# measured geometries as (w_um, l_um)
RPPD_SHAPES = ((0.5, 1.0), (0.5, 20.0), (1.0, 1.0), (1.0, 20.0), (4.0, 1.0), (4.0, 20.0))
CMIM_SHAPES = ((5.0, 5.0), (20.0, 20.0), (70.0, 70.0), (10.0, 60.0))

FREQUENCY_HZ = 2.4e9

# The rppd subcircuit adds lhead to the body length when it works out the
# area and perimeter of its substrate capacitance.
RPPD_HEAD_UM = 0.86

FIT_TOLERANCE = 1e-3

KEYS = ("temp_c", "rppd_sheet_ohm", "rppd_dw_um", "rppd_end_ohm_um", "rppd_area_ff_um2",
        "rppd_perimeter_ff_um", "cmim_area_ff_um2", "cmim_perimeter_ff_um")


class PassivesError(Exception):
    pass


def _check(res, cap, temp_c):
    for kind, section in (("resistor", res), ("capacitor", cap)):
        if section not in SECTIONS:
            raise PassivesError(f"unknown {kind} section {section!r}: the kit has {', '.join(SECTIONS)}")
    if isinstance(temp_c, bool) or not isinstance(temp_c, numbers.Real) or not math.isfinite(temp_c):
        raise PassivesError(f"temperature {temp_c!r} is not a finite number of degrees C")


def run_folder(res, cap, temp_c, folder):
    return Path(folder) / f"res_{res}-cap_{cap}-{float(temp_c)!r}C"


# fits

def fit_rppd(rows):
    """Sheet, width offset and end resistance from rows of (w_um, l_um, ohm)."""
    rows = np.array(rows, dtype=float)
    width, length, ohm = rows.T

    def model(params):
        sheet, offset, end = params
        return sheet * length / (width + offset) + 2 * end / width

    start = (kit.RPPD_SHEET_OHM, kit.RPPD_DW_UM, kit.RPPD_END_OHM_UM)
    # scipy is imported here, because the layout steps load this package under the kit's Python
    from scipy import optimize
    result = optimize.least_squares(lambda params: model(params) / ohm - 1, start, x_scale=(100.0, 0.01, 10.0))
    error = float(np.max(np.abs(result.fun)))
    if not result.success or error > FIT_TOLERANCE:
        raise PassivesError(f"rppd does not follow R = rsh * l / (w + dw) + 2 * rend / w: "
                            f"worst error {error:.2%}, limit {FIT_TOLERANCE:.2%}")
    sheet, offset, end = (float(value) for value in result.x)
    return sheet, offset, end


def _fit_linear(columns, measured, form):
    """Least-squares coefficients of measured against columns; fails on a poor fit."""
    matrix = np.array(columns, dtype=float).T
    measured = np.array(measured, dtype=float)
    weights = 1 / measured
    coefficients = np.linalg.lstsq(matrix * weights[:, None], np.ones_like(measured), rcond=None)[0]
    error = float(np.max(np.abs(matrix @ coefficients / measured - 1)))
    if error > FIT_TOLERANCE:
        raise PassivesError(f"{form} does not hold: worst error {error:.2%}, limit {FIT_TOLERANCE:.2%}")
    return tuple(float(value) for value in coefficients)


def fit_cmim(rows):
    """Area (fF/um2) and perimeter (fF/um) density from rows of (w_um, l_um, pf)."""
    width, length, pf = np.array(rows, dtype=float).T
    return _fit_linear((width * length, 2 * (width + length)), pf * 1000,
                       "cap_cmim C = ca * w * l + cp * 2 * (w + l)")


def fit_rppd_substrate(rows):
    """Area (fF/um2) and perimeter (fF/um) density to the substrate from rows of (w_um, l_um, pf)."""
    width, length, pf = np.array(rows, dtype=float).T
    body = length + RPPD_HEAD_UM
    return _fit_linear((body * width, 2 * (body + width)), pf * 1000,
                       "rppd substrate C = ca * (l + lhead) * w + cp * 2 * (l + lhead + w)")


# ngspice run

def _deck(res, cap, temp_c, models):
    lines = [
        f"* passives at res_{res}, cap_{cap}, {temp_c:g} C",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {temp_c!r}",
        "",
        "* rppd at 1 V",
    ]
    for index, (width, length) in enumerate(RPPD_SHAPES, 1):
        lines.append(f"VR{index} nr{index} 0 1")
        lines.append(f"XR{index} nr{index} 0 0 rppd w={width:g}u l={length:g}u")
    lines += ["", "* rppd with both ends driven, to the substrate"]
    for index, (width, length) in enumerate(RPPD_SHAPES, 1):
        lines.append(f"VQ{index} nq{index} 0 dc 0 ac 1")
        lines.append(f"XQ{index} nq{index} nq{index} 0 rppd w={width:g}u l={length:g}u")
    lines += ["", "* cap_cmim"]
    for index, (width, length) in enumerate(CMIM_SHAPES, 1):
        lines.append(f"VC{index} nc{index} 0 dc 0 ac 1")
        lines.append(f"XC{index} nc{index} 0 cap_cmim w={width:g}u l={length:g}u")

    # Take C from the reactance so the series resistance of the models drops out.
    omega = 2 * math.pi * FREQUENCY_HZ
    resistors = [f"ohm{index}" for index in range(1, len(RPPD_SHAPES) + 1)]
    substrate = [f"pf_q{index}" for index in range(1, len(RPPD_SHAPES) + 1)]
    caps = [f"pf_c{index}" for index in range(1, len(CMIM_SHAPES) + 1)]
    lines += ["", ".control", "set numdgt=12", "op"]
    lines += [f"let {name} = -1 / i(vr{index})" for index, name in enumerate(resistors, 1)]
    lines += [f"print {' '.join(resistors)}", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"]
    for prefix, names in (("q", substrate), ("c", caps)):
        lines += [f"let {name} = 1e12 / ({omega!r} * imag(v(n{prefix}{index}) / i(v{prefix}{index})))"
                  for index, name in enumerate(names, 1)]
    lines += [f"print {' '.join(substrate + caps)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", resistors, substrate, caps


def _spiceinit():
    try:
        return kit.spiceinit()
    except kit.KitError as error:
        raise PassivesError(str(error)) from None


def _printed(log, name, where):
    try:
        value = raw.printed(log, name, where)
    except raw.RawError as error:
        raise PassivesError(str(error)) from None
    if value <= 0:
        raise PassivesError(f"{where}: '{name} = {value:g}' is not a positive number")
    return value


def _simulate(res, cap, temp_c, folder):
    models = kit.pdk_root() / MODELS
    for name in ("cornerRES.lib", "cornerCAP.lib"):
        if not (models / name).is_file():
            raise PassivesError(f"the kit has no {models / name}")
    if shutil.which("ngspice") is None:
        raise PassivesError("ngspice is not on PATH")
    deck, resistors, substrate, caps = _deck(res, cap, temp_c, models)

    # start from an empty folder so that only this run's files are in it
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(_spiceinit())
    (folder / "run.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if line.lower().lstrip().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        raise PassivesError(f"ngspice failed in {folder}: {'; '.join(errors[:3]) or f'exit {result.returncode}'}")

    where = folder / "run.log"
    rppd = [shape + (_printed(log, name, where),) for shape, name in zip(RPPD_SHAPES, resistors)]
    rppd_substrate = [shape + (_printed(log, name, where),) for shape, name in zip(RPPD_SHAPES, substrate)]
    cmim = [shape + (_printed(log, name, where),) for shape, name in zip(CMIM_SHAPES, caps)]
    return rppd, rppd_substrate, cmim


# cache

def _write_cache(path, res, cap, values):
    lines = [f'res = "{res}"', f'cap = "{cap}"', "", "[values]"]
    lines += [f"{key} = {values[key]!r}" for key in KEYS]
    path.write_text("\n".join(lines) + "\n")


def load(res, cap, temp_c, folder):
    """The cached values of a corner; fails if there are none or they cannot be read."""
    _check(res, cap, temp_c)
    path = run_folder(res, cap, temp_c, folder) / CACHE
    if not path.is_file():
        raise PassivesError(f"{path}: no cached passive values")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PassivesError(f"{path}: not a readable TOML file ({error})") from None
    if data.get("res") != res or data.get("cap") != cap:
        raise PassivesError(f"{path}: holds res {data.get('res')!r}, cap {data.get('cap')!r}, not {res!r}, {cap!r}")
    table = data.get("values")
    if not isinstance(table, dict):
        raise PassivesError(f"{path}: no [values] table")
    values = {}
    for key in KEYS:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PassivesError(f"{path}: no finite number {key}")
        values[key] = float(value)
    if values["temp_c"] != float(temp_c):
        raise PassivesError(f"{path}: holds {values['temp_c']:g} C, not {temp_c:g} C")
    return values


def characterize(res, cap, temp_c, folder):
    """Fitted rppd and cap_cmim values at a corner, from the cache or from one ngspice run."""
    _check(res, cap, temp_c)
    temp_c = float(temp_c)
    where = run_folder(res, cap, temp_c, folder)
    if (where / CACHE).exists():
        return load(res, cap, temp_c, folder)

    rppd, rppd_substrate, cmim = _simulate(res, cap, temp_c, where)
    sheet, offset, end = fit_rppd(rppd)
    substrate_area, substrate_perimeter = fit_rppd_substrate(rppd_substrate)
    cmim_area, cmim_perimeter = fit_cmim(cmim)
    values = {
        "temp_c": temp_c,
        "rppd_sheet_ohm": sheet,
        "rppd_dw_um": offset,
        "rppd_end_ohm_um": end,
        "rppd_area_ff_um2": substrate_area,
        "rppd_perimeter_ff_um": substrate_perimeter,
        "cmim_area_ff_um2": cmim_area,
        "cmim_perimeter_ff_um": cmim_perimeter,
    }
    _write_cache(where / CACHE, res, cap, values)
    return values


# drawn devices

def _value(values, key):
    value = values.get(key) if isinstance(values, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PassivesError(f"the passive values have no number {key}")
    return float(value)


def _rppd_length(ohm, w_um):
    try:
        return kit.rppd_length(ohm, w_um)
    except kit.KitError as error:
        raise PassivesError(str(error)) from None


def resistance(values, ohm, w_um):
    """Ohms of the rppd that the netlist writer draws for ohm at width w_um."""
    length = _rppd_length(ohm, w_um)
    sheet = _value(values, "rppd_sheet_ohm")
    offset = _value(values, "rppd_dw_um")
    end = _value(values, "rppd_end_ohm_um")
    return sheet * length / (w_um + offset) + 2 * end / w_um


def substrate_capacitance(values, ohm, w_um):
    """pF from that rppd to the substrate, half at each end."""
    body = _rppd_length(ohm, w_um) + RPPD_HEAD_UM
    area = _value(values, "rppd_area_ff_um2")
    perimeter = _value(values, "rppd_perimeter_ff_um")
    return (area * body * w_um + perimeter * 2 * (body + w_um)) / 1000


def capacitance(values, pf, count=1):
    """pF of all the cap_cmim pieces that the netlist writer draws for pf."""
    try:
        count, side = netlist.cap_pieces(pf, count)
    except kit.KitError as error:
        raise PassivesError(str(error)) from None
    area = _value(values, "cmim_area_ff_um2")
    perimeter = _value(values, "cmim_perimeter_ff_um")
    return count * (area * side * side + perimeter * 4 * side) / 1000
