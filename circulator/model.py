"""Operating point and small-signal model of the core."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import well

FINGER_UM = 10.0
CORE_L_UM = 0.13

# beta-multiplier reference: M1 one finger, M2 K fingers, R_B in M2's source
REF_L_UM = 1.0
REF_K = 4
REF_UA = 20.0
R_B_W_UM = 0.5

# the servo near its rail, as 'python -m circulator rail' measures it in ngspice
RAIL_CURVE = Path(__file__).resolve().parent.parent / "design" / "qcirc_2g4_rail.toml"
RAILS = {}


def servo_rail(path=None):
    """The least headroom (V) at which the servo holds, and each corner's curve of the stack's shortfall from
    its target against the headroom, as measured."""
    path = Path(path or RAIL_CURVE)
    if path not in RAILS:
        import tomllib
        try:
            data = tomllib.loads(path.read_text())
            rail = float(data.pop("rail_mv")) * 1e-3
            curves = {name: (np.array(table["headroom_mv"], dtype=float) * 1e-3,
                             np.array(table["shortfall"], dtype=float)) for name, table in data.items()}
        except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
            raise ModelError(f"{path}: no servo curve ({error}); run 'python -m circulator rail'") from None
        for name, (heads, shorts) in curves.items():
            if not (heads.shape == shorts.shape and len(heads) >= 2 and np.all(np.diff(heads) > 0) and rail > 0
                    and heads[0] >= rail - 1e-9
                    and np.all(np.isfinite(shorts)) and np.all(np.abs(shorts) < 0.5)):
                raise ModelError(f"{path}: the servo curve of {name} is garbled")
        if not curves:
            raise ModelError(f"{path}: the servo curve has no corner")
        RAILS[path] = (rail, curves)
    return RAILS[path]


# a crossing of the study takes the measured curve of the locked corner with its process
PROCESS_CURVES = {"tt": "tt", "ss": "ss_room", "ff": "ff_cold", "sf": "tt", "fs": "tt"}


def shortfall(corner, headroom):
    """The stack's shortfall from its target at a corner with the servo's output headroom under VDD."""
    _, curves = servo_rail()
    name = corner.name if corner.name in curves else PROCESS_CURVES.get(corner.name[:2])
    if name not in curves:
        raise ModelError(f"{corner.name}: the servo curve has no corner to stand for it")
    return np.interp(headroom, *curves[name])


# bias block at L = 1 um: the PMOS mirror is five 2 um fingers, a fifth of I_REF each, and the NMOS feed
# of I_0 ten 1 um fingers, a tenth each
REF_UNITS = 10
REF_MIRROR_UM = 10.0
FEED_UM = 10.0
SENSE_FINGERS = 4
SENSE_MIRROR = 12
SENSE_UNIT_UM = 4.0
# copies of I_REF beside the reference: the OTA's tail and load, and the I_0 feed
BIAS_COPIES = 0.2 + 1 + 1

# P_CG's well against its finger count, fitted to the first cut (20 fingers: 229.4 um2, 60.6 um)
WELL_HEIGHT_UM = 12.2
WELL_PITCH_UM = 0.6
WELL_EDGE_UM = 6.8

PORTS = ("TX", "ANT", "RX")
NODES = ("TX", "ANT", "RX", "GCD", "GCS", "X", "RXI", "VBCS")


class ModelError(Exception):
    pass


@dataclass
class Point:
    """One candidate design: the engine's variables and the choices it holds fixed."""
    fingers_cd: float = 20.0
    fingers_cg: float = 20.0
    fingers_cs: float = 4.0
    r_t: float = 130.0
    r_l: float = 170.0
    c_ant: float = 10.0
    c_rx: float = 10.0
    c_txd: float = 5.0
    c_txs: float = 5.0
    stack_ma: float = 2.2
    cs_share: float = 0.41
    cs_offset: float = 0.0
    trim_lsb: float = 0.5
    trim_code: int = 8
    well: str = "X"
    r_gd: float = 5000.0
    r_gs: float = 5000.0
    r_w_um: float = 4.0
    r_b: float = 0.0
    ref_ua: float = REF_UA
    sink_um: float = 0.0

    def widths(self):
        return {name: FINGER_UM * getattr(self, f"fingers_{name}") for name in ("cd", "cg", "cs")}


@dataclass
class Corner:
    """A corner's tables, supply, temperature and passive values."""
    name: str
    table: object
    vdd: float
    temp: float
    passives: dict
    resistance: object
    capacitance: object
    junction: object = None
    substrate: object = None
    parasitics: dict = field(default_factory=dict)
    extra: dict = field(default_factory=dict)


# reference

def _nmos(corner, width_um, l_um, vgs, vds, vsb):
    return corner.table.raw("nmos", "id", l_um, vgs, vds, vsb) * width_um


def _invert(function, target, low, high, what):
    """The argument in [low, high] at which an increasing function reaches target."""
    from scipy import optimize
    a, b = function(low) - target, function(high) - target
    if a > 0 or b < 0:
        raise ModelError(f"{what}: no solution between {low:g} and {high:g} V")
    return optimize.brentq(lambda value: function(value) - target, low, high, xtol=1e-9)


