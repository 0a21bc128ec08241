"""Bias block: ratios, servo curve and the reference bench's figures."""

import dataclasses

import numpy as np
import pytest

from circulator import bias, model, railcurve, reference, sizes
from circulator.raw import RawError

from .spice import ROOT

DESIGN = ROOT / "design/qcirc_2g4.toml"


# ratios as whole fingers

def test_realised_counts_give_the_point_back():
    print("the written counts reproduce the sizes file's bias values, and realising again changes nothing")
    design = sizes.load(DESIGN)
    point = model.Point(fingers_cd=design.bias["replica"], fingers_cs=design.mos["M_CS"].fingers,
                        stack_ma=design.bias["stack_ma"], cs_share=design.bias["cs_share"],
                        cs_offset=design.bias["cs_offset"], trim_lsb=design.bias["trim_lsb"],
                        ref_ua=design.bias["ref_ua"])
    counts = bias.realise(point)
    for key in ("replica", "set_units", "offset_units", "lsb_units", "sense_copy", "sense_out"):
        assert counts[key] == design.bias[key], key
    for key in ("stack_ma", "cs_share", "cs_offset", "trim_lsb", "ref_ua"):
        assert counts[key] == pytest.approx(design.bias[key], rel=1e-5), key


@pytest.mark.parametrize("share", [0.2, 0.33, 0.5, 0.8])
def test_sense_gain_lands_within_its_tolerance(share):
    point = model.Point(fingers_cd=20, fingers_cs=8, stack_ma=2.0, cs_share=share, cs_offset=10.0, trim_lsb=1.0)
    counts = bias.realise(point)
    print(f"share {share}: {counts['sense_copy']} of {model.SENSE_FINGERS} and {counts['sense_out']} of "
          f"{model.SENSE_MIRROR} give {counts['cs_share']:.4f}")
    assert counts["cs_share"] == pytest.approx(share, rel=bias.SENSE_TOLERANCE)
    assert counts["cs_share"] == pytest.approx(share, abs=point.fingers_cs / point.fingers_cd / 2 / model.SENSE_MIRROR)


def test_sense_gain_just_past_its_tolerance_fails():
    # four twelfths are within 5 % of gains from 0.3175 to 0.3509, and each end is passed from outside
    for wanted, fails in ((0.3170, True), (0.3180, False), (0.3500, False), (0.3520, True)):
        point = model.Point(fingers_cd=10, fingers_cs=10, stack_ma=2.0, cs_share=wanted, cs_offset=10.0,
                            trim_lsb=1.0)
        print(f"sense gain {wanted}: {'must fail' if fails else 'must pass'}")
        if fails:
            with pytest.raises(bias.BiasError, match="sense gain"):
                bias.realise(point)
        else:
            assert bias.realise(point)["cs_share"] == pytest.approx(4 / 12)


@pytest.mark.parametrize("wanted", [0.01, 5.0])
def test_sense_gain_that_no_count_reaches_fails(wanted):
    point = model.Point(fingers_cd=10, fingers_cs=10, stack_ma=2.0, cs_share=wanted, cs_offset=10.0, trim_lsb=1.0)
    with pytest.raises(bias.BiasError, match="sense gain"):
        bias.realise(point)
    print(f"a sense gain of {wanted} has no count of twelfths and fails")


def test_set_current_fixes_i_ref():
    point = model.Point(fingers_cd=20, fingers_cs=8, stack_ma=2.121, cs_share=0.33, cs_offset=10.0, trim_lsb=1.0)
    counts = bias.realise(point)
    print(f"{counts['set_units']} fifths of I_REF a replica: I_REF {counts['ref_ua']:.4f} uA")
    assert counts["replica"] * counts["set_units"] * counts["ref_ua"] * bias.SET_SHARE == pytest.approx(2121.0)
    assert abs(counts["ref_ua"] - model.REF_UA) <= model.REF_UA / (2 * counts["set_units"]) + 1e-9


def test_trim_and_offset_counts_against_the_continuous_values():
    # the LSB is counted in fifths of I_REF and I_0 in tenths, each in the diode unit's share
    point = model.Point(fingers_cd=20, fingers_cs=9, stack_ma=2.0, cs_share=0.3, cs_offset=11.7, trim_lsb=1.8,
                        ref_ua=20.0)
    counts = bias.realise(point)
    scale = point.ref_ua / counts["ref_ua"]
    print(f"LSB {counts['lsb_units']} fifths ({counts['trim_lsb']:.3f} I_REF at M_CS), I_0 {counts['offset_units']} "
          f"tenths ({counts['cs_offset']:.3f} I_REF), I_REF scaled by {scale:.4f}")
    assert abs(counts["trim_lsb"] - point.trim_lsb * scale) <= point.fingers_cs / bias.FIFTHS / 2 + 1e-9
    assert abs(counts["cs_offset"] - point.cs_offset * scale) <= point.fingers_cs / bias.TENTHS / 2 + 1e-9


