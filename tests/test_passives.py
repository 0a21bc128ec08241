"""Passive values at a corner."""

import math
import os
import re
import shutil
import subprocess

import pytest

from circulator import kit, netlist, passives

from .spice import MODELS, PDK_ROOT

CORNERS = {"typ": ("typ", "typ", 27.0), "wcs": ("wcs", "wcs", 85.0), "bcs": ("bcs", "bcs", -40.0)}

# kit parameters for the hand calculation
SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
CAREA = {"typ": 1.5, "wcs": 1.1 * 1.5, "bcs": 0.9 * 1.5}
RPPD_TC1, RPPD_TC2, RPPD_END_TC1 = 170e-6, 0.4e-6, -950e-6
CMIM_TC1, CMIM_TC2 = 3.6e-6, 2e-9

# The rppd subcircuit passes W = w + 0.006u to r3_cmc, whose xw adds 0.006 um again.
DW_UM = 0.012


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    values = {}
    for name, corner in CORNERS.items():
        print(f"characterizing {name} at {corner[2]:g} C")
        values[name] = passives.characterize(*corner, folder)
    return folder, values


def _ngspice(folder, deck):
    """Run one deck single-threaded in its own folder and return its log."""
    folder.mkdir(parents=True)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    osdi = sorted((PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    assert osdi, "the kit has no compiled OSDI models"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi))
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith(("error", "fatal"))]
    assert result.returncode == 0 and not errors, f"ngspice failed in {folder}: {errors[:3]}"
    return log


def _printed(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
    assert len(found) == 1, f"{len(found)} lines '{name} = number'"
    return float(found[0])


def _header(corner):
    res, cap, temp = CORNERS[corner]
    return (f"* check at {corner}\n.lib {MODELS}/cornerRES.lib res_{res}\n"
            f".lib {MODELS}/cornerCAP.lib cap_{cap}\n.temp {temp:g}\n")


# values against the kit

@pytest.mark.parametrize("corner", CORNERS)
def test_values_match_kit(corners, corner):
    values = corners[1][corner]
    delta = CORNERS[corner][2] - 27.0
    sheet = SHEET[corner] * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2)
    end = kit.RPPD_END_OHM_UM * (1 + RPPD_END_TC1 * delta)
    cmim_scale = 1 + CMIM_TC1 * delta + CMIM_TC2 * delta ** 2
    print(f"{corner}: rsh {values['rppd_sheet_ohm']:.2f} ohm (hand {sheet:.2f}), "
          f"dw {values['rppd_dw_um']:.4f} um, rend {values['rppd_end_ohm_um']:.2f} ohm um (hand {end:.2f})")
    print(f"{corner}: cmim {values['cmim_area_ff_um2']:.4f} fF/um2 (hand {CAREA[corner] * cmim_scale:.4f}), "
          f"{values['cmim_perimeter_ff_um']:.4f} fF/um")
    assert values["temp_c"] == CORNERS[corner][2]
    assert values["rppd_sheet_ohm"] == pytest.approx(sheet, rel=2e-3)
    assert values["rppd_dw_um"] == pytest.approx(DW_UM, abs=1e-3)
    assert values["rppd_end_ohm_um"] == pytest.approx(end, rel=1e-2)
    assert values["cmim_area_ff_um2"] == pytest.approx(CAREA[corner] * cmim_scale, rel=2e-3)
    assert values["cmim_perimeter_ff_um"] == pytest.approx(kit.CMIM_FRINGE_FF_UM * cmim_scale, rel=2e-2)

    # check the substrate terms (cax and cpx of the rppd subcircuit)
    assert values["rppd_area_ff_um2"] == pytest.approx(0.090, rel=1e-2)
    assert values["rppd_perimeter_ff_um"] == pytest.approx(0.025, rel=1e-2)


def test_corners_move_the_right_way(corners):
    values = corners[1]
    ohm = {name: passives.resistance(values[name], 130, 4) for name in CORNERS}
    pf = {name: passives.capacitance(values[name], 10) for name in CORNERS}
    print("130 ohm at 4 um: " + ", ".join(f"{name} {value:.2f}" for name, value in ohm.items()))
    print("10 pF: " + ", ".join(f"{name} {value:.3f}" for name, value in pf.items()))
    assert ohm["wcs"] > ohm["typ"] * 1.05 and ohm["bcs"] < ohm["typ"] * 0.95
    assert pf["wcs"] > pf["typ"] * 1.05 and pf["bcs"] < pf["typ"] * 0.95


# drawn devices against ngspice

@pytest.mark.parametrize("corner, ohm, w_um", [("typ", 130, 4), ("typ", 1000, 0.5), ("wcs", 130, 4)])
def test_resistance_matches_instance(corners, tmp_path, corner, ohm, w_um):
    length = kit.rppd_length(ohm, w_um)
    predicted = passives.resistance(corners[1][corner], ohm, w_um)
    print(f"{corner}: rppd w={w_um:g}u l={length:g}u, predicted {predicted:.3f} ohm")
    deck = _header(corner) + "\n".join([
        "V1 a 0 1",
        f"XR1 a 0 0 rppd w={w_um:g}u l={length:g}u",
        ".control", "set numdgt=12", "op", "let ohm = -1 / i(v1)", "print ohm", ".endc", ".end",
    ]) + "\n"
    simulated = _printed(_ngspice(tmp_path / "run", deck), "ohm")
    print(f"{corner}: ngspice {simulated:.3f} ohm")
    assert predicted == pytest.approx(simulated, rel=1e-2)


