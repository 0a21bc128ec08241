"""Trim code search and its Verilog and XSPICE twins."""

import argparse
import math
import os
import re
import shutil
import subprocess
from collections import namedtuple
from dataclasses import dataclass, replace
from functools import lru_cache
from numbers import Integral, Real
from pathlib import Path

import numpy as np

from . import calibration, raw

ROOT = Path(__file__).resolve().parent.parent
CODES = 16
START = 8
THRESHOLD = 1e-3
# the carry check's partner of each code next to the DAC's 7-to-8 carry
PARTNERS = {6: 8, 7: 9, 8: 6, 9: 7}
SOURCES = (ROOT / "rtl/trim_search.v", ROOT / "rtl/tb_trim_search.v")
MODEL = ROOT / "benches/trim_search.inc"
STATE_FILE = ROOT / "benches/trim_search.state"
COMMAND = "python -m circulator.trimsearch --state benches/trim_search.state"
VDD = 1.2
LEVEL_TOLERANCE_V = 0.05
LATENCY_S = 0.5e-9
TIMEOUT_S = 120
OUTPUTS = ("trim0", "trim1", "trim2", "trim3", "done")
WAVE = "trim_search.txt"

INIT, PROBE, RETURN, CONFIRM, DONE = "init", "probe", "return", "confirm", "done"
# the comparator's (beats, worse) pairs
INPUTS = ((0, 0), (0, 1), (1, 0), (1, 1))

Search = namedtuple("Search", "code periods edges readings")
Run = namedtuple("Run", "code periods done")


class TrimSearchError(Exception):
    pass


@dataclass(frozen=True)
class State:
    phase: str
    best: int
    candidate: int = 0
    down: bool = False
    moved: bool = False
    carry: bool = False
    checked: frozenset = frozenset()

    @property
    def code(self):
        return self.candidate if self.phase == PROBE else self.best


# the search

def wins(candidate, best, beats, worse):
    """Whether the candidate takes over from the best code, the lower code on a tie."""
    return bool(worse) if candidate > best else not beats


def _carry(best, checked):
    if best in PARTNERS and best not in checked:
        return State(PROBE, best, PARTNERS[best], carry=True, checked=checked | {best})
    return State(DONE, best)


def _climb(best, checked, down=False, moved=False):
    if not down and best < CODES - 1:
        return State(PROBE, best, best + 1, moved=moved, checked=checked)
    if (down or not moved) and best > 0:
        return State(PROBE, best, best - 1, down=True, checked=checked)
    return _carry(best, checked)


def step(state, beats, worse):
    """The state after a rising edge of CLK with the comparator's beats and worse."""
    if state.phase == INIT:
        return _climb(state.best, frozenset())
    if state.phase == PROBE:
        return replace(state, phase=RETURN)
    if state.phase == CONFIRM:
        return _climb(state.best, state.checked, state.down, state.moved)
    if state.phase == DONE:
        return state

    # decide the comparison
    if wins(state.candidate, state.best, beats, worse):
        down = state.down and not state.carry
        moved = not state.down and not state.carry
        return State(CONFIRM, state.candidate, down=down, moved=moved, checked=state.checked)
    if state.carry:
        return State(DONE, state.best)
    if not state.down and not state.moved:
        return _climb(state.best, state.checked, down=True)
    return _carry(state.best, state.checked)


def _start(start):
    if isinstance(start, bool) or not isinstance(start, Integral) or not 0 <= start < CODES:
        raise ValueError(f"the start code must be a whole number from 0 to {CODES - 1}, got {start!r}")
    return State(INIT, int(start))


@lru_cache(maxsize=None)
def graph(start=START):
    """The reachable states in the order of the state table, and the next state of each for every input."""
    first = _start(start)
    states = [first]
    numbers = {first: 0}
    moves = []
    for state in states:
        following = []
        for beats, worse in INPUTS:
            after = step(state, beats, worse)
            if after not in numbers:
                numbers[after] = len(states)
                states.append(after)
            following.append(numbers[after])
        moves.append(tuple(following))
    return tuple(states), tuple(moves)


@lru_cache(maxsize=None)
def longest(start=START):
    """The most periods that a search can take before DONE."""
    states, moves = graph(start)
    lengths = {}

    # walk the graph depth first, which also proves it free of loops outside DONE
    def periods(number, path):
        if states[number].phase == DONE:
            return 0
        if number in lengths:
            return lengths[number]
        if number in path:
            raise TrimSearchError(f"the search can loop through state {number} ({describe(states[number])})")
        lengths[number] = 1 + max(periods(after, path | {number}) for after in set(moves[number]))
        return lengths[number]

    return periods(0, frozenset())


def _reading(value, codes):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"the reading of period {len(codes) - 1} (code {codes[-1]}) is {value!r}, "
                         f"a finite number is expected")
    return float(value)


