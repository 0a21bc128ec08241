"""Stack current that the headroom allows."""

from scipy import optimize

from .tables import TableError

# The architecture's Headroom table: corner, VDD and, per width in um, the
# stack current in mA at VB_CG = 0 V and at 0.1 V (None where it gives none).
ARCHITECTURE = [
    ("tt", 1.20, {200: (2.4, 1.4), 400: (4.8, 2.8), 800: (9.6, 5.6)}),
    ("ss_hot", 1.14, {200: (1.2, 0.6), 400: (2.4, 1.2), 800: (4.7, 2.3)}),
    ("ss_room", 1.14, {200: (0.7, 0.3), 400: (1.4, 0.6), 800: (2.9, 1.1)}),
    ("ss_cold", 1.14, {200: (0.4, 0.1), 400: (0.7, 0.2), 800: (1.4, 0.4)}),
    ("ss_hot", 1.08, {200: (0.8, None), 400: (1.6, None), 800: (3.1, None)}),
]
VB_CG = (0.0, 0.1)
LENGTH_UM = 0.13
DRAIN_V = 0.3

# a rounded figure of the architecture is flagged past this share
FLAG = 0.10


def stack(table, width_um, vb_cg, vdd, l_um=LENGTH_UM, drain_v=DRAIN_V):
    """Current (A) and V(X) of M_CD, gate and drain at VDD and body at VSS, over P_CG, well at X."""
    def current(device, vx):
        if device == "nmos":
            return table.raw("nmos", "id", l_um, vdd - vx, vdd - vx, vx) * width_um
        return table.raw("pmos", "id", l_um, vx - vb_cg, vx - drain_v, 0.0) * width_um

    low = max(drain_v + table.axes["vds"][0], vb_cg + table.axes["vgs"][0])
    high = min(vdd - table.axes["vds"][0], table.axes["vsb"][-1], vb_cg + table.axes["vgs"][-1])
    if not low < high:
        raise TableError(f"{table.corner}: no V(X) within the table at VDD = {vdd:g} V and VB_CG = {vb_cg:g} V")

    def balance(vx):
        return current("nmos", vx) - current("pmos", vx)

    if balance(low) <= 0 or balance(high) >= 0:
        raise TableError(f"{table.corner}: the stack settles outside V(X) = {low:.3f} to {high:.3f} V "
                         f"at VDD = {vdd:g} V and VB_CG = {vb_cg:g} V")
    vx = optimize.brentq(balance, low, high, xtol=1e-7)
    return current("nmos", vx), vx


def report(load):
    """Rows of the comparison with the architecture's table; load(corner) gives a table."""
    rows, flagged = [], []
    for corner, vdd, widths in ARCHITECTURE:
        table = load(corner)
        for width, figures in widths.items():
            for vb_cg, figure in zip(VB_CG, figures):
                amps, vx = stack(table, width, vb_cg, vdd)
                milliamps = amps * 1e3
                share = None if figure is None else milliamps / figure - 1
                flag = share is not None and abs(share) > FLAG
                rows.append((corner, vdd, width, vb_cg, milliamps, vx, figure, share, flag))
                if flag:
                    flagged.append(rows[-1])
    return rows, flagged


def markdown(rows):
    lines = ["| Corner | VDD (V) | W (um) | VB_CG (V) | Tables (mA) | V(X) (V) | Architecture (mA) | Difference |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, vdd, width, vb_cg, milliamps, vx, figure, share, flag in rows:
        given = "none given" if figure is None else f"{figure:.1f}"
        difference = "" if share is None else f"{share * 100:+.0f} %" + (" (over 10 %)" if flag else "")
        lines.append(f"| {corner} | {vdd:.2f} | {width} | {vb_cg:.1f} | {milliamps:.3f} | {vx:.3f} | {given} | "
                     f"{difference} |")
    return "\n".join(lines) + "\n"
