"""Step response reader of the trim path."""

import math

import numpy as np
import pytest

from circulator import settling

from . import spice

STEP_S = 10e-9


def run(tmp_path, deck):
    spice.run_case(tmp_path, deck)
    return settling.detector(tmp_path / "step.raw", STEP_S)


def test_first_order_step_against_its_time_constant(tmp_path):
    since, share = run(tmp_path, "step_rc.sp")
    tau = 2e-9
    found = settling.at(since, share, tau)
    settled = settling.settled_after(since, share, 0.01)
    print(f"RC of 2 ns: {found.real:.4f} left after one time constant (exp(-1) = {math.exp(-1):.4f}), within 1 % "
          f"after {settled * 1e9:.3f} ns ({tau * math.log(100) * 1e9:.3f} ns by hand)")
    assert found.real == pytest.approx(math.exp(-1), abs=0.005)
    assert abs(found.imag) < 1e-6
    assert settled == pytest.approx(tau * math.log(100), rel=0.03)


def test_undershooting_step_reports_its_undershoot(tmp_path):
    since, share = run(tmp_path, "step_rlc.sp")
    # Q = 2 at 1 rad/ns: the response first crosses zero and then undershoots by exp(-pi / sqrt(4 Q^2 - 1))
    undershoot = -math.exp(-math.pi / math.sqrt(4 * 2 ** 2 - 1))
    tail, when = settling.largest_after(since, share, 2e-9)
    print(f"RLC with Q = 2: largest residue after 2 ns {tail.real:+.4f} at {when * 1e9:.2f} ns, "
          f"{undershoot:+.4f} by hand")
    assert tail.real == pytest.approx(undershoot, abs=0.01)
    assert tail.real < 0


def test_a_step_still_moving_at_the_end_fails(tmp_path):
    since, share = run(tmp_path, "step_rc.sp")
    with pytest.raises(settling.SettlingError, match="not settled"):
        settling.settled_after(since[since < 3e-9], share[since < 3e-9], 0.01)
    print("a step cut off after 1.5 time constants is reported as not settled")


def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(settling.SettlingError, match="no such raw file"):
        settling.detector(tmp_path / "step.raw", STEP_S)
    (tmp_path / "step.raw").write_text("Title: broken\nNo. Variables: two\n")
    with pytest.raises(settling.SettlingError):
        settling.detector(tmp_path / "step.raw", STEP_S)
    print("a missing and a garbled raw file fail")


def test_a_run_without_the_detector_arms_fails(tmp_path):
    spice.run_deck(tmp_path, "* no detector\nV1 A 0 1\nR1 A 0 1k\n.control\ntran 1n 20n\nwrite step.raw v(A)\n"
                             ".endc\n.end\n")
    with pytest.raises(settling.SettlingError, match="no vector"):
        settling.detector(tmp_path / "step.raw", STEP_S)
    print("a raw file without v(lowi) and v(lowq) fails")


@pytest.mark.parametrize("values, step", [
    (([0.0, 1.0, 2.0], [1.0, 1.0, 1.0]), 0.5),
    (([0.0, 1.0, 2.0], [1.0, np.nan, 0.0]), 0.5),
    (([0.0, 2.0, 1.0], [1.0, 0.0, 0.0]), 0.5),
    (([0.0, 1.0, 2.0], [1.0, 0.0, 0.0]), 3.0),
], ids=["no move", "NaN", "time backwards", "step outside"])
def test_garbled_waveforms_fail(values, step):
    with pytest.raises(settling.SettlingError):
        settling.residue(*values, step)
    print(f"refused: {values} with a step at {step}")
