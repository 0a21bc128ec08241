"""The project's sparam and power benches on the written netlist of any sized point, in ngspice."""

import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bias, engine, kit, model, netlist, raw, sizes, sparams
from .raw import RawError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("sparam", "power")
FIGURES = ("t21", "t32", "is31", "rl1", "rl2", "rl3")


class BenchError(Exception):
    pass


def header(corner, cell, bias):
    """The corner's kit sections, supply and band, and the written block and bias cell."""
    models = kit.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']} fstart={corner['fstart']:g} fstop={corner['fstop']:g}",
        f".include {cell}",
        f".include {bias}",
    ]) + "\n"


LOOP_START = "* run the calibration loop\n"
LOOP_END = "* drive TRIM with the loop's code\n"


def fixed_code(text, code):
    """The sparam bench with its calibration loop replaced by a fixed code, for runs that compare the
    engine's figures at one code with ngspice's."""
    if not (isinstance(code, int) and 0 <= code < 16):
        raise BenchError(f"no trim code {code!r}")
    if text.count(LOOP_START) != 1 or text.count(LOOP_END) != 1 or text.index(LOOP_START) > text.index(LOOP_END):
        raise BenchError("the sparam bench no longer has the calibration loop's section")
    start, end = text.index(LOOP_START), text.index(LOOP_END)
    return text[:start] + f"* a fixed code in place of the calibration loop\nlet code = {code}\n\n" + text[end:]


def deck(name, corner, cell, bias, code=None):
    """A bench of benches/ with the corner's header and the written cells; the sparam bench at a fixed code
    when one is given."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    if code is not None:
        text = fixed_code(text, code)
    text = text.replace(".include benches/", f".include {ROOT}/benches/").replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    return f"{title}\n{header(corner, cell, bias)}{body}"


def layout_caps(spec, point, corner):
    """Capacitor cards for the wiring of the spec and P_CG's well at the corner, which a schematic lacks."""
    cards = []
    for index, (name, femtofarads) in enumerate(sorted(spec["parasitics"].items())):
        first, _, second = name.partition("-")
        nodes = [net if net != "VBCS" else "VB_CS" for net in (first, second or "VSS")]
        cards.append(f"CW{index} {nodes[0]} {nodes[1]} {femtofarads:g}f")
    op = model.operating_point(point, corner)
    farads = model.well_capacitance(point, corner, op)
    cards.append(f"CWELL {'X' if point.well == 'X' else 'RXI'} VSS {farads:.6g}")
    return cards


def write_views(spec, point, folder, corner=None):
    """The sizes file, the schematic (with the layout's caps when a model corner is given) and the bias cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    predicted = {}
    design = folder / "design.toml"
    design.write_text(engine.sizes_text(spec, point, predicted) + "\n")
    loaded = sizes.load(design)
    text = netlist.render(loaded, str(design))
    if corner is not None:
        end = f".ends {loaded.name}\n"
        text = text.replace(end, "\n".join(layout_caps(spec, point, corner)) + "\n" + end)
    cell = folder / "cell.spice"
    cell.write_text(text)
    cell_bias = folder / "bias.spice"
    cell_bias.write_text(bias.render(loaded, str(design)))
    return cell, cell_bias


def run(folder, text, name="run.sp"):
    """One deck in its own folder, single-threaded; any ngspice error fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    try:
        (folder / ".spiceinit").write_text(kit.spiceinit())
    except kit.KitError as error:
        raise BenchError(str(error)) from None
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (folder / (name + ".out")).write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {folder}: {'; '.join(errors[:3]) or 'exit ' + str(result.returncode)}")
    if "Transient op started" in log:
        raise BenchError(f"{folder}: an operating point needed ngspice's transient fallback")
    return log


def printed(log, name, where="the run"):
    try:
        return raw.printed(log, name, where)
    except RawError as error:
        raise BenchError(str(error)) from None


def _job(job):
    bench, corner, cell, bias, folder, code = job
    log = run(folder, deck(bench, corner, cell, bias, code if bench == "sparam" else None))
    if bench == "power":
        return {"power_mw": printed(log, "power_mw")}
    try:
        figures = sparams.figures(sparams.s_matrix(sparams.load(folder)[1]))
    except (RawError, ValueError) as error:
        raise BenchError(f"{folder}: {error}") from None
    return {name: figures[f"{name}_db"] for name in FIGURES}


def simulate(spec, point, folder, corners, model_corners=None, workers=None):
    """Every figure of both benches at each corner of the specification, by corner name.

    With model_corners (the engine's corners, by name), each corner's netlist carries the spec's wiring
    caps and P_CG's well at that corner, as the engine's model does."""
    # ngspice runs in each bench's folder, so the views are included by absolute paths
    folder = Path(folder).resolve()
    jobs = []
    for corner in corners:
        where = folder / corner["name"]
        extra = None if model_corners is None else model_corners[corner["name"]]
        cell, bias = write_views(spec, point, where / "views", extra)
        for bench in BENCHES:
            jobs.append((bench, corner, cell, bias, where / bench, point.trim_code))
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        results = list(pool.map(_job, jobs))
    found = {corner["name"]: {} for corner in corners}
    for (_, corner, _, _, _, _), values in zip(jobs, results):
        found[corner["name"]].update(values)
    return found
