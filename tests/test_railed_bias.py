"""First cut under a railed bias."""

import re

import pytest

from circulator import sparams, well

from . import spice

CASE = spice.ROOT / "tests" / "cases" / "railed_bias.inc"
STAND_IN = spice.ROOT / "benches" / "qcirc_2g4_bias.inc"
M_CS = "@n.xdut.xm_cs.nsg13_lv_nmos"

MARGIN_V = 0.05

# lower limits of the binding sparam rows that this bench prints
ROWS = ("t21", "t32", "is31", "rl1", "rl2", "rl3")
LIMITS = {figure: low for name, figure, low, _ in well.limits(spice.ROOT / "signoff/qcirc_2g4.limits.toml")[1]
          if name in ROWS}

# PSP103 reports vsat as vds - vdss, so it is printed as a cross-check
PROBES = f"""let cs_vds_v = {M_CS}[vds]
let cs_vdss_v = {M_CS}[vdss]
let cs_vsat_v = {M_CS}[vsat]
print cs_vds_v cs_vdss_v cs_vsat_v
"""
OPERATING_POINT = ("vb_cg_v", "vx_v", "vrxi_v", "istack_ma", "cs_vds_v", "cs_vdss_v", "cs_vsat_v")
LINE = re.compile(r"^(\w+) = (\S+)$")


def _deck(corner):
    text = spice.bench("sparam.sp")
    include = f".include {spice.ROOT}/benches/qcirc_2g4_bias.inc"
    printout = "print vb_cg_v vx_v vrxi_v istack_ma\n"
    if include not in text or printout not in text:
        raise RuntimeError("sparam.sp no longer has the lines this test replaces")
    text = text.replace(include, f".include {CASE}").replace(printout, printout + PROBES)
    return text.replace("\n", "\n" + spice.header(corner), 1)


def _operating_point(log):
    values = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in OPERATING_POINT:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in OPERATING_POINT if name not in values]
    if missing:
        raise RuntimeError(f"no value printed for {', '.join(missing)}")
    return values


def _measure(corner, folder):
    print(f"running sparam.sp with the railed bias at {corner} in {folder}")
    log = spice.run(folder, _deck(corner))
    point = _operating_point(log)
    figures = sparams.figures(sparams.s_matrix(sparams.load(folder)[1]))

    margin = point["cs_vds_v"] - point["cs_vdss_v"]
    print(f"{corner}: stack {point['istack_ma']:.3f} mA, V(X) {point['vx_v']:.3f} V, V(RXI) {point['vrxi_v']:.3f} V")
    print(f"{corner}: M_CS vds {point['cs_vds_v']:.3f} V, vdss {point['cs_vdss_v']:.3f} V, "
          f"margin {1000 * margin:.1f} mV (vsat {1000 * point['cs_vsat_v']:.1f} mV)")
    for name in LIMITS:
        print(f"{corner}: {name} = {figures[name]:.2f}")
    return margin, figures


def test_rows_read_from_the_limits():
    print(f"limits of the locked rows: {LIMITS}")
    assert len(LIMITS) == len(ROWS) and all(value is not None for value in LIMITS.values())


def test_stand_in_feeds_match():
    print("comparing the CS feed and targets with the generated stand-in")
    ours = CASE.read_text().splitlines()
    theirs = STAND_IN.read_text().splitlines()
    shared = [line for line in theirs if line.startswith((".param", "ICSREF", "XMREF", "VSTACK"))]
    assert len(shared) == 4, "the stand-in no longer has the lines this case copies"
    for line in shared:
        assert line in ours, f"railed_bias.inc differs from the stand-in in: {line}"


# Only a missed limit may count as the expected failure, so a crash or a lost value still fails.
RAILED = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="listed in signoff/pending as tests:ss_room_railed_bias; "
           "the sizing engine re-sizes the block for the railed bias")


@pytest.mark.parametrize("corner", ["tt", pytest.param("ss_room", marks=RAILED)])
def test_railed_bias(tmp_path, corner):
    margin, figures = _measure(corner, tmp_path)

    # collect every miss before failing
    misses = [f"{name} {figures[name]:.2f} < {limit}" for name, limit in LIMITS.items() if figures[name] < limit]
    if margin < MARGIN_V:
        misses.append(f"M_CS margin {1000 * margin:.1f} mV < {1000 * MARGIN_V:.0f} mV")
    print(f"{corner}: misses", "; ".join(misses) or "none")
    assert not misses
