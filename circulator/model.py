"""Operating point and small-signal model of the core."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import well

FINGER_UM = 10.0
CORE_L_UM = 0.13

# beta-multiplier reference: M1 one finger, M2 K fingers, R_B in M2's source
REF_L_UM = 1.0
REF_K = 4
REF_UA = 20.0
R_B_W_UM = 0.5

# the OTA's floor and the 40 mV in which the servo keeps its gain
RAIL_V = 0.05

# the real bias block's servo, reference copies and trim, from the power budget
BIAS_BUDGET_MA = 0.4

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
    return optimize.brentq(lambda value: function(value) - target, low, high, xtol=1e-7)


def reference_current(corner, r_b):
    """I_REF (A) of the beta multiplier with M2's drain held at M1's gate."""
    from scipy import optimize
    width = FINGER_UM

    def residual(vgs):
        current = _nmos(corner, width, REF_L_UM, vgs, vgs, 0.0)
        vsb = current * r_b
        if vgs - vsb < 0.05 or vsb > 0.8:
            return -current
        return _nmos(corner, REF_K * width, REF_L_UM, vgs - vsb, vgs - vsb, vsb) - current

    # the zero-current state lies below the low bracket, where K copies win
    low, high = 0.25, 1.2
    if residual(low) <= 0 or residual(high) >= 0:
        raise ModelError(f"{corner.name}: the reference has no operating point with R_B = {r_b:.0f} ohm")
    vgs = optimize.brentq(residual, low, high, xtol=1e-7)
    return _nmos(corner, width, REF_L_UM, vgs, vgs, 0.0)


def reference_resistor(corner, microamps=REF_UA):
    """R_B (ohm at this corner) that gives the reference current."""
    current = microamps * 1e-6
    width = FINGER_UM
    vgs1 = _invert(lambda v: _nmos(corner, width, REF_L_UM, v, v, 0.0), current, 0.05, 1.3, "reference M1")

    def residual(r_b):
        vsb = current * r_b
        vgs2 = vgs1 - vsb
        return _nmos(corner, REF_K * width, REF_L_UM, vgs2, vgs2, vsb) - current
    from scipy import optimize
    return optimize.brentq(residual, 1.0, min(vgs1 - 0.05, 0.8) / current, xtol=1e-3)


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


def _cs_reference(point, stack, iref, code):
    return point.cs_share * stack - (point.cs_offset - code * point.trim_lsb) * iref


def _rxi(point, corner, stack, iref, code, cs_units, strict=True):
    """V(RXI), the CS current and the CS gate voltage for a stack current."""
    reference = _cs_reference(point, stack, iref, code)
    if reference <= 0:
        if strict:
            raise ModelError(f"{corner.name}: the CS reference is {reference * 1e3:.3f} mA")
        reference = 1e-3 * iref
    vgs = diode_vgs(corner, reference / point.fingers_cs, strict)
    r_l = corner.resistance(point.r_l, point.r_w_um)
    floor = corner.table.axes["vds"][0]

    # M_CS's output conductance is small against 1/R_L, so a few passes settle V(RXI)
    vrxi = 0.2
    for _ in range(8):
        cs = cs_units * _nmos(corner, FINGER_UM, CORE_L_UM, vgs, max(vrxi, floor), 0.0)
        vrxi = min(r_l * (stack - cs), corner.table.axes["vds"][-1])
        if not strict:
            vrxi = max(vrxi, floor)
    if vrxi < floor:
        raise ModelError(f"{corner.name}: RXI falls to {vrxi:.3f} V, so M_CS leaves saturation")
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


def _railed(point, corner, vb_cd, iref, code, cs_units):
    """V(X) and the stack current with M_CD's gate held at vb_cd."""
    from scipy import optimize
    table = corner.table

    def balance(vx):
        stack = _mcd(point, corner, vb_cd, vx)
        vrxi = _rxi(point, corner, stack, iref, code, cs_units, strict=False)[0]
        return stack - _pcg(point, corner, min(vx, _vx_ceiling(point, corner, vrxi)), vrxi)

    low = 0.25
    high = min(vb_cd - 0.05, table.axes["vsb"][-1], corner.vdd - table.axes["vds"][0])
    if balance(low) <= 0 or balance(high) >= 0:
        raise ModelError(f"{corner.name}: the stack has no operating point at VB_CD = {vb_cd:.3f} V")
    vx = optimize.brentq(balance, low, high, xtol=1e-6)
    return vx, _mcd(point, corner, vb_cd, vx)


