"""First cut under a railed bias."""

import re

import pytest

from circulator import sparams, well

from . import spice

STAND_IN = spice.ROOT / "benches" / "qcirc_2g4_bias.inc"
M_CS = "@n.xdut.xm_cs.nsg13_lv_nmos"
RAIL = "VBCD VB_CD 0 {vdd - 0.05}"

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
OPERATING_POINT = ("vb_cd_v", "vx_v", "vrxi_v", "istack_ma", "cs_vds_v", "cs_vdss_v", "cs_vsat_v")
LINE = re.compile(r"^(\w+) = (\S+)$")


SEARCH_START, SEARCH_END = spice.SEARCH_START, spice.SEARCH_END


def _pinned(text):
    """The bench without its servo search, so that VB_CD stays at the rail, VDD - 50 mV."""
    if text.count(SEARCH_START) != 1 or text.count(SEARCH_END) != 1:
        raise RuntimeError("the bench no longer has the one servo search this case removes")
    start, end = text.index(SEARCH_START), text.index(SEARCH_END) + len(SEARCH_END)
    return text[:start] + text[end:]


def _deck(corner, pinned):
    text = spice.bench("sparam.sp")
    printout = "print vx_v vrxi_v istack_ma\n"
    if printout not in text:
        raise RuntimeError("sparam.sp no longer has the lines this test replaces")
    if pinned:
        text = _pinned(text)
    text = text.replace(printout, printout + PROBES)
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


def _measure(corner, folder, pinned):
    print(f"running sparam.sp at {corner} in {folder}, servo {'pinned at its rail' if pinned else 'free'}")
    log = spice.run(folder, _deck(corner, pinned))
    point = _operating_point(log)
    figures = sparams.figures(sparams.s_matrix(sparams.load(folder)[1]))

    margin = point["cs_vds_v"] - point["cs_vdss_v"]
    print(f"{corner}: stack {point['istack_ma']:.3f} mA, VB_CD {point['vb_cd_v']:.3f} V, V(X) {point['vx_v']:.3f} V, "
          f"V(RXI) {point['vrxi_v']:.3f} V")
    print(f"{corner}: M_CS vds {point['cs_vds_v']:.3f} V, vdss {point['cs_vdss_v']:.3f} V, "
          f"margin {1000 * margin:.1f} mV (vsat {1000 * point['cs_vsat_v']:.1f} mV)")
    for name in LIMITS:
        print(f"{corner}: {name} = {figures[name]:.2f}")
    return point, margin, figures


def test_rows_read_from_the_limits():
    print(f"limits of the locked rows: {LIMITS}")
    assert len(LIMITS) == len(ROWS) and all(value is not None for value in LIMITS.values())


def test_stand_in_starts_vb_cd_at_the_rail():
    lines = STAND_IN.read_text().splitlines()
    assert lines.count(RAIL) == 1 and not [line for line in lines if line.startswith("BVBCD")]


@pytest.mark.parametrize("name", ["sparam.sp", "power.sp"])
def test_each_bench_searches_vb_cd_once(name):
    text = spice.bench(name)
    assert text.count(SEARCH_START) == 1 and text.count(SEARCH_END) == 1
    assert SEARCH_START not in _pinned(text)


def test_pinning_needs_the_search():
    with pytest.raises(RuntimeError, match="servo search"):
        _pinned("* title\n.control\nop\n.endc\n")


# Pinned at tt, the stack runs far above its target, and rl2 misses.
PINNED_TT = pytest.mark.xfail(strict=True, raises=AssertionError,
                              reason="listed in signoff/pending as tests:tt_pinned_bias")



# P_CG's gate on VSS and VB_CD pinned 50 mV under the supply, with the stand-in's CS feed,
# at tt and at ss_room, where the free servo rails by itself
@pytest.mark.parametrize("corner", [pytest.param("tt", marks=PINNED_TT), "ss_room"])
def test_railed_bias(tmp_path, corner):
    point, margin, figures = _measure(corner, tmp_path, pinned=True)
    vdd = spice.CORNERS[corner][3]
    assert point["vb_cd_v"] == pytest.approx(vdd - 0.05, abs=1e-6)

    # collect every miss before failing
    misses = [f"{name} {figures[name]:.2f} < {limit}" for name, limit in LIMITS.items() if figures[name] < limit]
    if margin < MARGIN_V:
        misses.append(f"M_CS margin {1000 * margin:.1f} mV < {1000 * MARGIN_V:.0f} mV")
    print(f"{corner}: misses", "; ".join(misses) or "none")
    assert not misses


def test_free_servo_rails_at_ss_room(tmp_path):
    point, _, _ = _measure("ss_room", tmp_path, pinned=False)
    assert point["vb_cd_v"] == pytest.approx(spice.CORNERS["ss_room"][3] - 0.05, abs=0.002)
