"""Loop gain by double injection."""

import argparse
import os
import math
import sys

from pathlib import Path

import numpy as np

from .raw import RawError, read

# The current run must inject exactly 1 A, because the current into b is taken as i(vprobe) plus this value.
INJECTED_A = 1.0


class LoopError(Exception):
    pass


def loop_gain(v_a, v_b, i_a, i_b):
    """Loop gain T of a loop broken by the probe Vprobe a b and Iprobe 0 b.

    Vprobe runs from a to b in the loop's direction. Node a is driven by the loop's return path,
    node b drives its forward path, and Iprobe pushes its current into b.

    The voltage run (Vprobe ac 1, Iprobe ac 0) gives v_a = v(a) and v_b = v(b), and
    Tv = -v_a / v_b. The current run (Vprobe ac 0, Iprobe ac 1) gives i_a = i(vprobe), the current
    from a through Vprobe into b, and i_b = i_a + 1 A, the current that leaves b into the loop,
    and Ti = -i_a / i_b. The two are combined as T = (Tv Ti - 1) / (Tv + Ti + 2), after
    R. D. Middlebrook, "Measurement of loop gain in feedback systems", Int. J. Electronics, 1975,
    with the probe of M. Tian et al., "Striving for small-signal stability", IEEE Circuits and
    Devices Magazine, 2001. The figure is evaluated with the denominators cleared as

        T = (v_a i_a - v_b i_b) / (2 v_b i_b - v_a i_b - v_b i_a)

    because an ideal node makes one ratio infinite (i_b = 0 when node b has no load).
    T is about +A0 at low frequency for a negative-feedback loop of DC gain A0."""
    v_a, v_b, i_a, i_b = (np.asarray(values, dtype=complex) for values in (v_a, v_b, i_a, i_b))
    if len({values.shape for values in (v_a, v_b, i_a, i_b)}) != 1:
        raise LoopError("the voltages and currents of the two runs differ in length")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = (v_a * i_a - v_b * i_b) / (2 * v_b * i_b - v_a * i_b - v_b * i_a)
    if not np.all(np.isfinite(gain)):
        raise LoopError("the loop gain is not finite at every frequency")
    return gain


def _sweep(freq_hz, gain):
    freq = np.asarray(freq_hz)
    gain = np.asarray(gain)
    if freq.ndim != 1 or gain.ndim != 1:
        raise LoopError("frequency and loop gain must be one-dimensional arrays")
    if len(freq) == 0 or len(gain) == 0:
        raise LoopError("the sweep is empty")
    if len(freq) != len(gain):
        raise LoopError(f"{len(freq)} frequencies but {len(gain)} loop gains")
    if np.iscomplexobj(freq):
        if np.any(freq.imag != 0):
            raise LoopError("the frequencies are not real")
        freq = freq.real
    try:
        freq = freq.astype(float)
        gain = gain.astype(complex)
    except (TypeError, ValueError):
        raise LoopError("the sweep holds values that are not numbers") from None
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(gain)):
        raise LoopError("the sweep holds a NaN or an infinity")
    if freq[0] <= 0:
        raise LoopError(f"the sweep starts at {freq[0]:g} Hz, not above 0 Hz")
    if np.any(np.diff(freq) <= 0):
        raise LoopError("the frequencies do not increase at every point")
    if np.any(gain == 0):
        raise LoopError("the loop gain is exactly zero at some frequency")
    return freq, gain