def _pmos(corner, width_um, l_um, vsg, vsd, vbs=0.0):
    return corner.table.raw("pmos", "id", l_um, vsg, vsd, vbs) * width_um


REFERENCES = {}


def _key(corner, *rest):
    return (corner.name, id(corner.table), corner.vdd, corner.temp) + rest


def reference_current(corner, r_b):
    """I_REF (A) in R_B of the beta multiplier, with the PMOS mirror M3 (diode) and M4 as drawn."""
    key = _key(corner, r_b)
    if key not in REFERENCES:
        REFERENCES[key] = _reference(corner, r_b)
    return REFERENCES[key]


def _ideal_reference(corner, r_b):
    """I_REF with M2's drain held at M1's gate, the start of the full solve."""
    from scipy import optimize
    width = FINGER_UM

    def residual(vgs):
        current = _nmos(corner, width, REF_L_UM, vgs, vgs, 0.0)
        vsb = current * r_b
        if vgs - vsb < 0.05 or vsb > 0.8:
            return -current
        return _nmos(corner, REF_K * width, REF_L_UM, vgs - vsb, vgs - vsb, vsb) - current

    # the zero-current state lies below the low bracket, where K copies win
    low, high = 0.1, 1.2
    if residual(low) <= 0 or residual(high) >= 0:
        raise ModelError(f"{corner.name}: the reference has no operating point with R_B = {r_b:.0f} ohm")
    vgs = optimize.brentq(residual, low, high, xtol=1e-9)
    return vgs, _nmos(corner, width, REF_L_UM, vgs, vgs, 0.0)


def _reference(corner, r_b):
    from scipy import optimize
    vdd, width, mirror = corner.vdd, FINGER_UM, REF_MIRROR_UM
    _, current = _ideal_reference(corner, r_b)

    # For M2's current, M3's diode sets M2's drain, M2's balance sets M1's gate, and the loop closes
    # where M4, at M3's gate and M1's gate on its drain, carries what M1 carries.
    def residual(log_current):
        amps = math.exp(log_current)
        drop = amps * r_b
        source_gate = _invert(lambda v: _pmos(corner, mirror, REF_L_UM, v, v), amps, 0.05, 1.3, "reference M3")
        drain = vdd - source_gate - drop
        if drain < 0.05 or drop > 0.8:
            raise ModelError(f"{corner.name}: the reference's M2 has no room at {amps * 1e6:.3g} uA")
        inner = _invert(lambda v: _nmos(corner, REF_K * width, REF_L_UM, v, drain, drop), amps, 0.0, 1.3 - drop,
                        "reference M2")
        gate = inner + drop
        return math.log(_pmos(corner, mirror, REF_L_UM, source_gate, vdd - gate)
                        / _nmos(corner, width, REF_L_UM, gate, gate, 0.0))

    # The loop gain is below one above the working point, so the residual falls through zero there.
    low, high = math.log(current) - 0.7, math.log(current) + 0.7
    try:
        if residual(low) <= 0 or residual(high) >= 0:
            raise ModelError(f"{corner.name}: the reference with R_B = {r_b:.0f} ohm has no working point "
                             f"within a factor of two of the ideal mirror's")
        return math.exp(optimize.brentq(residual, low, high, xtol=1e-12))
    except ModelError as error:
        raise ModelError(f"{corner.name}: the reference with R_B = {r_b:.0f} ohm did not settle ({error})") from None


def reference_resistor(corner, microamps=REF_UA):
    """R_B (ohm at this corner) that gives the reference current."""
    from scipy import optimize
    current = microamps * 1e-6
    return optimize.brentq(lambda r_b: _reference(corner, r_b) - current, 1500.0, 8000.0, xtol=1e-3)


# sense stack

SENSES = {}
SENSE_POINTS = 241


def sense_curve(corner, well):
    """V(VG) of the sense stack against the current that it feeds to the share mirror: M_CD's and P_CG's units
    over a diode of SENSE_FINGERS fingers 1 um long, whose copy sits at the PMOS diode's drain."""
    key = _key(corner, well)
    if key not in SENSES:
        SENSES[key] = _sense_curve(corner, well)
    return SENSES[key]


