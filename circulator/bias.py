"""Bias block: reference, servo, sense and CS reference."""

import math
import os
import subprocess
import tempfile
from pathlib import Path

from . import kit, model

# The kit's PSP cards scale a finger's current with its width only near 10 um, and a mirror is
# exact only between equal fingers, so every ratio below is a count of equal fingers. Each finger of the
# extracted view is a device of its own, so a mirror's unit is the largest current its ratios allow: the
# output mirror's unit is the LSB, a fifth of I_REF in a 2 um finger, and I_0 is counted in 1 um NMOS
# fingers of I_REF / 10.
MIRROR_L_UM = 1.0
FIFTH_UM = 2.0
FIFTHS = 5
SET_SHARE = 1 / FIFTHS
LOAD_UNITS = 5
FEED_UNITS = 5
TAIL_UNITS = 1
TENTH_UM = 1.0
TENTHS = 10
SENSE_FINGERS = 4
SENSE_MIRROR = 12
SENSE_UNIT_UM = 4.0
SENSE_TOLERANCE = 0.05

# OTA, compensation and decoupling; no ratio of these is a precision one, so each is drawn in few fingers
PAIR_W_UM, PAIR_FINGERS = 4.0, 1
MIRROR_LOAD_W_UM, MIRROR_LOAD_FINGERS = 2.0, 1
OUTPUT_W_UM, OUTPUT_FINGERS = 20.0, 5
ZERO_OHM = 10000.0
COMP_PF = 0.4
DECOUPLE_W_UM, DECOUPLE_L_UM, DECOUPLE_FINGERS = 40.0, 5.0, 1

# start-up
STARTUP = {
    "MS_PULL": ("sg13_lv_pmos", 0.3, 10.0, 1),
    "MS_SENSE": ("sg13_lv_nmos", 10.0, 1.0, 1),
    "MS_KICK": ("sg13_lv_nmos", 1.0, 1.0, 1),
}

# trim DAC: bit k is 2**k LSB copies of I_REF into the CS reference, switched by an NMOS 2**k times the LSB
# switch's width on TRIM<k>, so that every bit's switch drops about the same voltage
TRIM_BITS = 4
SWITCH_W_UM, SWITCH_L_UM = 2.0, 0.13

# While a bit is off, a PMOS on its TRIM line sinks the bit's current to VSS. Its V_SG at one LSB a micrometre
# holds TK near VB_CS's voltage, so that the switch dumps no charge into VB_CS when the bit turns on; without
# it TK rises to VDD and a code step across the carry settles three times slower.
DUMP_W_UM = 1.0

RESISTOR_W_UM = 0.5
TRIM_PORTS = tuple(f"TRIM{bit}" for bit in range(TRIM_BITS))
PORTS = ("VDD", "VSS", "VB_CD", "VG", "VB_CS") + TRIM_PORTS


class BiasError(Exception):
    pass


def realise(point):
    """Finger counts of every ratio, and the point's bias values as the counts make them."""
    replica = int(round(point.fingers_cd))
    cs_units = int(round(point.fingers_cs))

    # one replica finger carries the stack over N, so the set current fixes I_REF
    set_units = max(1, round(point.stack_ma * 1e-3 / (replica * SET_SHARE * model.REF_UA * 1e-6)))
    ref_ua = point.stack_ma * 1e3 / (replica * SET_SHARE * set_units)
    scale = point.ref_ua / ref_ua

    # I_0 in tenths and the trim in fifths of I_REF, each counted in the diode's share
    offset_units = max(0, round(point.cs_offset * scale * TENTHS / cs_units))
    lsb_units = max(1, round(point.trim_lsb * scale * FIFTHS / cs_units))

    # the sense gain N f / M on the PMOS side alone, so that the copy carries the diode's own current
    wanted = point.cs_share * replica / cs_units
    copy = SENSE_FINGERS
    out = round(wanted * SENSE_MIRROR)
    gain = copy * out / (SENSE_FINGERS * SENSE_MIRROR)
    if not 1 <= out <= 4 * SENSE_MIRROR or abs(gain - wanted) > SENSE_TOLERANCE * wanted:
        raise BiasError(f"no count of {SENSE_MIRROR}ths gives a sense gain of {wanted:.3g} within "
                        f"{SENSE_TOLERANCE:.0%}")
    return {
        "replica": replica, "set_units": set_units, "ref_ua": ref_ua, "offset_units": offset_units,
        "lsb_units": lsb_units, "sense_copy": copy, "sense_out": out,
        "stack_ma": replica * SET_SHARE * set_units * ref_ua * 1e-3,
        "cs_share": gain * cs_units / replica,
        "cs_offset": offset_units * cs_units / TENTHS,
        "trim_lsb": lsb_units * cs_units / FIFTHS,
    }


def _mos(kind, width, length, fingers):
    return kind, {"w": f"{kit.snap(width):g}u", "l": f"{length:g}u", "ng": str(fingers)}


def _units(kind, count, finger_um):
    return _mos(kind, finger_um * count, MIRROR_L_UM, count)


