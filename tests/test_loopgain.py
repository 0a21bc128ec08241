"""Loop gain by double injection."""

import math
import subprocess
import sys

import numpy as np
import pytest

from circulator import loopgain, raw

from . import spice

CASES = spice.ROOT / "tests" / "cases"


def ngspice(folder, deck):
    return spice.run_case(folder, deck)


def two_pole_margin(gain, first_hz, second_hz):
    """Phase margin and unity-gain frequency of A0 / ((1 + s/p1) (1 + s/p2)).

    |T| = 1 is (1 + u/p1^2)(1 + u/p2^2) = A0^2 with u = f^2, a quadratic in u."""
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second_hz)), unity


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folders = {}
    for name in ("two_pole", "loaded", "step"):
        folder = tmp_path_factory.mktemp(name)
        print(f"running loopgain_{name}.sp in {folder}")
        ngspice(folder, f"loopgain_{name}.sp")
        folders[name] = folder
    return folders


def _figures(folder, capsys, prefix="loop"):
    code = loopgain.main(["--voltage", str(folder / "voltage.raw"), "--current", str(folder / "current.raw"),
                          "--prefix", prefix])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    found = dict(line.split(" = ") for line in captured.out.splitlines())
    assert sorted(found) == [f"{prefix}_pm_deg", f"{prefix}_ugf_mhz"]
    return float(found[f"{prefix}_pm_deg"]), float(found[f"{prefix}_ugf_mhz"])


# ngspice loops against hand figures

def test_two_pole_loop_against_hand(runs, capsys):
    # A0 = 1000 with poles at 1 kHz and 1 MHz crosses 1 at 786.2 kHz with 51.90 degrees
    hand, unity = two_pole_margin(1000, 1e3, 1e6)
    assert hand == pytest.approx(51.90, abs=0.01)
    assert unity == pytest.approx(786.15e3, rel=1e-4)

    printed = _figures(runs["two_pole"], capsys, "two_pole")
    print(f"two-pole loop printed as {printed}")
    assert printed == pytest.approx((51.9, 0.7862), rel=1e-3)

    freq, gain = loopgain.measure(runs["two_pole"] / "voltage.raw", runs["two_pole"] / "current.raw")
    margin, measured = loopgain.phase_margin(freq, gain)
    print(f"two-pole loop: {margin:.3f} deg at {measured / 1e3:.2f} kHz, {hand:.3f} deg at {unity / 1e3:.2f} kHz by hand")
    assert gain[0].real == pytest.approx(1000, rel=1e-3)
    assert margin == pytest.approx(hand, abs=0.5)
    assert measured == pytest.approx(unity, rel=0.01)


def test_loaded_probe_needs_both_injections(runs):
    # the probe splits the second pole: RO = 1 k on side a, RIN = 3 k with CIN on side b,
    # so A0 = 2000 x 3/4 = 1500 with poles at 1 kHz and 2 MHz, 57.69 degrees at 1.267 MHz
    hand, unity = two_pole_margin(1500, 1e3, 2e6)
    assert hand == pytest.approx(57.69, abs=0.01)

    folder = runs["loaded"]
    freq, gain = loopgain.measure(folder / "voltage.raw", folder / "current.raw")
    margin, measured = loopgain.phase_margin(freq, gain)

    # compare each injection alone
    voltage = raw.read(folder / "voltage.raw")
    current = raw.read(folder / "current.raw")
    by_voltage, _ = loopgain.phase_margin(freq, -voltage["v(a)"] / voltage["v(b)"])
    by_current, _ = loopgain.phase_margin(freq, -current["i(vprobe)"] / (current["i(vprobe)"] + 1))
    print(f"loaded probe: {margin:.3f} deg double, {by_voltage:.2f} deg voltage alone, "
          f"{by_current:.2f} deg current alone, {hand:.3f} deg by hand")
    assert margin == pytest.approx(hand, abs=0.5)
    assert measured == pytest.approx(unity, rel=0.01)
    assert abs(by_voltage - hand) > 10
    assert abs(by_current - hand) > 1


def test_step_overshoot_against_ac(runs):
    # The closed two-pole loop is exactly second order, and the overshoot formula assumes an
    # integrator where the loop has a pole at 1 kHz, which costs 0.05 degrees here. A 1 degree
    # tolerance leaves room for the 2 ns sampling of the peak.
    step = raw.read(runs["step"] / "step.raw")
    output = step["v(n2)"]
    overshoot = (output.max() - output[-1]) / (output[-1] - output[0])
    by_step = loopgain.overshoot_margin(overshoot)

    freq, gain = loopgain.measure(runs["two_pole"] / "voltage.raw", runs["two_pole"] / "current.raw")
    by_ac, _ = loopgain.phase_margin(freq, gain)
    print(f"overshoot {overshoot * 100:.2f} % gives {by_step:.3f} deg, the .ac run {by_ac:.3f} deg")
    assert output[-1] == pytest.approx(1e-3 * 1000 / 1001, rel=1e-4)
    assert by_step == pytest.approx(by_ac, abs=1.0)


def test_module_runs_from_the_command_line(runs):
    print("python -m circulator.loopgain on the two-pole loop")
    folder = runs["two_pole"]
    result = subprocess.run([sys.executable, "-m", "circulator.loopgain", "--voltage", str(folder / "voltage.raw"),
                             "--current", str(folder / "current.raw"), "--prefix", "amp"],
                            capture_output=True, text=True, cwd=spice.ROOT, timeout=30)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "amp_pm_deg = 51.9\namp_ugf_mhz = 0.7861\n"


# second method

