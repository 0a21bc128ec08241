"""Process kit facts used by the writers."""

import os
from pathlib import Path

KITS = ("ihp-sg13g2",)

# rppd: R = rsh * l / (w + dw) + 2 * rz / w, typical sheet
# The subcircuit widens w by 6 nm and its model card by 6 nm more.
RPPD_SHEET_OHM = 260.0
RPPD_DW_UM = 0.012
RPPD_END_OHM_UM = 35.0
RPPD_MIN_L_UM = 0.5
RPPD_MIN_W_UM = 0.5

# cap_cmim: area and fringe density, largest device of the PCell
CMIM_AREA_FF_UM2 = 1.5
CMIM_FRINGE_FF_UM = 0.04
CMIM_MAX_PF = 8.0
CMIM_MIN_SIDE_UM = 1.14

GRID_UM = 0.005

MOS_TYPES = ("sg13_lv_nmos", "sg13_lv_pmos")


class KitError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"


# XSPICE puts xtrtol in place of the transient's truncation tolerance wherever a code model is present, which
# is the sparam bench alone; its tone is corrected for the trapezoidal rule at a fixed step, so the truncation
# error must not cut the step, as the signoff configuration also sets.
XSPICE_INIT = "set xtrtol=40\n"


def spiceinit():
    """A .spiceinit that loads the kit's compiled models and runs ngspice on one thread."""
    osdi = sorted((pdk_root() / OSDI).glob("*.osdi"))
    if not osdi:
        raise KitError(f"the kit has no compiled OSDI models under {pdk_root() / OSDI}")
    return "set num_threads=1\n" + XSPICE_INIT + "".join(f"osdi '{path}'\n" for path in osdi)


def check_kit(name):
    """Fail unless the kit is one the tool knows and it is installed."""
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': the tool knows {', '.join(KITS)}")
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit '{name}' is not installed under {pdk_root()}")
    return path


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


def rppd_length(ohm, w_um):
    """Body length of an rppd of resistance ohm and width w_um at the typical sheet."""
    body = ohm - 2 * RPPD_END_OHM_UM / w_um
    length = snap(body * (w_um + RPPD_DW_UM) / RPPD_SHEET_OHM)
    if length < RPPD_MIN_L_UM:
        raise KitError(f"rppd of {ohm} ohm at w = {w_um} um would be {length} um long, under {RPPD_MIN_L_UM} um")
    return length


def cmim_side(pf):
    """Side of a square cap_cmim of capacitance pf."""
    a = CMIM_AREA_FF_UM2
    b = 4 * CMIM_FRINGE_FF_UM
    c = -pf * 1000.0
    side = (-b + (b * b - 4 * a * c) ** 0.5) / (2 * a)
    side = snap(side)
    if side < CMIM_MIN_SIDE_UM:
        raise KitError(f"cap_cmim of {pf} pF is under the smallest device")
    return side


def cmim_pf(side_um):
    return (CMIM_AREA_FF_UM2 * side_um ** 2 + 4 * CMIM_FRINGE_FF_UM * side_um) / 1000.0