def _bisect(function, low, high, rising=True, steps=48):
    """Vectorised bisection of function = 0 between arrays low and high."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    for _ in range(steps):
        middle = (low + high) / 2
        above = function(middle) > 0
        if not rising:
            above = ~above
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def _sense_curve(corner, well):
    table, vdd = corner.table, corner.vdd
    floor = table.axes["vds"][0]
    diode = SENSE_FINGERS * FINGER_UM
    rxs = np.linspace(0.15, 0.55, SENSE_POINTS)
    current = table.raw("nmos", "id", REF_L_UM, rxs, rxs, 0.0) * diode

    # P_CG's source: its current rises with V(X)
    def pcg(vx):
        vsd = np.maximum(vx - rxs, floor)
        back = 0.0 if well == "X" else -vsd
        return table.raw("pmos", "id", CORE_L_UM, vx, vsd, np.maximum(back, table.axes["vsb"][0])) * FINGER_UM \
            - current
    top = min(vdd, table.axes["vgs"][-1], table.axes["vsb"][-1])
    vx = _bisect(pcg, rxs + floor, np.full_like(rxs, top))

    # keep the points where P_CG and M_CD stay inside the tables
    inside = (vx < top - 1e-6) & (vdd - vx > floor)
    if inside.sum() < 20:
        raise ModelError(f"{corner.name}: the sense stack leaves the tables")
    rxs, current, vx = rxs[inside], current[inside], vx[inside]

    # M_CD's gate: its current rises with V_GS
    def mcd(vgs):
        return table.raw("nmos", "id", CORE_L_UM, vgs, vdd - vx, vx) * FINGER_UM - current
    gate = vx + _bisect(mcd, np.zeros_like(rxs), np.full_like(rxs, table.axes["vgs"][-1]))

    # The copy, as wide as the diode, sits at V_DD less the PMOS diode's V_SG at the copy's own current,
    # which a few passes settle.
    fed = current
    for _ in range(CS_PASSES):
        def diode_pmos(vsg):
            return table.raw("pmos", "id", REF_L_UM, vsg, vsg, 0.0) * SENSE_MIRROR * SENSE_UNIT_UM - fed
        drain = vdd - _bisect(diode_pmos, np.full_like(rxs, 0.05), np.full_like(rxs, 1.3))
        fed = current * (table.raw("nmos", "id", REF_L_UM, rxs, drain, 0.0)
                         / table.raw("nmos", "id", REF_L_UM, rxs, rxs, 0.0))

    # keep the stretch where the gate and the fed current both rise, which the bisections' brackets end
    keep = [0]
    for index in range(1, len(gate)):
        if gate[index] > gate[keep[-1]] and fed[index] > fed[keep[-1]]:
            keep.append(index)
    if len(keep) < 20 or len(keep) < 0.8 * len(gate):
        raise ModelError(f"{corner.name}: the sense stack's current does not rise with its gate")
    return gate[keep], fed[keep], current[keep]


def sense_current(corner, well, vb_cd):
    """Current of the sense stack's copy at gate voltage vb_cd, clamped to the curve."""
    gate, fed, _ = sense_curve(corner, well)
    return float(np.interp(vb_cd, gate, fed)) if np.ndim(vb_cd) == 0 else np.interp(vb_cd, gate, fed)


# operating point

def _diode_curve(corner):
    """log ID against VGS of one CS unit as a diode, cached on the corner."""
    if "diode" not in corner.extra:
        vgs = np.linspace(0.15, 1.3, 461)
        current = corner.table.raw("nmos", "id", CORE_L_UM, vgs, vgs, 0.0) * FINGER_UM
        if np.any(np.diff(current) <= 0):
            raise ModelError(f"{corner.name}: the diode current does not rise with VGS")
        corner.extra["diode"] = (np.log(current), vgs)
    return corner.extra["diode"]


def diode_vgs(corner, amps, strict=True):
    logs, vgs = _diode_curve(corner)
    if not strict:
        amps = min(max(amps, math.exp(logs[0])), math.exp(logs[-1]))
    if not (amps > 0 and logs[0] <= math.log(amps) <= logs[-1]):
        raise ModelError(f"{corner.name}: a CS unit current of {amps * 1e6:.3g} uA is outside the tables")
    return float(np.interp(math.log(amps), logs, vgs))


# The copies that meet at VB_CS have their drains on the diode's V_GS, not at their own diodes' voltages,
# and at L = 1 um that moves each by a few per cent, so each carries a factor of the diode's V_GS. The
# diodes that set their gates are taken at their nominal currents.
CS_GRID = np.linspace(0.25, 0.8, 111)
CS_SENSE_UA = 80.0
CS_FACTORS = {}
CS_PASSES = 6


def cs_factors(corner):
    """The diode's V_GS grid and the factors of the share, trim and I_0 copies on it."""
    key = _key(corner)
    if key not in CS_FACTORS:
        vdd, grid = corner.vdd, CS_GRID
        mirror = REF_MIRROR_UM
        sense_gate = _invert(lambda v: _pmos(corner, SENSE_MIRROR * SENSE_UNIT_UM, REF_L_UM, v, v), CS_SENSE_UA * 1e-6,
                             0.05, 1.3, "sense mirror")
        reference_gate = _invert(lambda v: _pmos(corner, mirror, REF_L_UM, v, v), REF_UA * 1e-6, 0.05, 1.3, "M3")
        feed_gate = _invert(lambda v: _nmos(corner, FEED_UM, REF_L_UM, v, v, 0.0), REF_UA * 1e-6,
                            0.05, 1.3, "I_0's diode")
        feed = (_pmos(corner, mirror, REF_L_UM, reference_gate, vdd - feed_gate)
                / _pmos(corner, mirror, REF_L_UM, reference_gate, reference_gate))
        share = (corner.table.raw("pmos", "id", REF_L_UM, sense_gate, vdd - grid, 0.0)
                 / corner.table.raw("pmos", "id", REF_L_UM, sense_gate, sense_gate, 0.0))
        trim = (corner.table.raw("pmos", "id", REF_L_UM, reference_gate, vdd - grid, 0.0)
                / corner.table.raw("pmos", "id", REF_L_UM, reference_gate, reference_gate, 0.0))
        zero = feed * (corner.table.raw("nmos", "id", REF_L_UM, feed_gate, grid, 0.0)
                       / corner.table.raw("nmos", "id", REF_L_UM, feed_gate, feed_gate, 0.0))
        CS_FACTORS[key] = (grid, share, trim, zero)
    return CS_FACTORS[key]