def operating_point(point, corner, code=None, cs_units=None, mirror=1.0):
    """Bias of the core at a corner: the servo holds the target or rails at VDD - 50 mV."""
    code = point.trim_code if code is None else code
    cs_units = point.fingers_cs if cs_units is None else cs_units
    iref = mirror * reference_current(corner, corner.resistance(point.r_b, R_B_W_UM))
    target = point.stack_ma * 1e-3 * iref / (REF_UA * 1e-6)
    rail = corner.vdd - RAIL_V
    table = corner.table

    # try the target, then the rail
    vrxi = _rxi(point, corner, target, iref, code, cs_units)[0]
    try:
        vx = _invert(lambda v: _pcg(point, corner, v, vrxi), target, vrxi + 0.03, _vx_ceiling(point, corner, vrxi),
                     "P_CG")
        vb_cd = vx + _invert(lambda v: _mcd(point, corner, vx + v, vx), target, 0.0,
                             min(corner.vdd - vx, table.axes["vgs"][-1]), "M_CD")
    except ModelError:
        vb_cd = math.inf
    railed = vb_cd > rail
    stack = target
    if railed:
        vb_cd = rail
        vx, stack = _railed(point, corner, rail, iref, code, cs_units)
    vrxi, cs, vgs_cs, reference = _rxi(point, corner, stack, iref, code, cs_units)

    vsd = vx - vrxi
    vsb_cg = 0.0 if point.well == "X" else -vsd
    unit = reference / point.fingers_cs
    return {
        "iref": iref, "target": target, "stack": stack, "railed": railed, "vb_cd": vb_cd, "vx": vx, "vrxi": vrxi,
        "cs": cs, "cs_reference": reference, "vgs_cs": vgs_cs, "forward": -vsb_cg, "code": code,
        "cs_units": cs_units,
        "cs_margin": vrxi - table.raw("nmos", "vdss", CORE_L_UM, vgs_cs, vrxi, 0.0),
        "cg_margin": vsd - table.raw("pmos", "vdss", CORE_L_UM, vx, max(vsd, table.axes["vds"][0]), vsb_cg),
        "power": corner.vdd * (stack + unit + iref + BIAS_BUDGET_MA * 1e-3),
        "bench_power": corner.vdd * (stack + unit + iref / mirror),
    }


# small-signal model

def _device(table, kind, width_um, vgs, vds, vsb):
    names = ("gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdb", "csb")
    vds = max(vds, table.axes["vds"][0])
    return {name: table.raw(kind, name, CORE_L_UM, vgs, vds, vsb) * width_um for name in names}


def well_capacitance(point, corner, op):
    """P_CG's well to the substrate, from the kit's junction data at the well's voltage."""
    width = WELL_PITCH_UM * point.fingers_cg + WELL_EDGE_UM
    area, perimeter = width * WELL_HEIGHT_UM, 2 * (width + WELL_HEIGHT_UM)
    volts = op["vx"] if point.well == "X" else op["vrxi"]
    junction = corner.junction or well.junction()
    return well.capacitance(area, perimeter, volts, corner.temp, junction)


def devices(point, corner, op):
    widths = point.widths()
    table = corner.table
    vsd = op["vx"] - op["vrxi"]
    return {
        "M_CD": _device(table, "nmos", widths["cd"], op["vb_cd"] - op["vx"], corner.vdd - op["vx"], op["vx"]),
        "P_CG": _device(table, "pmos", widths["cg"], op["vx"], vsd, 0.0 if point.well == "X" else -vsd),
        # M_CS as many fingers as the operating point was found with, so that a halved M_CS is half as wide
        "M_CS": _device(table, "nmos", FINGER_UM * op["cs_units"], op["vgs_cs"], op["vrxi"], 0.0),
        "unit": _device(table, "nmos", FINGER_UM, op["vgs_cs"], op["vgs_cs"], 0.0),
    }


