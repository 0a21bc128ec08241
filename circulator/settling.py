"""Step response of the trim path and its detector."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from .raw import RawError, read

ROOT = Path(__file__).resolve().parent.parent

# the I/Q arms of the sparam bench's detector
ARMS = ("v(lowi)", "v(lowq)")


class SettlingError(Exception):
    pass


def residue(time_s, values, step_s, end_s=None):
    """The unsettled share of a step applied at step_s, h(t) = (x(t) - x_end) / (x_before - x_end), against the
    time since the step; x may be complex, and x_before is the last sample before the step."""
    try:
        time = np.asarray(time_s, dtype=float)
        values = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise SettlingError("the samples are not numbers") from None
    if time.ndim != 1 or values.shape != time.shape or len(time) < 3:
        raise SettlingError("time and values must be one-dimensional and of one length, three samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SettlingError("the samples hold a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise SettlingError("time does not increase at every sample")
    end_s = time[-1] if end_s is None else end_s
    if not time[0] < step_s < end_s <= time[-1]:
        raise SettlingError(f"the step at {step_s * 1e9:g} ns is not inside the run ({time[0] * 1e9:g} to "
                            f"{time[-1] * 1e9:g} ns, end {end_s * 1e9:g} ns)")
    before = values[np.flatnonzero(time < step_s)[-1]]
    final = np.interp(end_s, time, values.real) + 1j * np.interp(end_s, time, values.imag)
    if abs(before - final) == 0:
        raise SettlingError("the step does not move the waveform")
    after = time >= step_s
    return time[after] - step_s, (values[after] - final) / (before - final)


def at(since_s, share, delay_s):
    """The unsettled share at a delay after the step."""
    if not since_s[0] <= delay_s <= since_s[-1]:
        raise SettlingError(f"{delay_s * 1e9:g} ns is outside the {since_s[-1] * 1e9:g} ns after the step")
    return complex(np.interp(delay_s, since_s, share.real) + 1j * np.interp(delay_s, since_s, share.imag))


def settled_after(since_s, share, tolerance):
    """The time after which the unsettled share stays within the tolerance; the end of the run counts as
    unsettled, so a waveform that is still outside at its end raises."""
    outside = np.flatnonzero(np.abs(share) > tolerance)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last >= len(share) - 2:
        raise SettlingError(f"the step has not settled within {tolerance:.2%} by the end of the run")
    return float(since_s[last + 1])


def largest_after(since_s, share, delay_s):
    """The unsettled share of largest in-phase magnitude from a delay on, with its sign, and its time."""
    later = np.flatnonzero(since_s >= delay_s)
    if len(later) == 0:
        raise SettlingError(f"no sample {delay_s * 1e9:g} ns after the step")
    index = later[np.argmax(np.abs(share.real[later]))]
    return complex(share[index]), float(since_s[index])


def detector(path, step_s, end_s=None):
    """The detector's I/Q phasor in a raw file of the step bench, as one complex waveform."""
    try:
        vectors = read(path)
    except RawError as error:
        raise SettlingError(str(error)) from None
    missing = [name for name in ("time",) + ARMS if name not in vectors]
    if missing:
        raise SettlingError(f"{path}: no vector {', '.join(missing)}")
    time = vectors["time"].real
    return residue(time, vectors[ARMS[0]].real + 1j * vectors[ARMS[1]].real, step_s, end_s)


def report(path, step_s, tone_hz, cycles, tolerance=0.01, end_s=None):
    """Print the residue a whole number of tone cycles after each step, its largest in-phase part after one
    period, and the time to settle within the tolerance."""
    since, share = detector(path, step_s, end_s)
    period = cycles / tone_hz
    lines = []
    for multiple in (1, 2, 3, 4):
        value = at(since, share, multiple * period)
        lines.append(f"residue_{multiple * cycles} = {value.real:.5f}")
        lines.append(f"quadrature_{multiple * cycles} = {value.imag:.5f}")
    tail, when = largest_after(since, share, period)
    lines.append(f"tail = {tail.real:.5f}")
    lines.append(f"tail_cycles = {when * tone_hz:.1f}")
    lines.append(f"settled_cycles = {settled_after(since, share, tolerance) * tone_hz:.1f}")
    return lines


# the step bench: the sparam bench's tone and detector, with TRIM stepped from one code to another
STEP_S = 40e-9
STOP_S = 340e-9
CORNERS = ("tt", "ss_hot")
STEPS = ((8, 7), (8, 9))


