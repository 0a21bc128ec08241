"""Reference startup time."""

import argparse
import sys

import numpy as np

from .raw import RawError, read

SUPPLY_FRACTION = 0.9
BAND = 0.05
STARTED_FRACTION = 0.5


class StartupError(Exception):
    pass


def _waveforms(time_s, vdd_v, current_a):
    arrays = []
    for name, values in (("time", time_s), ("VDD", vdd_v), ("current", current_a)):
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise StartupError(f"the {name} samples are not real numbers") from None
        if array.ndim != 1:
            raise StartupError(f"the {name} samples are not a one-dimensional array")
        if not np.all(np.isfinite(array)):
            raise StartupError(f"the {name} samples hold a NaN or an infinity")
        arrays.append(array)
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        raise StartupError(f"time, VDD and current have {', '.join(str(len(array)) for array in arrays)} samples")
    if lengths.pop() < 3:
        raise StartupError("fewer than 3 samples")
    if np.any(np.diff(arrays[0]) <= 0):
        raise StartupError("time does not increase at every sample")
    return arrays


def _crossing(time, values, level, index):
    """Time where the line from sample index to index + 1 passes level."""
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def startup_us(time_s, vdd_v, current_a, predicted_a):
    """Time in µs from VDD first reaching 90 % of its final value until the current last enters
    ±5 % of its own final value, the last sample being the final value of each waveform.

    A final current below half of predicted_a means that the reference never started, and
    the figure is then twice the stop time. A current that settles before VDD reaches 90 % gives 0.
    Both crossings are interpolated linearly between samples. The current is taken positive in
    the reference's own direction, so a negative one reads as not started."""
    time, vdd, current = _waveforms(time_s, vdd_v, current_a)
    try:
        predicted = float(predicted_a)
    except (TypeError, ValueError):
        raise StartupError(f"predicted current {predicted_a!r} is not a number") from None
    if not np.isfinite(predicted) or predicted <= 0:
        raise StartupError(f"predicted current {predicted:g} A is not positive and finite")

    # find the supply's 90 % crossing
    supply = vdd[-1]
    if supply <= 0:
        raise StartupError(f"final VDD {supply:g} V is not positive")
    level = SUPPLY_FRACTION * supply

    # The last sample is the final value, so VDD always reaches the level there at the latest.
    first = np.flatnonzero(vdd >= level)[0]
    supply_time = time[0] if first == 0 else _crossing(time, vdd, level, first - 1)

    # refuse a reference that never started
    final = current[-1]
    if final < STARTED_FRACTION * predicted:
        return 2 * time[-1] * 1e6

    # find the last entry into the band
    tolerance = BAND * final
    deviation = current - final
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    edge = tolerance if deviation[last] > 0 else -tolerance
    settle_time = _crossing(time, deviation, edge, last)
    return max(0.0, settle_time - supply_time) * 1e6


def _vector(vectors, name, path):
    if name not in vectors:
        raise StartupError(f"{path}: no vector '{name}' (the file holds {', '.join(sorted(vectors))})")
    values = vectors[name]
    if np.iscomplexobj(values):
        if np.any(values.imag != 0):
            raise StartupError(f"{path}: vector '{name}' is complex, so the file is not a transient run")
        values = values.real
    return values


def measure(path, predicted_a, time="time", vdd="v(vdd)", current="iref"):
    """The startup time in µs of one transient raw file."""
    try:
        vectors = read(path)
    except RawError as error:
        raise StartupError(str(error)) from None
    waveforms = [_vector(vectors, name.lower(), path) for name in (time, vdd, current)]
    return startup_us(*waveforms, predicted_a)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m circulator.startup",
                                     description="Startup time of the reference from one transient raw file.")
    parser.add_argument("raw", help="raw file of the transient run")
    parser.add_argument("--predicted", type=float, required=True, help="predicted reference current in A")
    parser.add_argument("--prefix", default="startup_us", help="name of the printed figure (default: %(default)s)")
    parser.add_argument("--time", default="time", help="time vector (default: %(default)s)")
    parser.add_argument("--vdd", default="v(vdd)", help="supply vector (default: %(default)s)")
    parser.add_argument("--current", default="iref", help="reference current vector in A (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        value = measure(args.raw, args.predicted, args.time, args.vdd, args.current)
    except StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"{args.prefix} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