def cs_terms(point, corner, vb_cd, iref, code):
    """The share, trim and I_0 currents of all M units before their drains' factors."""
    return (point.cs_share * point.fingers_cd * sense_current(corner, point.well, vb_cd),
            code * point.trim_lsb * iref, point.cs_offset * iref)


def _cs_reference(point, corner, vb_cd, iref, code):
    """The CS reference of all M units: the sense stack's copy times N f, less I_0, plus the trim, each with
    its factor at the diode's V_GS, which a few passes settle."""
    share, trim, zero = cs_terms(point, corner, vb_cd, iref, code)
    grid, share_factor, trim_factor, zero_factor = cs_factors(corner)
    reference = share + trim - zero
    for _ in range(CS_PASSES):
        vgs = diode_vgs(corner, max(reference, 1e-3 * iref) / point.fingers_cs, strict=False)
        reference = (share * np.interp(vgs, grid, share_factor) + trim * np.interp(vgs, grid, trim_factor)
                     - zero * np.interp(vgs, grid, zero_factor))
    return float(reference)


def _rxi(point, corner, stack, reference, iref, cs_units, strict=True):
    """V(RXI), the CS current and the CS gate voltage for a stack current and a CS reference."""
    if reference <= 0:
        if strict:
            raise ModelError(f"{corner.name}: the CS reference is {reference * 1e3:.3f} mA")
        reference = 1e-3 * iref
    vgs = diode_vgs(corner, reference / point.fingers_cs, strict)
    r_l = corner.resistance(point.r_l, point.r_w_um)
    floor = corner.table.axes["vds"][0]

    # V(RXI) - R_L (I_stack - I_CS) rises with V(RXI), so its root is bracketed by the table's V_DS range
    from scipy import optimize
    top = corner.table.axes["vds"][-1]

    def balance(volts):
        current = cs_units * _nmos(corner, FINGER_UM, CORE_L_UM, vgs, max(volts, floor), 0.0)
        return volts - min(r_l * (stack - current), top), current

    if balance(floor)[0] >= 0:
        vrxi = min(r_l * (stack - balance(floor)[1]), top)
        if strict and vrxi < floor:
            raise ModelError(f"{corner.name}: RXI falls to {vrxi:.3f} V, so M_CS leaves saturation")
        vrxi = max(vrxi, floor)
    else:
        vrxi = optimize.brentq(lambda volts: balance(volts)[0], floor, top, xtol=1e-9)
    cs = balance(vrxi)[1]
    return vrxi, cs, vgs, reference


def _pcg(point, corner, vx, vrxi):
    vsd = vx - vrxi
    if vsd < corner.table.axes["vds"][0]:
        return 0.0
    vsb = 0.0 if point.well == "X" else -vsd
    return corner.table.raw("pmos", "id", CORE_L_UM, vx, vsd, vsb) * point.widths()["cg"]


def _vx_ceiling(point, corner, vrxi):
    """Highest V(X) in the tables; a well on RXI is forward biased by V(X) - V(RXI)."""
    axes = corner.table.axes
    span = -axes["vsb"][0] if point.well == "RXI" else axes["vds"][-1]
    return min(corner.vdd, vrxi + span, axes["vgs"][-1])


def _mcd(point, corner, vb_cd, vx):
    return _nmos(corner, point.widths()["cd"], CORE_L_UM, vb_cd - vx, corner.vdd - vx, vx)


def _railed(point, corner, vb_cd, reference, iref, cs_units):
    """V(X) and the stack current with M_CD's gate held at vb_cd."""
    from scipy import optimize
    table = corner.table

    def balance(vx):
        stack = _mcd(point, corner, vb_cd, vx)
        vrxi = _rxi(point, corner, stack, reference, iref, cs_units, strict=False)[0]
        return stack - _pcg(point, corner, min(vx, _vx_ceiling(point, corner, vrxi)), vrxi)

    low = 0.25
    high = min(vb_cd - 0.05, table.axes["vsb"][-1], corner.vdd - table.axes["vds"][0])
    if balance(low) <= 0 or balance(high) >= 0:
        raise ModelError(f"{corner.name}: the stack has no operating point at VB_CD = {vb_cd:.3f} V")
    vx = optimize.brentq(balance, low, high, xtol=1e-9)
    return vx, _mcd(point, corner, vb_cd, vx)