def instances(design):
    """Every device of the bias cell as (name, nets, model, parameters)."""
    bias = design.bias
    well = design.mos["P_CG"].well
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    unit_cd = design.mos["M_CD"].w_um / design.mos["M_CD"].fingers
    cg_um = design.mos["P_CG"].w_um / bias["replica"]
    length = model.CORE_L_UM

    def tie(x, rxi):
        return {"X": x, "RXI": rxi, "VDD": "VDD"}[well]

    rows = [
        # beta multiplier
        ("M1", ("RG", "RG", "VSS", "VSS")) + _mos(n, model.FINGER_UM, model.REF_L_UM, 1),
        ("M2", ("VP", "RG", "RS", "VSS")) + _mos(n, model.REF_K * model.FINGER_UM, model.REF_L_UM, model.REF_K),
        ("M3", ("VP", "VP", "VDD", "VDD")) + _units(p, FIFTHS, FIFTH_UM),
        ("M4", ("RG", "VP", "VDD", "VDD")) + _units(p, FIFTHS, FIFTH_UM),

        # start-up
        ("MS_PULL", ("SU", "VSS", "VDD", "VDD")) + _mos(*STARTUP["MS_PULL"]),
        ("MS_SENSE", ("SU", "RG", "VSS", "VSS")) + _mos(*STARTUP["MS_SENSE"]),
        ("MS_KICK", ("VP", "SU", "RG", "VSS")) + _mos(*STARTUP["MS_KICK"]),

        # output mirror, one copy of I_REF for each branch
        ("MP_SET", ("RXF", "VP", "VDD", "VDD")) + _units(p, bias["set_units"], FIFTH_UM),
        ("MP_TAIL", ("TAIL", "VP", "VDD", "VDD")) + _units(p, TAIL_UNITS, FIFTH_UM),
        ("MP_LOAD", ("VB_CD", "VP", "VDD", "VDD")) + _units(p, LOAD_UNITS, FIFTH_UM),
        ("MP_FEED", ("NB", "VP", "VDD", "VDD")) + _units(p, FEED_UNITS, FIFTH_UM),
        ("MN_FEED", ("NB", "NB", "VSS", "VSS")) + _units(n, TENTHS, TENTH_UM),

        # replica of the stack and the load that sets its current
        ("MR_CD", ("VDD", "VG", "XR", "VSS")) + _mos(n, unit_cd, length, 1),
        ("PR_CG", ("RXR", "VSS", "XR", tie("XR", "RXR"))) + _mos(p, cg_um, length, 1),
        ("MR_SINK", ("RXR", "VB_CS", "VSS", "VSS")) + _mos(n, bias["sink_um"], length, 1),
        ("MF_SINK", ("RXF", "VB_CS", "VSS", "VSS")) + _mos(n, bias["sink_um"], length, 1),

        # sense stack, of one unit finger each, which the engine models as drawn, and the share f of its current
        ("MS_CD", ("VDD", "VG", "XS", "VSS")) + _mos(n, unit_cd, length, 1),
        ("PS_CG", ("RXS", "VSS", "XS", tie("XS", "RXS"))) + _mos(p, model.FINGER_UM, length, 1),
        ("MS_DIODE", ("RXS", "RXS", "VSS", "VSS")) + _mos(n, SENSE_FINGERS * model.FINGER_UM, MIRROR_L_UM,
                                                          SENSE_FINGERS),
        ("MS_COPY", ("PS", "RXS", "VSS", "VSS")) + _mos(n, bias["sense_copy"] * model.FINGER_UM, MIRROR_L_UM,
                                                        bias["sense_copy"]),
        ("MP_SENSE", ("PS", "PS", "VDD", "VDD")) + _units(p, SENSE_MIRROR, SENSE_UNIT_UM),
        ("MP_SHARE", ("VB_CS", "PS", "VDD", "VDD")) + _units(p, bias["sense_out"], SENSE_UNIT_UM),

        # OTA
        ("MP_A", ("NA", "RXR", "TAIL", "VDD")) + _mos(p, PAIR_W_UM, MIRROR_L_UM, PAIR_FINGERS),
        ("MP_B", ("O1", "RXF", "TAIL", "VDD")) + _mos(p, PAIR_W_UM, MIRROR_L_UM, PAIR_FINGERS),
        ("MN_A", ("NA", "NA", "VSS", "VSS")) + _mos(n, MIRROR_LOAD_W_UM, MIRROR_L_UM, MIRROR_LOAD_FINGERS),
        ("MN_B", ("O1", "NA", "VSS", "VSS")) + _mos(n, MIRROR_LOAD_W_UM, MIRROR_L_UM, MIRROR_LOAD_FINGERS),
        ("MN_OUT", ("VB_CD", "O1", "VSS", "VSS")) + _mos(n, OUTPUT_W_UM, MIRROR_L_UM, OUTPUT_FINGERS),
        ("MC_DEC", ("VSS", "VB_CD", "VSS", "VSS")) + _mos(n, DECOUPLE_W_UM, DECOUPLE_L_UM, DECOUPLE_FINGERS),
    ]
    if bias["offset_units"]:
        rows.append(("MN_OFFSET", ("VB_CS", "NB", "VSS", "VSS")) + _units(n, bias["offset_units"], TENTH_UM))
    for bit in range(TRIM_BITS):
        weight = 2 ** bit
        rows.append((f"MP_TRIM{bit}", (f"TK{bit}", "VP", "VDD", "VDD"))
                    + _units(p, weight * bias["lsb_units"], FIFTH_UM))
        rows.append((f"MN_TRIM{bit}", (f"TK{bit}", f"TRIM{bit}", "VB_CS", "VSS"))
                    + _mos(n, weight * SWITCH_W_UM, SWITCH_L_UM, 1))
        rows.append((f"MP_DUMP{bit}", ("VSS", f"TRIM{bit}", f"TK{bit}", "VDD"))
                    + _mos(p, weight * bias["lsb_units"] * DUMP_W_UM, SWITCH_L_UM, 1))
    side = kit.cmim_side(COMP_PF)
    rows += [
        ("C_C", ("OZ", "VB_CD"), "cap_cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}),
        ("R_B", ("RS", "VSS", "VSS"), "rppd",
         {"w": f"{RESISTOR_W_UM:g}u", "l": f"{kit.rppd_length(bias['r_b_ohm'], RESISTOR_W_UM):g}u"}),
        ("R_Z", ("O1", "OZ", "VSS"), "rppd",
         {"w": f"{RESISTOR_W_UM:g}u", "l": f"{kit.rppd_length(ZERO_OHM, RESISTOR_W_UM):g}u"}),
    ]
    load = kit.rppd_length(bias["replica"] * design.res["R_L"].ohm, RESISTOR_W_UM)
    for name, net in (("RR_L", "RXR"), ("RF_L", "RXF")):
        rows.append((name, (net, "VSS", "VSS"), "rppd", {"w": f"{RESISTOR_W_UM:g}u", "l": f"{load:g}u"}))
    return rows


def subckt(name, title, source, ports, rows, extra=()):
    """A generated subcircuit of kit devices, with extra lines before its end."""
    lines = [
        f"* {name} {title}",
        f"* Generated by 'python -m circulator netlist' from {source}; do not edit.",
        f".subckt {name} {' '.join(ports)}",
    ]
    for device, nets, kind, params in rows:
        values = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"X{device} {' '.join(nets)} {kind} {values}")
    lines += list(extra)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def render(design, source):
    return subckt(f"{design.name}_bias", "schematic", source, PORTS, instances(design))


