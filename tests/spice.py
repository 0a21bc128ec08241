"""ngspice runs for the tests."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"

CORNERS = {
    "tt": ("tt", "typ", 27, 1.2),
    "ss_hot": ("ss", "wcs", 85, 1.14),
    "ss_room": ("ss", "typ", 27, 1.14),
    "ff_cold": ("ff", "bcs", -40, 1.26),
}


def header(corner="tt", fstart=2.3e9, fstop=2.5e9):
    process, passives, temp, vdd = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}",
        f".temp {temp}",
        f".param vdd={vdd} fstart={fstart} fstop={fstop}",
        f".include {ROOT}/cells/qcirc_2g4.spice",
        f".include {ROOT}/cells/qcirc_2g4_bias.spice",
    ]) + "\n"


NOMINAL_CODE = 8


def bench(name, code=NOMINAL_CODE):
    """A bench deck with its includes made absolute; the sparam bench at a fixed trim code in place of its
    calibration loop, unless code is None."""
    from circulator import bench as runner
    text = (ROOT / "benches" / name).read_text()
    if name == "sparam.sp" and code is not None:
        text = runner.fixed_code(text, code)
    return text.replace(".include benches/", f".include {ROOT}/benches/").replace("$ROOT", str(ROOT))


def run(folder, deck, name="run.sp"):
    """Run one deck single-threaded in its own folder, as the benchmark's runner does; any ngspice error
    or a fall back to transient stepping fails."""
    from circulator import bench
    return bench.run(folder, deck, name)


def run_case(folder, deck):
    """Run a deck of tests/cases, which needs no kit, single-threaded in its own folder; any error fails."""
    return run_deck(folder, (ROOT / "tests" / "cases" / deck).read_text(), deck)


def run_deck(folder, text, name="run.sp"):
    """Run a deck that needs no kit, single-threaded in its own folder; any error fails."""
    import shutil
    import subprocess
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / name).write_text(text)
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=60,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {name}:\n{log}")
    return log