def _held(point, corner, target, iref, code, cs_units, rail):
    """V_B,CD and V(X) with the servo at its target, or None where it would rail."""
    from scipy import optimize
    table = corner.table

    def output(vb_cd):
        reference = _cs_reference(point, corner, vb_cd, iref, code)
        vrxi = _rxi(point, corner, target, reference, iref, cs_units)[0]
        vx = _invert(lambda v: _pcg(point, corner, v, vrxi), target, vrxi + 0.03,
                     _vx_ceiling(point, corner, vrxi), "P_CG")
        # M_CD's body is on VSS, so its source may not pass the tables' body bias
        if vx > table.axes["vsb"][-1]:
            raise ModelError(f"{corner.name}: V(X) of {vx:.3f} V is past the tables' body bias for M_CD")
        return vx + _invert(lambda v: _mcd(point, corner, vx + v, vx), target, 0.0,
                            min(corner.vdd - vx, table.axes["vgs"][-1]), "M_CD"), vx

    # The output that the servo needs falls as the output rises, through the CS reference,
    # so one pass from the rail brackets the root.
    try:
        first = output(rail)[0]
        if first > rail:
            return None
        vb_cd = optimize.brentq(lambda value: output(value)[0] - value, first, rail, xtol=1e-10)
        return vb_cd, output(vb_cd)[1]
    except ModelError:
        return None


def bias_current(fingers_cd, iref, target, stack, sense, copy, mirror=1.0):
    """Supply current of the bias cell: the reference, the output mirror's copies, the set branch at the
    target and the replica at the stack over N, and the sense stack with its copy, besides what reaches
    the CS units."""
    return 2 * iref / mirror + BIAS_COPIES * iref + (target + stack) / fingers_cd + sense + copy


def dumped_current(code, trim_lsb, iref, fingers_cs, codes=16):
    """The trim bits that are off sink their copies to VSS, so the supply carries every code's copy."""
    return (codes - 1 - code) * trim_lsb * iref / fingers_cs


def operating_point(point, corner, code=None, cs_units=None, mirror=1.0):
    """Bias of the core at a corner: the servo holds the target less its measured shortfall, or rails at the
    least headroom at which it holds."""
    code = point.trim_code if code is None else code
    cs_units = point.fingers_cs if cs_units is None else cs_units
    r_b = corner.resistance(point.r_b, R_B_W_UM)
    iref = mirror * reference_current(corner, r_b)
    target = point.stack_ma * 1e-3 * iref / (point.ref_ua * 1e-6)
    rail = corner.vdd - servo_rail()[0]
    table = corner.table

    # try the target less the servo's shortfall at the headroom that the target leaves, then the rail
    held = _held(point, corner, target, iref, code, cs_units, rail)
    stack = target
    if held is not None:
        stack = target * (1 - float(shortfall(corner, corner.vdd - held[0])))
        held = _held(point, corner, stack, iref, code, cs_units, rail)
    railed = held is None
    if railed:
        vb_cd = rail
        vx, stack = _railed(point, corner, rail, _cs_reference(point, corner, rail, iref, code), iref, cs_units)
    else:
        vb_cd, vx = held
    vrxi, cs, vgs_cs, reference = _rxi(point, corner, stack, _cs_reference(point, corner, vb_cd, iref, code), iref,
                                       cs_units)

    vsd = vx - vrxi
    vsb_cg = 0.0 if point.well == "X" else -vsd
    unit = reference / point.fingers_cs
    gate, copy, sense = sense_curve(corner, point.well)
    sense, copy = (float(np.interp(vb_cd, gate, values)) for values in (sense, copy))
    # the PMOS copies feed the CS units and I_0 together
    grid, _, _, zero_factor = cs_factors(corner)
    fed = unit + point.cs_offset * iref / point.fingers_cs * float(np.interp(vgs_cs, grid, zero_factor))
    power = corner.vdd * (stack + fed + dumped_current(code, point.trim_lsb, iref, point.fingers_cs)
                          + bias_current(point.fingers_cd, iref, target, stack, sense, copy, mirror))
    return {
        "iref": iref, "target": target, "stack": stack, "railed": railed, "vb_cd": vb_cd, "vx": vx, "vrxi": vrxi,
        "cs": cs, "cs_reference": reference, "vgs_cs": vgs_cs, "forward": -vsb_cg, "code": code,
        "cs_units": cs_units, "sense": sense, "vrb": iref / mirror * r_b,
        "cs_margin": vrxi - table.raw("nmos", "vdss", CORE_L_UM, vgs_cs, vrxi, 0.0),
        "cg_margin": vsd - table.raw("pmos", "vdss", CORE_L_UM, vx, max(vsd, table.axes["vds"][0]), vsb_cg),
        "power": power, "bench_power": power,
    }


# small-signal model

# PSP's intrinsic entries per width, and the overlaps, which the model rebuilds for each device's fingers
INTRINSIC = ("gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css", "cgsol", "cgdol")

# terminal order of a device's matrices
DRAIN, GATE, SOURCE, BULK = range(4)

# the kit's diffusion lengths at the end and between fingers
DIFFUSION_END_UM = 0.34
DIFFUSION_INNER_UM = 0.38


