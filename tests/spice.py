"""ngspice runs for the tests."""

import os
import shutil
import subprocess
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
    ]) + "\n"


def bench(name):
    """A bench deck with its includes made absolute."""
    text = (ROOT / "benches" / name).read_text()
    return text.replace(".include benches/", f".include {ROOT}/benches/")


SEARCH_START = "* servo search:"
SEARCH_END = "* end of the servo search\n"


def servo_search():
    """The sparam bench's search for VB_CD, for decks that must bias the block as the bench does."""
    text = (ROOT / "benches" / "sparam.sp").read_text()
    if text.count(SEARCH_START) != 1 or text.count(SEARCH_END) != 1:
        raise RuntimeError("sparam.sp no longer has the one servo search that the tests copy")
    return text[text.index(SEARCH_START):text.index(SEARCH_END) + len(SEARCH_END)]


def run(folder, deck, name="run.sp"):
    """Run one deck single-threaded in its own folder; fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    osdi = sorted((PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi))
    title, _, body = deck.partition("\n")
    (folder / name).write_text(title + "\n" + body)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    log = result.stdout + result.stderr
    (folder / (name + ".out")).write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {folder}: {errors[:3]}")
    return log
