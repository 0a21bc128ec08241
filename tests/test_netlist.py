"""Netlist writer and sizes reader."""

import re
import subprocess
import sys

import pytest

from circulator import netlist, sizes

from .spice import ROOT

DESIGN = ROOT / "design" / "qcirc_2g4.toml"


def _write(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def test_sizes_load():
    print("reading the committed sizes")
    design = sizes.load(DESIGN)
    assert design.mos["M_CD"].w_um == 200.0
    assert design.mos["P_CG"].well in ("X", "VDD")


def test_garbled_sizes_fail(tmp_path):
    print("a sizes file that is not TOML must fail")
    path = _write(tmp_path, DESIGN.read_text().replace("[mos.M_CD]", "[mos.M_CD"))
    with pytest.raises(sizes.SizesError, match="not a readable TOML"):
        sizes.load(path)


@pytest.mark.parametrize("section, key", [("[mos.M_CD]", "w_um"), ("[cap.C_RX]", "pf"), ("[bias]", "stack_ma")])
def test_missing_key_fails(tmp_path, section, key):
    print(f"dropping {key} from {section} must fail")
    lines = DESIGN.read_text().splitlines()
    start = lines.index(section)
    drop = next(index for index in range(start, len(lines)) if lines[index].startswith(key + " "))
    path = _write(tmp_path, "\n".join(lines[:drop] + lines[drop + 1:]) + "\n")
    with pytest.raises(sizes.SizesError, match=re.escape(f"missing key '{key}'")):
        sizes.load(path)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="no such sizes file"):
        sizes.load(tmp_path / "absent.toml")


def test_unknown_kit_fails(tmp_path):
    print("the kit nokit must be refused")
    path = _write(tmp_path, DESIGN.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(sizes.SizesError, match="unknown kit 'nokit'"):
        sizes.load(path)


def test_bad_value_fails(tmp_path):
    path = _write(tmp_path, DESIGN.read_text().replace("ohm = 130.0", 'ohm = "130"'))
    with pytest.raises(sizes.SizesError, match="expected a number"):
        sizes.load(path)


def test_command_reports_error(tmp_path):
    print("the command line exits non-zero with the message")
    path = _write(tmp_path, DESIGN.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    result = subprocess.run([sys.executable, "-m", "circulator", "netlist", "--sizes", str(path),
                             "--out", str(tmp_path / "cell.spice"), "--bias", str(tmp_path / "bias.inc")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown kit 'nokit'" in result.stderr
    assert not (tmp_path / "cell.spice").exists()


def test_cell_has_core_devices_and_no_ideal_element():
    print("every core device is a kit device")
    text = netlist.render(sizes.load(DESIGN), "design/qcirc_2g4.toml")
    cards = [line.split() for line in text.splitlines() if line and not line.startswith(("*", "."))]
    kit_models = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}
    models = {card[0]: next(word for word in card if word in kit_models) for card in cards}
    assert all(name.startswith("X") for name in models)
    assert {"XM_CD", "XP_CG", "XM_CS", "XR_T", "XR_L", "XR_GD", "XR_GS", "XC_TXD", "XC_TXS"} <= set(models)
    assert text.splitlines()[2] == ".subckt qcirc_2g4 TX ANT RX VDD VSS VB_CD VB_CG VB_CS"


def test_large_caps_are_split():
    print("a cap above the largest MIM is split into equal pieces")
    count, side = netlist.cap_pieces(10.0)
    assert count == 2 and 57 < side < 58.5
    count, side = netlist.cap_pieces(8.0)
    assert count == 1
    count, _ = netlist.cap_pieces(8.01)
    assert count == 2


def test_committed_views_are_current(tmp_path):
    print("cells/ and the bench bias equal a fresh run of the writer")
    design = sizes.load(DESIGN)
    source = "design/qcirc_2g4.toml"
    assert (ROOT / "cells/qcirc_2g4.spice").read_text() == netlist.render(design, source)
    assert (ROOT / "benches/qcirc_2g4_bias.inc").read_text() == netlist.render_bench_bias(design, source)