def diffusion(width_um, fingers):
    """AS, PS, AD and PD (um2, um) that the kit's subcircuit gives a device of width_um in fingers.

    Odd and even finger counts split the diffusion differently. A count that is not whole, as the
    optimiser tries, takes the even form, which is continuous in the count."""
    z1, z2 = DIFFUSION_END_UM, DIFFUSION_INNER_UM
    width_um, fingers = np.asarray(width_um, dtype=float), np.asarray(fingers, dtype=float)
    finger = width_um / fingers
    odd = (np.abs(fingers - np.round(fingers)) < 1e-9) & (np.round(fingers) % 2 == 1)
    inner = np.maximum(fingers - 2, 0.0) / 2
    even = (finger * (2 * z1 + inner * z2), 2 * (finger * (2 + inner) + 2 * z1 + inner * z2),
            finger * z2 / 2 * fingers, (finger + z2) * fingers)
    area = finger * (z1 + (fingers - 1) / 2 * z2)
    perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
    return tuple(np.where(odd, value, form) for value, form in zip((area, perimeter, area, perimeter), even))


def mos_matrices(values, width_um, overlaps, junctions):
    """Conductance and capacitance matrices (..., 4, 4) of one device, in the order drain, gate, source, bulk.

    values holds INTRINSIC per width, overlaps the gate-source and gate-drain overlap caps (F) and
    junctions the source and drain junction caps (F). Entry [i, j] is the current into terminal i per
    volt on terminal j, over j omega for the capacitances."""
    def scaled(name):
        return np.asarray(values[name], dtype=float) * width_um

    shape = np.shape(scaled("gm"))
    conductance = np.zeros(shape + (4, 4))
    gm, gmb, gds = scaled("gm"), scaled("gmb"), scaled("gds")
    conductance[..., DRAIN, DRAIN] = gds
    conductance[..., DRAIN, GATE] = gm
    conductance[..., DRAIN, SOURCE] = -(gm + gmb + gds)
    conductance[..., DRAIN, BULK] = gmb
    conductance[..., SOURCE, :] = -conductance[..., DRAIN, :]

    # intrinsic charges, signed as dQi/dVj; the bulk row and column follow from charge conservation
    capacitance = np.zeros(shape + (4, 4))
    entries = {
        (GATE, GATE): scaled("cgg") - scaled("cgsol") - scaled("cgdol"),
        (GATE, DRAIN): -(scaled("cgd") - scaled("cgdol")),
        (GATE, SOURCE): -(scaled("cgs") - scaled("cgsol")),
        (DRAIN, GATE): -scaled("cdg"), (DRAIN, DRAIN): scaled("cdd"), (DRAIN, SOURCE): -scaled("cds"),
        (SOURCE, GATE): -scaled("csg"), (SOURCE, DRAIN): -scaled("csd"), (SOURCE, SOURCE): scaled("css"),
    }
    for (row, column), value in entries.items():
        capacitance[..., row, column] = value
    capacitance[..., :3, BULK] = -capacitance[..., :3, :3].sum(axis=-1)
    capacitance[..., BULK, :] = -capacitance[..., :3, :].sum(axis=-2)

    # overlaps and junctions as two-terminal caps
    for (first, second), value in (((GATE, SOURCE), overlaps[0]), ((GATE, DRAIN), overlaps[1]),
                                   ((SOURCE, BULK), junctions[0]), ((DRAIN, BULK), junctions[1])):
        capacitance[..., first, first] += value
        capacitance[..., second, second] += value
        capacitance[..., first, second] -= value
        capacitance[..., second, first] -= value
    return conductance, capacitance


def extrinsic(fringe, terms, values, width_um, fingers, source_volts, drain_volts):
    """Overlap and junction caps (F) of a device of its own fingers, from the table's per-width figures.

    The table's device is WIDTH_UM wide in two fingers, and each overlap holds a fringe of fixed size
    per device, so the part that scales with the width is taken apart from it. fringe holds the source
    and drain fringes (first axis), and terms(side, volts) gives a junction's area, sidewall and edge terms."""
    from .tables import WIDTH_UM, junction_capacitance
    overlaps = [(np.asarray(values[name]) * WIDTH_UM - fringe[side]) * width_um / WIDTH_UM + fringe[side]
                for side, name in enumerate(("cgsol", "cgdol"))]
    source_area, source_perimeter, drain_area, drain_perimeter = diffusion(width_um, fingers)
    junctions = [junction_capacitance(terms(0, source_volts), source_area, source_perimeter, width_um),
                 junction_capacitance(terms(1, drain_volts), drain_area, drain_perimeter, width_um)]
    return overlaps, junctions


def part(values, width_um, fingers, source_volts, drain_volts, fringe, terms, gate):
    """A device's matrices, transconductance and gate resistance from its per-width values, its overlap
    fringes, its junction terms and its gate resistance times its width."""
    overlaps, junctions = extrinsic(fringe, terms, values, width_um, fingers, source_volts, drain_volts)
    conductance, capacitance = mos_matrices(values, width_um, overlaps, junctions)
    return {"gm": np.asarray(values["gm"]) * width_um, "gmb": np.asarray(values["gmb"]) * width_um,
            "gds": np.asarray(values["gds"]) * width_um, "G": conductance, "C": capacitance,
            "rg": gate / np.asarray(width_um, dtype=float)}


