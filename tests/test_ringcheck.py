"""Guard-ring check."""

import os
import subprocess

import pytest

from .spice import ROOT

PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
VARIANTS = ["good", "no_ring", "ring_gap", "nmos_outside", "no_ntap", "ntap_gap", "no_gate"]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")
    print(f"drawing ring cases in {folder}")
    subprocess.run([PYTHON_EXE, str(ROOT / "tests/cases/ring_layouts.py"), str(folder), *VARIANTS], check=True)
    return folder


def ringcheck(*args):
    result = subprocess.run([PYTHON_EXE, "-m", "circulator.ringcheck", *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip())
    return result


def test_closed_rings_pass(cases):
    result = ringcheck(cases / "good.gds")
    assert result.returncode == 0
    assert "2 gate(s) inside a closed ptap loop, 1 PMOS gate(s)" in result.stdout


@pytest.mark.parametrize("variant, words", [
    ("no_ring", "outside every closed ptap loop"),
    ("ring_gap", "outside every closed ptap loop"),
    ("nmos_outside", "1 gate(s) outside every closed ptap loop"),
    ("no_ntap", "PMOS gate(s) outside every closed ntap loop"),
    ("ntap_gap", "PMOS gate(s) outside every closed ntap loop"),
    ("no_gate", "no MOS gate"),
])
def test_broken_rings_fail(cases, variant, words):
    result = ringcheck(cases / f"{variant}.gds")
    assert result.returncode == 1
    assert words in result.stdout


def test_missing_and_garbled_layouts_fail(cases, tmp_path):
    assert ringcheck(tmp_path / "absent.gds").returncode == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes((cases / "good.gds").read_bytes()[:100])
    assert ringcheck(garbled).returncode == 1
    assert ringcheck(cases / "good.gds", "nokit_cell").returncode == 1
