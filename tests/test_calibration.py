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


def write_loop(folder, codes, readings, done=SUPPLY, last_level=None, clock=True):
    """A transient of the search: a clock that rises at the end of each period, each period's code on the DAC
    outputs and its sample on NOW, and DONE at the end."""
    rows = []
    samples = 20
    count = samples * len(codes) + 1
    for sample in range(count):
        time = sample * PERIOD / samples
        index = min(sample // samples, len(codes) - 1)
        final = sample == count - 1
        edge = clock and sample % samples == samples - 1
        bits = [SUPPLY if codes[index] >> bit & 1 else 0.0 for bit in range(4)]
        if final and last_level is not None:
            bits[0] = last_level
        rows.append((time, SUPPLY if edge else 0.0, done if final else 0.0, readings[index], *bits))
    write_raw(folder / "loop.raw", "Transient Analysis",
              ["time", "v(clk)", "v(done)", "v(now)", "v(dt0)", "v(dt1)", "v(dt2)", "v(dt3)"], rows)


def test_loop_reads_the_final_code_and_each_period(tmp_path):
    codes = [8, 9, 8, 7, 8, 6, 8, 8]
    readings = [-30.0 - 0.1 * number for number in range(len(codes))]
    write_loop(tmp_path, codes, readings)
    code, periods = calibration.loop(tmp_path, SUPPLY)
    print(f"loop code {code}, periods {periods}")
    assert code == 8
    assert [held for held, _ in periods] == codes
    assert [reading for _, reading in periods] == pytest.approx(readings, abs=1e-9)


@pytest.mark.parametrize("change, message", [
    ({"done": 0.0}, "had not ended"),
    ({"clock": False}, "never rises"),
    ({"last_level": 0.6}, "neither 0 nor 1"),
])
def test_loop_fails_on_an_unfinished_or_undecided_search(tmp_path, change, message):
    write_loop(tmp_path, [8, 9, 8, 8], [-30.0] * 4, **change)
    with pytest.raises(calibration.CalibrationError, match=message):
        calibration.loop(tmp_path, SUPPLY)


def test_loop_fails_without_its_file(tmp_path):
    with pytest.raises(RawError, match="no such raw file"):
        calibration.loop(tmp_path, SUPPLY)


# the detector and comparator of the bench, driven by a tone whose amplitude steps

DETECTOR = re.compile(r"^\* detector:.*?(?=^\.csparam)", re.S | re.M)
TIMING = re.compile(r"^\.param (steps|ftone|cycles|period|first|edge) = .*$", re.M)


def detector_deck(reference_db, present_db):
    """The bench's detector and comparator, with RX carrying the reference reading in the first period and the
    present reading in the second, both at the bench's tone."""
    text = spice.bench("sparam.sp", code=None)
    found = DETECTOR.search(text)
    assert found, "sparam.sp no longer has its detector section"
    timing = [match.group(0) for match in TIMING.finditer(text)]
    assert len(timing) == 6, "sparam.sp no longer sets its tone and clock with these parameters"
    tone = 20e-3
    first, second = (0.5 * tone * 10 ** (value / 20) for value in (reference_db, present_db))
    return "\n".join([
        "* detector and comparator of the sparam bench",
        ".param vdd = 1.2 fstart = 2.3e9 fstop = 2.5e9",
        ".param fcal = {(fstart + fstop) / 2}",
        f".param tone = {tone}",
        *timing,
        found.group(0),
        f"BRX RX 0 V = (time < first ? {first} : {second}) * sin(wtone * time + 0.7)",
        ".csparam first = {first}",
        ".csparam period = {period}",
        ".control",
        "let decide = first + period - 50e-12",
        "tran 26p $&decide",
        "let last = length(time) - 1",
        "let beats = v(beats)[last]",
        "let worse = v(worse)[last]",
        "let reading = v(now)[last]",
        "print beats worse reading",
        ".endc", ".end", ""])


def run_detector(tmp_path, reference_db, present_db):
    log = spice.run_deck(tmp_path, detector_deck(reference_db, present_db))
    values = {}
    for name in ("beats", "worse", "reading"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert len(found) == 1, f"no {name} in the run"
        values[name] = float(found[0])
    print(f"reference {reference_db} dB, present {present_db} dB: reading {values['reading']:.5f} dB, "
          f"BEATS {values['beats'] * 1e3:+.3f} mdB, WORSE {values['worse'] * 1e3:+.3f} mdB")
    return values


def test_detector_reads_the_tone_against_a_hand_value(tmp_path):
    # a tone of 10^(-30/20) of the through path's half EMF reads -30 dB
    values = run_detector(tmp_path, -20.0, -30.0)
    assert values["reading"] == pytest.approx(-30.0, abs=0.01)


@pytest.mark.parametrize("better_mdb, beats, worse", [(1.5, True, False), (0.5, False, False),
                                                      (-0.5, False, False), (-1.5, False, True)])
def test_comparator_just_past_its_threshold(tmp_path, better_mdb, beats, worse):
    # the threshold is 1 mdB: a present reading lower by 1.5 mdB asserts BEATS, higher by 1.5 mdB WORSE, and
    # one within 0.5 mdB neither
    values = run_detector(tmp_path, -30.0, -30.0 - better_mdb * 1e-3)
    assert (values["beats"] > 0, values["worse"] > 0) == (beats, worse)