def phase_margin(freq_hz, gain):
    """Phase margin in degrees and unity-gain frequency in Hz of the loop gain T.

    The margin is 180° plus the phase of T where |T| first falls through 1, counting from the
    lowest frequency. The phase is unwrapped from the lowest frequency, where it lies in
    (-180°, 180°] and is near 0° for a negative-feedback loop. The crossing is interpolated on
    a log-frequency axis, linearly in dB and in phase, and later crossings are ignored."""
    freq, gain = _sweep(freq_hz, gain)
    db = 20 * np.log10(np.abs(gain))
    span = f"from {freq[0]:g} Hz to {freq[-1]:g} Hz"

    # refuse a loop without gain at the start
    if db[0] < 0:
        if np.all(db < 0):
            raise LoopError(f"|T| stays below 1 {span}, so it never crosses 1")
        raise LoopError(f"|T| is {10 ** (db[0] / 20):.4g} at {freq[0]:g} Hz, below 1 at the lowest frequency")

    # find the first fall through 1
    falls = np.flatnonzero((db[:-1] >= 0) & (db[1:] < 0))
    if len(falls) == 0:
        raise LoopError(f"|T| stays above 1 {span}, so it never crosses 1")
    index = falls[0]

    # interpolate the crossing
    fraction = db[index] / (db[index] - db[index + 1])
    decades = np.log10(freq)
    unity = 10 ** (decades[index] + fraction * (decades[index + 1] - decades[index]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(180 + crossing), float(unity)


def overshoot_margin(overshoot_fraction):
    """Phase margin in degrees of a second-order closed loop whose step response overshoots by
    overshoot_fraction of its final step (0.163 for 16.3 %).

    The damping ratio follows from the overshoot, and the margin is that of the loop
    T = wn^2 / (s (s + 2 zeta wn)) whose unity-feedback closed loop has this damping."""
    try:
        overshoot = float(overshoot_fraction)
    except (TypeError, ValueError):
        raise LoopError(f"overshoot {overshoot_fraction!r} is not a number") from None
    if not 0 < overshoot < 1:
        raise LoopError(f"overshoot {overshoot:g} is not between 0 and 1, so it gives no damping ratio")
    decrement = math.log(overshoot)
    zeta = -decrement / math.sqrt(math.pi ** 2 + decrement ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def _vectors(path, names):
    try:
        vectors = read(path)
    except RawError as error:
        raise LoopError(str(error)) from None
    missing = [name for name in ("frequency", *names) if name not in vectors]
    if missing:
        raise LoopError(f"{path}: no vector {', '.join(missing)} (the file holds {', '.join(sorted(vectors))})")
    if not np.iscomplexobj(vectors["frequency"]):
        raise LoopError(f"{path}: the vectors are real, so the file is not an .ac run")
    return vectors["frequency"].real, [vectors[name] for name in names]


def measure(voltage_path, current_path, node_a="v(a)", node_b="v(b)", probe="i(vprobe)"):
    """Frequencies and loop gain from the raw files of the voltage run and the current run.

    Both runs write the voltages of nodes a and b, and the current run also writes the probe's
    current. The voltage run must hold 1 V across the probe from a to b and the current run none,
    which catches runs given in the wrong order and a probe turned round."""
    names = [name.lower() for name in (node_a, node_b, probe)]
    freq, (v_a, v_b) = _vectors(voltage_path, names[:2])
    current_freq, (current_a, current_b, i_a) = _vectors(current_path, names)
    if len(current_freq) != len(freq) or not np.allclose(current_freq, freq, rtol=1e-9, atol=0):
        raise LoopError(f"{current_path}: the frequencies differ from those of {voltage_path}")

    # check each run's injection
    if not np.allclose(v_a - v_b, 1.0, rtol=0, atol=1e-6):
        raise LoopError(f"{voltage_path}: {names[0]} - {names[1]} is not 1 V, so it is not the run with "
                        f"Vprobe ac 1 from a to b")
    if np.any(np.abs(current_a - current_b) > 1e-6 * np.maximum(np.abs(current_a), np.abs(current_b)) + 1e-12):
        raise LoopError(f"{current_path}: {names[0]} and {names[1]} differ, so it is not the run with Vprobe ac 0")

    return freq, loop_gain(v_a, v_b, i_a, i_a + INJECTED_A)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m circulator.loopgain",
                                     description="Phase margin and unity-gain frequency by double injection.")
    parser.add_argument("--voltage", required=True, help="raw file of the run with Vprobe ac 1 and Iprobe ac 0")
    parser.add_argument("--current", required=True, help="raw file of the run with Vprobe ac 0 and Iprobe ac 1")
    parser.add_argument("--va", default="v(a)", help="voltage of the probe's side a (default: %(default)s)")
    parser.add_argument("--vb", default="v(b)", help="voltage of the probe's side b (default: %(default)s)")
    parser.add_argument("--probe", default="i(vprobe)", help="current through Vprobe (default: %(default)s)")
    parser.add_argument("--prefix", default="loop", help="prefix of the printed figures (default: %(default)s)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", ""),
                        help="folder of relative raw files (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    args.voltage, args.current = (str(Path(args.folder) / name) for name in (args.voltage, args.current))
    try:
        freq, gain = measure(args.voltage, args.current, args.va, args.vb, args.probe)
        margin, unity = phase_margin(freq, gain)
    except LoopError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print(f"{args.prefix}_pm_deg = {margin:.4g}")
    print(f"{args.prefix}_ugf_mhz = {unity / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
