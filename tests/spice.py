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
    """Run one deck single-threaded in its own folder, as the benchmark's runner does; any ngspice error
    or a fall back to transient stepping fails."""
    from circulator import bench
    return bench.run(folder, deck, name)
