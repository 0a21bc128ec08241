"""Wiring capacitance by net of an extracted cell."""

import pytest

from circulator import parasitics
from tests import spice

CASE = spice.ROOT / "tests/cases/wiring.spice"


def test_sums_by_net_against_a_hand_count():
    grounded, coupled = parasitics.measure(CASE, "qcirc_2g4")
    print(grounded, coupled)
    # X: 10 + 5 to VSS and 2.5 to VDD; the cap between two nodes of X is no load
    assert grounded == pytest.approx({"X": 17.5, "ANT": 3.0, "VBCS": 7.0})
    assert coupled == pytest.approx({"RXI-X": 5.0})


def test_caps_between_ground_nets_are_left_out():
    grounded, coupled = parasitics.measure(CASE, "qcirc_2g4")
    assert "VB_CD" not in grounded and "VDD" not in grounded


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="no such netlist"):
        parasitics.measure(tmp_path / "none.spice", "qcirc_2g4")


def test_other_cell_fails():
    with pytest.raises(parasitics.ParasiticsError, match="no subcircuit nokit_cell"):
        parasitics.measure(CASE, "nokit_cell")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace("10e-15", "ten"))
    with pytest.raises(parasitics.ParasiticsError, match="not a capacitance"):
        parasitics.measure(path, "qcirc_2g4")


def test_short_line_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(CASE.read_text().replace("Cw1 x__a_1t4 VSS 5e-15", "Cw1 x__a_1t4 VSS"))
    with pytest.raises(parasitics.ParasiticsError, match="cannot read"):
        parasitics.measure(path, "qcirc_2g4")


def test_cell_without_caps_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("Cw")) + "\n")
    with pytest.raises(parasitics.ParasiticsError, match="no wiring capacitance"):
        parasitics.measure(path, "qcirc_2g4")