def biases(point, vdd, op):
    """Each device's kind, width, fingers, (vgs, vds, vsb) and source and drain junction voltages."""
    widths = point.widths()
    vx, vrxi, vgs_cs = op["vx"], op["vrxi"], op["vgs_cs"]
    vsd = vx - vrxi
    well_volts = vx if point.well == "X" else vrxi
    return {
        "M_CD": ("nmos", widths["cd"], point.fingers_cd, (op["vb_cd"] - vx, vdd - vx, vx), vx, vdd),
        "P_CG": ("pmos", widths["cg"], point.fingers_cg, (vx, vsd, 0.0 * vsd if point.well == "X" else -vsd),
                 well_volts - vx, well_volts - vrxi),
        # M_CS as many fingers as the operating point was found with, so that a halved M_CS is half as wide
        "M_CS": ("nmos", FINGER_UM * op["cs_units"], op["cs_units"], (vgs_cs, vrxi, 0.0), 0.0, vrxi),
        "unit": ("nmos", FINGER_UM, 1, (vgs_cs, vgs_cs, 0.0), 0.0, vgs_cs),
    }


def well_capacitance(point, corner, op):
    """P_CG's well to the substrate, from the kit's junction data at the well's voltage."""
    width = WELL_PITCH_UM * point.fingers_cg + WELL_EDGE_UM
    area, perimeter = width * WELL_HEIGHT_UM, 2 * (width + WELL_HEIGHT_UM)
    volts = op["vx"] if point.well == "X" else op["vrxi"]
    junction = corner.junction or well.junction()
    return well.capacitance(area, perimeter, volts, corner.temp, junction)


def devices(point, corner, op):
    table = corner.table
    found = {}
    for name, (kind, width, fingers, (vgs, vds, vsb), source_volts, drain_volts) in biases(point, corner.vdd,
                                                                                       op).items():
        vds = max(vds, table.axes["vds"][0])
        values = {quantity: table.raw(kind, quantity, CORE_L_UM, vgs, vds, vsb) for quantity in INTRINSIC}
        found[name] = part(values, width, fingers, source_volts, drain_volts, table.fringe(kind),
                           lambda side, volts, kind=kind: table.junction_terms(kind, side, volts), table.gates[kind])
    return found


# device terminals on the model's nodes, drain, gate, source and bulk; None is AC ground
def terminals(point):
    well_node = "X" if point.well == "X" else "RXI"
    return {"M_CD": (None, "GCD", "X", None), "P_CG": ("RXI", None, "X", well_node),
            "M_CS": ("RXI", "GCS", None, None), "unit": ("VBCS", "VBCS", None, None)}


def stacked(parts):
    """One parts dictionary of arrays from a list of devices()'s answers."""
    return {name: {key: np.stack([np.asarray(item[name][key]) for item in parts]) for key in parts[0][name]}
            for name in parts[0]}


def networks(cases, cut=(), layout=True, grounded=(), parts=None):
    """Nodes and the nodal conductance and capacitance matrices (N, n, n) of cases (point, corner, op).

    cut names gm terms set to zero, grounded names inner nodes held at AC ground, layout adds the
    well and wiring capacitance, and parts are the cases' devices, stacked, when they are known."""
    points = [point for point, _, _ in cases]
    wiring = terminals(points[0])
    if any(terminals(point) != wiring for point in points):
        raise ModelError("the cases of one network differ in P_CG's well tie")
    parts = parts or stacked([devices(point, corner, op) for point, corner, op in cases])

    # each device's gate sits behind PSP's gate resistance on a node of its own
    nodes = [name for name in NODES if name not in grounded] + [f"{name}.gate" for name in wiring]
    index = {name: number for number, name in enumerate(nodes)}
    count, size = len(cases), len(nodes)
    conductance = np.zeros((count, size, size))
    capacitance = np.zeros((count, size, size))

    def stamp(matrix, a, b, value):
        a, b = index.get(a), index.get(b)
        if a is not None:
            matrix[:, a, a] += value
        if b is not None:
            matrix[:, b, b] += value
        if a is not None and b is not None:
            matrix[:, a, b] -= value
            matrix[:, b, a] -= value

    # devices, with any cut transconductance taken out of the drain and source rows
    for name, nets in wiring.items():
        stamp(conductance, nets[GATE], f"{name}.gate", 1.0 / parts[name]["rg"])
        nets = (nets[DRAIN], f"{name}.gate", nets[SOURCE], nets[BULK])
        device_g, device_c = parts[name]["G"].copy(), parts[name]["C"]
        if f"{name}.gm" in cut:
            for row, sign in ((DRAIN, 1), (SOURCE, -1)):
                device_g[:, row, GATE] -= sign * parts[name]["gm"]
                device_g[:, row, SOURCE] += sign * parts[name]["gm"]
        rows = [(terminal, index[net]) for terminal, net in enumerate(nets) if index.get(net) is not None]
        for row, row_node in rows:
            for column, column_node in rows:
                conductance[:, row_node, column_node] += device_g[:, row, column]
                capacitance[:, row_node, column_node] += device_c[:, row, column]

    # what the layout adds: P_CG's well and the wiring, which the extraction measured
    if layout:
        well_node = wiring["P_CG"][BULK]
        stamp(capacitance, well_node, None, np.array([well_capacitance(point, corner, op) for point, corner, op
                                                      in cases]))
        for number, (_, corner, _) in enumerate(cases):
            for name, femtofarads in corner.parasitics.items():
                first, _, second = name.partition("-")
                stamp(capacitance[number:number + 1], first, second or None, femtofarads * 1e-15)

    # passives at the corner's values
    for a, b, name, pieces in (("ANT", "X", "c_ant", 2), ("RX", "RXI", "c_rx", 2), ("TX", "GCD", "c_txd", 1),
                               ("TX", "GCS", "c_txs", 1)):
        stamp(capacitance, a, b, np.array([corner.capacitance(getattr(point, name), pieces) * 1e-12
                                           for point, corner, _ in cases]))
    for a, b, name, width in (("TX", None, "r_t", None), ("RXI", None, "r_l", None), ("GCD", None, "r_gd", 0.5),
                              ("GCS", "VBCS", "r_gs", 0.5)):
        values = [(getattr(point, name), point.r_w_um if width is None else width, corner)
                  for point, corner, _ in cases]
        stamp(conductance, a, b, np.array([1.0 / corner.resistance(ohms, w_um) for ohms, w_um, corner in values]))
        # the rppd's body couples to the substrate, half at each end
        if all(corner.substrate is not None for _, _, corner in values):
            half = np.array([corner.substrate(ohms, w_um) * 0.5e-12 for ohms, w_um, corner in values])
            stamp(capacitance, a, None, half)
            stamp(capacitance, b, None, half)
    return nodes, conductance, capacitance


