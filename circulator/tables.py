"""gm/ID tables of the kit's low-voltage MOS devices."""

import ast
import math
import os
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import kit, raw

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# per unit width, in A, S and F per um, except the voltages
QUANTITIES = ("id", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdb", "csb", "vth", "vdss",
              "cdg", "cdd", "cds", "csg", "csd", "css", "cgsol", "cgdol", "cjs", "cjd")

# stored as they are, not per unit width
VOLTAGES = ("vth", "vdss")

# PSP reports the intrinsic charges apart from the overlap and junction terms,
# so each stored capacitance is the sum that loads the node.
TERMS = {
    "id": ("ids",),
    "gm": ("gm",),
    "gmb": ("gmb",),
    "gds": ("gds",),
    "cgg": ("cgg", "cgsol", "cgdol"),
    "cgs": ("cgs", "cgsol"),
    "cgd": ("cgd", "cgdol"),
    "cdb": ("cdb", "cjd"),
    "csb": ("csb", "cjs"),
    "vth": ("vth",),
    "vdss": ("vdss",),
    "cdg": ("cdg",),
    "cdd": ("cdd",),
    "cds": ("cds",),
    "csg": ("csg",),
    "csd": ("csd",),
    "css": ("css",),
    "cgsol": ("cgsol",),
    "cgdol": ("cgdol",),
    "cjs": ("cjs",),
    "cjd": ("cjd",),
}

# The intrinsic entries above follow PSP's signs: C_xx = dQx/dVx and C_xy = -dQx/dVy.
# The overlap and junction terms do not scale with the width alone, so the model
# rebuilds them for each device's fingers from the terms below.

# Junction capacitance of a drain or source is area * AS + sidewall * max(PS - W, 0)
# + gate edge * W (PSP's juncap with swjunexp = 0). Three 10 um devices with given
# diffusion areas and perimeters separate the terms, each swept over the reverse
# voltage of both junctions.
JUNCTION_SHAPES = ((10.0, 1.0), (1.0, 1.0), (1.0, 40.0))
JUNCTION_TERMS = ("area", "sidewall", "edge")

# Each overlap carries a fringe of fixed size per device, whatever its fingers;
# one and three fingers of 10 um separate it from the part that scales with width.
FRINGE_FINGERS = (1, 3)

# Currents and conductances span nine decades, so they are interpolated as
# asinh(x / scale), which is logarithmic above the scale and still defined at
# the leakage floor, where the PMOS transconductances change sign.
SCALES = {"id": 1e-12, "gm": 1e-11, "gmb": 1e-11, "gds": 1e-11}

# the study's crossings, which the lock does not list
CROSSINGS = {
    "ss_cold": ("ss", -40.0, "typ", "typ"),
    "ff_hot": ("ff", 85.0, "typ", "typ"),
    "sf": ("sf", 27.0, "typ", "typ"),
    "fs": ("fs", 27.0, "typ", "typ"),
}

# One device of two 10 um fingers, as the core's devices are drawn.
WIDTH_UM = 20.0
FINGERS = 2
FINGER_UM = WIDTH_UM / FINGERS


def _axis(start, stop, step):
    return np.round(start + step * np.arange(round((stop - start) / step) + 1), 6)


GRID = {
    "l_um": np.array([0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0]),
    "vsb": _axis(-0.6, 0.8, 0.1),
    "vds": _axis(0.025, 1.3, 0.025),
    "vgs": _axis(0.0, 1.3, 0.025),
}
AXES = tuple(GRID)

# reverse voltage of a junction, from the most forward source to the highest drain
JUNCTION_VOLTS = _axis(-0.6, 2.1, 0.025)

GENERATOR = "python -m circulator tables"


class TableError(Exception):
    pass


# The spline's mirror boundary would force a zero slope at each edge of the
# grid, so every bias axis is first extended by nodes continued from the cubic
# through its last four, which moves that error out of the table.
GHOSTS = 3
EXTRAPOLATION = np.array([[4, -6, 4, -1], [10, -20, 15, -4], [20, -45, 36, -10]], dtype=float)


def _pad(values):
    for axis in range(values.ndim):
        edge = np.moveaxis(values, axis, 0)
        low = np.tensordot(EXTRAPOLATION, edge[:4], axes=1)[::-1]
        high = np.tensordot(EXTRAPOLATION, edge[::-1][:4], axes=1)
        values = np.moveaxis(np.concatenate([low, edge, high]), 0, axis)
    return values