def simulate(reading, start=START, threshold=THRESHOLD):
    """Run the search against reading(codes), the reading of the last of the codes held so far."""
    state = _start(start)
    if isinstance(threshold, bool) or not isinstance(threshold, Real) or not (math.isfinite(threshold)
                                                                              and threshold >= 0):
        raise ValueError(f"the threshold must be a finite number of at least 0, got {threshold!r}")
    limit = longest(start)
    periods, edges, readings = [], [], []
    while state.phase != DONE:
        if len(periods) == limit:
            raise TrimSearchError(f"the search from code {start} has not ended after {limit} periods")

        # read the period and compare it with the one before
        periods.append(state.code)
        value = _reading(reading(list(periods)), periods)
        if readings:
            edge = (int(value < readings[-1] - threshold), int(value > readings[-1] + threshold))
        else:
            edge = (0, 0)
        readings.append(value)
        edges.append(edge)
        state = step(state, *edge)
    return Search(state.best, periods, edges, readings)


def _edges(edges):
    if isinstance(edges, (str, bytes)):
        raise ValueError("edges must be (beats, worse) pairs, not a string")
    try:
        pairs = list(edges)
    except TypeError:
        raise ValueError(f"edges must be (beats, worse) pairs, not {type(edges).__name__}") from None
    checked = []
    for index, pair in enumerate(pairs):
        if isinstance(pair, (str, bytes)):
            raise ValueError(f"edge {index} is {pair!r}, a (beats, worse) pair of 0 and 1 is expected")
        try:
            bits = tuple(pair)
        except TypeError:
            raise ValueError(f"edge {index} is {pair!r}, a (beats, worse) pair of 0 and 1 is expected") from None
        if len(bits) != 2 or any(not isinstance(bit, Integral) or bit not in (0, 1) for bit in bits):
            raise ValueError(f"edge {index} is {pair!r}, a (beats, worse) pair of 0 and 1 is expected")
        checked.append((int(bits[0]), int(bits[1])))
    return checked


def replay(edges, start=START):
    """The final code, and the code held and DONE in each period, for the comparator's edges."""
    pairs = _edges(edges)
    state = _start(start)
    periods, done = [], []
    for pair in pairs:
        periods.append(state.code)
        done.append(int(state.phase == DONE))
        state = step(state, *pair)
    if state.phase != DONE:
        raise ValueError(f"{len(pairs)} edges leave the search from code {start} unfinished")
    return Run(state.best, periods, done)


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


# the state table

def describe(state):
    """A short account of a state for the state table's comments."""
    if state.phase == INIT:
        text = f"init at {state.best}"
    elif state.phase == DONE:
        return f"done at {state.best}"
    elif state.phase == CONFIRM:
        text = f"confirm {state.best}"
    elif state.phase == PROBE:
        text = f"probe {state.candidate} against {state.best}"
    else:
        text = f"return to {state.best} from {state.candidate}"
    if state.phase in (PROBE, RETURN):
        text += ", carry check" if state.carry else ", down" if state.down else ", up"
    elif state.phase == CONFIRM:
        text += ", down" if state.down else ", up"
    if state.moved:
        text += ", moved"
    if state.checked:
        text += f", checked {' '.join(str(code) for code in sorted(state.checked))}"
    return text


def _bits(state):
    return [f"{(state.code >> bit) & 1}s" for bit in range(4)] + [f"{int(state.phase == DONE)}s"]


def state_table(start=START):
    """The d_state table of the search from the start code."""
    states, moves = graph(start)
    command = COMMAND if start == START else f"{COMMAND} --start {start}"
    lines = [
        f"* trim search state table, generated by {command}",
        "* Do not edit. Each state holds one period, and the rising edge of CLK leaves it.",
        "* state  trim0 trim1 trim2 trim3 done  beats worse  ->  next",
    ]
    for number, (state, following) in enumerate(zip(states, moves)):
        lines.append(f"* {describe(state)}")
        head = f"{number} {' '.join(_bits(state))}"
        for index, (inputs, after) in enumerate(_rows(following)):
            lines.append(f"{head if index == 0 else ' ' * len(head)} {inputs} -> {after}")
    return "\n".join(lines) + "\n"