def test_overshoot_margin_against_hand():
    # zeta = 0.5 overshoots by exp(-pi / sqrt(3)) = 16.30 %, and
    # PM = atan(1 / sqrt(sqrt(1.25) - 0.5)) = atan(1.2720) = 51.83 degrees
    overshoot = math.exp(-math.pi / math.sqrt(3))
    assert overshoot == pytest.approx(0.1630, abs=1e-4)
    margin = loopgain.overshoot_margin(overshoot)
    print(f"16.30 % overshoot gives {margin:.3f} deg")
    assert margin == pytest.approx(51.83, abs=0.01)


@pytest.mark.parametrize("overshoot", [0.0, 1.0, -0.1, 1.5, math.nan, "large"])
def test_overshoot_outside_range_raises(overshoot):
    print(f"overshoot {overshoot!r} must raise")
    with pytest.raises(loopgain.LoopError):
        loopgain.overshoot_margin(overshoot)


# synthetic sweeps

DECADES = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])


def sweep(db, degrees):
    return DECADES, 10 ** (np.asarray(db) / 20) * np.exp(1j * np.radians(degrees))


@pytest.mark.parametrize("first, second", [(-120, -150), (-150, -120)])
def test_first_crossing_is_taken_in_either_order(first, second):
    print(f"two crossings at {first} and {second} deg, the first one counts")
    freq, gain = sweep([20, 10, -10, 10, -10, -20], [-10, first, first, second, second, -160])
    margin, unity = loopgain.phase_margin(freq, gain)
    # the first fall is halfway between 10 kHz and 100 kHz on a log axis
    assert margin == pytest.approx(180 + first)
    assert unity == pytest.approx(math.sqrt(1e4 * 1e5))


def test_phase_is_unwrapped_past_minus_180():
    print("a phase that runs past -180 deg gives a negative margin")
    freq, gain = sweep([40, 20, 6, -6, -20, -40], [-90, -150, -178, -190, -200, -220])
    margin, unity = loopgain.phase_margin(freq, gain)
    assert margin == pytest.approx(-4.0)
    assert unity == pytest.approx(math.sqrt(1e5 * 1e6))


FAILING = {
    "always above": (DECADES, [40, 30, 20, 10, 5, 1], "stays above 1"),
    "always below": (DECADES, [-1, -5, -10, -20, -30, -40], "stays below 1"),
    "below at the lowest frequency": (DECADES, [-3, 10, 5, -5, -10, -20], "below 1 at the lowest frequency"),
    "empty": (np.array([]), [], "empty"),
    "unequal lengths": (DECADES[:5], [40, 20, 0, -20, -40, -60], "6 loop gains"),
    "falling frequency": (DECADES[::-1], [40, 20, -1, -20, -40, -60], "do not increase"),
    "repeated frequency": (np.array([1e3, 1e4, 1e4, 1e6, 1e7, 1e8]), [40, 20, -1, -20, -40, -60], "do not increase"),
    "NaN frequency": (np.array([1e3, 1e4, math.nan, 1e6, 1e7, 1e8]), [40, 20, -1, -20, -40, -60], "NaN"),
    "NaN gain": (DECADES, [40, 20, math.nan, -20, -40, -60], "NaN"),
    "zero frequency": (np.array([0, 1e4, 1e5, 1e6, 1e7, 1e8]), [40, 20, -1, -20, -40, -60], "above 0 Hz"),
}


@pytest.mark.parametrize("case", FAILING)
def test_bad_sweep_raises(case):
    freq, db, message = FAILING[case]
    gain = 10 ** (np.asarray(db, dtype=float) / 20) * np.exp(-1j * np.radians(np.linspace(0, 150, len(db))))
    with pytest.raises(loopgain.LoopError, match=message) as error:
        loopgain.phase_margin(freq, gain)
    print(f"{case}: {error.value}")


# broken runs

def _fails(argv, capsys, message):
    code = loopgain.main(argv)
    captured = capsys.readouterr()
    print(f"failed as expected: {captured.err.strip()}")
    assert code != 0
    assert captured.out == ""
    assert message in captured.err


def _arguments(voltage, current, *extra):
    return ["--voltage", str(voltage), "--current", str(current), *extra]


def test_missing_raw_fails(runs, tmp_path, capsys):
    _fails(_arguments(runs["two_pole"] / "voltage.raw", tmp_path / "current.raw"), capsys, "no such raw file")


def test_truncated_raw_fails(runs, tmp_path, capsys):
    data = (runs["two_pole"] / "current.raw").read_bytes()
    (tmp_path / "current.raw").write_bytes(data[:len(data) // 2])
    _fails(_arguments(runs["two_pole"] / "voltage.raw", tmp_path / "current.raw"), capsys, "bytes of data")


def test_missing_vector_fails(runs, capsys):
    folder = runs["two_pole"]
    _fails(_arguments(folder / "voltage.raw", folder / "current.raw", "--probe", "i(vloop)"), capsys,
           "no vector i(vloop)")


def test_swapped_runs_fail(runs, capsys):
    folder = runs["two_pole"]
    _fails(_arguments(folder / "current.raw", folder / "voltage.raw"), capsys, "is not 1 V")


def test_probe_turned_round_fails(runs, capsys):
    folder = runs["loaded"]
    _fails(_arguments(folder / "voltage.raw", folder / "current.raw", "--va", "v(b)", "--vb", "v(a)"), capsys,
           "is not 1 V")


def test_voltage_run_twice_fails(runs, capsys):
    folder = runs["loaded"]
    _fails(_arguments(folder / "voltage.raw", folder / "voltage.raw"), capsys, "Vprobe ac 0")


def test_transient_run_fails(runs, capsys):
    step = runs["step"] / "step.raw"
    _fails(_arguments(step, step, "--va", "v(n2)", "--vb", "v(n2)", "--probe", "v(n2)"), capsys, "no vector frequency")