def admittance(point, corner, op, frequencies, cut=(), layout=True, grounded=(), parts=None):
    """Three-port Y-matrix (TX, ANT, RX) of the core at each frequency.

    cut names gm terms set to zero, grounded names inner nodes held at AC ground, layout adds the
    well and wiring capacitance, and parts are devices()'s answer for this point and operating point."""
    nodes = [name for name in NODES if name not in grounded]
    index = {name: number for number, name in enumerate(nodes)}
    well_node = "X" if point.well == "X" else "RXI"
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    size = len(nodes)
    matrix = np.zeros((len(omega), size, size), dtype=complex)

    def node(name):
        return index.get(name)

    def stamp(a, b, value):
        a, b = node(a), node(b)
        if a is not None:
            matrix[:, a, a] += value
        if b is not None:
            matrix[:, b, b] += value
        if a is not None and b is not None:
            matrix[:, a, b] -= value
            matrix[:, b, a] -= value

    def source(a, b, c, d, gain):
        """Current gain * (V(c) - V(d)) flowing from a through the device to b."""
        for row, sign_row in ((node(a), 1), (node(b), -1)):
            if row is None:
                continue
            for column, sign_column in ((node(c), 1), (node(d), -1)):
                if column is not None:
                    matrix[:, row, column] += sign_row * sign_column * gain

    def mos(name, drain, gate, source_node, bulk, values):
        gm = 0.0 if f"{name}.gm" in cut else values["gm"]
        gmb = 0.0 if f"{name}.gmb" in cut else values["gmb"]
        source(drain, source_node, gate, source_node, gm)
        source(drain, source_node, bulk, source_node, gmb)
        stamp(drain, source_node, values["gds"])
        cgb = max(values["cgg"] - values["cgs"] - values["cgd"], 0.0)
        stamp(gate, source_node, 1j * omega * values["cgs"])
        stamp(gate, drain, 1j * omega * values["cgd"])
        stamp(gate, bulk, 1j * omega * cgb)
        stamp(drain, bulk, 1j * omega * values["cdb"])
        stamp(source_node, bulk, 1j * omega * values["csb"])

    parts = parts or devices(point, corner, op)
    mos("M_CD", None, "GCD", "X", None, parts["M_CD"])
    mos("P_CG", "RXI", None, "X", well_node, parts["P_CG"])
    mos("M_CS", "RXI", "GCS", None, None, parts["M_CS"])
    mos("unit", "VBCS", "VBCS", None, None, parts["unit"])
    # what the layout adds: P_CG's well and the wiring, which the extraction measured
    if layout:
        stamp(well_node, None, 1j * omega * well_capacitance(point, corner, op))
        for name, femtofarads in corner.parasitics.items():
            first, _, second = name.partition("-")
            stamp(first, second or None, 1j * omega * femtofarads * 1e-15)

    # passives at the corner's values
    for a, b, picofarads, pieces in (("ANT", "X", point.c_ant, 2), ("RX", "RXI", point.c_rx, 2),
                                     ("TX", "GCD", point.c_txd, 1), ("TX", "GCS", point.c_txs, 1)):
        stamp(a, b, 1j * omega * corner.capacitance(picofarads, pieces) * 1e-12)
    for a, b, ohms, width in (("TX", None, point.r_t, point.r_w_um), ("RXI", None, point.r_l, point.r_w_um),
                              ("GCD", None, point.r_gd, 0.5), ("GCS", "VBCS", point.r_gs, 0.5)):
        stamp(a, b, 1.0 / corner.resistance(ohms, width))

    # fold the inner nodes into the ports
    ports = [index[name] for name in PORTS]
    inner = [number for number in range(size) if number not in ports]
    ypp = matrix[:, ports][:, :, ports]
    ypi = matrix[:, ports][:, :, inner]
    yip = matrix[:, inner][:, :, ports]
    yii = matrix[:, inner][:, :, inner]
    return ypp - ypi @ np.linalg.solve(yii, yip)


def s_parameters(point, corner, op, frequencies, cut=(), layout=True, grounded=(), parts=None):
    import skrf
    return skrf.network.y2s(admittance(point, corner, op, frequencies, cut, layout, grounded, parts), z0=50.0)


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

