"""Calibration loop and trim sweep of the sparam bench."""

import math
import tomllib
from pathlib import Path

import numpy as np

from .raw import RawError, read

CODES = 16
BITS = 4
LOOP = "loop.raw"
SWEEP = "sweep{code}.raw"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "qcirc_2g4.limits.toml"
# a logic level further than this share of the supply from both rails is undecided
LEVEL_MARGIN = 0.1


class CalibrationError(Exception):
    pass


def least_code(magnitudes):
    """The code of least magnitude, the lower code on a tie."""
    values = list(magnitudes)
    if len(values) != CODES:
        raise CalibrationError(f"{len(values)} codes swept, {CODES} expected")
    for code, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) \
                or value < 0:
            raise CalibrationError(f"code {code} has no |S31| (got {value!r})")
    best = 0
    for code, value in enumerate(values):
        if value < values[best]:
            best = code
    return best


def sweep(folder):
    """|S31| at the calibration frequency at every code, from the sweep's .ac runs."""
    folder = Path(folder)
    found = []
    for code in range(CODES):
        path = folder / SWEEP.format(code=code)
        vectors = read(path)
        if "v(rx)" not in vectors or len(vectors["v(rx)"]) != 1:
            raise CalibrationError(f"{path}: expected one point of v(rx)")
        # port 1 is driven with an EMF of 1 V into 50 ohm ports
        found.append(float(abs(2.0 * vectors["v(rx)"][0])))
    return found


def level(value, supply):
    if value <= LEVEL_MARGIN * supply:
        return 0
    if value >= (1 - LEVEL_MARGIN) * supply:
        return 1
    raise CalibrationError(f"a logic output at {value:.3f} V of {supply:.3f} V is neither 0 nor 1")


def loop(folder, supply):
    """The code that the loop ends on, and the code held and the reading compared in each period."""
    path = Path(folder) / LOOP
    vectors = read(path)
    names = ["time", "v(clk)", "v(done)", "v(now)"] + [f"v(dt{bit})" for bit in range(BITS)]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise CalibrationError(f"{path}: no vector {', '.join(missing)}")
    if len(vectors["time"]) < 2:
        raise CalibrationError(f"{path}: the transient holds no points")
    if level(float(vectors["v(done)"].real[-1]), supply) != 1:
        raise CalibrationError(f"{path}: the search had not ended when the transient stopped")
    code = sum(level(float(vectors[f"v(dt{bit})"].real[-1]), supply) << bit for bit in range(BITS))

    # each period ends on a rising edge of the clock, where the sample taken just before it is compared
    time, clock, sampled = (vectors[name].real for name in ("time", "v(clk)", "v(now)"))
    high = clock > supply / 2
    rising = np.flatnonzero(~high[:-1] & high[1:])
    edges = []
    for index in rising:
        share = (supply / 2 - clock[index]) / (clock[index + 1] - clock[index])
        edges.append(time[index] + share * (time[index + 1] - time[index]))
    if not edges:
        raise CalibrationError(f"{path}: the clock never rises, so no period was read")
    periods = []
    for number, edge in enumerate(edges):
        start = edges[number - 1] if number else 0.0
        middle = (start + edge) / 2
        held = sum(level(float(np.interp(middle, time, vectors[f"v(dt{bit})"].real)), supply) << bit
                   for bit in range(BITS))
        periods.append((held, float(np.interp(edge, time, sampled))))
    return code, periods


def limit(path=LIMITS):
    """The is31 row's least isolation in dB."""
    with open(path, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    if "is31" not in rows or "min" not in rows["is31"]:
        raise CalibrationError(f"{path}: no is31 row with a min")
    return float(rows["is31"]["min"])


def report(folder, supply, is31_db):
    """Print the loop's code, the sweep's, their distance and whether the trimmed IS31 meets its row."""
    chosen, periods = loop(folder, supply)
    magnitudes = sweep(folder)
    best = least_code(magnitudes)
    print(f"calibration: the loop ends on code {chosen} after {len(periods)} periods, the sweep's least |S31| is "
          f"at code {best}")
    print("| Period | Code | Loop's reading (dB) | Small-signal |S31| (dB) |")
    for number, (code, reading) in enumerate(periods, start=1):
        print(f"| {number} | {code} | {reading:.4f} | {20 * math.log10(magnitudes[code]):.4f} |")
    print(f"loop_code = {chosen}")
    print(f"loop_periods = {len(periods)}")
    print(f"sweep_code = {best}")
    print(f"trim_code_error = {abs(chosen - best)}")
    print(f"is31_pass = {1 if is31_db >= limit() else 0}")
    return chosen, best
