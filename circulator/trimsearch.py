"""Trim code search in Verilog and XSPICE."""

import math
import os
import shutil
import subprocess
from numbers import Real
from pathlib import Path

from . import calibration, raw

ROOT = Path(__file__).resolve().parent.parent
CODES = 16
SOURCES = (ROOT / "rtl/trim_search.v", ROOT / "rtl/tb_trim_search.v")
MODEL = ROOT / "benches/trim_search.inc"
STATE_FILE = ROOT / "benches/trim_search.state"
VDD = 1.2
LEVEL_TOLERANCE_V = 0.05
LATENCY_S = 0.5e-9
TIMEOUT_S = 120
OUTPUTS = ("trim0", "trim1", "trim2", "trim3", "load", "done")
WAVE = "trim_search.txt"


class TrimSearchError(Exception):
    pass


def _values(magnitudes):
    if isinstance(magnitudes, (str, bytes)):
        raise ValueError(f"magnitudes must be {CODES} numbers, not a string")
    try:
        values = list(magnitudes)
    except TypeError:
        raise ValueError(f"magnitudes must be {CODES} numbers, not {type(magnitudes).__name__}") from None
    if len(values) != CODES:
        raise ValueError(f"{len(values)} magnitudes given, {CODES} expected")
    for code, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"the magnitude of code {code} is {value!r}, a finite number is expected")
    return [float(value) for value in values]


def reference_code(magnitudes):
    """The code of least magnitude, the lower code on a tie, as the sparam bench's sweep picks it."""
    return calibration.least_code(_values(magnitudes))


def decisions(magnitudes):
    """The beats bits of codes 1 to 15 that a perfect comparator gives, as a string of 0 and 1."""
    values = _values(magnitudes)
    best = 0
    bits = []
    for code in range(1, CODES):
        beats = values[code] < values[best]
        if beats:
            best = code
        bits.append("1" if beats else "0")
    return "".join(bits)


def _bits(decided):
    if isinstance(decided, str):
        bits = decided
    else:
        try:
            bits = "".join("1" if bit is True or bit == 1 else "0" if bit is False or bit == 0 else "?"
                           for bit in decided)
        except TypeError:
            raise ValueError(f"decisions must be {CODES - 1} bits, not {type(decided).__name__}") from None
    if len(bits) != CODES - 1 or set(bits) - {"0", "1"}:
        raise ValueError(f"decisions must be {CODES - 1} bits of 0 and 1, got {decided!r}")
    return bits


def _takes(bits):
    return [True] + [bit == "1" for bit in bits]


def _run(command, folder, **options):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S, **options)
    except subprocess.TimeoutExpired:
        raise TrimSearchError(f"{Path(command[0]).name} timed out after {TIMEOUT_S} s in {folder}") from None


def _printed(log, name, where):
    try:
        return raw.printed(log, name, where)
    except raw.RawError as error:
        raise TrimSearchError(str(error)) from None


