"""Wiring capacitance of an extracted cell, by net."""

import re
from collections import defaultdict
from pathlib import Path

# nets that the small-signal model knows; the rest are AC ground or bias
MODEL_NETS = ("TX", "ANT", "RX", "GCD", "GCS", "X", "RXI", "VBCS")
GROUND_NETS = ("VSS", "VDD", "VB_CD")
ALIASES = {"VB_CS": "VBCS"}


class ParasiticsError(Exception):
    pass


def base(node):
    """The schematic net of an extracted node, whose name carries a suffix after two underscores."""
    name = node.split("__")[0].upper()
    return ALIASES.get(name, name)


def measure(path, cell):
    """Capacitance in fF to AC ground per model net, and between model nets, from the wiring caps of a cell."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: no such netlist")
    text = path.read_text()
    block = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", text, re.S | re.M | re.I)
    if block is None:
        raise ParasiticsError(f"{path}: no subcircuit {cell}")
    grounded, coupled = defaultdict(float), defaultdict(float)
    count = 0
    for line in block.group(0).splitlines():
        if not line[:1] in "Cc" or line.lower().startswith(("cap_", "c_")):
            continue
        words = line.split()
        if len(words) < 4:
            raise ParasiticsError(f"{path}: cannot read {line!r}")
        try:
            farads = float(words[3])
        except ValueError:
            raise ParasiticsError(f"{path}: {words[3]!r} in {line!r} is not a capacitance") from None
        first, second = base(words[1]), base(words[2])
        count += 1
        if first == second:
            continue
        if second in GROUND_NETS and first in MODEL_NETS:
            grounded[first] += farads * 1e15
        elif first in GROUND_NETS and second in MODEL_NETS:
            grounded[second] += farads * 1e15
        elif first in MODEL_NETS and second in MODEL_NETS:
            coupled["-".join(sorted((first, second)))] += farads * 1e15
    if count == 0:
        raise ParasiticsError(f"{path}: {cell} holds no wiring capacitance")
    return dict(grounded), dict(coupled)


def toml(grounded, coupled, source):
    lines = [f"# wiring capacitance in fF, measured by 'python -m circulator parasitics' on {source}"]
    lines += [f'"{name}" = {value:.1f}' for name, value in sorted({**grounded, **coupled}.items())]
    return "\n".join(lines) + "\n"