def test_unbuildable_counts_fail():
    design = sizes.load(DESIGN)
    for key, value in (("set_units", 0), ("offset_units", -1), ("sink_um", 12.0), ("sink_um", float("nan"))):
        broken = dataclasses.replace(design, bias={**design.bias, key: value})
        print(f"{key} = {value} must fail")
        with pytest.raises(bias.BiasError):
            bias.check_units(broken)


@pytest.mark.parametrize("ratio", [0.2, 1.0, 1.5])
def test_sink_outside_one_finger_fails(ratio):
    with pytest.raises(bias.BiasError, match="one-finger"):
        bias.sink_width(ratio)


def test_sink_width_against_its_own_ngspice_check():
    print("the found width carries the ratio within one grid step of width")
    width = bias.sink_width(0.5, 60.0, 0.25)
    low = bias.sink_width(0.5 - 0.01, 60.0, 0.25)
    print(f"0.5 of a unit: {width} um; 0.49: {low} um")
    assert 2.0 < low <= width < model.FINGER_UM


# servo curve

def _curve(headroom, stack, target):
    return {"headroom": np.array(headroom), "stack": np.array(stack), "target": np.array(target)}


def test_shortfall_orders_the_points_and_drops_the_railed():
    curve = _curve([0.1, 0.0005, 0.02, 0.05], [0.99, 0.5, 0.97, 0.98], [1.0, 1.0, 1.0, 1.0])
    headroom, short = railcurve.shortfall(curve)
    print(f"headroom {headroom.tolist()}, shortfall {short.tolist()}")
    assert headroom.tolist() == [0.02, 0.05, 0.1]
    assert short == pytest.approx([0.03, 0.02, 0.01])


def test_shortfall_needs_three_holding_points():
    with pytest.raises(railcurve.CurveError, match="fewer than three"):
        railcurve.shortfall(_curve([0.0005, 0.02, 0.0009], [1, 1, 1], [1, 1, 1]))


def test_curve_file_round_trip(tmp_path, monkeypatch):
    curves = {name: _curve([0.002, 0.01, 0.1, 0.3], [0.96, 0.98, 0.99, 1.0], [1.0, 1.0, 1.0, 1.0])
              for name in railcurve.CORNERS}
    curves["ss_room"] = _curve([0.003, 0.01, 0.1], [0.95, 0.98, 0.99], [1.0, 1.0, 1.0])
    path = tmp_path / "rail.toml"
    path.write_text(railcurve.curve_text(curves, "sizes"))
    rail, found = model.servo_rail(path)
    print(f"rail {rail * 1e3:.3f} mV, corners {sorted(found)}")
    assert rail == pytest.approx(0.003)
    heads, shorts = found["ss_room"]
    assert heads[0] == pytest.approx(0.003) and shorts[0] == pytest.approx(0.05)


@pytest.mark.parametrize("text, words", [
    ("rail_mv = 2\n", "no corner"),
    ("rail_mv = 2\n[tt]\nheadroom_mv = [2, 1]\nshortfall = [0.1, 0.0]\n", "garbled"),
    ("rail_mv = 2\n[tt]\nheadroom_mv = [2, 3]\nshortfall = [0.1]\n", "garbled"),
    ("rail_mv = 2\n[tt]\nheadroom_mv = [2, 3]\nshortfall = [0.1, nan]\n", "garbled"),
    ("[tt]\nheadroom_mv = [2, 3]\nshortfall = [0.1, 0.0]\n", "no servo curve"),
    ("rail_mv = \n", "no servo curve"),
])
def test_garbled_curve_fails(tmp_path, text, words):
    path = tmp_path / "rail.toml"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=words):
        model.servo_rail(path)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no servo curve"):
        model.servo_rail(tmp_path / "none.toml")


def test_crossing_takes_its_process_curve():
    print("ss_cold reads ss_room's curve, and a corner of no known process fails")
    _, curves = model.servo_rail()
    corner = model.Corner(name="ss_cold", table=None, vdd=1.14, temp=-40, passives={}, resistance=None,
                          capacitance=None)
    assert model.shortfall(corner, 0.05) == pytest.approx(np.interp(0.05, *curves["ss_room"]))
    with pytest.raises(model.ModelError, match="no corner"):
        model.shortfall(dataclasses.replace(corner, name="xx_odd"), 0.05)


# reference bench figures