def testbench(folder, arguments):
    """Compile the Icarus testbench in folder and return its run with the plusargs given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        raise TrimSearchError(f"{' and '.join(missing)} not on PATH")

    # compile the testbench
    image = folder / "tb_trim_search.vvp"
    compiled = _run([tools["iverilog"], "-g2005", "-o", str(image), *map(str, SOURCES)], folder)
    if compiled.returncode != 0 or not image.is_file():
        raise TrimSearchError(f"iverilog failed in {folder}:\n{compiled.stdout}{compiled.stderr}")

    # run it
    return _run([tools["vvp"], "-n", str(image), *arguments], folder)


def run_verilog(decided, folder):
    """The code that the Verilog finds for the decisions."""
    bits = _bits(decided)
    result = testbench(folder, [f"+decisions={bits}"])
    log = result.stdout + result.stderr
    (Path(folder) / "tb_trim_search.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().upper().startswith(("ERROR", "FATAL"))]
    if result.returncode != 0 or errors:
        raise TrimSearchError(f"the testbench failed in {folder}: "
                              f"{'; '.join(errors[:3]) or 'exit ' + str(result.returncode)}")
    where = f"the testbench in {folder}"
    if _printed(log, "done", where) != 1:
        raise TrimSearchError(f"{where}: DONE is not asserted")
    code = _printed(log, "code", where)
    if code != int(code) or not 0 <= code < CODES:
        raise TrimSearchError(f"{where}: code {code:g} is out of range")
    return int(code)


def _edge(period):
    return min(period / 100, 100e-12)


def deck(bits, period_ns, high_v, low_v):
    """An ngspice deck that runs the XSPICE model over one search, prints its levels and writes CLK and LOAD."""
    period = period_ns * 1e-9
    edge = _edge(period)
    stop = (CODES + 0.25) * period

    # change BEATS a quarter period into each low phase
    points = [f"0 {low_v:g}"]
    level = low_v
    for code, bit in enumerate(bits, start=1):
        start = code * period + period / 4
        new = high_v if bit == "1" else low_v
        points.append(f"{start:.6g} {level:g} {start + edge:.6g} {new:g}")
        level = new

    lines = [
        "* trim search in XSPICE, written by circulator.trimsearch",
        f'.include "{MODEL}"',
        f".param vdd={VDD:g}",
        f"VCLK CLK 0 pulse(0 {{vdd}} {period / 2:.6g} {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})",
        f"VBEATS BEATS 0 pwl({' '.join(points)})",
        f'Xsearch CLK BEATS TRIM0 TRIM1 TRIM2 TRIM3 LOAD DONE trim_search vdd={{vdd}} state_file="{STATE_FILE}"',
        ".control",
        "op",
    ]
    lines += [f"let {name}_op = v({name})" for name in OUTPUTS]
    lines += [f"print {name}_op" for name in OUTPUTS]
    lines += [f"tran {period / 200:.6g} {stop:.6g}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {WAVE} v(clk) v(load)"]
    lines += [f"let {name}_end = v({name})[length(time) - 1]" for name in OUTPUTS]
    lines += [f"print {name}_end" for name in OUTPUTS]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def load_pulses(path):
    """The start and end times of the pulses on LOAD in a waveform that the deck wrote."""
    if not Path(path).is_file():
        raise TrimSearchError(f"{path} was not written")
    rows = Path(path).read_text().split("\n")
    if not rows or rows[0].split() != ["time", "v(clk)", "v(load)"]:
        raise TrimSearchError(f"{path}: the header is not 'time v(clk) v(load)'")
    samples = []
    for number, row in enumerate(rows[1:], start=2):
        if not row.strip():
            continue
        try:
            time, _, load = (float(field) for field in row.split())
        except ValueError:
            raise TrimSearchError(f"{path}: line {number} is not three numbers") from None
        samples.append((time, load))
    if not samples:
        raise TrimSearchError(f"{path} holds no samples")

    # interpolate the crossings of VDD/2
    pulses = []
    start = samples[0][0] if samples[0][1] > VDD / 2 else None
    for (earlier, earlier_load), (later, later_load) in zip(samples, samples[1:]):
        if (earlier_load > VDD / 2) == (later_load > VDD / 2):
            continue
        crossing = earlier + (later - earlier) * (VDD / 2 - earlier_load) / (later_load - earlier_load)
        if later_load > VDD / 2:
            start = crossing
        else:
            pulses.append((start, crossing))
            start = None
    if start is not None:
        pulses.append((start, math.inf))
    return pulses


def _level(log, name, where):
    value = _printed(log, name, where)
    for bit, target in ((0, 0.0), (1, VDD)):
        if abs(value - target) <= LEVEL_TOLERANCE_V:
            return bit
    raise TrimSearchError(f"{where}: {name} is {value:g} V, neither 0 V nor {VDD:g} V")


def run_xspice(decided, folder, period_ns=100.0, high_v=1.0, low_v=-1.0):
    """The code that the XSPICE model finds for the decisions, with BEATS at high_v for a 1 and low_v for a 0."""
    bits = _bits(decided)
    if not (math.isfinite(period_ns) and period_ns > 0):
        raise ValueError(f"period_ns must be a positive number, got {period_ns!r}")
    if not (high_v > 0 >= low_v):
        raise ValueError(f"BEATS must be above 0 V for a 1 and at most 0 V for a 0, got {high_v!r} and {low_v!r}")
    if shutil.which("ngspice") is None:
        raise TrimSearchError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # run the deck
    name = "trim_search.sp"
    (folder / name).write_text(deck(bits, period_ns, high_v, low_v))
    (folder / WAVE).unlink(missing_ok=True)
    result = _run(["ngspice", "-b", name], folder, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (folder / (name + ".out")).write_text(log)
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    errors = [line + (" " + lines[index + 1] if line.endswith(":") and index + 1 < len(lines) else "")
              for index, line in enumerate(lines)
              if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()]
    if result.returncode != 0 or errors:
        raise TrimSearchError(f"ngspice failed in {folder}: "
                              f"{'; '.join(errors[:3]) or 'exit ' + str(result.returncode)}")
    where = f"the XSPICE run in {folder}"

    # check the operating point
    raised = [name for name in OUTPUTS if _level(log, f"{name}_op", where)]
    if raised:
        raise TrimSearchError(f"{where}: {', '.join(raised)} not at 0 V in the operating point")

    # check that LOAD covers the high phase of every code taken and nothing else
    period = period_ns * 1e-9
    pulsed = []
    for start, end in load_pulses(folder / WAVE):
        code = math.floor(start / period)
        rising = (code + 0.5) * period + _edge(period) / 2
        falling = (code + 1) * period + _edge(period) / 2
        if not (rising < start < rising + LATENCY_S and falling < end < falling + LATENCY_S):
            raise TrimSearchError(f"{where}: LOAD is high from {start * 1e9:g} ns to {end * 1e9:g} ns, CLK from "
                                  f"{rising * 1e9:g} ns to {falling * 1e9:g} ns")
        pulsed.append(code)
    taken = [code for code, take in enumerate(_takes(bits)) if take]
    if pulsed != taken:
        raise TrimSearchError(f"{where}: LOAD pulses for codes {pulsed}, the decisions take {taken}")

    # read the code found
    if not _level(log, "done_end", where) or _level(log, "load_end", where):
        raise TrimSearchError(f"{where}: DONE is not asserted or LOAD is high at the end")
    return sum(_level(log, f"trim{bit}_end", where) << bit for bit in range(4))