SINK_UNIT_UA = 60.0
SINK_DRAIN_V = 0.25


def sink_width(ratio, unit_ua=SINK_UNIT_UA, drain_v=SINK_DRAIN_V, models=None):
    """Width of one L = 0.13 um NMOS finger that carries ratio times a 10 um CS unit's current at the typical
    corner, with the unit as a diode at unit_ua and both drains at drain_v; found by bisection on ngspice runs."""
    if not 0.2 < ratio < 1.0:
        raise BiasError(f"a sink of {ratio:.3g} CS units is outside the one-finger range")
    models = models or kit.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    low, high = 2.0, model.FINGER_UM
    with tempfile.TemporaryDirectory(prefix="qcirc_sink_") as folder:
        Path(folder, ".spiceinit").write_text(kit.spiceinit())
        for _ in range(14):
            middle = kit.snap((low + high) / 2)
            share = _sink_share(folder, models, middle, unit_ua, drain_v)
            if share < ratio:
                low = middle
            else:
                high = middle
            if high - low <= kit.GRID_UM:
                break
    return kit.snap(high)


def _sink_share(folder, models, width, unit_ua, drain_v):
    deck = "\n".join([
        "* sink share",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        "VDD VDD 0 1.2",
        f"IU VDD G {unit_ua:g}u",
        "XU G G 0 0 sg13_lv_nmos w=10u l=0.13u ng=1",
        f"VU U 0 {drain_v:g}",
        "XC U G 0 0 sg13_lv_nmos w=10u l=0.13u ng=1",
        f"VS S 0 {drain_v:g}",
        f"XS S G 0 0 sg13_lv_nmos w={width:g}u l=0.13u ng=1",
        ".control", "op", "let share = i(VS) / i(VU)", "print share", ".endc", ".end", ""])
    Path(folder, "sink.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sink.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    for line in result.stdout.splitlines():
        if line.strip().startswith("share ="):
            return float(line.split("=")[1])
    raise BiasError(f"ngspice gave no sink current for w = {width:g} um:\n{result.stdout[-400:]}{result.stderr[-400:]}")


def check_units(design):
    """Fail on a bias table whose counts cannot be drawn."""
    for key in ("replica", "set_units", "lsb_units", "sense_copy", "sense_out"):
        value = design.bias[key]
        if not isinstance(value, int) or value < 1:
            raise BiasError(f"bias.{key} must be a whole number of at least 1, got {value!r}")
    if design.bias["offset_units"] < 0:
        raise BiasError("bias.offset_units must not be negative")
    if not math.isfinite(design.bias["sink_um"]) or not 2.0 <= design.bias["sink_um"] <= model.FINGER_UM:
        raise BiasError(f"bias.sink_um of {design.bias['sink_um']} um is outside 2 to 10 um")
