"""Calibration loop: code picker, read-out, detector and comparator."""

import math
import re

import numpy as np
import pytest

from circulator import calibration
from circulator.raw import RawError
from tests import spice

SUPPLY = 1.2


def write_raw(path, plot, names, rows, complex_values=False):
    """An ASCII ngspice raw file of one plot, rows of values in the order of names."""
    lines = ["Title: test", "Date: none", f"Plotname: {plot}", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        for index, value in enumerate(row):
            text = f"{complex(value).real:.15e},{complex(value).imag:.15e}" if complex_values else f"{value:.15e}"
            lines.append(f" {number}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


# the code picker

@pytest.mark.parametrize("magnitudes, expected", [
    ([0.02 + 0.01 * abs(code - 3) for code in range(16)], 3),
    ([0.02 + 0.01 * abs(code - 3) for code in range(16)][::-1], 12),
    ([0.3, 0.2, 0.1, 0.1] + [0.2] * 12, 2),
    ([0.1] + [0.2] * 14 + [0.1], 0),
])
def test_least_code_picks_the_least_and_the_lower_of_a_tie(magnitudes, expected):
    print(f"least code {calibration.least_code(magnitudes)}, expected {expected}")
    assert calibration.least_code(magnitudes) == expected


@pytest.mark.parametrize("magnitudes", [[0.1] * 15, [0.1] * 15 + [math.nan], [0.1] * 15 + ["0.1"],
                                        [0.1] * 15 + [-0.1], [0.1] * 17])
def test_least_code_refuses_a_missing_or_garbled_sweep(magnitudes):
    with pytest.raises(calibration.CalibrationError):
        calibration.least_code(magnitudes)


def write_sweep(folder, magnitudes):
    for code, magnitude in enumerate(magnitudes):
        # port 1 driven with an EMF of 1 V, so v(rx) is half of S31
        write_raw(folder / f"sweep{code}.raw", "AC Analysis", ["frequency", "v(tx)", "v(rx)"],
                  [(2.4e9, 0.5, 0.5 * magnitude * np.exp(0.3j * code))], complex_values=True)


def test_sweep_reads_s31_of_every_code(tmp_path):
    magnitudes = [0.05 + 0.001 * (code - 9) ** 2 for code in range(16)]
    write_sweep(tmp_path, magnitudes)
    found = calibration.sweep(tmp_path)
    print(f"swept |S31| {['%.4f' % value for value in found]}")
    assert found == pytest.approx(magnitudes, rel=1e-9)
    assert calibration.least_code(found) == 9


def test_sweep_fails_on_a_missing_code(tmp_path):
    write_sweep(tmp_path, [0.1] * 16)
    (tmp_path / "sweep7.raw").unlink()
    with pytest.raises(RawError, match="sweep7"):
        calibration.sweep(tmp_path)


def test_sweep_fails_on_a_garbled_code(tmp_path):
    write_sweep(tmp_path, [0.1] * 16)
    (tmp_path / "sweep3.raw").write_text("Title: broken\nNo. Variables: two\n")
    with pytest.raises(RawError):
        calibration.sweep(tmp_path)
    write_raw(tmp_path / "sweep3.raw", "AC Analysis", ["frequency", "v(rx)"], [(2.4e9, 0.1), (2.5e9, 0.1)],
              complex_values=True)
    with pytest.raises(calibration.CalibrationError, match="one point"):
        calibration.sweep(tmp_path)


# the loop's read-out

PERIOD = 40e-9


def write_loop(folder, code, readings, done=SUPPLY, edges=16, last_level=None):
    """A transient of the search: a clock that rises once per code, the detector holding each code's reading
    over its period, and the DAC outputs at the final code."""
    rows = []
    count = 20 * edges + 1
    for sample in range(count):
        time = sample * PERIOD / 20
        clock = SUPPLY if sample % 20 == 19 else 0.0
        index = min(sample // 20, len(readings) - 1)
        final = sample == count - 1
        bits = [(SUPPLY if code >> bit & 1 else 0.0) if final else 0.0 for bit in range(4)]
        if final and last_level is not None:
            bits[0] = last_level
        rows.append((time, clock, done if final else 0.0, readings[index], *bits))
    write_raw(folder / "loop.raw", "Transient Analysis",
              ["time", "v(clk)", "v(done)", "v(detect)", "v(dt0)", "v(dt1)", "v(dt2)", "v(dt3)"], rows)


def test_loop_reads_the_final_code_and_each_decision(tmp_path):
    readings = [-20.0 - code for code in range(16)]
    write_loop(tmp_path, 11, readings)
    code, found = calibration.loop(tmp_path, SUPPLY)
    print(f"loop code {code}, readings {found[:3]} ...")
    assert code == 11
    assert found == pytest.approx(readings, abs=1e-9)


@pytest.mark.parametrize("change, message", [
    ({"done": 0.0}, "had not ended"),
    ({"edges": 15}, "15 decisions"),
    ({"last_level": 0.6}, "neither 0 nor 1"),
])
def test_loop_fails_on_an_unfinished_or_undecided_search(tmp_path, change, message):
    write_loop(tmp_path, 5, [-30.0] * 16, **change)
    with pytest.raises(calibration.CalibrationError, match=message):
        calibration.loop(tmp_path, SUPPLY)


def test_loop_fails_without_its_file(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        calibration.loop(tmp_path, SUPPLY)


# the detector and comparator of the bench, driven by a tone whose amplitude steps

DETECTOR = re.compile(r"^\* detector:.*?(?=^\.csparam)", re.S | re.M)


def detector_deck(reference_db, present_db):
    """The bench's detector and comparator, with the hold loaded at the reference reading over the first
    40 ns and the present reading applied after it."""
    text = spice.bench("sparam.sp", code=None)
    found = DETECTOR.search(text)
    assert found, "sparam.sp no longer has its detector section"
    tone = 20e-3
    first, second = (0.5 * tone * 10 ** (value / 20) for value in (reference_db, present_db))
    return "\n".join([
        "* detector and comparator of the sparam bench",
        ".param vdd = 1.2 fstart = 2.3e9 fstop = 2.5e9",
        ".param fcal = {(fstart + fstop) / 2}",
        f".param tone = {tone}",
        found.group(0),
        f"BRX RX 0 V = (time < 40n ? {first} : {second}) * sin(wcal * time + 0.7)",
        "VLOAD LOAD 0 pwl(0 0 30n 0 30.05n 1.2 40n 1.2 40.05n 0)",
        ".control",
        "tran 26p 80n",
        "meas tran beats find v(beats) at=79n",
        "meas tran reading find v(detect) at=79n",
        ".endc", ".end", ""])


def run_detector(tmp_path, reference_db, present_db):
    log = spice.run_deck(tmp_path, detector_deck(reference_db, present_db))
    values = {}
    for name in ("beats", "reading"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert len(found) == 1, f"no {name} in the run"
        values[name] = float(found[0])
    print(f"reference {reference_db} dB, present {present_db} dB: reading {values['reading']:.5f} dB, "
          f"comparator input {values['beats'] * 1e3:+.3f} mdB")
    return values


def test_detector_reads_the_tone_against_a_hand_value(tmp_path):
    # a tone of 10^(-30/20) of the through path's half EMF reads -30 dB
    values = run_detector(tmp_path, -30.0, -30.0)
    assert values["reading"] == pytest.approx(-30.0, abs=0.01)


@pytest.mark.parametrize("better_mdb, beats", [(1.5, True), (0.5, False), (-0.5, False), (-1.5, False)])
def test_comparator_just_past_its_threshold(tmp_path, better_mdb, beats):
    # the threshold is 1 mdB: a present code better by 1.5 mdB beats the held one, one better by 0.5 mdB
    # or worse does not
    values = run_detector(tmp_path, -30.0, -30.0 - better_mdb * 1e-3)
    assert (values["beats"] > 0) == beats
