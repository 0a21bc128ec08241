"""The block under a railed bias."""

import re

import pytest

from circulator import model, sparams, well

from . import spice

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
let istack_ma = 1000 * i(v.xdut.vstack)
print cs_vds_v cs_vdss_v cs_vsat_v istack_ma
"""
OPERATING_POINT = ("vb_cd_v", "vx_v", "vrxi_v", "istack_ma", "cs_vds_v", "cs_vdss_v", "cs_vsat_v")
LINE = re.compile(r"^(\w+) = (\S+)$")
PRINTOUT = "print vb_cd_v vb_cs_v\n"


def _cell(pinned):
    """A copy of the block's schematic with a 0 V source in M_CD's drain and, pinned, the servo's output cut
    from R_GD, whose bias end an ideal source then holds at the engine's rail."""
    text = (spice.ROOT / "cells/qcirc_2g4.spice").read_text()
    text = text.replace("XM_CD VDD ", "VSTACK VDD STACK 0\nXM_CD STACK ", 1)
    if pinned:
        feed = next((line for line in text.splitlines() if line.startswith("XR_GD VB_CD ")), None)
        if feed is None:
            raise RuntimeError("the block's schematic no longer feeds R_GD from VB_CD")
        text = text.replace(feed, feed.replace("XR_GD VB_CD ", "XR_GD PIN ", 1)
                            + f"\nVPIN PIN VSS {{vdd - {model.servo_rail()[0]:g}}}")
    if "VSTACK" not in text or (pinned and "VPIN" not in text):
        raise RuntimeError("the block's schematic no longer has the lines this test edits")
    return text


def _deck(corner, folder, pinned):
    text = spice.bench("sparam.sp")
    if PRINTOUT not in text:
        raise RuntimeError("sparam.sp no longer has the lines this test extends")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(_cell(pinned))
    header = spice.header(corner).replace(f".include {spice.ROOT}/cells/qcirc_2g4.spice",
                                          f".include {folder}/cell.spice")
    text = text.replace(PRINTOUT, PRINTOUT + PROBES)
    return text.replace("\n", "\n" + header, 1)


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
    print(f"running sparam.sp at {corner} in {folder}, servo {'cut and its gate feed pinned' if pinned else 'free'}")
    log = spice.run(folder, _deck(corner, folder, pinned))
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


def _misses(figures, margin):
    misses = [f"{name} {figures[name]:.2f} < {limit}" for name, limit in LIMITS.items() if figures[name] < limit]
    if margin < MARGIN_V:
        misses.append(f"M_CS margin {1000 * margin:.1f} mV < {1000 * MARGIN_V:.0f} mV")
    return misses


def test_rows_read_from_the_limits():
    print(f"limits of the locked rows: {LIMITS}")
    assert len(LIMITS) == len(ROWS) and all(value is not None for value in LIMITS.values())


def test_pinning_needs_the_gate_feed(monkeypatch, tmp_path):
    print("a schematic without R_GD's bias end cannot be pinned")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/qcirc_2g4.spice").write_text("* no feed\nXM_CD VDD GCD X VSS sg13_lv_nmos\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(RuntimeError, match="R_GD"):
        _cell(pinned=True)


# With its gate feed pinned at the rail at tt, the stack runs far above its target, and rl2 misses.
PINNED_TT = pytest.mark.xfail(strict=True, raises=AssertionError,
                              reason="listed in signoff/pending as tests:tt_pinned_bias")


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=PINNED_TT), "ss_room"])
def test_pinned_bias(tmp_path, corner):
    point, margin, figures = _measure(corner, tmp_path, pinned=True)
    vdd = spice.CORNERS[corner][3]
    assert point["vb_cd_v"] < vdd
    misses = _misses(figures, margin)
    print(f"{corner}: misses", "; ".join(misses) or "none")
    assert not misses


def test_free_servo_rails_at_ss_room_and_every_row_holds(tmp_path):
    point, margin, figures = _measure("ss_room", tmp_path, pinned=False)
    vdd = spice.CORNERS["ss_room"][3]
    assert point["vb_cd_v"] > vdd - model.servo_rail()[0]
    misses = _misses(figures, margin)
    print("ss_room: misses", "; ".join(misses) or "none")
    assert not misses
