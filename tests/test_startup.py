"""Startup time of the reference."""

import math
import subprocess
import sys

import numpy as np
import pytest

from circulator import startup

from . import spice

CASES = spice.ROOT / "tests" / "cases"

# samples every 1 us from 0 to 10 us
TIME = np.arange(11) * 1e-6


def ngspice(folder, deck):
    return spice.run_case(folder, deck)


def ramp():
    """VDD reaches 0.9 V of 1 V at 1.8 us, the current rises from 2 us to 10 uA at 6 us."""
    vdd = np.array([0, 0.5, 1, 1, 1, 1, 1, 1, 1, 1, 1])
    current = np.array([0, 0, 0, 2.5, 5, 7.5, 10, 10, 10, 10, 10]) * 1e-6
    return vdd, current


# synthetic waveforms

def test_ramp_that_settles():
    print("a ramp that settles")
    vdd, current = ramp()
    # the current enters 9.5 uA at 5 + 2 / 2.5 = 5.8 us, so 5.8 - 1.8 = 4.0 us
    assert startup.startup_us(TIME, vdd, current, 10e-6) == pytest.approx(4.0)


def test_overshoot_counts_the_last_entry():
    print("an overshoot is timed where the current last enters the band")
    vdd = np.array([0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1])
    current = np.array([0, 0, 12, 9, 10.8, 10.2, 9.9, 10, 10, 10, 10]) * 1e-6
    # VDD at 0.9 V at 0.9 us; first entry at 1.79 us, last from 10.8 to 10.2 uA through 10.5 uA at 4.5 us
    assert startup.startup_us(TIME, vdd, current, 10e-6) == pytest.approx(3.6)


def test_dead_reference_gives_twice_the_stop_time():
    print("a current that stays at zero")
    vdd, _ = ramp()
    assert startup.startup_us(TIME, vdd, np.zeros(11), 10e-6) == pytest.approx(20.0)


@pytest.mark.parametrize("share, expected", [(0.49, 20.0), (0.51, 4.0)])
def test_started_limit(share, expected):
    print(f"final current at {share} of the predicted one gives {expected} us")
    vdd, current = ramp()
    assert startup.startup_us(TIME, vdd, current, 10e-6 / share) == pytest.approx(expected)


@pytest.mark.parametrize("late, expected", [(10.51, 9 + 0.01 / 0.51 - 1.8), (10.49, 4.0)])
def test_band_limit_at_a_late_sample(late, expected):
    print(f"the sample at 9 us at {late} uA against a final 10 uA gives {expected:.4f} us")
    vdd, current = ramp()
    current[9] = late * 1e-6
    assert startup.startup_us(TIME, vdd, current, 10e-6) == pytest.approx(expected)


def test_settled_before_the_supply_gives_zero():
    print("a current settled before VDD reaches 90 %")
    # VDD reaches 0.9 V at 8 us, the current is in its band from 0.95 us
    vdd = np.minimum(1.0, TIME / 8e-6 * 0.9)
    current = np.array([0, 10, 10, 10, 10, 10, 10, 10, 10, 10, 10]) * 1e-6
    assert startup.startup_us(TIME, vdd, current, 10e-6) == 0.0


GARBLED = {
    "unequal lengths": (TIME[:10], None, None, 10e-6),
    "two samples": (TIME[:2], [0, 1], [0, 1e-5], 10e-6),
    "repeated time": (np.r_[TIME[:5], TIME[4:10]], None, None, 10e-6),
    "falling time": (TIME[::-1], None, None, 10e-6),
    "NaN current": (TIME, None, np.r_[np.zeros(5), math.nan, np.full(5, 1e-5)], 10e-6),
    "infinite VDD": (TIME, np.r_[0, math.inf, np.ones(9)], None, 10e-6),
    "final VDD of zero": (TIME, np.r_[np.ones(10), 0], None, 10e-6),
    "negative final VDD": (TIME, -np.ones(11), None, 10e-6),
    "zero prediction": (TIME, None, None, 0.0),
    "negative prediction": (TIME, None, None, -1e-5),
    "NaN prediction": (TIME, None, None, math.nan),
    "infinite prediction": (TIME, None, None, math.inf),
    "text samples": (TIME, ["high"] * 11, None, 10e-6),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_raises(case):
    print(f"{case} must raise")
    time, vdd, current, predicted = GARBLED[case]
    default_vdd, default_current = ramp()
    vdd = default_vdd if vdd is None else vdd
    current = default_current if current is None else current
    with pytest.raises(startup.StartupError):
        startup.startup_us(time, vdd, current, predicted)


# an ngspice transient

@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    print(f"running startup_rc.sp in {folder}")
    ngspice(folder, "startup_rc.sp")
    return folder / "startup.raw"


def test_rc_startup_against_hand_value(rc_run, capsys):
    # A ramp of length tr into tau leaves tau / tr (e^(tr/tau) - 1) e^(-t/tau) of the step, so the
    # current enters 5 % at tau (ln 20 + ln(10 (e^0.1 - 1))) = 30.461 us, 29.561 us after VDD's 0.9 us.
    tau, rise = 10.0, 1.0
    hand = tau * (math.log(20) + math.log(tau / rise * math.expm1(rise / tau))) - 0.9 * rise
    assert hand == pytest.approx(29.561, abs=1e-3)

    assert startup.main([str(rc_run), "--predicted", "1.2e-3", "--prefix", "startup_rc_us"]) == 0
    out = capsys.readouterr().out
    name, value = out.strip().split(" = ")
    assert name == "startup_rc_us"
    print(f"startup of the RC run: {value} us measured, {hand:.4f} us by hand")
    assert float(value) == pytest.approx(hand, abs=0.02)


def test_rc_startup_not_started(rc_run, capsys):
    assert startup.main([str(rc_run), "--predicted", "2.5e-3"]) == 0
    assert capsys.readouterr().out == "startup_us = 400\n"
    print("the RC run against twice its current is reported as not started")


def test_module_runs_from_the_command_line(rc_run):
    print("python -m circulator.startup on the RC run")
    result = subprocess.run([sys.executable, "-m", "circulator.startup", str(rc_run), "--predicted", "1e-3",
                             "--prefix", "rc"], capture_output=True, text=True, cwd=spice.ROOT, timeout=30)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("rc = 29.5")


def _fails(argv, capsys, message):
    code = startup.main(argv)
    captured = capsys.readouterr()
    print(f"failed as expected: {captured.err.strip()}")
    assert code != 0
    assert captured.out == ""
    assert message in captured.err


def test_missing_raw_fails(tmp_path, capsys):
    _fails([str(tmp_path / "startup.raw"), "--predicted", "1e-3"], capsys, "no such raw file")


def test_missing_vector_fails(rc_run, capsys):
    _fails([str(rc_run), "--predicted", "1e-3", "--current", "i(vref)"], capsys, "no vector 'i(vref)'")


def test_truncated_raw_fails(rc_run, tmp_path, capsys):
    data = rc_run.read_bytes()
    (tmp_path / "startup.raw").write_bytes(data[:-100])
    _fails([str(tmp_path / "startup.raw"), "--predicted", "1e-3"], capsys, "bytes of data")


def test_garbled_prediction_fails(rc_run, capsys):
    _fails([str(rc_run), "--predicted", "nan"], capsys, "not positive and finite")
