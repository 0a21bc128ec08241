"""The servo's phase margin against the overshoot of a small step."""

import numpy as np
import pytest

from circulator import loopgain, raw

from . import spice

STEP_A = 1e-6

# The servo is only roughly second order (the OTA's two poles, the zero of R_Z and C_C and the replica's
# own poles), so the two methods are held to 10 degrees, which still catches a margin halved or a loop
# measured with its sign turned round.
AGREEMENT_DEG = 10.0


def _deck(body, bias):
    header = spice.header("tt").replace(f".include {spice.ROOT}/cells/qcirc_2g4.spice\n", "")
    header = header.replace(f".include {spice.ROOT}/cells/qcirc_2g4_bias.spice", f".include {bias}")
    return body.replace("\n", "\n" + header + "\n", 1).replace(
        ".include benches/servo_load.inc", f".include {spice.ROOT}/benches/servo_load.inc")


def test_servo_margin_against_step_overshoot(tmp_path):
    bias = (spice.ROOT / "cells/qcirc_2g4_bias.spice").read_text()

    # the loop gain as the servo bench measures it
    (tmp_path / "bias.spice").write_text(bias)
    spice.run(tmp_path / "ac", _deck(spice.bench("servo.sp"), tmp_path / "bias.spice"))
    freq, gain = loopgain.measure(tmp_path / "ac/loop_v.raw", tmp_path / "ac/loop_i.raw", "v(vb_cd)", "v(vg)",
                                  "i(vprobe)")
    margin, unity = loopgain.phase_margin(freq, gain)

    # a small step of current into the set branch's node, which the replica's RXI follows through the loop
    line = ".ends qcirc_2g4_bias"
    assert bias.count(line) == 1
    stepped = bias.replace(line, f"ISTEP VSS RXF pulse(0 {STEP_A:g} 2u 1n)\n{line}")
    (tmp_path / "stepped.spice").write_text(stepped)
    body = "\n".join([
        "* servo step", "Xbias VDD 0 VB_CD VB_CD VB_CS 0 0 0 VDD qcirc_2g4_bias", "Xload VDD VB_CD VB_CS servo_load",
        ".include benches/servo_load.inc", "VDD VDD 0 {vdd}", ".control", "set filetype = binary",
        "tran 1n 6u", "write step.raw v(xbias.rxr) v(xbias.rxf)", ".endc", ".end", ""])
    spice.run(tmp_path / "step", _deck(body, tmp_path / "stepped.spice"))
    vectors = raw.read(tmp_path / "step/step.raw")
    time, replica = vectors["time"].real, vectors["v(xbias.rxr)"].real
    before = np.interp(1.9e-6, time, replica)
    after = replica[-1]
    peak = np.max(replica[time > 2e-6])
    overshoot = (peak - after) / (after - before)
    estimate = loopgain.overshoot_margin(overshoot)
    print(f"tt: phase margin {margin:.1f} deg at {unity / 1e6:.2f} MHz from the loop gain; the replica's RXI steps "
          f"{1e3 * (after - before):.3f} mV and overshoots by {100 * overshoot:.1f} %, a second-order margin of "
          f"{estimate:.1f} deg")
    assert after - before > 0
    assert estimate == pytest.approx(margin, abs=AGREEMENT_DEG)