def network(point, corner, op, cut=(), layout=True, grounded=(), parts=None):
    """Nodes and the nodal conductance and capacitance matrices of one case."""
    nodes, conductance, capacitance = networks([(point, corner, op)], cut, layout, grounded,
                                               parts and stacked([parts]))
    return nodes, conductance[0], capacitance[0]


def terminal_admittance(part, frequencies):
    """Y-matrices (F, 4, 4) of one device at its drain, gate, source and bulk, the gate resistance folded in."""
    conductance = np.zeros((5, 5))
    capacitance = np.zeros((5, 5))
    conductance[:4, :4], capacitance[:4, :4] = part["G"], part["C"]
    # the device's own gate moves to the inner node 4, behind the gate resistance
    for matrix in (conductance, capacitance):
        matrix[[GATE, 4]] = matrix[[4, GATE]]
        matrix[:, [GATE, 4]] = matrix[:, [4, GATE]]
    for a, b, value in ((GATE, GATE, 1), (4, 4, 1), (GATE, 4, -1), (4, GATE, -1)):
        conductance[a, b] += value / part["rg"]
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    matrix = conductance + 1j * omega[:, None, None] * capacitance
    return matrix[:, :4, :4] - matrix[:, :4, 4:] @ np.linalg.solve(matrix[:, 4:, 4:], matrix[:, 4:, :4])


def reduce(nodes, conductance, capacitance, frequencies):
    """Three-port Y-matrices (..., F, 3, 3) of nodal matrices (..., n, n), the inner nodes folded in."""
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    matrix = (conductance[..., None, :, :] + 1j * omega[:, None, None] * capacitance[..., None, :, :])
    ports = [nodes.index(name) for name in PORTS]
    inner = [number for number in range(len(nodes)) if number not in ports]
    ypp = matrix[..., ports, :][..., :, ports]
    ypi = matrix[..., ports, :][..., :, inner]
    yip = matrix[..., inner, :][..., :, ports]
    yii = matrix[..., inner, :][..., :, inner]
    return ypp - ypi @ np.linalg.solve(yii, yip)


def y_to_s(admittance, z0=50.0):
    """S-matrices of Y-matrices (..., 3, 3) with equal real reference impedances."""
    identity = np.eye(admittance.shape[-1])
    return np.linalg.solve(identity + z0 * admittance, identity - z0 * admittance)


def admittance(point, corner, op, frequencies, cut=(), layout=True, grounded=(), parts=None):
    """Three-port Y-matrix (TX, ANT, RX) of the core at each frequency."""
    nodes, conductance, capacitance = network(point, corner, op, cut, layout, grounded, parts)
    return reduce(nodes, conductance, capacitance, frequencies)


def s_parameters(point, corner, op, frequencies, cut=(), layout=True, grounded=(), parts=None):
    return y_to_s(admittance(point, corner, op, frequencies, cut, layout, grounded, parts))


def path_balance(point, corner, op, frequency, layout=True):
    """S31 of path A (M_CD and P_CG, with M_CS's gm cut), of path B (what M_CS adds) and of both."""
    path_a = s_parameters(point, corner, op, [frequency], cut=("M_CS.gm",), layout=layout)[0, 2, 0]
    both = s_parameters(point, corner, op, [frequency], layout=layout)[0, 2, 0]
    return path_a, both - path_a, both


def port_impedances(point, corner, op, frequencies, layout=True):
    """Impedance looking into each port with the other two terminated in 50 ohm."""
    s = s_parameters(point, corner, op, frequencies, layout=layout)
    diagonal = np.diagonal(s, axis1=1, axis2=2)
    return 50.0 * (1 + diagonal) / (1 - diagonal)