# corners

def corners(limits_path="signoff/qcirc_2g4.limits.toml"):
    """Process, temperature, rppd and MIM sections of every table: the locked corners and the crossings."""
    path = Path(limits_path)
    if not path.is_file():
        raise TableError(f"{path}: no such limits file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not a readable TOML file ({error})") from None
    found = {}
    for corner in data.get("corner", []):
        try:
            name = corner["name"]
            temp = corner["temp"]
            entry = (str(corner["process"]), float(temp), str(corner["res"]), str(corner["cap"]))
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}: a corner lacks its name, process, temperature or passives") from None
        if isinstance(temp, bool):
            raise TableError(f"{path}: corner {name} has no numeric temperature")
        found[name] = entry
    if not found:
        raise TableError(f"{path}: no corners")
    for name, entry in CROSSINGS.items():
        found.setdefault(name, entry)
    return found


# sweeps

def _prefix(device):
    return f"@n.xm.n{DEVICES[device]}"


def deck(device, corner, entry, l_um, models):
    """The ngspice deck of one device type and length; one raw file per VSB step."""
    process, temp, res, cap = entry
    grid_vgs, grid_vds = GRID["vgs"], GRID["vds"]

    # the PMOS sources are turned round, so that every swept value is a magnitude
    if device == "nmos":
        sources = ["vg g 0 0", "vd d 0 0", "vb 0 b 0"]
    else:
        sources = ["vg 0 g 0", "vd 0 d 0", "vb b 0 0"]
    terms = sorted({term for names in TERMS.values() for term in names})
    saved = " ".join(f"{_prefix(device)}[{term}]" for term in terms)
    lines = [
        f"* gm/ID sweep of {DEVICES[device]} at {corner}, L = {l_um:g} um",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {temp:g}",
        *sources,
        f"xm d g 0 b {DEVICES[device]} w={WIDTH_UM:g}u l={l_um:g}u ng={FINGERS}",
        ".control",
        f"save v(g) v(d) v(b) {saved}",
        "set filetype=binary",
    ]
    for index, vsb in enumerate(GRID["vsb"]):
        lines += [
            f"alter vb dc = {vsb:g}",
            f"dc vg {grid_vgs[0]:g} {grid_vgs[-1]:g} {grid_vgs[1] - grid_vgs[0]:g} "
            f"vd {grid_vds[0]:g} {grid_vds[-1]:g} {grid_vds[1] - grid_vds[0]:g}",
            f"write vsb{index:02d}.raw",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def junction_deck(device, corner, entry, models):
    """The ngspice deck of the junction and fringe terms of one device type, gate, drain and source at 0 V."""
    process, temp, res, cap = entry
    model = DEVICES[device]
    volts = JUNCTION_VOLTS
    lines = [
        f"* junctions and fringes of {model} at {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {temp:g}",
        # the bulk source is turned round for the PMOS, so that a positive sweep is a reverse voltage
        "vb 0 b 0" if device == "nmos" else "vb b 0 0",
    ]
    saved = []
    for index, (area_um2, perimeter_um) in enumerate(JUNCTION_SHAPES):
        lines.append(f"xj{index} 0 0 0 b {model} w={FINGER_UM:g}u l=0.13u ng=1 as={area_um2:g}p ps={perimeter_um:g}u "
                     f"ad={area_um2:g}p pd={perimeter_um:g}u")
        saved += [f"@n.xj{index}.n{model}[{term}]" for term in ("cjs", "cjd")]
    for fingers in FRINGE_FINGERS:
        lines.append(f"xf{fingers} 0 0 0 b {model} w={FINGER_UM * fingers:g}u l=0.13u ng={fingers}")
        saved += [f"@n.xf{fingers}.n{model}[{term}]" for term in ("cgsol", "cgdol", "rg")]
    lines += [
        ".control",
        f"save v(b) {' '.join(saved)}",
        "set filetype=binary",
        f"dc vb {volts[0]:g} {volts[-1]:g} {volts[1] - volts[0]:g}",
        "write junction.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _vector(vectors, path, name):
    # ngspice wraps a saved current or voltage in i() or v()
    found = next((vectors[key] for key in (name, f"i({name})", f"v({name})") if key in vectors), None)
    if found is None:
        raise TableError(f"{path}: no vector {name}")
    return np.real(found)


def read_junctions(folder, device):
    """Junction terms of shape (source and drain, area sidewall and edge, volts), the two fringes and the
    gate resistance times the width (ohm um)."""
    path = Path(folder) / "junction.raw"
    try:
        vectors = raw.read(path)
    except raw.RawError as error:
        raise TableError(str(error)) from None
    model = DEVICES[device]
    sign = -1.0 if device == "nmos" else 1.0
    bulk = vectors.get("v(b)")
    if bulk is None or bulk.shape != JUNCTION_VOLTS.shape or not np.allclose(sign * bulk, JUNCTION_VOLTS, atol=1e-9):
        raise TableError(f"{path}: v(b) is not the junction sweep")

    # solve area, sidewall and edge from the three shapes
    shapes = np.array([[area * 1.0, max(perimeter - FINGER_UM, 0.0), FINGER_UM]
                       for area, perimeter in JUNCTION_SHAPES])
    terms = np.empty((2, len(JUNCTION_TERMS), len(JUNCTION_VOLTS)))
    for side, term in enumerate(("cjs", "cjd")):
        measured = np.array([_vector(vectors, path, f"@n.xj{index}.n{model}[{term}]")
                             for index in range(len(JUNCTION_SHAPES))])
        terms[side] = np.linalg.solve(shapes, measured)

    # the fringe is what one finger has beyond a third of three fingers
    one, three = FRINGE_FINGERS
    fringes = []
    for term in ("cgsol", "cgdol"):
        low = _vector(vectors, path, f"@n.xf{one}.n{model}[{term}]")
        high = _vector(vectors, path, f"@n.xf{three}.n{model}[{term}]")
        fringe = (three * low - one * high) / (three - one)
        if np.ptp(fringe) > 0.01 * np.max(np.abs(fringe)):
            raise TableError(f"{path}: the {term} fringe moves with the junction voltage, so it is not a fixed term")
        fringes.append(float(np.mean(fringe)))

    # PSP's gate resistance is its poly contact resistance over the gate area, so rg W holds for any fingers
    gate = [_vector(vectors, path, f"@n.xf{fingers}.n{model}[rg]") * FINGER_UM * fingers for fingers in FRINGE_FINGERS]
    if np.ptp(gate) > 1e-3 * np.max(gate):
        raise TableError(f"{path}: the gate resistance of {model} does not scale as one over its width")
    return terms, np.array(fringes), np.array([float(np.mean(gate))])


def spiceinit():
    """The kit's .spiceinit with one thread a run."""
    source = kit.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not source.is_file():
        raise TableError(f"{source}: the kit has no .spiceinit")
    return source.read_text() + "\nset num_threads=1\n"


def _run(folder, text):
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "sweep.sp").write_text(text)
    environment = {**os.environ, "PDK_ROOT": str(kit.pdk_root()), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (folder / "sweep.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        raise TableError(f"ngspice failed in {folder}: {'; '.join(errors[:3]) or f'exit {result.returncode}'}")


def read_sweep(folder, device):
    """Arrays of shape (VSB, VDS, VGS) per quantity from the raw files of one run."""
    folder = Path(folder)
    shape = (len(GRID["vds"]), len(GRID["vgs"]))
    sign = 1.0 if device == "nmos" else -1.0
    prefix = _prefix(device)
    data = {name: np.empty((len(GRID["vsb"]),) + shape) for name in QUANTITIES}
    for index, vsb in enumerate(GRID["vsb"]):
        path = folder / f"vsb{index:02d}.raw"
        try:
            vectors = raw.read(path)
        except raw.RawError as error:
            raise TableError(str(error)) from None

        # check that the points lie on the grid in the expected order
        expected = {
            "v(g)": sign * np.tile(GRID["vgs"], shape[0]),
            "v(d)": sign * np.repeat(GRID["vds"], shape[1]),
            "v(b)": -sign * np.full(shape[0] * shape[1], vsb),
        }
        for name, values in expected.items():
            found = vectors.get(name)
            if found is None or found.shape != values.shape or not np.allclose(found, values, atol=1e-9):
                raise TableError(f"{path}: {name} is not the grid of the sweep")

        for name, terms in TERMS.items():
            total = 0.0
            for term in terms:
                total = total + _vector(vectors, path, f"{prefix}[{term}]")
            # PSP reports a PMOS current and threshold as magnitudes already
            total = np.reshape(total, shape)
            data[name][index] = total if name in VOLTAGES else total / WIDTH_UM
    return data


def generate(out, limits_path="signoff/qcirc_2g4.limits.toml", names=None, workers=None, kit_name="ihp-sg13g2"):
    """Run every sweep, one ngspice a worker, and write out/CORNER.npz."""
    kit.check_kit(kit_name)
    models = kit.pdk_root() / kit_name / "libs.tech/ngspice/models"
    table = corners(limits_path)
    names = list(names or table)
    for name in names:
        if name not in table:
            raise TableError(f"unknown corner '{name}': the tables know {', '.join(table)}")
    out = Path(out)
    workers = workers or os.cpu_count() or 1
    jobs = [(name, device, l_um) for name in names for device in DEVICES for l_um in GRID["l_um"]]
    jobs += [(name, device, None) for name in names for device in DEVICES]
    print(f"tables: {len(jobs)} sweeps of {len(GRID['vsb'])} x {len(GRID['vds'])} x {len(GRID['vgs'])} points "
          f"on {workers} worker(s)", flush=True)

    def sweep(job):
        name, device, l_um = job
        if l_um is None:
            folder = out / "runs" / name / f"{device}_junction"
            _run(folder, junction_deck(device, name, table[name], models))
            data = read_junctions(folder, device)
        else:
            folder = out / "runs" / name / f"{device}_l{l_um:g}"
            _run(folder, deck(device, name, table[name], l_um, models))
            data = read_sweep(folder, device)

        # drop the raw files, which the table now holds
        for path in folder.glob("*.raw"):
            path.unlink()
        return data

    # run the sweeps
    start = time.monotonic()
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(sweep, job): job for job in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            results[job] = future.result()
            what = "junctions" if job[2] is None else f"L = {job[2]:g} um"
            print(f"tables: {done}/{len(jobs)} {job[0]} {job[1]} {what} ({time.monotonic() - start:.0f} s)",
                  flush=True)

    # assemble one file a corner
    written = []
    for name in names:
        process, temp, res, cap = table[name]
        arrays = {axis: GRID[axis] for axis in AXES}
        arrays["vj"] = JUNCTION_VOLTS
        for device in DEVICES:
            for quantity in QUANTITIES:
                arrays[f"{device}_{quantity}"] = np.stack(
                    [results[(name, device, l_um)][quantity] for l_um in GRID["l_um"]]).astype(np.float32)
            arrays[f"{device}_junction"], arrays[f"{device}_fringe"], arrays[f"{device}_gate"] = \
                results[(name, device, None)]
        meta = {
            "note": f"generated by '{GENERATOR}' from ngspice DC sweeps; do not edit",
            "kit": kit_name, "corner": name, "process": process, "temp": temp, "res": res, "cap": cap,
            "width_um": WIDTH_UM, "fingers": FINGERS,
        }
        path = out / f"{name}.npz"
        np.savez(path, meta=np.array(repr(meta)), **arrays)
        written.append(path)
    print(f"tables: wrote {len(written)} tables to {out} in {time.monotonic() - start:.0f} s", flush=True)
    return written


# lookup

def junction_capacitance(terms, area_um2, perimeter_um, width_um):
    """Capacitance (F) of a junction from its area, sidewall and edge terms and its diffusion."""
    area, sidewall, edge = terms
    return area * area_um2 + sidewall * np.maximum(perimeter_um - width_um, 0.0) + edge * width_um


class Table:
    """Interpolated lookup in the table of one corner."""

    def __init__(self, path):
        # scipy is imported here, because the layout steps load this package
        # under the kit's Python, which has no scipy
        from scipy import interpolate, ndimage
        self.ndimage = ndimage
        path = Path(path)
        self.path = path
        if not path.is_file():
            raise TableError(f"{path}: no such table; run '{GENERATOR}' first")
        try:
            with np.load(path, allow_pickle=False) as archive:
                arrays = {key: archive[key] for key in archive.files}
        except Exception as error:
            raise TableError(f"{path}: not a readable table ({type(error).__name__}: {error})") from None
        try:
            self.meta = ast.literal_eval(str(arrays["meta"]))
        except (KeyError, ValueError, SyntaxError):
            raise TableError(f"{path}: no readable meta record") from None
        if not isinstance(self.meta, dict) or not isinstance(self.meta.get("corner"), str):
            raise TableError(f"{path}: the meta record names no corner")
        self.corner = self.meta["corner"]
        width, fingers = self.meta.get("width_um"), self.meta.get("fingers")
        if not isinstance(width, (int, float)) or not isinstance(fingers, int) or width <= 0 or fingers < 1:
            raise TableError(f"{path}: the meta record gives no device width and finger count")
        self.finger_um = width / fingers

        # check the axes and the arrays
        self.axes = {}
        for axis in AXES:
            values = arrays.get(axis)
            if values is None or values.ndim != 1 or len(values) < 4 or not np.all(np.diff(values) > 0):
                raise TableError(f"{path}: axis {axis} is missing or not increasing")
            self.axes[axis] = values
        shape = tuple(len(self.axes[axis]) for axis in AXES)

        # The bias axes are uniform and take a cubic B-spline in each length's
        # slice. Across lengths the currents follow 1/L more closely than L,
        # so a not-a-knot spline in 1/L joins the slices.
        self.length_basis = interpolate.CubicSpline(-1.0 / self.axes["l_um"], np.eye(shape[0]))
        # junction terms and fringes, which do not depend on the bias axes
        volts = arrays.get("vj")
        if volts is None or volts.ndim != 1 or len(volts) < 2 or not np.all(np.diff(volts) > 0):
            raise TableError(f"{path}: axis vj is missing or not increasing")
        self.junction_volts = volts
        self.junctions, self.fringes, self.gates = {}, {}, {}
        for device in DEVICES:
            terms, fringe = arrays.get(f"{device}_junction"), arrays.get(f"{device}_fringe")
            if terms is None or terms.shape != (2, len(JUNCTION_TERMS), len(volts)) or not np.all(np.isfinite(terms)):
                raise TableError(f"{path}: array {device}_junction is missing, not of shape "
                                 f"(2, {len(JUNCTION_TERMS)}, {len(volts)}) or not finite")
            if fringe is None or fringe.shape != (2,) or not np.all(np.isfinite(fringe)):
                raise TableError(f"{path}: array {device}_fringe is missing, not two values or not finite")
            gate = arrays.get(f"{device}_gate")
            if gate is None or gate.shape != (1,) or not np.isfinite(gate[0]) or gate[0] < 0:
                raise TableError(f"{path}: array {device}_gate is missing or not one resistance")
            self.junctions[device], self.fringes[device] = terms.astype(float), fringe.astype(float)
            self.gates[device] = float(gate[0])

        self.coefficients = {}
        for device in DEVICES:
            for quantity in QUANTITIES:
                key = f"{device}_{quantity}"
                values = arrays.get(key)
                if values is None or values.shape != shape:
                    raise TableError(f"{path}: array {key} is missing or not of shape {shape}")
                if not np.all(np.isfinite(values)):
                    raise TableError(f"{path}: array {key} holds values that are not finite")
                values = values.astype(float)
                if quantity in SCALES:
                    values = np.arcsinh(values / SCALES[quantity])
                self.coefficients[key] = np.stack([ndimage.spline_filter(_pad(part), order=3, mode="mirror")
                                                   for part in values])

    def check_finger(self, width_um, fingers):
        """Fail unless a device is drawn with the table's finger width."""
        finger = width_um / fingers
        if abs(finger / self.finger_um - 1) > 0.01:
            raise TableError(f"{self.corner}: fingers of {finger:g} um, but the table holds {self.finger_um:g} um "
                             f"fingers, and the kit's current per width changes with the finger width")

    def _check(self, axis, value):
        values = self.axes[axis]
        if not np.all(np.isfinite(value)):
            raise TableError(f"{self.corner}: {axis} = {np.ravel(value).tolist()} is not a number")
        if np.any(value < values[0] - 1e-9) or np.any(value > values[-1] + 1e-9):
            raise TableError(f"{self.corner}: {axis} = {np.ravel(value).tolist()} is outside the table's "
                             f"{values[0]:g} to {values[-1]:g}")

    def raw(self, device, quantity, l_um, vgs, vds, vsb):
        """One stored quantity, interpolated."""
        if device not in DEVICES:
            raise TableError(f"unknown device '{device}': the tables hold {', '.join(DEVICES)}")
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity '{quantity}'")
        point = {"l_um": l_um, "vsb": vsb, "vds": vds, "vgs": vgs}
        point = dict(zip(point, np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in point.values()))))
        for axis, value in point.items():
            self._check(axis, value)
        shape = point["vgs"].shape

        # interpolate each length's slice, then across lengths
        coordinates = np.array([np.interp(point[axis].ravel(), self.axes[axis], np.arange(len(self.axes[axis])))
                                + GHOSTS for axis in AXES[1:]])
        # skip the slices that carry no weight, as at a length of the grid
        weights = self.length_basis(-1.0 / point["l_um"].ravel())
        used = np.flatnonzero(np.any(np.abs(weights) > 1e-12, axis=0))
        parts = self.coefficients[f"{device}_{quantity}"]
        slices = np.array([self.ndimage.map_coordinates(parts[index], coordinates, order=3, mode="mirror",
                                                        prefilter=False) for index in used])
        values = np.einsum("pk,kp->p", weights[:, used], slices).reshape(shape)
        if quantity in SCALES:
            values = SCALES[quantity] * np.sinh(values)
        return values if shape else float(values)

    def junction(self, device, side, volts, area_um2, perimeter_um, width_um):
        """Capacitance (F) of a source (side 0) or drain (side 1) junction at a reverse voltage."""
        volts = np.asarray(volts, dtype=float)
        axis = self.junction_volts
        if not np.all(np.isfinite(volts)) or np.any(volts < axis[0] - 1e-9) or np.any(volts > axis[-1] + 1e-9):
            raise TableError(f"{self.corner}: {device} junction at {np.ravel(volts).tolist()} V is outside the "
                             f"table's {axis[0]:g} to {axis[-1]:g} V")
        return junction_capacitance(self.junction_terms(device, side, volts), area_um2, perimeter_um, width_um)

    def junction_terms(self, device, side, volts):
        """The area, sidewall and edge terms of a junction at reverse voltages, interpolated."""
        return np.array([np.interp(volts, self.junction_volts, term) for term in self.junctions[device][side]])

    def gate_resistance(self, device, width_um):
        """PSP's series gate resistance (ohm) of a device of the core's length."""
        return self.gates[device] / width_um

    def fringe(self, device):
        """The fixed parts (F) of the gate-source and gate-drain overlaps of one device."""
        return self.fringes[device]

    def point(self, device, l_um, vds, vsb, vgs=None, gm_id=None):
        """Current density, gm/ID, gm/gds, fT and capacitances per width at one bias point."""
        if (vgs is None) == (gm_id is None):
            raise TableError("give exactly one of vgs and gm_id")
        if vgs is None:
            vgs = self.vgs_at(device, gm_id, l_um, vds, vsb)
        values = {quantity: self.raw(device, quantity, l_um, vgs, vds, vsb) for quantity in QUANTITIES}
        values["vgs"] = float(vgs)
        values["gm_id"] = values["gm"] / values["id"]
        values["gm_gds"] = values["gm"] / values["gds"]
        values["ft"] = values["gm"] / (2 * math.pi * values["cgg"])
        return values

    def vgs_at(self, device, gm_id, l_um, vds, vsb):
        """The VGS at which gm/ID takes a value, on the side of the curve above its peak."""
        vgs = np.linspace(self.axes["vgs"][0], self.axes["vgs"][-1], 521)
        ratio = self.raw(device, "gm", l_um, vgs, vds, vsb) / self.raw(device, "id", l_um, vgs, vds, vsb)
        peak = int(np.argmax(ratio))
        if not ratio[-1] <= gm_id <= ratio[peak]:
            raise TableError(f"{self.corner}: gm/ID = {gm_id:g} /V is outside the table's {ratio[-1]:.3g} to "
                             f"{ratio[peak]:.3g} /V at L = {l_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        index = peak + int(np.argmax(ratio[peak:] <= gm_id))
        if index == peak:
            return float(vgs[peak])

        def error(value):
            return self.raw(device, "gm", l_um, value, vds, vsb) / self.raw(device, "id", l_um, value, vds, vsb) - gm_id

        from scipy import optimize
        return optimize.brentq(error, vgs[index - 1], vgs[index], xtol=1e-7)


def load(corner, folder="build/tables"):
    """The table of a corner by name."""
    path = Path(folder) / f"{corner}.npz"
    if not path.is_file():
        known = sorted(item.stem for item in Path(folder).glob("*.npz")) if Path(folder).is_dir() else []
        if known:
            raise TableError(f"unknown corner '{corner}': {folder} holds {', '.join(known)}")
        raise TableError(f"{path}: no such table; run '{GENERATOR}' first")
    table = Table(path)
    if table.corner != corner:
        raise TableError(f"{path}: the table is of corner '{table.corner}', not '{corner}'")
    return table
