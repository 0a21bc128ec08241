"""Sizes file reader."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit


class SizesError(Exception):
    pass


@dataclass
class Mos:
    name: str
    type: str
    w_um: float
    l_um: float
    fingers: int
    well: str = ""


@dataclass
class Cap:
    name: str
    pf: float


@dataclass
class Res:
    name: str
    ohm: float
    w_um: float


@dataclass
class Sizes:
    name: str
    kit: str
    mos: dict = field(default_factory=dict)
    cap: dict = field(default_factory=dict)
    res: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)


CORE_MOS = ("M_CD", "P_CG", "M_CS")
CORE_CAP = ("C_ANT", "C_RX", "C_TXD", "C_TXS", "C_BYP")
CORE_RES = ("R_T", "R_L", "R_GD", "R_GS")
MOS_TYPE = {"M_CD": "sg13_lv_nmos", "P_CG": "sg13_lv_pmos", "M_CS": "sg13_lv_nmos"}
WELLS = ("X", "RXI", "VDD")
# finger counts of the bias block and the least of each
COUNTS = {"replica": 1, "set_units": 1, "offset_units": 0, "lsb_units": 1, "sense_copy": 1, "sense_out": 1}


def _number(table, key, where, positive=True):
    if key not in table:
        raise SizesError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{where}.{key}: expected a number, got {value!r}")
    if positive and value <= 0:
        raise SizesError(f"{where}.{key}: must be positive, got {value}")
    return float(value)


def _section(data, key, names, where):
    table = data.get(key)
    if not isinstance(table, dict):
        raise SizesError(f"{where}: missing table [{key}]")
    for name in names:
        if not isinstance(table.get(name), dict):
            raise SizesError(f"{where}: missing table [{key}.{name}]")
    extra = sorted(set(table) - set(names))
    if extra:
        raise SizesError(f"{where}: unknown entries in [{key}]: {', '.join(extra)}")
    return table


def load(path):
    """Read and check a sizes file; every fault ends in SizesError."""
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no such sizes file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{path}: not a readable TOML file ({error})") from None

    block = data.get("block")
    if not isinstance(block, dict) or "name" not in block or "kit" not in block:
        raise SizesError(f"{path}: [block] needs name and kit")
    try:
        kit.check_kit(block["kit"])
    except kit.KitError as error:
        raise SizesError(f"{path}: {error}") from None
    sizes = Sizes(name=str(block["name"]), kit=block["kit"])

    # devices
    for name, table in _section(data, "mos", CORE_MOS, path).items():
        where = f"{path} [mos.{name}]"
        kind = table.get("type")
        if kind != MOS_TYPE[name]:
            raise SizesError(f"{where}: type must be {MOS_TYPE[name]}, got {kind!r}")
        fingers = table.get("fingers")
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise SizesError(f"{where}.fingers: expected a whole number of at least 1, got {fingers!r}")
        device = Mos(name, kind, _number(table, "w_um", where), _number(table, "l_um", where), fingers)
        if name == "P_CG":
            device.well = table.get("well", "")
            if device.well not in WELLS:
                raise SizesError(f"{where}.well: expected one of {', '.join(WELLS)}, got {device.well!r}")
        if device.l_um < 0.13:
            raise SizesError(f"{where}.l_um: {device.l_um} is under the kit's 0.13 um")
        sizes.mos[name] = device

    # passives
    for name, table in _section(data, "cap", CORE_CAP, path).items():
        sizes.cap[name] = Cap(name, _number(table, "pf", f"{path} [cap.{name}]"))
    for name, table in _section(data, "res", CORE_RES, path).items():
        where = f"{path} [res.{name}]"
        sizes.res[name] = Res(name, _number(table, "ohm", where), _number(table, "w_um", where))

    # bias block
    bias = data.get("bias")
    if not isinstance(bias, dict):
        raise SizesError(f"{path}: missing table [bias]")
    for key in ("stack_ma", "cs_share", "trim_lsb", "ref_ua", "r_b_ohm", "sink_um"):
        sizes.bias[key] = _number(bias, key, f"{path} [bias]")
    sizes.bias["cs_offset"] = _number(bias, "cs_offset", f"{path} [bias]", positive=False)
    for key, least in COUNTS.items():
        value = bias.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < least:
            raise SizesError(f"{path} [bias].{key}: expected a whole number of at least {least}, got {value!r}")
        sizes.bias[key] = value
    code = bias.get("trim_code")
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 15:
        raise SizesError(f"{path} [bias].trim_code: expected a code from 0 to 15, got {code!r}")
    sizes.bias["trim_code"] = code
    return sizes