def _rows(following):
    """The input columns and next states of one state, with x for an input that does not matter."""
    after = dict(zip(INPUTS, following))
    if len(set(following)) == 1:
        return [("x x", following[0])]
    if all(after[(0, worse)] == after[(1, worse)] for worse in (0, 1)):
        return [(f"x {worse}", after[(0, worse)]) for worse in (1, 0)]
    if all(after[(beats, 0)] == after[(beats, 1)] for beats in (0, 1)):
        return [(f"{beats} x", after[(beats, 0)]) for beats in (0, 1)]
    return [(f"{beats} {worse}", after[(beats, worse)]) for beats, worse in INPUTS]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m circulator.trimsearch",
                                     description="Write the trim search's d_state table.")
    parser.add_argument("--state", type=Path, required=True, help="the state table to write")
    parser.add_argument("--start", type=int, default=START, help=f"the start code (default {START})")
    options = parser.parse_args(arguments)
    text = state_table(options.start)
    options.state.write_text(text)
    states, _ = graph(options.start)
    print(f"trimsearch: wrote {options.state}, {len(states)} states, at most {longest(options.start)} periods")
    return 0


# the simulator runs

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


def _plusarg(pairs):
    return "".join(str(2 * beats + worse) for beats, worse in pairs)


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


def run_verilog(edges, folder):
    """The final code, and the code held and DONE in each period, from the Icarus testbench."""
    pairs = _edges(edges)
    replay(pairs)
    result = testbench(folder, [f"+edges={_plusarg(pairs)}"])
    log = result.stdout + result.stderr
    (Path(folder) / "tb_trim_search.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().upper().startswith(("ERROR", "FATAL"))]
    if result.returncode != 0 or errors:
        raise TrimSearchError(f"the testbench failed in {folder}: "
                              f"{'; '.join(errors[:3]) or 'exit ' + str(result.returncode)}")
    where = f"the testbench in {folder}"

    # read the periods
    rows = re.findall(r"^period (\S+): trim = (\S+), done = (\S+)$", log, re.M)
    if [row[0] for row in rows] != [str(index) for index in range(len(pairs))]:
        raise TrimSearchError(f"{where}: {len(rows)} period lines for {len(pairs)} edges")
    periods, done = [], []
    for number, trim, finished in rows:
        if not (trim.isdigit() and int(trim) < CODES and finished in ("0", "1")):
            raise TrimSearchError(f"{where}: period {number} holds trim = {trim}, done = {finished}")
        periods.append(int(trim))
        done.append(int(finished))

    # read the code found
    if _printed(log, "done", where) != 1:
        raise TrimSearchError(f"{where}: DONE is not asserted")
    code = _printed(log, "code", where)
    if code != int(code) or not 0 <= code < CODES:
        raise TrimSearchError(f"{where}: code {code:g} is out of range")
    return Run(int(code), periods, done)


def _edge(period):
    return min(period / 100, 100e-12)


def _steps(pairs, bit, period, high_v, low_v):
    edge = _edge(period)
    points = [f"0 {low_v:g}"]
    level = low_v
    for index, pair in enumerate(pairs):
        start = (index + 1) * period - period / 4
        new = high_v if pair[bit] else low_v
        points.append(f"{start:.9g} {level:g} {start + edge:.9g} {new:g}")
        level = new
    return " ".join(points)


def deck(pairs, period_ns, high_v, low_v):
    """An ngspice deck that replays the edges in the XSPICE model, prints its operating point and writes its outputs."""
    period = period_ns * 1e-9
    edge = _edge(period)
    stop = (len(pairs) + 0.75) * period
    lines = [
        "* trim search in XSPICE, written by circulator.trimsearch",
        f'.include "{MODEL}"',
        f".param vdd={VDD:g}",
        f"VCLK CLK 0 pulse(0 {{vdd}} {period:.9g} {edge:.9g} {edge:.9g} {period / 2 - edge:.9g} {period:.9g})",
        f"VBEATS BEATS 0 pwl({_steps(pairs, 0, period, high_v, low_v)})",
        f"VWORSE WORSE 0 pwl({_steps(pairs, 1, period, high_v, low_v)})",
        f'Xsearch CLK BEATS WORSE TRIM0 TRIM1 TRIM2 TRIM3 DONE trim_search vdd={{vdd}} state_file="{STATE_FILE}"',
        ".control",
        "op",
    ]
    lines += [f"let {name}_op = v({name})" for name in OUTPUTS]
    lines += [f"print {name}_op" for name in OUTPUTS]
    lines += [f"tran {period / 200:.9g} {stop:.9g}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {WAVE} v(clk) {' '.join(f'v({name})' for name in OUTPUTS)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def waveform(path):
    """The time, CLK and outputs that the deck wrote, as arrays by name."""
    names = ["time", "v(clk)"] + [f"v({name})" for name in OUTPUTS]
    if not Path(path).is_file():
        raise TrimSearchError(f"{path} was not written")
    rows = Path(path).read_text().split("\n")
    if rows[0].split() != names:
        raise TrimSearchError(f"{path}: the header is not '{' '.join(names)}'")
    samples = []
    for number, row in enumerate(rows[1:], start=2):
        if not row.strip():
            continue
        try:
            values = [float(field) for field in row.split()]
        except ValueError:
            raise TrimSearchError(f"{path}: line {number} is not {len(names)} numbers") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise TrimSearchError(f"{path}: line {number} is not {len(names)} finite numbers")
        samples.append(values)
    if len(samples) < 2:
        raise TrimSearchError(f"{path} holds {len(samples)} samples")
    columns = np.array(samples).T
    if np.any(np.diff(columns[0]) < 0):
        raise TrimSearchError(f"{path}: the time runs backwards")
    return dict(zip(names, columns))


def crossings(time, values, level):
    """The times at which values cross level, interpolated."""
    above = values > level
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        share = (level - values[index]) / (values[index + 1] - values[index])
        found.append(time[index] + share * (time[index + 1] - time[index]))
    return found


def _level(value, name, where):
    for bit, target in ((0, 0.0), (1, VDD)):
        if abs(value - target) <= LEVEL_TOLERANCE_V:
            return bit
    raise TrimSearchError(f"{where}: {name} is {value:g} V, neither 0 V nor {VDD:g} V")


def run_xspice(edges, folder, period_ns=100.0, high_v=1.0, low_v=-1.0):
    """The final code, and the code held and DONE in each period, from the XSPICE model in ngspice.

    BEATS and WORSE are driven to high_v for a 1 and to low_v for a 0."""
    pairs = _edges(edges)
    replay(pairs)
    if isinstance(period_ns, bool) or not isinstance(period_ns, Real) or not (math.isfinite(period_ns)
                                                                              and period_ns > 0):
        raise ValueError(f"period_ns must be a positive number, got {period_ns!r}")
    if not (high_v > 0 >= low_v):
        raise ValueError(f"the inputs must be above 0 V for a 1 and at most 0 V for a 0, "
                         f"got {high_v!r} and {low_v!r}")
    if shutil.which("ngspice") is None:
        raise TrimSearchError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # run the deck
    name = "trim_search.sp"
    (folder / name).write_text(deck(pairs, period_ns, high_v, low_v))
    (folder / WAVE).unlink(missing_ok=True)
    result = _run(["ngspice", "-b", name], folder, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    (folder / (name + ".out")).write_text(log)
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    errors = [line + (" " + lines[index + 1] if line.endswith(":") and index + 1 < len(lines) else "")
              for index, line in enumerate(lines)
              if line.lower().lstrip("*").startswith(("error", "fatal")) or "aborted" in line.lower()]
    if result.returncode != 0 or errors:
        raise TrimSearchError(f"ngspice failed in {folder}: "
                              f"{'; '.join(errors[:3]) or 'exit ' + str(result.returncode)}")
    where = f"the XSPICE run in {folder}"

    # check the operating point
    held = [_level(_printed(log, f"{name}_op", where), f"{name} in the operating point", where)
            for name in OUTPUTS]
    code = sum(bit << index for index, bit in enumerate(held[:4]))
    if code != START or held[4]:
        raise TrimSearchError(f"{where}: the operating point holds code {code} with DONE {held[4]}, "
                              f"code {START} with DONE low expected")

    # check that the outputs move only just after a rising edge of CLK
    period = period_ns * 1e-9
    wave = waveform(folder / WAVE)
    rising = [time for time in crossings(wave["time"], wave["v(clk)"], VDD / 2)
              if np.interp(time + _edge(period), wave["time"], wave["v(clk)"]) > VDD / 2]
    expected = [(index + 1) * period + _edge(period) / 2 for index in range(len(pairs))]
    if len(rising) != len(pairs) or not np.allclose(rising, expected, rtol=0, atol=_edge(period)):
        raise TrimSearchError(f"{where}: CLK rises {len(rising)} times, {len(pairs)} expected")
    for name in OUTPUTS:
        for time in crossings(wave["time"], wave[f"v({name})"], VDD / 2):
            if not any(edge < time < edge + LATENCY_S for edge in rising):
                raise TrimSearchError(f"{where}: {name} switches at {time * 1e9:.4f} ns, "
                                      f"not within {LATENCY_S * 1e9:g} ns after a rising edge of CLK")

    # read the code held in each period, and after the last edge
    periods, done = [], []
    for index in range(len(pairs) + 1):
        at = (index + 0.5) * period
        bits = [_level(float(np.interp(at, wave["time"], wave[f"v({name})"])),
                       f"{name} at {at * 1e9:g} ns", where) for name in OUTPUTS]
        periods.append(sum(bit << position for position, bit in enumerate(bits[:4])))
        done.append(bits[4])
    if not done[-1]:
        raise TrimSearchError(f"{where}: DONE is not asserted after the last edge")
    return Run(periods[-1], periods[:-1], done[:-1])


if __name__ == "__main__":
    raise SystemExit(main())