def _runs(folder, slow_final):
    time = np.linspace(0, 20e-6, 201)
    vdd = np.minimum(time / 1e-6, 1.0) * 1.2
    fast = np.where(time < 2e-6, 0.0, 0.08)
    slow_time = np.linspace(0, 120e-6, 601)
    slow_vdd = np.minimum(slow_time / 100e-6, 1.0) * 1.2
    slow = np.where(slow_time < 95e-6, 0.0, slow_final)
    for name, (t, v, i) in zip(reference.RUNS, ((time, vdd, fast), (slow_time, slow_vdd, slow))):
        _write_raw(folder / name, t, v, i)


def _write_raw(path, time, vdd, current):
    lines = ["Title: startup", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 3", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime",
             "\t1\tv(vdd)\tvoltage", "\t2\tv(iref)\tvoltage", "Values:"]
    for index, (t, v, i) in enumerate(zip(time, vdd, current)):
        lines += [f"{index}\t{t:.12e}", f"\t{v:.12e}", f"\t{i:.12e}"]
    path.write_text("\n".join(lines) + "\n")


def test_reference_figures_by_hand(tmp_path):
    _runs(tmp_path, 0.0808)
    found = reference.figures(tmp_path, 0.08)
    print(f"figures {found}")
    # fast: VDD reaches 1.08 V at 0.9 us, and the current rises linearly between the samples at 1.9 and
    # 2.0 us, so it enters 5 % of its final value at 1.9 + 0.95 x 0.1 us
    assert found[0] == ("startup_us", pytest.approx(1.995 - 0.9, abs=1e-9))
    # slow: VDD reaches 90 % at 90 us, and the samples at 94.8 and 95 us bracket the entry
    assert found[1] == ("startup_us", pytest.approx(94.99 - 90.0, abs=1e-9))
    assert found[2] == ("iref_error_pct", pytest.approx(1.0))


def test_reference_that_never_starts(tmp_path):
    print("a slow run that ends at zero prints a start-up time longer than its transient")
    _runs(tmp_path, 0.0)
    found = reference.figures(tmp_path, 0.08)
    print(f"figures {found}")
    assert found[1][0] == "startup_us" and found[1][1] > 120.0
    assert found[2] == ("iref_error_pct", pytest.approx(-100.0))


def test_reference_missing_run_fails(tmp_path):
    _runs(tmp_path, 0.08)
    (tmp_path / reference.RUNS[1]).unlink()
    with pytest.raises(reference.ReferenceError, match=reference.RUNS[1]):
        reference.figures(tmp_path, 0.08)


@pytest.mark.parametrize("text", ["", "[predicted.tt]\nvrb_mv = -1\n", "[predicted.tt]\nvrb_mv = true\n",
                                  "[predicted.ss_hot]\nvrb_mv = 80\n", "[predicted"])
def test_reference_prediction_garbled(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(reference.ReferenceError):
        reference.predicted_volts(path, "tt")


def test_reference_prediction_read(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("[predicted.tt]\nvrb_mv = 77.5\n")
    assert reference.predicted_volts(path, "tt") == pytest.approx(0.0775)


def test_reference_main_fails_without_its_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert reference.main([]) == 1
    assert "=" not in capsys.readouterr().out


def test_raw_writer_reads_back(tmp_path):
    from circulator import raw
    _write_raw(tmp_path / "one.raw", np.array([0.0, 1.0]), np.array([0.0, 1.2]), np.array([0.0, 0.1]))
    try:
        vectors = raw.read(tmp_path / "one.raw")
    except RawError as error:
        pytest.fail(f"the test's raw file does not read: {error}")
    assert vectors["v(iref)"].real.tolist() == [0.0, 0.1]


# the committed curve against a fresh sweep of the committed sizes

# The engine sizes on the curve of the previous sizes, and the replica's sink and the finger counts move
# a little with each sizing, so the fresh curve may differ slightly; 0.2 % of the target moves a row by
# under 0.01 dB.
CURVE_TOLERANCE = 0.002


def test_committed_rail_curve_is_the_sizes_own(tmp_path):
    print("the rail sweep of the committed sizes gives the committed curve within 0.2 % of the target")
    _, committed = model.servo_rail()
    for corner in railcurve.CORNERS:
        fresh = railcurve.shortfall(railcurve.measure(tmp_path, DESIGN, corner))
        heads, shorts = committed[corner]
        # compare where both sweeps held
        inside = (heads >= max(fresh[0][0], heads[0])) & (heads <= fresh[0][-1])
        worst = np.max(np.abs(np.interp(heads[inside], *fresh) - shorts[inside]))
        print(f"{corner}: worst difference {100 * worst:.3f} % over {inside.sum()} headrooms")
        assert inside.sum() >= 5 and worst < CURVE_TOLERANCE, corner