@pytest.mark.parametrize("corner", ["typ", "bcs"])
def test_capacitance_matches_instances(corners, tmp_path, corner):
    count, side = netlist.cap_pieces(10)
    assert count == 2
    predicted = passives.capacitance(corners[1][corner], 10)
    print(f"{corner}: {count} cap_cmim of {side:g} um, predicted {predicted:.4f} pF")
    pieces = [f"XC{index} a 0 cap_cmim w={side:g}u l={side:g}u" for index in range(1, count + 1)]
    omega = 2 * math.pi * 2.4e9
    deck = _header(corner) + "\n".join(["V1 a 0 dc 0 ac 1", *pieces,
        ".control", "set numdgt=12", "ac lin 1 2.4e9 2.4e9",
        f"let pf = 1e12 / ({omega!r} * imag(v(a) / i(v1)))", "print pf", ".endc", ".end"]) + "\n"
    simulated = _printed(_ngspice(tmp_path / "run", deck), "pf")
    print(f"{corner}: ngspice {simulated:.4f} pF")
    assert predicted == pytest.approx(simulated, rel=1e-2)


def test_substrate_capacitance(corners):
    values = corners[1]["typ"]
    length = kit.rppd_length(130, 4)
    hand = (0.090 * (length + 0.86) * 4 + 0.025 * 2 * (length + 0.86 + 4)) / 1000
    found = passives.substrate_capacitance(values, 130, 4)
    print(f"130 ohm at 4 um to the substrate: {found * 1000:.3f} fF (hand {hand * 1000:.3f})")
    assert found == pytest.approx(hand, rel=1e-2)


# cache

def test_second_call_reads_cache(corners, tmp_path, monkeypatch):
    folder, values = corners
    print("a second call must not need ngspice")
    monkeypatch.setenv("PATH", str(tmp_path))
    assert passives.characterize(*CORNERS["wcs"], folder) == values["wcs"]


def test_missing_cache_fails(tmp_path):
    print("reading a corner that was never run must fail")
    with pytest.raises(passives.PassivesError, match="no cached passive values"):
        passives.load(*CORNERS["typ"], tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("[values]", "[values", "not a readable TOML"),
    ("rppd_sheet_ohm = ", "rppd_sheet = ", "no finite number rppd_sheet_ohm"),
    ('res = "typ"', 'res = "wcs"', "holds res 'wcs'"),
    ("temp_c = 27.0", "temp_c = 85.0", "holds 85 C"),
])
def test_garbled_cache_fails(corners, tmp_path, monkeypatch, old, new, message):
    source = passives.run_folder(*CORNERS["typ"], corners[0]) / passives.CACHE
    target = passives.run_folder(*CORNERS["typ"], tmp_path) / passives.CACHE
    target.parent.mkdir()
    text = source.read_text()
    assert old in text
    target.write_text(text.replace(old, new))
    print(f"a cache with '{new}' must fail")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(passives.PassivesError, match=re.escape(message)):
        passives.characterize(*CORNERS["typ"], tmp_path)


# other failures

@pytest.mark.parametrize("res, cap, message", [
    ("slow", "typ", "unknown resistor section 'slow'"),
    ("typ", "nominal", "unknown capacitor section 'nominal'"),
])
def test_unknown_section_fails(tmp_path, res, cap, message):
    print(f"sections {res} and {cap} must fail")
    with pytest.raises(passives.PassivesError, match=message):
        passives.characterize(res, cap, 27, tmp_path)
    with pytest.raises(passives.PassivesError, match=message):
        passives.load(res, cap, 27, tmp_path)


def test_bad_temperature_fails(tmp_path):
    print("a temperature that is not a number must fail")
    with pytest.raises(passives.PassivesError, match="not a finite number"):
        passives.characterize("typ", "typ", "hot", tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("a run without ngspice must fail")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(passives.PassivesError, match="ngspice is not on PATH"):
        passives.characterize("typ", "typ", 27, tmp_path)


def test_ngspice_error_fails(tmp_path, monkeypatch):
    print("a kit whose rppd library is empty must make ngspice fail")
    root = tmp_path / "pdk"
    tech = root / "ihp-sg13g2/libs.tech/ngspice"
    (tech / "models").mkdir(parents=True)
    (tech / "osdi").symlink_to(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi")
    for path in MODELS.iterdir():
        if path.is_file():
            shutil.copy(path, tech / "models" / path.name)
    (tech / "models/resistors_mod.lib").write_text("* emptied\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(passives.PassivesError, match="ngspice failed"):
        passives.characterize("typ", "typ", 27, tmp_path / "runs")


def test_poor_fits_fail():
    print("values off the model forms must fail the fits")
    rows = [(width, length, 260 * length / width ** 2) for width, length in passives.RPPD_SHAPES]
    with pytest.raises(passives.PassivesError, match="rppd does not follow"):
        passives.fit_rppd(rows)
    rows = [(side, side, 1.5e-3 * side ** 3) for side in (5.0, 20.0, 70.0)]
    with pytest.raises(passives.PassivesError, match="cap_cmim C = .* does not hold"):
        passives.fit_cmim(rows)