def deck(header, start, end, detector_only=False):
    """A step bench after the corner's header: TRIM from code start to code end at STEP_S, or with
    detector_only an ideal tone at RX whose amplitude halves at STEP_S."""
    bench = (ROOT / "benches/sparam.sp").read_text()
    detector = bench[bench.index("* detector:"):bench.index("* comparator:")]
    tone = bench[bench.index(".param fcal ="):bench.index("V1 P1")]
    lines = ["* trim step response", header, tone]
    if detector_only:
        lines.append(f"BRX RX 0 V = (time < {STEP_S:g} ? 1m : 0.5m) * sin(wtone * time + 0.7)")
    else:
        lines += ["Xdut TX ANT RX VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 qcirc_2g4", "VDD VDD 0 {vdd}",
                  "V1 P1 0 dc 0 sin(0 {tone} {ftone})", "R1 P1 TX 50", "R2 ANT 0 50", "R3 RX 0 50"]
        for bit in range(4):
            before, after = (code >> bit & 1 for code in (start, end))
            lines.append(f"VT{bit} TRIM{bit} 0 pwl(0 {{vdd * {before}}} {STEP_S:g} {{vdd * {before}}} "
                         f"{STEP_S + 50e-12:g} {{vdd * {after}}})")
    lines += [detector, ".csparam ftone = {ftone}", ".csparam steps = {steps}", ".option klu", ".control",
              "let step = 1 / (steps * ftone)", f"tran $&step {STOP_S:g}", "write step.raw v(LOWI) v(LOWQ)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _header(corner, cells):
    from . import kit
    limits = {item["name"]: item for item in _corners()}
    if corner not in limits:
        raise SettlingError(f"no locked corner {corner}")
    item = limits[corner]
    models = kit.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([f".lib {models}/cornerMOSlv.lib mos_{item['process']}",
                      f".lib {models}/cornerRES.lib res_{item['res']}",
                      f".lib {models}/cornerCAP.lib cap_{item['cap']}", f".temp {item['temp']:g}",
                      f".param vdd={item['vdd']} fstart={item['params']['fstart']:g} "
                      f"fstop={item['params']['fstop']:g}"] + [f".include {cell}" for cell in cells])


def _corners():
    import tomllib
    with open(ROOT / "signoff/qcirc_2g4.limits.toml", "rb") as handle:
        return tomllib.load(handle)["corner"]


def measure(out, cells, view, cycles=(32, 48)):
    """Run the step bench at the corners on one view and print each step's residues."""
    from . import bench
    lines = []
    for corner in CORNERS:
        for start, end in STEPS:
            folder = Path(out) / view / corner / f"{start}_to_{end}"
            bench.run(folder, deck(_header(corner, cells), start, end))
            lines.append(_line(folder, view, corner, f"{start} to {end}", cycles))
            print(lines[-1], flush=True)
    return lines


def _line(folder, view, corner, step, cycles):
    tone = _tone(folder)
    since, share = detector(folder / "step.raw", STEP_S)
    values = [at(since, share, count / tone) for count in cycles]
    tail, when = largest_after(since, share, cycles[-1] / tone)
    settled = settled_after(since, share, 0.01) * tone
    return (f"| {view} | {corner} | {step} | " + " | ".join(f"{value.real:+.2%}" for value in values)
            + f" | {tail.real:+.2%} at {when * tone:.0f} cycles | {settled:.0f} cycles |")


def table(cycles=(32, 48)):
    return ["| View | Corner | Step | " + " | ".join(f"Residue at {count} cycles" for count in cycles)
            + " | Largest after the last | Within 1 % after |", "|---" * (5 + len(cycles)) + "|"]


def detector_alone(out, cycles=(32, 48)):
    """The detector's own step, an ideal tone at RX halved in amplitude, at tt."""
    from . import bench
    folder = Path(out) / "detector"
    bench.run(folder, deck(_header("tt", ()), 0, 0, detector_only=True))
    return _line(folder, "detector alone", "tt", "tone halved", cycles)


def _tone(folder):
    text = (Path(folder) / "run.sp").read_text()
    band = [float(value) for value in re.findall(r"fst(?:art|op)=(\S+)", text)[:2]]
    if len(band) != 2:
        raise SettlingError(f"{folder}: no band in the deck")
    return sum(band) / 2 * (math.pi / 16) / math.tan(math.pi / 16)


def main(argv=None):
    from . import bench
    parser = argparse.ArgumentParser(prog="python -m circulator.settling",
                                     description="residue of a trim step in the detector of the step bench")
    parser.add_argument("raw", type=Path, nargs="?")
    parser.add_argument("--step-ns", type=float)
    parser.add_argument("--end-ns", type=float)
    parser.add_argument("--tone-hz", type=float)
    parser.add_argument("--cycles", type=int, default=48)
    parser.add_argument("--tolerance", type=float, default=0.01)
    parser.add_argument("--run", type=Path, help="run the step bench at tt and ss_hot into this folder")
    parser.add_argument("--extracted", type=Path, help="an extracted netlist of the block to run as well")
    args = parser.parse_args(argv)
    try:
        if args.run:
            schematic = (ROOT / "cells/qcirc_2g4.spice", ROOT / "cells/qcirc_2g4_bias.spice")
            lines = table() + [detector_alone(args.run)]
            print(lines[-1], flush=True)
            lines += measure(args.run, schematic, "schematic")
            if args.extracted:
                if not args.extracted.is_file():
                    raise SettlingError(f"{args.extracted}: no extracted netlist; run the sign-off first")
                lines += measure(args.run, (args.extracted.resolve(),), "extracted")
            (args.run / "report.md").write_text("\n".join(lines) + "\n")
            print(f"settling: wrote {args.run / 'report.md'}")
            return 0
        if args.raw is None or args.step_ns is None or args.tone_hz is None:
            parser.error("give a raw file with --step-ns and --tone-hz, or --run")
        lines = report(args.raw, args.step_ns * 1e-9, args.tone_hz, args.cycles, args.tolerance,
                       None if args.end_ns is None else args.end_ns * 1e-9)
    except SettlingError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    except bench.BenchError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
