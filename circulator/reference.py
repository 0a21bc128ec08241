"""Start-up time and reference accuracy of the reference bench."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import startup
from .raw import RawError, read

RUNS = ("startup_fast.raw", "startup_slow.raw")
# ngspice names a vector that the deck computes from a voltage as one
CURRENT = "v(iref)"


class ReferenceError(Exception):
    pass


def predicted_volts(design, corner):
    """R_B's voltage at I_REF that the sizes file predicts for a corner."""
    try:
        data = tomllib.loads(Path(design).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReferenceError(f"{design}: {error}") from None
    value = data.get("predicted", {}).get(corner, {}).get("vrb_mv")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ReferenceError(f"{design}: no predicted vrb_mv for corner {corner!r}")
    return value * 1e-3


def figures(folder, predicted):
    """startup_us of each run and iref_error_pct of the slow run's end."""
    found = []
    for name in RUNS:
        try:
            found.append(("startup_us", startup.measure(Path(folder) / name, predicted, current=CURRENT)))
        except (startup.StartupError, RawError) as error:
            raise ReferenceError(f"{name}: {error}") from None
    try:
        final = read(Path(folder) / RUNS[1])[CURRENT].real[-1]
    except (RawError, KeyError) as error:
        raise ReferenceError(f"{RUNS[1]}: no iref vector ({error})") from None
    if not np.isfinite(final):
        raise ReferenceError(f"{RUNS[1]}: the final I_REF is not a number")
    found.append(("iref_error_pct", 100.0 * (final / predicted - 1.0)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m circulator.reference")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--design", default="design/qcirc_2g4.toml")
    args = parser.parse_args(argv)
    try:
        if not args.folder or not args.corner:
            raise ReferenceError("the run folder and the corner are needed (SIGNOFF_DIR, SIGNOFF_CORNER)")
        values = figures(args.folder, predicted_volts(args.design, args.corner))
    except ReferenceError as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
